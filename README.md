# voltdom — dynamic-logic standard cells for SKY130

```sh
make          # check tools and PDK, build every cell (.mag .gds .lef .spice) and the library views, the chain
              # macros (checked), and measure them: build/reports/cells.md and the energy table build/reports/energy.md;
              # the multiplier (routed, all 256 products at tt and ss) against the kit's, full reliability (hours)
make test     # every check on every cell, macro and block; ends with "N passed, N failed" (about 31 min on 8 cores)
```

voltdom is an open library of dynamic-logic (Domino) standard cells for the SkyWater SKY130 process at 1.8 V:
cross-coupled dual-rail Domino NAND4/NOR4, single-rail Domino AND4/OR4, a static register, and the support
cells a row needs (tap, decap, fill, tie-hi/lo, diode, spare). Every transistor comes from Magic's sky130
device generators, placed and wired by Tcl procedures on the library's own 2.38 um row (site `voltdom_site`,
0.46 x 2.38, seven 0.34 um met1 pitches). Each cell is clean in Magic `drc(full)` and the kit's KLayout deck,
alone and abutted with every other cell in every orientation, matches LVS against a hand-written schematic,
works on its extracted netlist, and routes in OpenROAD. Chains of the cells are tiled into macros by Tcl and
measured against the same chain built from the kit's `sky130_fd_sc_hd` cells.

**Headline (tt 1.80 V 25 C, random data, tiled macros with parasitics): the static kit chain spends the least
energy per operation: SR-Domino 1.47x and XC-Domino 2.05x of its 260 fJ, and neither domino chain is faster yet**
(`reports/energy.md`; the targets still open are in `UNMET.md`).

![energy per operation against delay](reports/energy.svg)

## Using the cells
- Views: `views/voltdom.lef` (cells), `views/voltdom.tlef` (site, layers, vias), Liberty at three corners
  `views/voltdom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`, Verilog models `views/voltdom.v`; the GDS of
  each cell is built by `make gds` into `build/gds/` (never committed). One datasheet per cell: `docs/cells/`.
- OpenROAD-flow-scripts: `platform/voltdom/` is a platform folder (`PLATFORM_DIR=<voltdom>/platform/voltdom`);
  `blocks/showcase/config.mk` is a design config to start from (`docs/orfs.md`).
- Plain OpenROAD: `scripts/block_flow.tcl` places and routes any netlist of voltdom cells (`docs/block.md`).
- Change a size (keeper, precharge, foot, pull-down, inverter; `tech/domino.tcl`) and re-measure:
  `make measure XC_KEEPER_W=0.5` (a name or value out of its range is refused before anything is built).
- Needs magic, netgen, klayout, ngspice, openroad, sta, iverilog, python3 and the sky130A PDK
  (`PDK_ROOT=/opt/pdk PDK=sky130A` by default); `make` names whatever is missing. Everything generated goes to
  `build/` (`make B=/other/dir` moves it); `make -j` is safe. `make reports-update` copies the reports of a full
  `make test` and `make measure` to `reports/`. Apache-2.0 (`LICENSE`), version in `VERSION`, `CHANGELOG.md`.

Each cell lives in `cells/<cell>/` (layout Tcl, hand-written SPICE schematic, Verilog model, description); see
`docs/CONVENTIONS.md` and `docs/row.md`.

## What `make test` checks (each check writes `PASS`/`FAIL` lines to `build/results/*.res`)

