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
- One ngspice session per unit and corner: a unit is a cell with timing arcs, or all the cells without arcs
  together (a few operating points; a session of their own would cost more model loading than they run).
  Each unit x corner is a make target (`build/liberty/<corner>/<unit>.part`, the unit's cell groups), so
  make's -j decides how many sessions run at once; `build/liberty/voltdom__<corner>.lib` is assembled from
  the corner's parts (cells sorted by name). The session covers every arc, table point and constraint of
  the unit, models loaded once: ngspice runs in pipe mode (`bench/liberty/deck.py`), so the constraint
  bisection's later batches, which depend on earlier results, go to the same session. The circuit holds
  each cell once with its own supply source; every measurement is one transient after `alter` re-sets every
  source and load. One OpenMP thread per session (`NGSPICE_THREADS`, default 1): ngspice's default of two
  threads gave no speed on these small cells (srand4_1 tt pass: 8.05 s wall and 11.1 s CPU with two, 7.6 s
  and 7.4 s with one, same numbers) and two sessions of two threads on two cores slowed each other many-fold.
- Delays 50 % to 50 %, transitions 20-80 % of VDD. NLDM tables 3x3: input transition 0.02, 0.1, 0.4 ns
  (of the clock pin) by load 0.5, 5, 20 fF (`SLEWS`, `LOADS` in char.py).
- Dynamic cells: every cell of `cells/` whose Verilog model is domino, found by `bench/liberty/model.py` (no list:
  drives `_2`/`_4` and new gates are picked up). It simulates every candidate model (a CLK input and an output) with
  iverilog, all in one testbench (0.2 s): for every input word, precharge (CLK=0) then evaluate (CLK=1). A cell is
  dynamic when every output is 0 in precharge and, in evaluation, a non-constant positive function of the data
  inputs; the function is written as its minimal true words (for a positive function, its prime implicants), e.g.
  `A_N|B_N|C_N|D_N`. The register, tie, spare and physical cells stay named in `SPEC` (char.py); a cell that is
  neither stops the run. `python3 bench/liberty/model.py CELL...` prints what it found.
  CLK is the clock pin. Each output has a `rising_edge` arc (evaluation, output rises) and a `falling_edge` arc
  (precharge, output falls), both measured with the data word (`when`) that makes the output fire with the fewest
  inputs at 1 (one discharge path). `function` is `CLK&(<evaluated function>)`.
  Data arcs (issue 11): for every output and every input it depends on, a `combinational`, `positive_unate` arc with
  `cell_rise` / `rise_transition` tables only and `when` / `sdf_cond` = `CLK&<the other inputs' word>` (the word that
  lets this input fire the output, dual-rail pairs complementary, the input's own complement 0). Measured with CLK
  high since 1 ns, the input and its complement at 0 (as a precharged driving stage leaves them), the input rising
  at 2 ns with the table's slew. Inputs rise only in evaluation and outputs fall only at precharge (docs/clocking.md),
  so a data arc has no fall tables: a falling input changes nothing, and the output's fall is the CLK `falling_edge`
  arc. See "Timing a domino chain" below for why this model and what OpenSTA makes of it.
  Data pins: `setup_rising` and `hold_rising` to the evaluating edge, clock and data slew 0.1 ns, 5 fF:
  setup rise = earliest a firing input may rise before CLK so that CLK->output grows by at most 10 %;
  setup fall = how far before CLK an input that must not fire may fall so that the output stays below
  10 % VDD; hold fall = how long after CLK a firing input must stay high so that the output still rises
  within the 10 % and stays high. A hold for a rising input is not given: by docs/clocking.md inputs
  do not rise during evaluation except through the domino wave (the data arcs).
- Register dfn_1: `ff` group clocked on `!CLK`; CLK->Q and CLK->Q_N `falling_edge` arcs (rise and
  fall tables, the other output at 5 fF); `setup_falling` / `hold_falling` on D with the 10 % clock-to-Q
  degradation criterion and a correct captured value.
- Static cells (kind `static` in `SPEC`, one input: a buffer or an inverter; today the clock-delay buffer
  clkdly_1, `X = A`): one unit of their own like every cell with arcs. The input rises at 1 ns and falls at 3.5 ns
  with the table's slew, every slew x load; one `combinational` arc input -> output, `positive_unate` (buffer) or
  `negative_unate` (inverter, read from the function), `cell_rise`/`rise_transition` and `cell_fall`/`fall_transition`
  tables; `internal_power` related to the input: the supply energy of each half (1 ns - ramp .. 3 ns, 3 .. 6 ns)
  minus C_load*VDD^2 in the half whose output rises. No clock pin, no constraints. A static cell with more than one
  input stops the run (it would need `when` words).
- Constraint search: a coarse sweep of the data offset (-0.8 .. 1.2 ns, 0.25 ns steps, plus a far
  nominal point that sets the limit), then `NBISECT` = 3 halvings of the bracket the sweep found (0.25 ns
  to 31 ps; one batch per halving, every constraint of the unit in it), then linear interpolation of the
  metric between the last failing and passing offsets (conservative: the passing point when the failing one
  has no value). Until 2026-12-16 the fine pass was 5 evenly spaced points in the bracket (42 ps apart):
  the bisection runs 3 transients per constraint instead of 5 and ends in a narrower bracket, so the values
  changed in the 3rd-4th digit (only constraint lines changed; the views were regenerated). Against a
  reference with 9 halvings (0.5 ps), srand4_1 at tt, the 12 constraints: old 5-point pass off by up to
  0.013 ns (4.3 %), new 3-halving pass off by up to 0.0066 ns (2.1 %); closer on 10 of 12, equal on 1, 0.0004 ns further on 1.
- Internal power (pJ): supply energy of the edge minus the energy of a clock edge that switches no
  output (given as the CLK pin's `internal_power`) minus C_load*VDD^2 for every output that rises.
- Input capacitance: charge drawn from the pin's source over a rising and a falling ramp (rise/fall
  capacitance; `capacitance` is the larger). Other inputs low (dynamic cells precharging), D with CLK high.
  A domino data pin's rise capacitance is measured in evaluation (CLK high, the other inputs at the word that lets
  it fire, so its rise turns the stack on and pulls the dynamic node down): that is when such an input rises. In
  precharge its gate sees an off stack. At tt: xcnand4_1 A..D_N 0.63-0.91 fF in precharge, 0.99-1.18 fF in
  evaluation; srand4_1 A..D 0.52-0.74 fF against 0.89-0.99 fF. With the precharge values OpenSTA put the data-arc
  stages of the xc chain 8-11 % short of ngspice (3-8 % with the evaluation values, below).
- Leakage (nW): power delivered by VPWR/VPB and by every input held at VDD (gate leakage flows from
  it). Dynamic cells: precharge (`!CLK`) and evaluation with each output's firing word, each by an
  operating point (one DC solution) with gmin 1e-18 S (ngspice's default 1e-12 S would swamp pA
  currents) and a Newton limit of `OP_ITL1` = 5000 iterations (ngspice's default is 100); an operating
  point that does not converge is refused (see "Leakage operating points" below); the evaluation with no
  input word is not a static state (both dynamic nodes float) and is not listed. Static cells: both input levels,
  by the same operating points. dfn_1: every CLK, D, Q combination, set by a transient of `LEAK_T` = 1 ms at gmin 1e-18 S
  and averaged over its last tenth; the state is refused unless Q ends at its rail and that average agrees
  within `LEAK_SETTLE` = 5 % with the average over 0.5..0.6 ms (the latches' internal nodes settle slowly,
  see "Leakage operating points"). `cell_leakage_power` is the mean of the states.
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
| `liberty-arc-<corner>-<cell>_data` | the same for a clocked cell's first `combinational` arc (a domino data arc: CLK rises at 1 ns, the pin at 3 ns, the other pins at its `when`) |
| `liberty-arc-<corner>-<cell>_fall` | for a cell without a clock pin (a static buffer or inverter), the `cell_fall` table of the same arc (the input falls at 4 ns for a buffer, rises at 2 ns for an inverter) |
| `liberty-sta-<file>` | OpenSTA reads the file with no error or warning and finds all its cells |
| `damage-liberty-sta` | the same check rejects `tests/cases/liberty_sta_bad.lib` |
| `damage-liberty-<cell>` | a copy with that cell's checked delay halved (`tests/liberty_halve.py`, cells in `tests/cases/liberty_damage.txt`) fails the arc check (the damaged cell alone is re-simulated) |
| `damage-liberty-<cell>_data` | a copy with the cell's data arc (pin and output in `tests/cases/liberty_damage.txt`) halved fails its `_data` check |
| `liberty-leak-<cell>` | no leakage value of the cell (`cell_leakage_power` and every `when` state) in the ff -40 C view is above the tt 25 C view (`bench/liberty/leak_check.py`) |
| `damage-liberty-leak` | the same check fails a copy of the ff view with xcnand4_1's `!CLK` leakage at 643.8 nW (the value of the unconverged operating point) |
| `liberty-op-fallback-flagged` | `tests/liberty_op.py`: the xcnand4_1 precharge op at ff -40 C with ngspice's default itl1 100 falls back to a transient op and the session flags it |
| `sta-<chain>-<corner>` | OpenSTA's evaluation delay of the chain macro (xc_chain, sr_chain: every `macros/*_chain` but kit_chain) with the view is within 15 % of ngspice's on the extraction, tt and ss (`bench/liberty/sta_chain.py`, `sta-<chain>.res`; below) |
| `damage-sta-<chain>` | a copy of the tt view with the data arc that the chain's path uses most halved (every table entry, `tests/liberty_halve.py CELL LIB OUT PIN OUTPUT`) fails the same check |
| `liberty-op-converged` | the same op with `OP_ITL1` is a DC solution, its leakage between 0 and the tt view's value |
| `liberty-op-register-unsettled-flagged` | dfn_1 `!CLK&!D&!Q` at ff -40 C by the old 1 us transient at gmin 1e-12 fails `char.settled` |
| `liberty-op-register-settled` | the same state by `LEAK_T` at gmin 1e-18 passes it |

## Run time
Per corner 5 + 1 units (sessions). `make -j4 liberty` here (8 cores shared with other jobs): 1 min 32 s
wall, 4 min 21 s CPU for the three corners (units 5 s to 33 s each; before: 7.5 min CPU in 33 sessions of
two threads). The data arcs (2026-12-16) add 9 transients per data arc and one capacitance ramp per data pin:
xcnand4_1 at tt 19.6 -> 24.1 s CPU (+23 %, two runs each, `taskset -c 0,1`); the 12 domino units of the three
corners 237 -> 250 s CPU in one noisy pass on a shared machine, +55 s at the +23 % the single unit shows. In make
test, besides: the arc re-simulation +1.7 s CPU per corner (6.6 -> 8.2 s at tt), the damage copies 13.7 -> 16.1 s
(three copies, each re-simulating its damaged cell only, against two whole views), the OpenSTA chain checks 3.3 s
for both chains (two corners and the damaged copy each): about 66 s CPU added, 33-66 s wall on 2 cores.
The static clkdly_1 (2026-12-16, `taskset -c 0,1`): its unit 5.0 s per corner (15 s CPU for three), the arc
re-simulation +0.6 to +1.9 s per corner (tt 16.5-18.2 s without the cell, 18.4-18.8 s with it), its damage copy
5.0 s: about 23 s CPU added to make test, 12-23 s wall on 2 cores.
`bench/liberty/model.py` runs at every make parse (`char.py units`): 0.2 s. Each unit prints `[k/18] liberty <corner> <unit> <s> s` when it finishes. Knobs: `SLEWS`,
`LOADS` (bench/liberty/deck.py), `COARSE`, `NBISECT` in char.py. `python3 bench/liberty/char.py CORNER BUILD
OUT.lib CELL...` still runs a whole corner without make (units one after the other).

## Leakage operating points (fixed 2026-12-16)
Until 2026-12-16 the ff -40 C view gave xcnand4_1 and xcnor4_1 a `!CLK` (precharge) leakage of 643.8 nW and a
`cell_leakage_power` of 214.6 nW, against 0.045 nW and 0.061 nW at tt 25 C. Not physical: the operating point
had not converged. In the precharge state (CLK and every input 0) the foot node F and the stack nodes between
A-B-C-D float, held only by the off devices' leakage, which at ff -40 C is fA. At gmin 1e-18 S ngspice's
Newton iteration (itl1 100), dynamic and true gmin stepping and source stepping all failed, and `op` then
silently returned the end of its transient fallback ("Note: Transient op started": a 10 us transient from
zero, README.optran), where those nodes are still charging: F 0.349 V, the stack nodes 0.07..0.17 V, XS 1.9483 V
and XP 1.9479 V (1.7 and 2.1 mV below VPWR: the displacement current through the precharge pFETs), 330 nA from
VPWR = 643.8 nW. Measured on `build/spice/voltdom__xcnand4_1.pex.spice`, ff, 1.95 V, -40 C, all inputs 0:

| op setting | converged | F (V) | I(VPWR) |
|---|---|---|---|
| gmin 1e-18, itl1 100..800 (old) | no, transient fallback | 0.349 | 330 nA |
| gmin 1e-18, itl1 1000 | yes, Newton | 0.109 | 4.796 pA |
| gmin 1e-17 / 1e-16 / 1e-15 / 1e-14, itl1 100 | yes | 0.106 / 0.091 / 0.059 / 0.027 | 4.796 / 4.797 / 4.810 / 4.934 pA |
| gmin 1e-12 (ngspice default) | yes | 0.0008 | 18.45 pA (gmin-dominated) |

The converged DC leakage is 4.796 pA x 1.95 V = 0.009352 nW, 4.9x below tt (0.04545 nW), as for srand4_1
(0.004676 against 0.02272). The same state at 25 C converges at itl1 100 (no fallback), which is why tt and ss
were right. Raising gmin to converge would change the measurement; more gminsteps, a smaller gminfactor,
itl2 500, pivtol 1e-22 or abstol 1e-15 did not help. The fix: `OP_ITL1` = 5000 (bench/liberty/deck.py), and
every leakage op is bracketed by `@@op` markers so the Session sees ngspice's fallback note for that run and
char.py refuses the state (`leakage operating point not converged`) instead of measuring it. With itl1 100 the
bench now stops at xcnand4_1 `!CLK` ff -40 C; with 5000 no unit at any corner logs a fallback (tables and
transients included), and only the two `!CLK` values and the two `cell_leakage_power` values of the ff view
changed (0.009352 and 0.01247 nW).

The register's leakage had a second flaw, found on the way (same date): each state was a transient of 1 us at
ngspice's default gmin 1e-12 S, averaged over its last 100 ns. The latches' internal nodes were still charging
at 1 us, and gmin's conductances carried a current of their own. dfn_1 `!CLK&!D&!Q`, supply current only
(nW, average over the last tenth / over 0.5..0.6 of the run):

| run | ff -40 C | tt 25 C |
|---|---|---|
| 1 us, gmin 1e-12 (old) | 0.1234 / 0.1639 | 0.2116 / 0.2706 |
| 10 us, gmin 1e-12 | 0.0770 / 0.0804 | 0.1465 / 0.1556 |
| 1 ms, gmin 1e-12 | 0.0732 / 0.0732 | 0.1330 / 0.1330 |
| 1 us, gmin 1e-18 | 0.0742 / 0.1146 | 0.1696 / 0.2287 |
| 100 us, gmin 1e-18 | 0.0220 / 0.0221 | 0.0922 / 0.0926 |
| 1 ms, gmin 1e-18 (now) | 0.02156 / 0.02154 | 0.08885 / 0.0889 |

So the register views overstated leakage, state by state, 1.7-3.1x at tt (`cell_leakage_power` 0.2153 -> 0.0913
nW), 4.5-11.7x at ff -40 C (0.1577 -> 0.02022 nW; the cold corner was only 1.4x below tt, now 4.5x, as for the
domino cells) and 3-12 % at ss 100 C (0.8566 -> 0.8005 nW); only the dfn_1 leakage lines changed. The fix:
`LEAK_T` 1 ms at gmin `OP_GMIN` (step `LEAK_T`/1000; the dfn_1 units took 16-33 s, before 18-36 s), plus the Q and settling checks above; with `LEAK_T` = 1 us the bench now
stops (`leakage state !CLK&!D&!Q not settled: 0.1146 nW over 0.5..0.6 of 1000 ns, 0.07421 nW over its last
tenth`). Also: ngspice reads a number with an exponent before a unit suffix as seconds (`FROM=9e4n` printed
`from= 9.000000e+04`), so times with a suffix are written without exponent (`plain` in bench/liberty/deck.py).

## Notes
- clkdly_1's `A` state (2026-12-16), drawn with INV1's pFET at L 0.2, failed `liberty-leak`: 0.0101 nW at ff -40 C 1.95 V against 0.006157 nW at tt
  25 C. Not a fallback operating point (a converged op; the supply current is 5.18 pA against 3.42 pA). In that state
  the off device that leaks most is INV1's pFET (W 0.42, L 0.2, drain at 0, gate and source at VDD), and its current
  flows from the n-well into the drain (drain-bulk, GIDL-like: rises with voltage, barely with temperature), not
  source to drain: the device alone, drain 0, gate/source/bulk at VDD, drain current 3.39 pA at tt 25 C (bulk
  2.84 pA) and 5.18 pA at ff -40 C (bulk 5.18 pA); at tt -40 C 2.84 pA total. At L 0.15 the subthreshold part
  dominates (12.6 pA tt 25 C, 2.4 pA ff -40 C), which is why the domino cells and dfn_1 pass. The check's
  premise (subthreshold dominates) does not hold for this state. The check was kept and the cell changed: INV1's pFET
  is L 0.15 now (its A state 0.0047 nW at ff -40 C against 0.0228 nW at tt 25 C; delay edges 25 ps apart, cell.md).
- Negative internal energies are real: a clock edge on a precharged dynamic cell with no evaluation
  returns charge to VPWR through the precharge devices' overlap capacitance (the CLK driver pays).
- OpenSTA times a register -> XC NAND4 -> register path with these views: the data setup is checked
  against the next rising (evaluating) edge, and the hold of the capturing register at the falling edge
  is met by the precharge (`falling_edge`) arc, as docs/clocking.md reasons.
- `scripts/datasheet/liberty.py` (the datasheets) reads the views with `verify.parse_groups` too
  (`split_complex=True` gives a complex attribute as its list of arguments); on the three views it builds the same
  tree as its own tokenizer did before (compared group by group, 2026-12-16).

## Timing a domino chain (issue 11)
**The model.** A domino output rises at max(CLK rise + clock arc, last firing input's rise + data arc) and falls at
CLK fall + precharge arc. Liberty has no "combinational only while CLK=1" arc, so the views give both kinds of arc
and let the arrival times pick: the `rising_edge` / `falling_edge` arcs from CLK (the stage launches on the clock
when its inputs were there first, as the first stage after a register), and `combinational` `positive_unate` data
arcs with rise tables only (a later input rising during evaluation carries the wave: stages 2..6 of a chain).
`when`/`sdf_cond` state `CLK&...` for SDF and power tools; OpenSTA does not use `when` to enable timing arcs (all are
timed), so the data arcs are always there. Considered and not taken: only clock arcs (today's views: OpenSTA then
sees every stage launch at the clock edge, 461 ps for the xc chain against 1757 ps, the wave is lost), and
non-unate clock arcs with the data as "clock" (OpenSTA would need a generated clock per stage). What the
combinational arcs also create, and why it is harmless: data launched by the falling edge (the launch register,
during precharge) propagates through the data arcs as if the stages were static, to the capture register's next
falling edge; that path exists in the timing graph but not in the circuit (the output waits for CLK). It is shorter
than a full period whenever the rising-edge path is (t_cq < T/2 in practice), so it never hides a violation; it can
only report a pessimistic one. The data pins keep their `setup_rising`/`hold_rising` checks against the stage's own
clock (for stages 2..6 they compare the wave with the next cycle's edge and are met with a period's margin).

**The check (`bench/liberty/sta_chain.py`, `make .../build/results/sta-<chain>.res`).** The ngspice side is the
energy bench's `eval` on the extracted macro (build/energy/quick/<corner>/results_quick.txt, the quick sessions of
make test: random data, 8 cycles): the buffered clock's rising edge at 50 % (the macro's CLK pin, driven by a kit
clkbuf_4 whose input ramps in 50 ps) to the capture register's D at 90 % VDD, the worst word. Like with like, OpenSTA
gets: the macro's hand netlist as Verilog (`scripts/spice2v.py`) behind the same clkbuf_4 (the kit's Liberty of the
corner, input transition 30 ps = 20-80 % of the ramp, propagated clock); on every net the wire capacitance of the
extraction (`set_load`: the net's capacitance in the flat extracted macro minus the capacitance the cells' own
extracted netlists hold on those pins, which the tables and pin capacitances already include; CLK 18.0 fF xc,
12.7 fF sr; stage nets 0.9-6.1 fF); the path launched by the clock's rising edge to capture/D rising. Its evaluation
delay is D's arrival minus the clock's arrival at the first stage's CLK, plus (0.9-0.5)/(0.8-0.2) = 0.667 of D's
20-80 % transition (Liberty knows 50 % times and 20-80 % transitions; on a ramp 90 % is that much after 50 %).

