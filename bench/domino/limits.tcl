# Stated limits of the domino benches, each with its reason (also in reports/cells.md and the cells' cell.md).
array set lim {
    cload       5f
    settle      1.0e-9
    low         0.1
    high        0.9
    glitch      0.1
    droop       0.25
    hold_thr    0.8
    hold_restore 0.95
    fmin        1e7
    fmin_margin 2
    noise_h     0.5
    noise_w     1e-9
}
# cload: each output drives 5 fF, about two domino inputs plus a short wire.
# settle: an evaluating output must be up within 1 ns of the clock edge (a quarter of the 4 ns test period).
# low/high: a logic 0 is below 10 % of VDD, a logic 1 above 90 %, at the sample points.
# glitch: an output that must stay low never rises above 10 % of VDD: well under the 0.5 VDD that the
#   next domino stage's pull-down would start to conduct at, so no false evaluation downstream.
# droop: a dynamic node may lose at most 25 % of VDD to charge sharing; its inverter then stays below
#   the glitch limit (checked separately, so the droop limit is not the only guard).
# hold_thr: during the hold test the dynamic node stays above 80 % of VDD (noise margin kept).
# fmin: the project's stated lowest clock frequency (50 % duty: an evaluation phase of 1 / (2 fmin)). A cell holds
#   when its node stays above hold_thr through that phase; the reported lowest clock is 1 / (2 * time to fall below
#   hold_thr or the output to rise over the glitch limit), or "<" 1 / (2 * run length) when it never falls.
#   10 MHz (50 ns phase), raised from 1 MHz by issue 12's measurements: XC's case with both rails floating (no valid
#   input, both keepers off, inputs at the glitch limit) is the worst; nominal it holds 363 ns at sf 1.80 V 100 C
#   (lowest clock 1.38 MHz, 2.8 MHz with fmin_margin), and under the kit's mismatch (sf_mm, 200 samples) the node
#   stays above hold_thr at 3 sigma for 50 ns but not 100 ns. SR cells alone hold > 10 ms at every corner.
# hold_restore: by the end of that phase the keeper has restored the node to 95 % of VDD after the
#   charge-sharing hit that opens the phase; a node left drooping has lost noise margin for what follows.
# fmin_margin: every nominal hold run (bench/reliability/hold.tcl, ff/tt/ss/sf/fs 1.80 V 100 C) must hold at least
#   this many times the evaluation phase at fmin, and the mismatch samples must hold that phase at 3 sigma.
# noise_h, noise_w: the input noise each dynamic cell guarantees: a glitch on one off input during evaluation, up to
#   noise_h of VDD high and up to noise_w wide (edges of 50 ps), leaves the output below the glitch limit, at tt
#   1.80 V 25 C and ss 1.60 V 100 C (bench/reliability/noise.tcl; the kit's nand4_1 beside it in docs/reliability.md).
#   Measured (4-round curves, 2026-12-16): the least immune node, sror4_1's X with a 1 ns glitch on A, survives 0.998 V
#   (55 % of VDD) at tt and 1.025 V (64 %) at ss; the cut-keeper copy's XS 0.78 V (43 %) at tt, 0.825 V (52 %) at ss.
