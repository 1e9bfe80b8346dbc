# Reliability that measures (issue 12): keeper hold to failure, mismatch, input noise

`bench/reliability` (made by `mk/reliability.mk`) measures what makes domino usable: how long a dynamic node holds,
how that moves with the kit's mismatch models, and how large a glitch on an off input a cell survives. Every bench
runs on the extracted netlists (`$(B)/spice/<cell>.pex.spice`) of every dynamic cell found in `cells/` (a schematic
whose CLK-precharged node drives an output through an inverter, `bench/reliability/dyn_cells.tcl`), so new cells and
drives are covered when they are merged, and on the damaged copy `voltdom__xcnand4_1_cutkeeper` (keeper KS's gate cut).
Decap and supply droop: docs/droop.md.

| target | `make test` (reduced) | `make` (full, target `reliability`) |
|---|---|---|
| hold run to failure | sf 1.80 V 100 C (the worst corner), 100 us, largest step 10 us and 1 us | ff, tt, ss, sf, fs at 1.80 V 100 C, 10 ms, step 10 us; ff again at 1 us |
| mismatch, hold | 3 samples per case, sf_mm, 20 us | 200 samples per case (20 copies x 10 runs), sf_mm 1.80 V 100 C, 100 us |
| mismatch, charge-sharing droop | 10 samples, ss_mm 1.60 V 100 C | 200 samples per sequence (50 x 4), ss_mm 1.60 V 100 C |
| input noise | the stated limit tried at tt 1.80 V 25 C | curves at tt 1.80 V 25 C and ss 1.60 V 100 C, 4 search rounds |
| decap (docs/droop.md) | the figure and no decap, one row | sweep 0..8 per stage, every macro's row; each macro's decap |

Results: `$(B)/results/rel-*.res` (test), `$(B)/results/relfull-*.res` and `$(B)/reports/reliability.md` (full);
`reports/cells.md` carries each cell's hold time, lowest clock and mismatch-worst droop.

### How it runs (`mk/reliability.mk`)

One make target per bench x cell: `$(B)/rel/<bench>/<cell>/{hold,share,noise}.tsv` (bench `q-hold`, `q-hold-fine`,
`q-mc-hold`, `q-mc-share`, `q-noise` for `make test`; `f-hold-<corner>`, `f-hold-fine`, `f-mch`, `f-mcs`,
`f-noise-tt`, `f-noise-ss` for `make reliability`), the kit's nand4_1 of the noise bench as a target `kit` of its
own. Inside a target the bench runs the cell's circuit as decks of at most 25 instances (`rel::sessions` in
`common.tcl`, one after another, each deck loading the models once): ngspice's cost grows faster than the instance
count, as `bench/domino` found (its charge-sharing decks hold at most 25 instances). The cells' tab files are joined,
header line first, into `$(B)/rel/<bench>/*.tsv`, the files the judge reads as before; a cell whose file is missing
or has no rows leaves no joined file, so the judge reports a FAIL (the part is named in
`$(B)/log/rel-join-<bench>.log`). Progress lines count every session: `[k/81] reliability ...` in `make test` (16
cells, the 15 dynamic cells found and the cut-keeper copy, x 4 benches, 15 for the droop bench, the kit and the row
droop), `[k/164] reliability full ...` in `make reliability`.

Same corners, lengths, steps, sample counts (copies x runs per case) and limits as the one-circuit sessions they
replace. What changes: mismatch samples are other random draws (every deck is its own ngspice process with its own
seed, see "Mismatch draws" below), so mismatch numbers differ by sampling only; and ngspice's time-step control now
sees one cell's circuit instead of all of them, which moves nominal numbers slightly. Measured on `make test`'s hold
runs at sf (50 cases, both step sizes) against the one-circuit run: every hold time within 0.1 % except xcdmaj3_1's
float case X (3.06 us before, 2.97 us / 2.96 us now at 10 us / 1 us largest step; 3.10 us at 0.1 us), the judged node
voltages within 1.3 mV, the noise file identical line for line, the same 78 result lines, all PASS (cells of a9d307e,
mismatch decks seeded by process id).

