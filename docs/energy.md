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
- **Sessions** (`bench/energy/run.sh`, at most `JOBS` ngspice at once: `make measure` passes make's `-j`, 1 without a
  `-j`; one OpenMP thread each, `NGSPICE_THREADS`: the tt energy session took 223 s wall and 201 s CPU with one
  thread, 211 s and 302 s with two, the same 242 measurements; a line per chain and corner as each session ends): per corner (tt 1.80 V 25 C, ss 1.60 V 100 C)
  one session loads the models once and runs all three chains with the same clock and the same data: `random`
  (16-bit LFSR, fixed seed, about 50 % activity), `worst` (the bit toggles every cycle) and `idle` (data held low).
  A second session per corner does the fmax bisection with only the three worst-pattern chains (a powered-down chain
  in the first session still costs solver time: doing it there took twice as long). A third, short session runs the
  damaged copies.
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
- **fmax**: per chain, bisection (`FMAX_STEPS`=7) on the clock period between `FMAX_PMIN`=0.3 ns (assumed failing)
  and the energy run's period (known working), each trial 6 cycles of the toggling word with bits 1..3 checked at
  the capture register's Q just before the next capture edge; the bracket is printed in the capture checks.
- **Area**: the macro's box (`size_um W H` of `$(B)/macros/<cell>.magic.rpt`); cell-level fallback: the 8 cells' LEF boxes.
- **Correctness**: every captured word is compared with the launched one (Q at 90 %/10 % VDD); a chain with one wrong
  word is `FAIL` and gets no energy, delay or fmax (the csv row says FAIL). Bite tests: `xcbad`, `srbad`, `kitbad` are
  the same macros with every device gate on stage 3's chain input (net `s3.A`, or `s2.Y` if that is the label Magic
  kept) moved to VGND, written at run time into `$(B)/energy/tt/<cell>_flat_bad.sp` (cell-level fallback: stage 3's
  first tied input on the wrong rail); each must FAIL (`PASS energy-bites-*`).

## Make targets

| command | does |
|---|---|
| `make measure` | rebuilds what changed (cells -> macros via mk/macros.mk -> bench), runs the full bench, copies energy.{md,csv,png} to `reports/`, prints the tables |
| `make measure PERIOD=4e-9 NCYC=34 TSTEP=25p CORNERS=tt FMAX=0` | clock period, cycles, step, corners, fmax search on/off (a changed value re-runs the bench only) |
| `make measure XC_KEEPER_W=0.5` (any `tech/domino.tcl` key in upper case) | rebuilds the dynamic cells with that size (see below), then the macros and the bench |
| `make droop [DROOP_RS=10 DROOP_LIMIT=0.05]` | decap droop bench on the XC macro (`bench/droop`) |
| `make test` | adds `energy-quick.res` (tt, 8 cycles, random data: the three chains must capture every word right and their damaged copies must fail; one session) and, with mk/macros.mk, `droop.res` |

### Size knobs
`mk/energy.mk` exports `VD_<KEY>` (e.g. `VD_XC_KEEPER_W=0.5`) to every recipe; `tech/domino.tcl` reads those
overrides (layouts, schematic placeholders and benches alike). The dynamic cells depend on a stamp file
`$(B)/energy-knobs.stamp` whose content is the knob set (rewritten only when it changes; a first stamp with the default
sizes gets an old time so creating it rebuilds nothing), so a changed knob rebuilds the cells, then the macros that use
them (mk/energy.mk adds each chain macro's cells to its `macro-<m>.res` prerequisites: mk/macros.mk's
`$$(filter voltdom__%,...)` comes out empty, as make replaces that `%` by the stem), then the bench; dropping the knob
rebuilds them again. A macro whose build or check FAILs keeps its old `.pex.spice`; `make measure` and
`energy-quick.res` refuse to measure it (`FAIL energy-macro ...`) rather than report numbers of a stale netlist.
Clock knobs (`PERIOD`, `SS_PERIOD`, `NCYC`, `TSTEP`, `CORNERS`, `FMAX`) go into a second stamp, so changing one re-runs
only the bench.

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


## Run times (this 8-core machine, 2026-12-16)
| command | wall | note |
|---|---|---|
| `make measure` (macros built, bench only) | 3 min 54 s | 5 ngspice sessions, 3 at a time; 18 min CPU (ngspice's threads), so expect 8 to 10 min on 2 cores |
| `make measure SR_KEEPER_L=0.5` after a measure with another knob (8 XC/SR cells, xc and sr macros, bench) | 8 min 3 s | 20.5 min CPU; macros 3.5 min, bench 4 min |
| `make measure XC_KEEPER_W=0.5` | fails after 1 min | the XC cell gets wider and the xc_chain floorplan (fixed stage pitch `P` in macros/xc_chain/macro.tcl) no longer fits: the macro FAILs to build and the bench refuses to measure |
| energy-quick.res (make test) | 48 s on 2 cores (taskset) | one session, 6 chains x 9 periods |
| droop.res (make test) | 46 to 73 s | one session, 6 macro copies x 4 periods |
| macros (xc, sr, kit) from scratch | 4 min 43 s at -j3 | mk/macros.mk, Magic routing |

The issue's target (keeper change to new table in under 3 minutes on 2 cores) is not met: the loop takes 8 minutes on
8 cores (the macro routing about 3.5 of them, the bench about 4). Cheaper settings: `make measure CORNERS=tt FMAX=0 NCYC=10` (one session).