| check | on | passes when |
|---|---|---|
| `drc_magic-<cell>` | tap\|cell\|tap | Magic `drc(full)` reports 0 errors |
| `drc_klayout-<cell>` | the same GDS | `sky130A_mr.drc` with feol, beol, offgrid: 0 items |
| `lvs-<cell>` | extraction vs `cells/<folder>/<cell>.spice` (built with `FOOTED=0`: `<cell>.footless.spice` when the cell has one) | netgen "Circuits match uniquely", no "property errors", equal port sets (netgen exits 0 on a mismatch, so its report is read) |
| `footless-<cell>`, `damage-footless-lvs` | every dynamic cell built with `FOOTED=0` into `build/variants/footless/` by a sub-make (`mk/footless.mk`) | Magic drc(full) and the kit deck 0, LVS against `cells/<cell>/<cell>.footless.spice`, the tt function bench right; the footless layout against the footed schematic fails LVS |
| `drc_*-array` | `build/gds/voltdom_array.gds` | both decks 0: every cell beside every cell in both orders, taps at least every tap pitch, an MX row sharing VPWR and a third row sharing VGND |
| `abut-klayout`, `abut-magic`, `abut-npc4` | KLayout merge of the cells' own GDS (`scripts/abut_merge.py`, `mk/abut.mk`), no Magic parent | kit deck 0 items and Magic `drc(full)` 0: every ordered pair of library cells in N\|N, N\|MY, MY\|N, MY\|MY, each row once as an N and once as an MX row sharing VPWR and VGND, taps at the tap pitch; no npc within 0.09 of a gate (npc.4) |
| `abut-macro-<m>`, `abut-block` | Magic-written macro / showcase GDS, each cell replaced by its own GDS and parent implant shapes removed (`scripts/signoff_merge.py`) | both decks 0 (the sign-off merge; Magic's own GDS stays checked by `macro-*`, `block-*`) |
| `damage-abut-*` | copies in `build/damage/abut` | srand4_1 with nsdm 0.1 um short of its edge fails the kit deck (also in the sr_chain sign-off merge); fill_1 with a diffusion 0.05 from its edge fails both decks; a tie cell's npc near its gate fails npc.4 |
| `lef-views` | `views/voltdom.lef` | equals the LEF regenerated from Magic (`make lef-update` rewrites it) |
| `access-<cell>`, `access-damage` | each cell alone on a row in OpenROAD | the router's own pin access (`pin_access`, `scripts/pin_access_drt.tcl`, signals met1-met5) finds at least 2 access points on every signal pin (counts per pin in each `cell.md`, `make access-update`); a copy of srand4 with met1 OBS over Y fails |
| `damage-*` | damaged copies in `build/damage/` | the check rejects the copy (see below) |
| `sim*` | `bench/run_sims.sh` | support cells on their extracted netlists at tt 1.80 V 25 C and ss 1.60 V 100 C: spare gates against their Verilog model, tie output under load, diode, decap capacitance, tap continuity |
| `func-*`, `share-*`, `glitch-*` | `bench/domino/run.sh` | dynamic cells and the register on their extracted netlists at tt and ss: every input word through precharge and evaluation against the Verilog model (Icarus); worst charge-sharing sequence: droop and output glitch within limits (a pull-down that is not a plain stack, e.g. dual-rail XOR/MAJ: the sequences of the best switch-level score over every 2- and 3-word sequence, `bench/domino/share_search.tcl`, and every pair of words, all simulated, the worst reported) |
| `hold-*`, `hold-steps`, `damage-hold-*` | `bench/reliability` (`mk/reliability.mk`, docs/reliability.md) | keeper hold run to failure on every dynamic cell (`make test`: sf 1.80 V 100 C, 100 us; `make`: ff/tt/ss/sf/fs at 100 C, 10 ms), rail case and XC's both-rails-floating case, off inputs at the glitch limit: hold time and lowest clock as numbers; the minimum clock's phase held with a 2x margin; the same run at a tenth of the step agrees; the cut-keeper copy holds at least 10x shorter |
| `mc-hold-*`, `mc-share-*`, `noise-*`, `damage-noise-*`, `droop-row-*`, `droop-bite-*` | the same, docs/droop.md | the kit's mismatch corners (`*_mm`): hold at 3 sigma above the stated minimum clock, charge-sharing droop and glitch mean + 3 sigma within limits; a glitch up to the stated limit on an off input leaves every dynamic cell's output correct (the cut copy fails); a row of stages all evaluating on the block's grid model stays under 5 % droop with the stated decap per stage, and over it without |
| `damage-bench-*` | `bench/domino/run.sh` | hand-made broken netlists (`tests/cases/voltdom__case_*`, among them a MAJ3 rail with 15 fF on its inner node, found by the searched sequence) and a register with Q/Q_N swapped fail |
| `lib-*` | `tests/cases/lib_*.tcl` | the generator library refuses bad input |
| `macro-*`, `damage-macro-*` | `macros/<m>` via `tests/macro_check.sh` | Magic drc(full) 0, KLayout 0, LVS against the hand netlist; damaged copies rejected |
| `energy-*` | `bench/energy` (`mk/energy.mk`) | every chain macro captures the right words at tt and ss; wrongly tied copies fail |
| `droop` | `bench/droop` | supply droop of the XC macro behind 10 ohm under 5 % VDD, with and without decap reported |
| `liberty-*` | `bench/liberty` (`mk/liberty.mk`) | views equal the regenerated ones, one arc per cell re-simulated within 10 %, OpenSTA reads them, a halved delay is caught |
| `lef-pins*`, `lef-tlef`, `verilog-views` | `mk/block.mk` | LEF pins lie on their layout shapes (a moved pin is caught), tech LEF, one-file Verilog compiles |
| `block-*` | `blocks/showcase` | OpenROAD place and route with 0 router DRC, 0 DRT-0073, every cell output and multi-pin net wired, Magic-merged GDS clean in both decks, LVS, OpenSTA at three corners; `block-drc_merge`: the routed DEF merged by KLayout with the cells' own GDS (`scripts/def_merge.py`) 0 in the kit deck |
| `route-<block>-*` | `mk/route.mk`: xc_chain, sr_chain (hand netlists via `scripts/spice2v.py`), random netlists (`scripts/gen_random_block.py`, seeds 1 and 2, 40 % and 60 % utilization) | the same checks as the showcase on `scripts/block_flow.tcl` (signals met1-met5): routed with 0 violations and 0 DRT-0073, all multi-pin nets wired, taps, Magic DRC, KLayout, LVS, KLayout merge (`drc_merge`) |
| `orfs-route`, `orfs-drc_klayout`, `orfs-drc_magic`, `orfs-lvs` | `platform/voltdom` with `blocks/showcase/config.mk`, run by OpenROAD-flow-scripts (`$FLOW_HOME`) floorplan to detailed route and GDS merge (`scripts/orfs_run.sh`, `mk/orfs.mk`, `docs/orfs.md`) | 0 router violations and no DRT-0073; ORFS's merged GDS: kit deck 0 items, Magic drc(full) 0; netgen LVS of its extraction against the routed netlist matches |
| `orfs-damage` | copies in `build/orfs/check/damage` | a cell moved 0.23 um fails both decks, swapped inputs fail LVS, route logs with DRT-0073 or violations fail |
| `datasheets-views`, `datasheets-damage` | `docs/cells/<cell>.md` and `.png` (`make datasheets-update`, `scripts/datasheet/`, `mk/datasheets.mk`) | the committed datasheets equal the regenerated ones above their "Checks" heading, PNGs byte for byte; a changed figure, a missing and a stray datasheet are caught |
| `kit-xor*` | `scripts/kit_xor.py` | no cell equals a sky130_fd_sc_hd/hdll cell; a kit cell and its shifted copy are found equal |

Cells are found from `cells/*/layout.tcl`; a folder may add variants with a `variants` file
(`<cell> VAR=value ...` a line, e.g. `voltdom__spare_1_untied VD_UNTIED=1`), which are gated but are not
library cells. Cells with shorted ports (the tap: VPWR/VPB, VGND/VNB) are extracted with
`ext2spice short resistor`, and their schematics draw the shorts as 0-ohm resistors.

Damage tests (`tests/damage_*.sh`) rebuild a real cell with a patch from `tests/cases/dmg_*.tcl`:
a met1 shape 0.10 um from the VGND rail (m1.2 is 0.14; both decks must flag it, and the same shape at
0.14 must pass both); the tap's only substrate contact and a tie cell's only gate contact left out (LVS);
the tie cell's inner node cut and the untied spare's NAND2 inputs swapped (LVS).

## Dynamic cells and their sizes
Cross-coupled Domino NAND4/NOR4 (`voltdom__xcnand4_1`, `voltdom__xcnor4_1` and drive 2 `voltdom__xcnand4_2`,
`voltdom__xcnor4_2`: dual-rail, each keeper gated by the opposite dynamic node; every device folded into fingers,
widths `vd::dsize <key> <drive>`; drive 4 is not drawn, see UNMET.md), single-rail Domino AND4/OR4 (`voltdom__srand4_1`, `voltdom__sror4_1`) and the
static negative-edge register `voltdom__dfn_1` (launch and capture; clock scheme in `docs/clocking.md`).
The SR drawing procedures are `lib/domino/sr.tcl`. The dual-rail SR-Domino gates of the Wallace tree (issue 13:
AND2, XOR2/XNOR2, MAJ3, XOR3) are work in progress in `wip/` (`wip/README.md`): not library cells yet.
In the XC style, the AND2 and MAJ3 of the tree are library cells (`voltdom__xcdand2_1`, `voltdom__xcdmaj3_1`, drawn by
`lib/domino/xcd.tcl`: no met1 over the input pins' band); its XOR2 and XOR3 are not drawn yet.
Every size of the dynamic cells (keepers, precharge, foot, pull-down, inverters) is held in
`tech/domino.tcl`; layouts read it and schematics carry it as placeholders (`w={xc_keeper_w}`), so after
changing one value `make` rebuilds the cells and re-measures them, and `make test` checks them again.
`reports/cells.md` lists every cell's size, devices, checks, lowest clock and worst droop.

## Macros: `macros/<m>/`, `lib/tile.tcl`
Each macro folder holds `macro.tcl` (placement and nets by pin name, no coordinates of wires), a hand-written
structural netlist `voltdom__<m>.spice` and the list of cells it uses. `lib/tile.tcl` places rows of our
template (taps at the tap pitch, fill, MX rows sharing rails), finds pin access points from the cells' LEF and
routes every net with met2 branches and met3 trunks (same-net notches bridged, nets re-ordered when one finds
no trunk); `scripts/build_macro.tcl` writes the GDS and the flat extraction (`.lvs.spice`, `.pex.spice` with
parasitic caps). `tests/macro_check.sh <m>` (in `make test` as `macro-<m>`): Magic drc(full), the KLayout deck,
netgen LVS against the hand netlist.

| macro | what | size |
|---|---|---|
| `xc_chain` | launch `dfn_1` -> six XC-Domino stages (NAND4, NOR4, ...) as inverters on A/A_N -> capture `dfn_1` | 50.14 x 7.14 um |
| `sr_chain` | the same with SR-Domino AND4/OR4 | 45.08 x 7.14 um |
| `kit_chain` | the reference: kit `nand4_1`/`nor4_1`/`dfrtn_1`/`conb_1` instantiated from PDK_ROOT, the kit's 2.72 um row, same procedures | 30.36 x 8.16 um |
| `reg_pair` | two registers, the smallest tiling example | 13.34 x 4.76 um |

The chains run right to left (an XC/SR cell has its output at its left edge and A at its right), three rows:
stages in rows 0 and 2, and the middle row holds each stage's tie cells right over the pins they tie, plus
decap. `damage-macro` shows the checks bite (stage inputs swapped: LVS fails; a stray met2 square: both DRC
decks fail). Energy, delay, fmax and droop of the three chains: `make measure`, see `docs/energy.md`.

## Views and blocks
- `views/voltdom__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`: NLDM Liberty characterized on the
  extracted netlists by `bench/liberty/` (`make liberty-update`); `docs/liberty.md`.
- `views/voltdom.lef` (cells), `views/voltdom.tlef` (site and layers), `views/voltdom.v` (all Verilog models).
- `blocks/showcase`: a netlist using every cell, placed and routed by OpenROAD on our site, then Magic DRC,
  KLayout and LVS of the merged GDS; `docs/block.md`.
- `kit-xor`: no cell of ours equals a kit cell (XOR of diff, tap, poly, li1, met1 against every
  sky130_fd_sc_hd/hdll cell at two alignments); `docs/kit_xor.md`.

### What the chains measure (`make measure`, `reports/energy.md`)
tt 1.80 V, random data, tiled macros with parasitics (`make -j8 measure`, 2026-12-16): the kit chain 260 fJ/op,
SR-Domino 384 fJ/op (1.47x), XC-Domino 534 fJ/op (2.05x); the kit chain is also faster (523 MHz against 284/314
MHz). On this library the static kit chain spends the least energy per operation; the clock and the every-cycle
precharge of the dynamic nodes are what the domino chains pay. `make measure XC_KEEPER_W=0.5` (any size in
`tech/domino.tcl`, upper-cased; refused before anything is built when unknown or out of range) rebuilds only the
cells that read it, their macro, and re-runs only that chain's ngspice sessions (one per chain, corner and
pattern, fmax in the worst pattern's session, fast settings checked within 1 % of a careful run by
`make measure-accuracy`; `docs/energy.md`). The decap droop bench (`make droop`, 10 ohm supply) finds 0.5 % VDD
with or without the macro's decap.

`make test` runs every check in one make -j (`scripts/ci_times.sh`): the stages (build, then one per `mk/*.mk`
fragment holding that fragment's results, the longest first: wallace4, route, reliability, liberty, ..., then
cell-checks, damage, sims, other) start in that order and overlap, so a stage's long single job (the multiplier's
routing, a random block) no longer leaves the other cores idle. Every recipe line is timed (`scripts/timed_sh.sh`) and
`reports/ci-times.md` gives each stage's CPU time and the whole run's wall and CPU time.
Every ngspice session is a make target of its own (Liberty: one per cell and corner; sims: one per corner; domino:
seven; energy: tt, ss, droop), with one OpenMP thread (`NGSPICE_THREADS`, default 1), so `make -jN` never runs more
than N sessions. Every unit of a long step prints a line with a count as it finishes, e.g.
`[7/18] liberty ss voltdom__xcnand4_1 41 s`, `[4/9] energy tt xcbad_random capture FAIL (damaged copy: must fail),
300.13 fJ/op; session 101 s`, and at the end one line for the run (`[stages] ... in one make: W s wall, CPU C s`).
`.ci/run` first prints `UNMET.md` when the root holds one; its last line stays "N passed, N failed".

