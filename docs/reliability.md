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
draws its own threshold shift (`AGAUSS`, scaled by 1/sqrt(W L)) when the circuit is set up. A session loads the models
once, instantiates COPIES copies of each case (each its own draw) and repeats the analysis RUNS times with `reset`
between (a reset draws new values; checked: a three-transistor deck gave different currents per instance and per
reset). Hold runs at sf_mm (the nominal corner with the shortest hold), droop at ss_mm 1.60 V 100 C (the function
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

## Measured (full run, 2026-12-16)

See the sections below (copied from `$(B)/reports/reliability.md` after `make reliability`).