Cost (2026-12-16, shared 8-core machine, load 11 to 16 from other jobs; cells built, `$(B)/rel` empty, `/usr/bin/time
-f '%e s wall %U+%S cpu' make -j3 $B/results/rel-hold.res $B/results/rel-steps.res $B/results/rel-mc.res
$B/results/rel-noise.res`): one circuit per bench (16 cells) 1062 s wall, 1847+13 s CPU (its sessions: mismatch
charge sharing 852 s, mismatch hold 679 s, hold 212 s and 208 s, noise 150 s); one target per bench x cell 450 s
wall, 1169+30 s CPU (the longest: mismatch hold of xcdmaj3_1, 27 instances in two decks, 131 s; most targets 7 to
30 s, of which about 8 s is ngspice loading the kit's models: an empty deck at sf takes 7.9 s). Both on the cells of
a9d307e. Again after merging main (7a7dfdb: the SR _1 track pitch, fixed seeds) with each deck's own seed, load 5 to
10: 368 s wall, 1016+25 s CPU, the same 78 result lines, all PASS.

The full run, `/usr/bin/time -f '%e s wall %U+%S cpu' make -j3 reliability` on a9d307e's cells (164 sessions, and
the four macro checks the row droop needs), load 5 to 20: 6931 s wall, 19122+162 s CPU, all 180 result lines PASS.
Its longest target, the mismatch hold of xcdmaj3_1 (9 cases x 20 copies = 180 instances in 8 decks of 10 runs),
took 5025 s and is the critical path; the mismatch hold of the XC NAND4/NOR4 cells (60 instances in 3 decks) took
1129 to 1822 s (one circuit of 60 took 33 min before the split, at -j2 and load 20+). No full run of the
one-circuit layout with all 16 cells was timed to compare.