## Times (measured 2026-12-16 on an 8-core machine shared with other jobs)

| command | cores | wall time |
|---|---|---|
| `.ci/run` on a fresh clone (`git clone /work/main /tmp/u3; cd /tmp/u3; .ci/run`, main at 72595b2) | 8 (one other ngspice job) | 30 min 41 s (917 passed, 0 failed); 11 436 s of CPU |
| the same at cd95140 (`reports/ci-times.md`) | 8, shared (load 15 to 20) | 63 min 24 s (909 passed, 0 failed); 12 464 s of CPU |
| `.ci/run` on 2 cores | 2 | not measured since the multiplier, reliability and SR drives joined; at least the CPU time over two cores, about 104 min (`UNMET.md`) |
| `make` (everything: cells, macros, measure, the multiplier's 256-product sessions, the kit multipliers, full reliability) | 2 | not measured; its parts: the two 256-product sessions about 45 and 90 min of CPU (docs/multiplier.md), the kit multiplier sessions 15 to 20 min of CPU each (docs/multiplier_kit.md), full reliability 68 min at -j2 before its split (docs/reliability.md): several hours |
| `make measure` after a full `make measure` | 8 | 1 min 50 s |
| `make measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.5` after a full `make measure` (the keeper loop, tt table) | 2 | 45 s (load 6 to 7), 55 s and 74 s under load 11 to 14 |
| `make measure XC_KEEPER_W=0.54` (both corners, fmax) | 2 | 1 min 38 s |

Where `make test`'s time goes (`reports/ci-times.md`, CPU s): routing 3 989 (the four random blocks 867 to 1 565 s each
on the loaded machine, nearly all of it the detailed router), the multiplier 1 818 (its OpenROAD route 1 039 s, the
16-word product sessions at tt and ss), Liberty 1 747, reliability 1 236, abutment 850, energy 812. The stages overlap
in one make, so on 8 cores the wall time follows the longest chain (the cells, then the slowest random block or the
multiplier's route and its ss product session). ngspice runs one OpenMP thread per session (its default of two,
with sessions side by side, slowed the 2-core run 10 to 20 times before).
`make gate` runs the DRC/LVS/LEF/damage checks without the benches.
