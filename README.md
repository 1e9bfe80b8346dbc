# voltdom

```sh
make          # check tools and PDK, build every cell (.mag .gds .lef .spice), the abutment array, the library
              # LEF, and measure the dynamic cells (hold, charge sharing) into reports/cells.md
make test     # the full gate on every cell; ends with "N passed, N failed"
```

voltdom is a SKY130 standard-cell library for dynamic logic, drawn in Tcl from Magic's sky130 device
generators on its own 2.38 um row (site `voltdom_site`, 0.46 x 2.38). Each cell lives in `cells/<cell>/`
(layout Tcl, hand-written SPICE schematic, Verilog model, description); see `docs/CONVENTIONS.md`.
Needs magic, netgen, klayout, ngspice, openroad, sta (and iverilog, python3 for the benches) and the
sky130A PDK (`PDK_ROOT=/opt/pdk PDK=sky130A` by default); `make` names whatever is missing.
Everything generated goes to `build/` (`make B=/other/dir` moves it); `make -j` is safe.

## What `make test` checks (each check writes `PASS`/`FAIL` lines to `build/results/*.res`)

| check | on | passes when |
|---|---|---|
| `drc_magic-<cell>` | tap\|cell\|tap | Magic `drc(full)` reports 0 errors |
| `drc_klayout-<cell>` | the same GDS | `sky130A_mr.drc` with feol, beol, offgrid: 0 items |
| `lvs-<cell>` | extraction vs `cells/<folder>/<cell>.spice` | netgen "Circuits match uniquely", no "property errors", equal port sets (netgen exits 0 on a mismatch, so its report is read) |
| `drc_*-array` | `build/gds/voltdom_array.gds` | both decks 0: every cell beside every cell in both orders, taps at least every tap pitch, an MX row sharing VPWR and a third row sharing VGND |
| `lef-views` | `views/voltdom.lef` | equals the LEF regenerated from Magic (`make lef-update` rewrites it) |
| `damage-*` | damaged copies in `build/damage/` | the check rejects the copy (see below) |
| `sim*` | `bench/run_sims.sh` | support cells on their extracted netlists at tt 1.80 V 25 C and ss 1.60 V 100 C: spare gates against their Verilog model, tie output under load, diode, decap capacitance, tap continuity |
| `func-*`, `share-*`, `glitch-*` | `bench/domino/run.sh` | dynamic cells and the register on their extracted netlists at tt and ss: every input word through precharge and evaluation against the Verilog model (Icarus); worst charge-sharing sequence: droop and output glitch within limits |
| `hold-*` | the same | keeper hold at ff 1.80 V 100 C and tt: the longest evaluation phase of the 1 MHz minimum clock opens with the worst charge-sharing hit, off inputs at the glitch limit; the node stays above 80 % VDD and is restored to 95 % |
| `damage-keeper-*`, `damage-bench-*` | the same | the copy of the XC NAND4 with one keeper gate cut (variant `_cutkeeper`) fails hold while the real cell passes; hand-made broken netlists (`tests/cases/voltdom__case_*`) and a register with Q/Q_N swapped fail |
| `lib-*` | `tests/cases/lib_*.tcl` | the generator library refuses bad input |

Cells are found from `cells/*/layout.tcl`; a folder may add variants with a `variants` file
(`<cell> VAR=value ...` a line, e.g. `voltdom__spare_1_untied VD_UNTIED=1`), which are gated but are not
library cells. Cells with shorted ports (the tap: VPWR/VPB, VGND/VNB) are extracted with
`ext2spice short resistor`, and their schematics draw the shorts as 0-ohm resistors.

Damage tests (`tests/damage_*.sh`) rebuild a real cell with a patch from `tests/cases/dmg_*.tcl`:
a met1 shape 0.10 um from the VGND rail (m1.2 is 0.14; both decks must flag it, and the same shape at
0.14 must pass both); the tap's only substrate contact and a tie cell's only gate contact left out (LVS);
the tie cell's inner node cut and the untied spare's NAND2 inputs swapped (LVS).

## Dynamic cells and their sizes
Cross-coupled Domino NAND4/NOR4 (`voltdom__xcnand4_1`, `voltdom__xcnor4_1`: dual-rail, each keeper gated by
the opposite dynamic node), single-rail Domino AND4/OR4 (`voltdom__srand4_1`, `voltdom__sror4_1`) and the
static negative-edge register `voltdom__dfn_1` (launch and capture; clock scheme in `docs/clocking.md`).
Every size of the dynamic cells (keepers, precharge, foot, pull-down, inverters) is held in
`tech/domino.tcl`; layouts read it and schematics carry it as placeholders (`w={xc_keeper_w}`), so after
changing one value `make` rebuilds the cells and re-measures them, and `make test` checks them again.
`reports/cells.md` lists every cell's size, devices, checks, lowest clock and worst droop.

## Started, not yet in `make test` (issue 4)
- `lib/tile.tcl`, `scripts/build_macro.tcl`, `macros/`, `tests/macro_check.sh`: rows of tiled cells with taps,
  fill and met2 wiring by pin name; `macros/reg_pair` (two registers) passes Magic DRC, KLayout and LVS
  (`tests/macro_check.sh reg_pair`); the XC chain macro (`macros/xc_chain`) is placed but not yet wired.
- `bench/energy/run.sh`: one ngspice session comparing the XC, SR and kit nand4/nor4 chains built from the
  cells' extracted netlists (no macro wiring yet); writes `build/energy/energy.{csv,md}`.

## Times here (measured 2026-12-16 on this 8-core machine; 16 cells incl. two variants)

| command | jobs | wall time |
|---|---|---|
| `make` (fresh clone: cells, array, LEF, dynamic-cell measurements) | `-j2` | 28 s |
| `make test` (after `make`) | `-j2` | 76 s |
| `.ci/run` (fresh clone, `make -j8 test`, everything) | `-j8` | 72 s |
| `make` after changing one keeper width in `tech/domino.tcl` | `-j8` | 36 s |

`make -j2` limits make's jobs, but the bench scripts start their ngspice sessions side by side (four for the
dynamic cells, two for the support cells), so on a real 2-core machine expect about three times these
figures (CPU time of a full `.ci/run` is about 7 minutes). The longest serial parts of `make test` are the ngspice benches (one job) and KLayout on the array (about
7 s; KLayout costs about 4 s a GDS). `make gate` runs the DRC/LVS/LEF/damage checks without the benches.
