# Liberty views

`views/voltdom__tt_025C_1v80.lib`, `views/voltdom__ss_100C_1v60.lib`, `views/voltdom__ff_n40C_1v95.lib`
are written by `bench/liberty/char.py` from the extracted netlists `build/spice/<cell>.pex.spice` of every
library cell (folders in `cells/`, not variants). The corner name gives the model section of
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, the temperature and the supply.

```sh
make liberty          # characterize the three corners into build/liberty/voltdom__<corner>.lib
make liberty-update   # ... and copy them to views/ (commit them)
```

## How it is characterized
- One ngspice session per cell with timing arcs and one for all other cells, per corner and pass (models
  loaded once per session). The circuit holds each cell once with its own supply source; every measurement
  is one transient in that session after `alter` re-sets every source and load.
- Delays 50 % to 50 %, transitions 20-80 % of VDD. NLDM tables 3x3: input transition 0.02, 0.1, 0.4 ns
  (of the clock pin) by load 0.5, 5, 20 fF (`SLEWS`, `LOADS` in char.py).
- Dynamic cells (xcnand4_1, xcnor4_1, srand4_1, sror4_1): CLK is the clock pin. Each output has a
  `rising_edge` arc (evaluation, output rises) and a `falling_edge` arc (precharge, output falls), both
  measured with the data word (`when`) that makes the output fire with the fewest inputs at 1 (one
  discharge path). `function` is `CLK&(<evaluated function>)`.
  Data pins: `setup_rising` and `hold_rising` to the evaluating edge, clock and data slew 0.1 ns, 5 fF:
  setup rise = earliest a firing input may rise before CLK so that CLK->output grows by at most 10 %;
  setup fall = how far before CLK an input that must not fire may fall so that the output stays below
  10 % VDD; hold fall = how long after CLK a firing input must stay high so that the output still rises
  within the 10 % and stays high. A hold for a rising input is not given: by docs/clocking.md inputs
  do not rise during evaluation except through the domino wave (not modelled as a data->output arc).
- Register dfn_1: `ff` group clocked on `!CLK`; CLK->Q and CLK->Q_N `falling_edge` arcs (rise and
  fall tables, the other output at 5 fF); `setup_falling` / `hold_falling` on D with the 10 % clock-to-Q
  degradation criterion and a correct captured value.
- Constraint search: a coarse sweep of the data offset (-0.8 .. 1.2 ns, 0.2 ns steps, plus a far
  nominal point that sets the limit), then 10 points inside the bracket, then linear interpolation
  of the metric (conservative: the passing point when the failing one has no value).
- Internal power (pJ): supply energy of the edge minus the energy of a clock edge that switches no
  output (given as the CLK pin's `internal_power`) minus C_load*VDD^2 for every output that rises.
- Input capacitance: charge drawn from the pin's source over a rising and a falling ramp (rise/fall
  capacitance; `capacitance` is the larger). Other inputs low (dynamic cells precharging), D with CLK high.
- Leakage (nW): power delivered by VPWR/VPB and by every input held at VDD (gate leakage flows from
  it). Dynamic cells: precharge (`!CLK`) and evaluation with each output's firing word, each by an
  operating point (one DC solution) with gmin 1e-18 S (ngspice's default 1e-12 S would swamp pA
  currents); the evaluation with no input word is not a static state (both dynamic nodes float) and is
  not listed. dfn_1: every CLK, D, Q combination, set by a transient and averaged over its last 100 ns
  of 1 us (the latches' stack nodes settle slowly). `cell_leakage_power` is the mean of the states.
  Values are rounded to 1e-6 nW (below that ngspice gives numerical noise of either sign).
  tie, tap, fill, decap, diode, spare: one state, pins and power only (tie and spare outputs are
  constant functions; tap/fill/decap/diode are `dont_use`). spare_1 has no input ports (its Verilog
  ties them inside), so it has no arcs.
- The header names the script, corner, model file and the git revision of the cell sources (`cells tech
  lib/voltdom.tcl scripts/build_cell.tcl`, as `REV_PATHS` in char.py: a commit there needs `make liberty-update`); numbers
  have 4 significant digits and nothing depends on the date, so a rerun on the same inputs is
  byte-identical.

## Checks in `make test`
| result | passes when |
|---|---|
| `liberty-view-<corner>` | `views/voltdom__<corner>.lib` equals the regenerated file |
| `liberty-arc-<corner>-<cell>` | `bench/liberty/verify.py` re-simulates the cell's first delay table entry (middle slew and load) from scratch, reading only the Liberty file and the netlist, and agrees within 10 % |
| `liberty-sta-<file>` | OpenSTA reads the file with no error or warning and finds all its cells |
| `damage-liberty-sta` | the same check rejects `tests/cases/liberty_sta_bad.lib` |
| `damage-liberty-<cell>` | a copy with that cell's checked delay halved (`tests/liberty_halve.py`, cells in `tests/cases/liberty_damage.txt`) fails the arc check |

## Run time
Per corner about 1 600 transients in 11 ngspice sessions (6 pass-1, 5 pass-2). Measured here (8 cores,
shared): `make -j3 liberty` 1 min 45 s wall, 7.5 min CPU for the three corners (each ngspice runs two
threads); the four liberty checks of `make test` from scratch with `-j2` took 3 min 20 s. On a 2-core
machine expect about 4 minutes (CPU time / 2). Knobs: `SLEWS`, `LOADS`, `COARSE`, `NFINE` in char.py.

## Notes
- Negative internal energies are real: a clock edge on a precharged dynamic cell with no evaluation
  returns charge to VPWR through the precharge devices' overlap capacitance (the CLK driver pays).
- OpenSTA times a register -> XC NAND4 -> register path with these views: the data setup is checked
  against the next rising (evaluating) edge, and the hold of the capturing register at the falling edge
  is met by the precharge (`falling_edge`) arc, as docs/clocking.md reasons.
