# Changelog

voltdom keeps one entry per version; `VERSION` holds the current one. No release or tag is cut while
`UNMET.md` holds a row, so these are development versions.

## 0.3.0 (in progress)
- `make test` runs every stage in one make -j (stages started longest first, overlapping); `reports/ci-times.md` gives
  each stage's CPU time from every recipe line timed by `scripts/timed_sh.sh`.
- Reliability benches: one session per bench and cell (decks of at most 25 instances) joined for the judge; the
  reduced mismatch checks draw from a fixed seed (they were flaky with ngspice's process-id seed).
- The showcase block holds every library cell again (the SR _2/_4 drives on a clock delayed by clkdly_1, XC AND2/MAJ3),
  10 rows of 96 sites; footless schematics of the multiplier cells (srd*, xcd*).
- `make wallace4-bench`: the OpenROAD multiplier beside the kit's hand multiplier in the multiplier bench at the
  domino's measuring clock.
- SR _1 cells (`voltdom__srand4_1`, `voltdom__sror4_1`, `voltdom__srd{and2,or2,xor2,ao21,oa21}_1`): the input gates sit
  one routing track (0.46) apart on the li1/met2 tracks (`sr::pd_x`, was the 0.44 shared-column pitch, which left
  the pins off the tracks), the foot's pad joined to the CLK pad in poly, and every input pin spans the met1 track
  heights 1.53 and 1.87 (and 1.19 where no X mcon is beside it, `sr::inpins`). Widths unchanged. The Wallace
  multiplier (`route-wallace4_sr`, W4_UTIL 35) routes in 6 detailed-route iterations instead of 10, 298/137
  violations after iterations 0/1 instead of 553/467, droute 579 s instead of 1450 s (same loaded machine);
  random_s1_u40 5 iterations instead of 7, 352 s instead of 414 s (run side by side).
- SR-Domino drives: `voltdom__srand4_2/_4`, `voltdom__sror4_2/_4` (sizes `vd::dsize key drive`), every device folded into
  `drive` fingers of the _1 width sharing contact columns, each input's fingers on one poly bar and pad
  (`lib/domino/sr_fold.tcl`, `sr::setup drive`); the _4 cells carry their own well tap (`vd::welltap`). Footless
  schematics `cells/<cell>/<cell>.footless.spice` for every SR cell (LVS clean against FOOTED=0 builds).
- Reliability that measures (issue 12, `mk/reliability.mk`, `bench/reliability`, docs/reliability.md, docs/droop.md):
  keeper hold run to failure (10 ms, five hot corners, XC's both-rails-floating case), 200-sample mismatch runs on
  the kit's `*_mm` corners for hold and charge-sharing droop, input-noise curves beside the kit nand4_1, decap sized
  on the block's grid model (`tech/decap.tcl`, `bench/droop/row.tcl`). The stated minimum clock is now 10 MHz (XC's
  floating case); the noise limit 50 % of VDD up to 1 ns. Keeper hold left bench/domino.
- `UNMET.md`: the one list of figures not yet met, printed by `.ci/run`.
- LICENSE (Apache-2.0, as the SKY130 kit), VERSION, this changelog.
- `platform/voltdom`: an OpenROAD-flow-scripts platform; `make orfs` (in `make test`) routes the showcase with it
  and checks the merged GDS (kit deck, Magic, LVS); `docs/orfs.md`.
- `docs/cells/<cell>.md`: one datasheet per cell with a layout picture (`make datasheets-update`).
- SR drawing procedures moved to `lib/domino/sr.tcl` (srand4/sror4 unchanged), `vd::transform` draws a shifted or
  mirrored copy; the domino bench searches the worst charge-sharing sequence of pull-downs that are not plain stacks
  (damage case `voltdom__case_maj3_sharing`). Work in progress, not library cells: the dual-rail SR-Domino AND2,
  XOR2, MAJ3 and XOR3 of issue 13 in `wip/` (`wip/README.md`, `wip/check.sh`).
- Liberty ff -40 C: the XC cells' precharge leakage was an unconverged operating point (643.8 nW, now 0.009352 nW);
  leakage ops converge (itl1 5000) or are refused; checks `liberty-leak` and `liberty-op` (`docs/liberty.md`).
- Row template: nsdm/psdm bands and npc stubs to every cell's edges, so any two cells abut in any orientation on a
  KLayout merge of their own GDS (no Magic parent patches); `abut-*` checks all ordered pairs in both decks.
- Pin access judged by OpenROAD (`access-<cell>`: >= 2 access points per signal pin); the xc cells' inputs sit on
  the router's 0.46 um tracks (17 sites, was 16) and Y_N/Y are offered on met1; the home-made access check is gone.
- Routing tests: the showcase with every output connected, the xc/sr chain netlists and four seeded random blocks
  placed and routed by OpenROAD (met1-met5), each with Magic and KLayout DRC, LVS and a KLayout DEF merge.
- Strict knobs: an unknown make variable, a non-number or a value out of its range is refused before anything is
  built; tools and PDK are checked on every run; a size rebuilds only the cell family that reads it.
- `make` writes its reports into `build/reports/`; `make reports-update` copies them to `reports/`.
- CI on 2 cores: one ngspice thread and one session per make job; Liberty one session per cell and corner; energy one
  session per chain, corner and pattern with fmax in it, `.save`d vectors, fast settings checked within 1 % of a
  careful run; progress lines per finished unit.
- Energy plot as SVG with title, axis units and legend (`reports/energy.svg`).
- XC-Domino dual-rail AND2 and MAJ3 of the Wallace tree (`voltdom__xcdand2_1`, `voltdom__xcdmaj3_1`,
  `lib/domino/xcd.tcl`): inputs joined in poly only, no met1 over the input band; routing block `blocks/xcd_route`.
  The domino bench runs the charge-sharing sequences in decks of their own (at most 25 instances, own length).
- Liberty leakage operating points at gmin 1e-17 (the 17-site xc precharge state at ff -40 C converges there).
- Liberty dfn_1 leakage: states by a 1 ms transient at gmin 1e-18 (was 1 us at 1e-12, not settled: ff -40 C
  0.1577 -> 0.02022 nW, tt 0.2153 -> 0.0913 nW); a state not settled or not holding Q is refused.

## 0.2.0
- Chain macros tiled by `lib/tile.tcl`: `xc_chain`, `sr_chain`, `kit_chain` (reference), `reg_pair`.
- Energy and delay of the three chains (`make measure`, `reports/energy.md`), supply droop bench.
- Views: Liberty at tt/ss/ff, library and tech LEF, Verilog; OpenROAD showcase block with DRC, LVS, STA.
- kit-xor: no cell equals a sky130_fd_sc_hd/hdll cell.

## 0.1.0
- Row template (0.46 x 2.38 um site), placement and wiring procedures over Magic's sky130 device generators.
- Cells: XC-Domino NAND4/NOR4, SR-Domino AND4/OR4, static negative-edge register, tap, decap, fill,
  tie-hi/lo, diode, spare; each with DRC (Magic, KLayout), LVS against a hand schematic, and benches.