Mismatch draws: a session of one run (all of `make test`'s reduced mismatch checks) draws from a fixed seed
(`.options seed=1`, bench/reliability/common.tcl), so the reduced checks see the same samples on every run; before,
ngspice seeded from the process id and the 3-sample hold check of xcnand4_1 passed in one fresh-clone run (3 sigma held
50 ns) and failed in the next (20 ns). Seed 1 was the only one tried. The full runs (several runs per session, `reset`
between them) keep the process-id seed: a fixed seed would repeat the same samples in every run (four copies of one
deck started at once drew four different values). A cell's circuit of more than 25 instances runs as several decks
(`rel::sessions`), and each deck has its own seed, 1, 2, ... in that order: with seed 1 in every deck the decks of one
cell drew the same samples (share_mc of srand4_1 with 50 copies, one run, in two decks of 25: the second deck's 25
droops equal the first's value for value; with seeds 1 and 2 they differ). In `make test` that concerns xcdmaj3_1
(mismatch hold in 2 decks, charge sharing in 4), srdao21_1 and srdxor2_1 (charge sharing, 2 decks each); every other
cell's reduced mismatch run is one deck with seed 1. Rerunning srdao21_1's charge-sharing target gives the same file.

## Hold run to failure (`hold.tcl`)

- **Rail case** (every node): one short cycle discharges the inner stack nodes, then the long evaluation phase opens
  with the worst charge-sharing word (no path to ground, the node disturbed at once); off inputs sit at the glitch
  limit, 10 % of VDD (the highest low level the library allows: most leakage). In XC the other rail evaluates, which
  turns this node's keeper on.
- **Float case** (XC, the case the reference paper names): no valid input has arrived, every input of both rails at
  the glitch limit, both nodes float and both keepers are off.
- Failure: the node below 80 % of VDD (hold_thr) or its output above the glitch limit; hold time from the start of
  the long phase; lowest clock = 1 / (2 x hold time). A node that never fails is reported as ">= run length".
- Step size: up to `REL_TMAX` (10 us) in the long phase; a PWL source with a corner every 10 ps holds the step down
  through the short cycle and the first 10 ns of the phase (ngspice stops at every PWL corner). The check `hold-steps`
  reruns ff with a tenth of the step: hold times within 10 % and node voltages within 20 mV (measured: within 1 mV
  over 10 ms). Without the 10 ps corners the charge-sharing minimum moved by up to 8 mV and the cut copy's failure
  time from 3.8 to 5.0 ns, so they stay.
- Judged: in the evaluation phase at the stated minimum clock the node stays above hold_thr, the output below the
  glitch limit, a rail-case node is restored to 95 % by its end, and the hold time is at least `fmin_margin` (2) times
  that phase. The cut-keeper copy must hold at least 10x shorter than the real cell in the same case (or less than
  that phase) at every corner.

## Mismatch (`hold.tcl`, `share_mc.tcl` on the kit's `*_mm` corners)

The kit's `sky130.lib.spice` corners `tt_mm`, `ss_mm`, `sf_mm`, ... set `MC_MM_SWITCH=1`: every transistor instance
draws its own threshold shift (`AGAUSS`, scaled by 1/sqrt(W L)) when the circuit is set up. Each deck (at most 25
instances of one cell, see above) loads the models once, holds its share of the COPIES copies of each case (each
instance its own draw) and repeats the analysis RUNS times with `reset` between (a reset draws new values; checked: a
three-transistor deck gave different currents per instance and per reset); decks are separate processes with their
own seeds. Hold runs at sf_mm (the nominal corner with the shortest hold), droop at ss_mm 1.60 V 100 C (the function
bench's slow corner). Judged: charge-sharing droop mean + 3 sigma under 25 % of VDD and output glitch mean + 3 sigma
under 10 %; hold: the node's minimum over evaluation phases of 2 ns .. 100 us per sample, the longest phase whose
mean - 3 sigma stays above hold_thr gives the cell's lowest clock at 3 sigma, which must be at or below the stated
minimum clock.

## Input noise (`noise.tcl`)

For each dynamic node: a pull-down gate next to the node, with a word that leaves the output low and in which that
one pin completes a path to the foot (so the stack below already conducts: the worst place). The glitch starts 0.5
ns into evaluation, 50 ps edges, flat for 50 ps .. 1 ns; the largest height that leaves the output under the glitch
limit is searched (3 heights per round per curve, 4 rounds). The kit's `sky130_fd_sc_hd__nand4_1` beside it: A
glitched with B, C, D high, its output must stay within the same 10 % of VDD of its rail. Stated limit (limits.tcl
`noise_h`, `noise_w`): a glitch up to 50 % of VDD and up to 1 ns wide on one off input leaves every dynamic cell's
output correct at tt and ss; `make test` tries exactly that at tt; the cut-keeper copy must fail it on XS at one corner at least (it does at tt: 0.78 V; at ss it survives 0.825 V, 52 %).

## Measured (full run, `make -j2 reliability`, 2026-12-16; 68 min at -j2 on a shared 8-core machine, load 20+)

(The tables below are from the run with the first four dynamic cells, one circuit per bench. The run of all 16 after
the split agrees on them: XC's float case at sf 361 ns (363 ns below); within sampling, xcnand4_1's mismatch hold
mean 290 ns, sigma 208 ns (288 / 218 ns below) and XS droop mean 0.2221 V (0.2272 V below). Every cell's numbers
are in `$(B)/reports/reliability.md` after `make reliability`.)

### Hold run to failure (10 ms, hot corners, nominal)

| cell | ff | tt | ss | sf | fs |
|---|---|---|---|---|---|
| voltdom__srand4_1 | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) |
| voltdom__sror4_1 | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) |
| voltdom__xcnand4_1 | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | 363 ns, float XP (1.38 MHz) | >= 10 ms (< 50 Hz) |
| voltdom__xcnor4_1 | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | >= 10 ms (< 50 Hz) | 363 ns, float XP (1.38 MHz) | >= 10 ms (< 50 Hz) |

Cut-keeper copy (rail case, XS: the cut keeper's node) against the real cell (>= 10 ms):

- ff: 3.77 ns (ratio >= 2.7e+06)
- tt: 0.49 ns (ratio >= 2e+07)
- ss: 0.25 ns (ratio >= 4e+07)
- sf: 7.41 ns (ratio >= 1.3e+06)
- fs: 0.20 ns (ratio >= 4.9e+07)

Step size (`hold-steps`): PASS hold-steps ff 14 hold samples at largest step 1e-05 s agree with the run at 1e-06 s: hold times within 10 %, node voltages within 0.0010 V (<= 0.02 V)

The project minimum clock moved from 1 MHz to **10 MHz** (bench/domino/limits.tcl `fmin`, with the reason there): XC's both-rails-floating case holds only 363 ns at sf 1.80 V 100 C (nominal lowest clock 1.38 MHz, 2.8 MHz with the 2x margin) and, under mismatch, 50 ns at 3 sigma in xcnor4_1 (10 MHz). SR cells hold every case past 10 ms at every corner (< 50 Hz); a design of SR cells only could run far slower.

### Mismatch (200 samples per case)

#### Hold under mismatch, sf_mm 1.80 V 100 C

| cell | samples | hold time mean | sigma | worst | longest phase held at 3 sigma | lowest clock at 3 sigma | node min over the 50 ns phase: mean - 3 sigma |
|---|---|---|---|---|---|---|---|
| voltdom__srand4_1 | 200 | 0.0001 s | 3.4e-19 s | 0.0001 s | 0.0001 s | 5e+03 Hz | 1.728 V |
| voltdom__sror4_1 | 200 | 0.0001 s | 3.4e-19 s | 0.0001 s | 0.0001 s | 5e+03 Hz | 1.798 V |
| voltdom__xcnand4_1 | 200 | 2.88e-07 s | 2.18e-07 s | 4.48e-08 s | 1e-07 s | 5e+06 Hz | 1.583 V |
| voltdom__xcnor4_1 | 200 | 2.92e-07 s | 1.98e-07 s | 3.2e-08 s | 5e-08 s | 1e+07 Hz | 1.537 V |

#### Charge-sharing droop under mismatch

| cell | node | corner | samples | droop mean V | sigma V | worst V | mean + 3 sigma V | limit V | glitch mean + 3 sigma V | limit V |
|---|---|---|---|---|---|---|---|---|---|---|
| voltdom__srand4_1 | X | ss_mm 1.60 V 100 C | 200 | 0.1055 | 0.0076 | 0.1219 | 0.1283 | 0.400 | 0.0150 | 0.160 |
| voltdom__sror4_1 | X | ss_mm 1.60 V 100 C | 200 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.400 | 0.0154 | 0.160 |
| voltdom__xcnand4_1 | XP | ss_mm 1.60 V 100 C | 200 | 0.0157 | 0.0005 | 0.0169 | 0.0172 | 0.400 | 0.0037 | 0.160 |
| voltdom__xcnand4_1 | XS | ss_mm 1.60 V 100 C | 200 | 0.2272 | 0.0173 | 0.2612 | 0.2791 | 0.400 | 0.0099 | 0.160 |
| voltdom__xcnor4_1 | XP | ss_mm 1.60 V 100 C | 200 | 0.0157 | 0.0005 | 0.0171 | 0.0171 | 0.400 | 0.0038 | 0.160 |
| voltdom__xcnor4_1 | XS | ss_mm 1.60 V 100 C | 200 | 0.2275 | 0.0178 | 0.2773 | 0.2810 | 0.400 | 0.0100 | 0.160 |


### Input noise: largest glitch (V) on one off input that leaves the output correct, by glitch width

| cell | node (pin) | corner | 50 ps | 100 ps | 200 ps | 500 ps | 1000 ps | limit |
|---|---|---|---|---|---|---|---|---|
| voltdom__srand4_1 | X (A) | tt 1.80 V 25 C | 1.800 | 1.800 | 1.491 | 1.252 | 1.181 | 0.900 V |
| voltdom__sror4_1 | X (A) | tt 1.80 V 25 C | 1.631 | 1.364 | 1.167 | 1.041 | 0.998 | 0.900 V |
| voltdom__xcnand4_1 | XP (A_N) | tt 1.80 V 25 C | 1.800 | 1.688 | 1.477 | 1.350 | 1.322 | 0.900 V |
| voltdom__xcnand4_1 | XS (A) | tt 1.80 V 25 C | 1.800 | 1.800 | 1.800 | 1.800 | 1.800 | 0.900 V |
| voltdom__xcnor4_1 | XP (A) | tt 1.80 V 25 C | 1.800 | 1.688 | 1.477 | 1.350 | 1.322 | 0.900 V |
| voltdom__xcnor4_1 | XS (A_N) | tt 1.80 V 25 C | 1.800 | 1.800 | 1.800 | 1.800 | 1.800 | 0.900 V |
| voltdom__xcnand4_1_cutkeeper | XP (A_N) | tt 1.80 V 25 C | 1.800 | 1.673 | 1.477 | 1.364 | 1.336 | 0.900 V |
| voltdom__xcnand4_1_cutkeeper | XS (A) | tt 1.80 V 25 C | 1.505 | 1.238 | 1.027 | 0.865 | 0.780 | 0.900 V |
| sky130_fd_sc_hd__nand4_1 | Y (A) | tt 1.80 V 25 C | 0.998 | 0.893 | 0.823 | 0.773 | 0.766 | 0.900 V |
| voltdom__srand4_1 | X (A) | ss 1.60 V 100 C | 1.600 | 1.600 | 1.600 | 1.375 | 1.238 | 0.800 V |
| voltdom__sror4_1 | X (A) | ss 1.60 V 100 C | 1.600 | 1.562 | 1.288 | 1.087 | 1.025 | 0.800 V |
| voltdom__xcnand4_1 | XP (A_N) | ss 1.60 V 100 C | 1.600 | 1.600 | 1.575 | 1.375 | 1.325 | 0.800 V |
| voltdom__xcnand4_1 | XS (A) | ss 1.60 V 100 C | 1.600 | 1.600 | 1.600 | 1.600 | 1.600 | 0.800 V |
| voltdom__xcnor4_1 | XP (A) | ss 1.60 V 100 C | 1.600 | 1.600 | 1.575 | 1.375 | 1.325 | 0.800 V |
| voltdom__xcnor4_1 | XS (A_N) | ss 1.60 V 100 C | 1.600 | 1.600 | 1.600 | 1.600 | 1.600 | 0.800 V |
| voltdom__xcnand4_1_cutkeeper | XP (A_N) | ss 1.60 V 100 C | 1.600 | 1.600 | 1.575 | 1.375 | 1.337 | 0.800 V |
| voltdom__xcnand4_1_cutkeeper | XS (A) | ss 1.60 V 100 C | 1.600 | 1.413 | 1.150 | 0.925 | 0.825 | 0.800 V |
| sky130_fd_sc_hd__nand4_1 | Y (A) | ss 1.60 V 100 C | 1.075 | 0.938 | 0.825 | 0.744 | 0.719 | 0.800 V |


Stated limit: 50 % of VDD up to 1 ns on every dynamic cell (least immune: sror4_1 X, 0.998 V = 55 % at tt, 64 % at ss). The kit's nand4_1 keeps its output within 10 % of VDD only up to 0.77 V (tt) / 0.72 V (ss) at 1 ns: by this measure the domino cells are the more immune, because their pull-down needs the glitch to discharge a held node through a keeper; the static gate passes any glitch on to its output at once.