| 2026-12-16, views of this commit | OpenSTA ps | ngspice eval ps | difference |
|---|---|---|---|
| xc_chain tt | 1620 | 1757 | -7.8 % |
| xc_chain ss | 2760 | 2982 | -7.4 % |
| sr_chain tt | 1779 | 1925 | -7.6 % |
| sr_chain ss | 3182 | 3418 | -6.9 % |
| damaged tt view, xcnor4_1 A_N -> Y halved (s2, s4, s6) | 1255 | 1757 | -28.6 %: caught |
| damaged tt view, sror4_1 A -> Y halved (s2, s4, s6) | 1439 | 1925 | -25.2 %: caught |
| today's views before this change (clock arcs only), xc tt | 461 | 1757 | -73.7 % |

Where the remaining 8 % goes, stage by stage (xc_chain tt, word 0 of the quick run, each stage output's 50 % crossing
measured in a copy of the bench's deck; OpenSTA / ngspice ps): s1 (clock arc) 277 / 273, s2 216 / 229,
s3 281 / 296, s4 234 / 254, s5 214 / 228, s6 281 / 283, D 50 % -> 90 % 118 / 193. The data arcs are short
(3-8 %: their tables are measured with a linear input ramp; in the chain the input is an inverter's output, slower at
its top), and most of the rest is the 50 -> 90 % step: the output's rise ends in a tail (193 ps, 1.09 of its 20-80 %
transition, not the ramp's 0.667). Before the data pins' rise capacitance was measured in evaluation, OpenSTA was
-10.3 % (xc) and -9.9 % (sr) at tt.
