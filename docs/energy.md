# Energy, delay and fmax of the six-stage chains (issue 4)

`make measure` measures the XC-Domino, SR-Domino and kit (sky130_fd_sc_hd nand4_1/nor4_1 with dfrtn_1 registers)
six-stage chains on the **tiled macros' flat extractions with parasitic caps** and writes `reports/energy.md`
(the table, laid out like Table I of the reference paper: every figure also as a ratio to the kit chain),
`reports/energy.csv` (`style,corner,pattern,energy_fJ,delay_ps,fmax_MHz,area_um2`) and `reports/energy.svg`
(energy per operation against delay, random data, with title, axis units and legend: xc red, sr blue, kit black;
tt filled, ss hollow; written as SVG by `bench/energy/plot.py` with the standard library, as matplotlib is not
installed). `make droop` runs the decap droop bench.

## What is simulated

- **Netlists**: `$(B)/macros/voltdom__<style>_chain.pex.spice` (`.subckt <cell>_flat CLK D Q VGND VPWR`: launch
  register, six stages, capture register, ties, decap, taps, routing; built by `mk/macros.mk` when present). A style
  whose macro does not exist yet falls back to a chain assembled from the cell netlists (`build/spice/<cell>.pex.spice`,
  the kit's spice for the kit chain; tied inputs straight to the rails; no wiring, taps or decap); the table's
  `source` column says which (`macro` or `cells`), so a comparison of a macro against a cell-level chain is visible.
  `MACROS=0 bench/energy/run.sh` forces the cell-level chains.
- **Sessions** (`bench/energy/run.sh session CORNER STYLE PATTERN FMAX`, each a target of `mk/energy.mk`, so make's
  `-j` decides how many run at once; one OpenMP thread each, `NGSPICE_THREADS`; a progress line as each ends): one
  ngspice session per chain, corner (tt 1.80 V 25 C, ss 1.60 V 100 C) and data pattern: `random` (16-bit LFSR, fixed
  seed, about 50 % activity), `worst` (the bit toggles every cycle) and `idle` (data held low). A session loads the
  models once (about 5 s of its time) and simulates one chain only; the `worst` session then runs the fmax bisection
  on the same chain (its clock and data sources altered), so fmax comes from the session that measures that pattern's
  energy. Three short sessions run the damaged copies at tt. Results: `$(B)/energy/s/<corner>/results_<name>.txt`.
  Each session depends only on its own chain's netlists (the macro, and for the cell-level fallback its cells) and
  the bench settings, so after a keeper change make re-runs the sessions of that chain only and keeps the others;
  `FMAX=0` takes an up-to-date `worst` session with fmax instead of running one. Only the measured vectors are kept
  (`.save` of the chain's supply and clock-driver currents, its clock, Q and the capture register's D): a session of
  the XC macro stayed under 245 MB (one session holding every vector of the flat macros grew to 1.7 GB).
- **Clock**: one PWL source, low (precharge) in the first half of each period, high (evaluate) in the second, 50 ps
  edges, through a kit `clkbuf_4` per chain on its own supply `vck_<chain>`; D changes at mid-cycle (half a period of
  setup and hold at the launch register); Q loaded with 5 fF.
- **Energy per operation** = (chain supply + clock driver supply) integrated over the measured cycles (after 2 warm-up
  cycles) / number of words. Split: `clk` = the clock driver's supply (the macro's own clock wiring and the clocked
  devices' gates are charged from it); `leak` = the chain supply current with the clock held low and data held
  (mean over the last of `LEAKCYC`=4 periods after the run) x VDD x T; `data` = chain supply - leak (for domino this
  includes the precharge/evaluate of the dynamic nodes, which happens every cycle whatever the data).
- **Delay** = buffered launch clock edge (falling) to the capture register's D (net `capture.D` of the macro) settled at
  90 %/10 % VDD, worst word. For domino that includes the precharge half period, so `eval` (rising clock edge to D
  settled) is given as well; EDP is reported both as E x delay and as E x 1/fmax.
- **fmax**: per chain, bisection (`FMAX_STEPS`=9: a geometric grid of 0.55 % at tt, 0.7 % at ss) on the clock period between `FMAX_PMIN`=0.3 ns (assumed failing)
  and the energy run's period (known working), each trial 6 cycles of the toggling word with bits 1..3 checked at
  the capture register's Q just before the next capture edge; the bracket is printed in the capture checks.
- **Area**: the macro's box (`size_um W H` of `$(B)/macros/<cell>.magic.rpt`); cell-level fallback: the 8 cells' LEF boxes.
- **Correctness**: every captured word is compared with the launched one (Q at 90 %/10 % VDD); a chain with one wrong
  word is `FAIL` and gets no energy, delay or fmax (the csv row says FAIL). Bite tests: `xcbad`, `srbad`, `kitbad` are
  the same macros with every device gate on stage 3's chain input (net `s3.A`, or `s2.Y` if that is the label Magic
  kept) moved to VGND, written at run time into `$(B)/energy/s/tt/<session>_<cell>_flat_bad.sp` (cell-level fallback: stage 3's
  first tied input on the wrong rail); each must FAIL (`PASS energy-bites-*`).

## Floorplan of the chain macros (issue 11: chains that waste less)
The clock switches every cycle, twice; in the first macros (two logic rows of three stages, side by side, a met3 CLK
trunk per row joined by a spine) the CLK net carried 21.6 fF of wire in the XC chain and 16.4 fF in the SR chain,
against the kit chain's 8.0 fF. The chains are now stacked one stage per row (macros/xc_chain/macro.tcl): every stage at
the same x, so the CLK pins line up and CLK is one vertical met2 wire (`tile::column`) with a via stack per pin; row 0
the launch register, rows 1..6 the stages with their ties, row 7 the hold buffer and the capture register, a decap_4 at
the start of each row under the VGND/VPWR strap. Extracted (bench/energy/netcaps.py, appended to reports/energy.md):

| macro | CLK wire fF before | now | per stage now | dynamic node per stage now (cell alone) |
|---|---|---|---|---|
| xc_chain | 21.57 | 7.02 | 1.17 | XP 3.39 (2.81), XS 1.58 (1.40) |
| sr_chain | 16.39 | 7.03 | 1.17 | X 1.88 (1.57) |
| kit_chain | 8.00 | 8.00 | 1.33 | - |

(The cells' own CLK wiring is 0.48 fF per XC/SR stage and 0.34 fF per register of these totals.) The dynamic nodes are
drawn inside the cells; the macro adds 0.2-0.6 fF of coupling from routes over them (before: XP 3.43, XS 1.57, SR X
1.9: no change). The stacked macros are 18.40 x 19.04 um (350 um2, before 358 um2 for XC); the `_dly` macros 19.32 and
20.70 um wide. Net order: `tile::routeall` keeps the order that routed last time ($(B)/macros/<cell>.order, first from
macros/<m>/<cell>.order), so a rebuild after a size change routes in one pass; with the met1 obstructions filtered to a
pin's neighbourhood and the spacing checks to shapes in the same 1 um band of y, the XC macro routes in about 1.2 s
(was 14 s; the same shapes, .mag identical).

## Clock-scheme knobs (issue 11; docs/clocking.md)
- `DUTY=0.3..0.7` (default 0.5): the precharge (CLK low) share of the period, for the chains and their registers (the
  bench's clock PWL and the fmax trials' pulse). A changed duty re-runs every session (it is in the session stamp).
- `CLOCK=common|delayed`: the domino chains measured on their delayed-clock macros (`<style>_chain_dly`: stage k >= 2
  clocked through k-1 voltdom__clkdly_1 cells; the capture register on stage 6's clock). The kit chain is the same in
  both. Only the domino chains' sessions re-run (their own stamp). The fmax trials read each captured bit a capture-clock
  lag later (measured in each trial from the capture register's clock net).
- `DRIVE=1|2|4`: the chain macros built from the dynamic cells of that drive (voltdom__xcnand4_<DRIVE> ...; the hand
  netlists and cell lists are rewritten by tests/macro_check.sh); a drive whose cells are missing stops make at once
  (`voltdom: DRIVE=2: the library has no voltdom__xcnand4_2 ...`).
- `make hold`: the hold checks of both schemes at ss and ff (docs/clocking.md).

## Sweep (`make sweep`)
Energy per operation, delay, fmax and area of each style over drive (`SWEEP_DRIVES`, default: the drives whose cells
exist), keeper width and length (`SWEEP_XC_KEEPER="0.42/0.15 0.84/0.15"`, `SWEEP_SR_KEEPER="0.42/0.6 0.42/0.4"`, W/L in
um), duty (`SWEEP_DUTY="0.4 0.5"`) and clock scheme (`SWEEP_CLOCKS="common delayed"`), at `SWEEP_CORNERS="tt ss"`, on the
extracted macros. Each size point builds its cells and both chain macros (checked: DRC both decks, LVS) in
`$(B)/sweep/b/<point>` by a sub-make; each sweep point is one ngspice session (bench/energy/sweep.sh: 8 cycles of random
data, then the toggling word with a 7-step fmax bisection) and a make target, so `make -j2 sweep` runs two at a time;
plus the kit chain per corner and the two registers alone (macro reg_pair) per corner and duty, for the registers' share.
bench/energy/sweep_report.py writes `$(B)/reports/sweep.csv` (one row per point), `sweep.md` (Table I layout: each style
at its least energy, least energy-delay product and fastest working point against the kit chain at tt and ss, with the
registers' and the clock driver's energy apart and the rest, the style's own logic) and `sweep.svg` (energy per
operation against delay at tt, each style's Pareto front, the kit chain's point; delay = evaluation delay for domino,
propagation delay for the kit chain). `make measure` appends sweep.md to the energy report when it exists.

Measured 2026-12-16 (`make -j2 sweep`: 42 points, 30 min wall, 30 min CPU at load about 20; table in reports/energy.md,
points in reports/sweep.csv, plot reports/sweep.svg): at tt the XC chain spends least at DUTY 0.4 with the common clock
(468 fJ: registers 114.5, clock driver 97.0, its stages 256.5; 2.09x the sweep's kit chain) and is fastest with delayed
clocks (952 MHz, 1.85x the kit chain's 515 MHz, 596 fJ); the SR chain spends least at DUTY 0.4, common clock (299 fJ:
registers 114.5, clock 84.5, stages 100; 1.34x) and is fastest delayed (655 MHz, 1.27x). A shorter precharge (DUTY 0.4)
raises the common-clock fmax by about 20 % (XC 324 -> 395 MHz) for the same energy. XC keeper 0.84 um fails the XC cells'
own DRC (met1.2 in xc4.tcl's drawing), so the sweep's XC widths stop at 0.66. The sweep's random word is 6 bits (8
cycles), so its kit chain reads 223 fJ against make measure's 260 fJ over 16 bits; ratios are within one table.

**Footless (FOOTED=0) in the delayed scheme** (tt, DUTY 0.5, default keepers; `make B=build/footless FOOTED=0` builds the
macros, whose LVS fails because the hand schematics keep the foot; bench/energy/sweep.sh on them): SR 522.8 fJ/op and
872 MHz delayed (409.6 fJ, 346 MHz common); XC 1818 fJ and 952 MHz delayed (1652 fJ, 395 MHz common). Stage 1 is fed by
the static launch register, so with no foot it conducts from VPWR to VGND through the whole precharge whenever its input
is high (about 500 fJ a cycle of static current, the `leak` column); a footless chain needs a footed first stage, which
one FOOTED knob for every cell cannot build.

## Make targets

| command | does |
|---|---|
| `make measure` | rebuilds what changed (cells -> macros via mk/macros.mk -> the sessions of the changed chains), writes the tables, copies energy.{md,csv,png} to `$(B)/reports/` (`make reports-update` copies them to `reports/`), prints the tables |
| `make measure PERIOD=4e-9 NCYC=34 TSTEP=25p CORNERS=tt FMAX=0` | clock period, cycles, step, corners, fmax search on/off (a changed period, cycle count or step re-runs every session; `CORNERS` and `FMAX` only choose which sessions the table needs) |
| `make measure-accuracy [CORNERS=tt]` | every session again at the careful settings (5 ps, ngspice defaults) and each figure compared with `make measure`'s: all within 1 % (`$(B)/energy/accuracy/accuracy.{md,res}`; see "Simulator settings") |
| `make measure XC_KEEPER_W=0.5` (any `tech/domino.tcl` key in upper case) | rebuilds the dynamic cells with that size (see below), then the macros and the bench |
| `make droop [DROOP_RS=10 DROOP_LIMIT=0.05]` | decap droop bench on the XC macro (`bench/droop`) |
| `make test` | adds `energy-quick.res` (tt, 8 cycles, random data: the three chains must capture every word right and their damaged copies must fail; one session per corner), `energy-accuracy.res` (the cheap accuracy check, below) and, with mk/macros.mk, `droop.res` |

### Size knobs
`mk/energy.mk` exports `VD_<KEY>` (e.g. `VD_XC_KEEPER_W=0.5`) to every recipe; `tech/domino.tcl` reads those
overrides (layouts, schematic placeholders and benches alike). Each family of dynamic cells (xc, sr) depends on a stamp
file `$(B)/knobs-<family>.stamp` holding the values of the knobs it reads (`domino_range` in `tech/domino.tcl`; rewritten
only when its content changes; a first stamp with the default sizes gets an old time so creating it rebuilds nothing),
so a changed XC keeper rebuilds the two XC cells, then only the macro that uses them (mk/macros.mk's prerequisites are
the cells listed in `macros/<m>/cells`: xc_chain, not sr_chain, kit_chain or reg_pair), then only that chain's
sessions; dropping the knob rebuilds them again. A macro whose build or check FAILs keeps its old `.pex.spice`;
`make measure` and `energy-quick.res` refuse to measure it (`FAIL energy-macro ...`) rather than report numbers of a
stale netlist. The bench settings that change a session's numbers (`PERIOD`, `SS_PERIOD`, `NCYC`, `TSTEP`, `FMAX_PMIN`,
`FMAX_STEPS`, and the ngspice options) go into `$(B)/energy-session.stamp`, so changing one re-runs every session;
`CORNERS` and `FMAX` only choose which sessions the table is made of.

## Decap droop (bench/droop)
`tclsh bench/droop/droop.tcl <macro.pex.spice> <outdir> RS LIMIT NCYC PERIOD`, one ngspice session at tt 1.80 V 25 C:
an ideal 1.80 V source behind RS (10 ohm) to the macro's VPWR and RS from its VGND to ground, D toggling, clock from a
kit clkbuf_4 on an ideal supply. droop = VDD - min(v(VPWR) - v(VGND)) at the macro pins after 2 cycles. Instances:
the macro as built and with its decap removed (`chain_*`), and an "every stage at once" copy (`once_*`) whose stage
2..6 A/A_N gates are moved onto the launch register's Q/Q_N nets, so at the rising clock edge all six stages evaluate
together; each with and without decap. Decap devices are found structurally in the flat netlist: a pFET (source VPWR)
and an nFET (source VGND) each gated by the other's drain, whose two internal nets touch no other device (a tie cell's
output goes on to other gates and is kept); they and the parasitic caps on their inner nets are removed. The check
passes when the droop with decap is under LIMIT (5 % VDD); `bite` (the decap-less all-at-once copy behind 20 x RS)
must exceed it; `hi_dc` (the all-at-once copy with its decap behind 20 x RS) is information. The table also gives when in
the cycle the minimum falls and the droop within the last evaluation phase alone. Results: `$(B)/droop/droop.md`,
`droop.res`; `make test` runs it (`droop.res`) now that mk/macros.mk builds the macro.

Measured (tt, RS = 10 ohm, 2026-12-16; see `make droop` for the current figures): about 10 mV (0.5 % VDD) with and
without the decap alike; the minimum falls about 0.7 ns after the falling clock edge (precharge of every discharged
dynamic node plus both registers switching), not in evaluation; within the evaluation phase the droop is about 3 mV for
the chain's ripple and about 7 mV when all six stages evaluate at once. At 10 ohm the macro's decap (8 pairs of
0.51 x 0.99 um gates, some tens of fF) has an RC time of well under a picosecond against current pulses of a hundred
picoseconds, so it cannot help; it starts to matter only behind a much higher supply impedance (200 ohm: a few mV
less droop with it than without). The 5 % limit is met without decap at 10 ohm.

| instance | supply R ohm | decap | min VPWR-VGND V | droop mV | droop % VDD | at (ns into the cycle; 0 = falling edge, 2.5 = rising) | evaluation-phase droop mV | limit 5.0 % |
|---|---|---|---|---|---|---|---|---|
| chain_dc | 10 | as built | 1.7905 | 9.5 | 0.53 | 0.72 | 3.3 | under |
| chain_nodc | 10 | removed (16 devices) | 1.7904 | 9.6 | 0.53 | 0.72 | 3.3 | under |
| once_dc | 10 | as built | 1.7912 | 8.8 | 0.49 | 0.72 | 7.4 | under |
| once_nodc | 10 | removed (16 devices) | 1.7911 | 8.9 | 0.49 | 0.72 | 7.4 | under |
| hi_dc | 200 | as built | 1.6721 | 127.9 | 7.10 | 0.76 | 109.6 | OVER |
| bite | 200 | removed (16 devices) | 1.6648 | 135.2 | 7.51 | 0.76 | 115.4 | OVER |


## Simulator settings and accuracy
`make measure` runs ngspice with `TSTEP=100p` (the step, and ngspice's largest internal step), `trtol=1` (default 7:
seven times stricter truncation-error control, so small steps on the clock and data edges and long ones between) and
`reltol=3e-4` (default 1e-3; the integrated supply charge and the leakage need it), one thread, the Sparse solver,
trapezoidal integration (`ENERGY_FAST` in `mk/energy.mk`; `TSTEP` can still be given on the command line). The careful
reference is `TSTEP=5p` with every other setting at ngspice's default. Tried on the XC chain at tt (one session,
18 cycles, random data; CPU seconds on a loaded machine, figures against the 5 ps run):

| settings | CPU s | worst figure off the 5 ps run |
|---|---|---|
| 5 ps, defaults (careful) | 39 (8 cycles) to 250 (all three patterns and fmax) | - |
| 25 ps, defaults | 58 (with fmax) | kit chain clock-driver energy +1.9 % |
| 50 ps, defaults | 50 (with fmax) | kit chain energy +2.1 %, clock driver -1.9 %; fmax one grid step (2 %) |
| 50 ps, KLU solver | 40 (with fmax) | XC energy +0.9 %, XC idle leakage -14 % |
| 50 ps, gear | 73 (with fmax) | XC energy +1.1 %, fmax -2.2 % |
| 50 ps, reltol 2e-3 or 5e-3, or trtol 14 | 50 to 71 | no faster |
| 50 ps, trtol 1 | 17.5 (random only) | XC leakage -1.6 % |
| 50 ps, trtol 1, reltol 3e-4 | 21.5 (random only) | every tt figure of the three chains within 0.5 % |
| 100 ps, trtol 1, reltol 3e-4 (chosen) | about 25 % less than 50 ps | every figure, both corners, within 0.7 % (below) |
| 200 ps, defaults (the coarse case) | 11.5 (8 cycles) | XC delay +2.7 %, evaluation delay +6.3 %: caught |

The fmax bisection has 9 steps (a geometric grid of 0.55 % at tt, 0.7 % at ss; with 7 steps the 2.2 % grid alone
was coarser than the 1 % target), so a flip at the pass/fail edge moves fmax by one grid step, which the check counts.

**The check.** `make measure-accuracy` re-runs every session of `make measure` (three chains x three patterns x
`CORNERS`, fmax included) at the careful settings and compares each figure of each row: E/op, clock-driver energy,
leakage, delay, evaluation delay, fmax; any figure more than 1 % off, a row missing or a capture verdict that differs
is a FAIL (`bench/energy/accuracy.tcl`, writes `$(B)/energy/accuracy/accuracy.{md,res}`). Measured 2026-12-16
(`make -j3 measure-accuracy`, default sizes; the careful sessions took 2006 s CPU, 14 min on 3 loaded cores):

`PASS energy-accuracy TSTEP=100p SPICE_TRTOL=1 SPICE_RELTOL=3e-4 against TSTEP=5p ..., corners tt ss every figure
within 1 % of the careful run (largest -0.70 % at tt sr_worst fmax; 18 rows)`. Largest difference per figure:

| corner | E/op | clk | leak | delay | eval | fmax |
|---|---|---|---|---|---|---|
| tt | 0.10 % | 0.14 % | 0.37 % | 0.52 % | 0.58 % | 0.70 % (one grid step) |
| ss | 0.09 % | 0.13 % | 0.33 % | 0.44 % | 0.52 % | 0.63 % (one grid step) |

(At TSTEP=50p with the same trtol and reltol: largest 0.70 % too.) In `make test`, `energy-accuracy.res` is the cheap
form: the XC chain (the largest netlist) at tt, 8 cycles of random data, no fmax, at the fast, careful and coarse
(`TSTEP=200p`, defaults) settings, three sessions under make's `-j` (about 40 s CPU for the careful one): the fast run
must be within 1 % of the careful one (measured: largest +0.52 %, evaluation delay) and the coarse run must fail the
same comparison (measured: delay +2.66 %, evaluation delay +6.33 %: `PASS energy-accuracy-bites`).

## The keeper loop after issue 11's changes (2026-12-16, afternoon)
`taskset -c 0,1 make -j2 measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.5` after a full `make measure`, on the stacked macros:
**1 min 24 s wall, 76 s CPU** at load average 22 on 8 cores (again at 15:42: 1 min 34 s, 87 s CPU, load 18), with about ten other processes pinned to the same two
cores (before the changes below: 2 min 22 s wall, 77 s CPU, at the same load). What it runs and what each costs in CPU
(measured one at a time): the two XC cells 1 s each; the xc_chain macro 8 s (build, Magic DRC, KLayout, LVS; was 16 s:
routing took 14 s of it, now 1.2 s, see "Floorplan"); the sessions xc random 18 s (18 cycles), xc idle 10 s and xc
worst 12 s (the periodic words over 8 cycles: their steady state; 18 cycles before) and xcbad 8 s; make itself under a
second. On two free cores this is about 9 s of cells and macro, then 48 s of sessions over two cores, about 35 s; the
figure above is what this machine gave under that load, over the 60 s target (UNMET.md).

## Run times on 2 cores (`taskset -c 0,1 make -j2 ...`, 2026-12-16)
The machine (8 cores) was shared: load average 7 to 15 during these runs, and another helper's CI was pinned to the
same two cores (`taskset -c 0,1`), so these are upper bounds; CPU is user time of all processes.

| command (after the previous line) | wall | CPU | what ran |
|---|---|---|---|
| `make measure` (cells and macros built; every session new) | 3 min 8 s (load 7 to 9) | 317 s | 21 sessions |
| `make measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.5` | **45 s** (load 6 to 7) | 69 s | 2 XC cells, the xc_chain macro (11 s) and its check, 4 sessions (xc random, worst, idle, xcbad); sr and kit worst taken from their fmax sessions |
| `make measure XC_KEEPER_W=0.54` (both corners, fmax) | **1 min 38 s** (load 5 to 6) | 173 s | 2 XC cells, xc_chain (12 s), 7 sessions (xc at tt and ss, xcbad) |

Earlier runs of the same loop with the same code and settings, at higher load: the tt loop 55 s (load 13) and 74 s
(load 11 to 14, right after a `make test`), both corners 2 min 1 s (load 11 to 13); a fresh full bench 7 min 38 s while
a `make -j4 test` ran at the same time.

Only the cells that read the knob are rebuilt (the xc family's stamp: `voltdom__xcnand4_1`, `voltdom__xcnor4_1`), and
only the macro that uses them (`macro xc_chain`; sr_chain, kit_chain and reg_pair are not rebuilt), then only the
sessions of that chain. Targets (issue 10): tt table at most 60 s: 45 s, but 74 s in one run at load 11 to 14, so on
this shared machine it is met only when the load is moderate; both corners with fmax at most 3 minutes: met (1 min 38 s,
2 min 1 s at load 11 to 13).

Before this change (one session per corner with all nine chains, every vector kept, fmax in a second session,
`TSTEP=25p` with defaults): `make measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.54` 4 min 40 s and `make measure
XC_KEEPER_W=0.5` 16 min 15 s on 2 cores (issue 10, two ngspice threads); with one thread, the tt energy session alone
took 223 s wall and 201 s CPU (above). I did not re-measure the old loop with one thread before changing it.

Other times: `energy-quick.res` and `energy-accuracy.res` together, the `energy` stage of `make -j4 test`: 107 s wall,
197 s CPU. The droop bench is unchanged (46 to 73 s). The macros from scratch: 45 s at `-j4`.
