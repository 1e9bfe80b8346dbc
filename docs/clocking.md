# Clocking of voltdom domino chains (issue 11)

Two schemes, chosen with `CLOCK=common|delayed` (make measure, make sweep), and the precharge share of the period
`DUTY` (0.3..0.7, default 0.5; checked by scripts/check_knobs.tcl like every knob). Both apply to the six-stage chain
macros (macros/xc_chain, sr_chain and their `_dly` twins) and to their registers: the registers are clocked by the same
clock nets, so DUTY moves their edges too. The kit chain is static and always has one clock.

- **Precharge while a stage's clock is low**: the precharge pFETs pull its dynamic node high, its output (after the
  inverter) is low. Its inputs may change freely.
- **Evaluate while it is high**: the foot nFET turns on and the stage may discharge its dynamic node once; outputs only
  rise (monotonic). A rising input during evaluation that should not have risen cannot be undone until the next
  precharge, so every input must be stable or rise monotonically while the stage evaluates.
- **Registers** (voltdom__dfn_1, negative-edge): the launch register updates at the falling edge of its clock, the start
  of stage 1's precharge, so stage 1 never sees its input change while it evaluates. The capture register samples at
  the falling edge of its clock, the end of stage 6's evaluation.

## Common scheme (`CLOCK=common`, macros xc_chain, sr_chain)
One clock CLK for the launch register, the six stages and the capture register. The whole chain must evaluate within
the high phase, (1 - DUTY) x T, after the launch register's clock-to-Q plus precharge within the low phase:

```
            cycle n                                  cycle n+1
CLK      ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________|‾‾‾‾‾‾‾‾‾‾‾‾
            <- DUTY x T ->  <- (1-DUTY) x T ->
launch Q ====X==== word n stable ===============X====== word n+1 ===
stage 1  PRE |EVAL 1->                 | PRE              |EVAL
stage 6  PRE |EVAL ...........6->      | PRE              |EVAL
X6 (s6.Y)____________________/‾‾‾‾‾‾‾‾‾‾\_____ (falls: stage 6 precharge, ~100 ps after CLK falls at ff)
X6D (hb) _______________________/‾‾‾‾‾‾‾‾‾‾‾‾\__ (one hold-buffer delay later)
capture                                ^ samples X6D at the falling edge
```

## Delayed scheme (`CLOCK=delayed`, macros xc_chain_dly, sr_chain_dly)
Stage k (k >= 2) is clocked by CK(k-1), the output of the (k-1)th voltdom__clkdly_1 in a chain of five (d1..d5, one in
the row of the stage it clocks): CLK clocks the launch register, stage 1 and d1; CK5 clocks stage 6 and the capture
register. Each stage's evaluation window opens one delay d (about 190-230 ps at tt, cell.md of voltdom__clkdly_1) after
its predecessor's, about when its input arrives, and closes d later too, so the wave no longer has to cross all six
stages within one high phase: T must hold the precharge, one stage's evaluation beyond the delay and the registers'
timing, not six stages.

```
CLK (CK0) ___|‾‾‾‾‾‾‾‾‾‾‾|___________|‾‾‾‾‾‾‾‾‾‾‾|____      launch register, stage 1, d1
CK1       ____|‾‾‾‾‾‾‾‾‾‾‾|___________|‾‾‾‾‾‾‾‾‾‾‾|___      stage 2 (d later)
CK2       _____|‾‾‾‾‾‾‾‾‾‾‾|___________|‾‾‾‾‾‾‾‾‾‾‾|__      stage 3
 ...
CK5       ________|‾‾‾‾‾‾‾‾‾‾‾|___________|‾‾‾‾‾‾‾‾‾‾‾|      stage 6 and the capture register
X1        _____/‾‾‾‾‾‾‾‾‾‾‾‾‾\_________  (rises in stage 1's window, falls at CLK's fall + precharge)
X2        _______/‾‾‾‾‾‾‾‾‾‾‾‾‾\_______  (stage 2 evaluates when both X1 and CK1 are high)
X6D       ____________/‾‾‾‾‾‾‾‾‾‾‾\____
capture                           ^ at CK5's fall
```

Timing: stage k's output must be valid before stage k+1's clock falls (setup, a delay later than stage k's own);
stage k+1 must have entered precharge before stage k's next word reaches it (the stage hold check below): with
d longer than the low phase plus one evaluation, stage k would hand its next word to a stage still evaluating the
previous one. The fmax bisection of the energy bench reads the captured word a capture-clock lag later (it measures
the lag of the capture register's clock behind CLK in each trial).

## Hold (both schemes) and the hold buffer
The capture register and stage 6 share a clock edge: stage 6's output falls (its precharge) shortly after the edge
that samples it. Measured at ff (1.95 V, -40 C) it fell about 96 ps after the capture clock's fall, and the register's
hold time there is 120 ps (views/voltdom__ff_n40C_1v95.lib, dfn_1 hold_falling): a hold violation of the original chains
in both schemes. The fix, in both: a hold buffer (voltdom__clkdly_1 `hb`, row 7) between stage 6 and the capture
register's D, which delays the fall by one cell delay (and the capture path by the same, about 200 ps of setup at tt).
Clocking the capture register one delay cell earlier (CK4) in the delayed scheme would have cost no cell, but CK4 then
has to cross stage 6's CLK pin in the stacked floorplan and did not route.

## Hold checks (`make hold`, `hold.res` in make test; bench/energy/hold.tcl)
One ngspice session per corner (ss 1.60 V 100 C, ff 1.95 V -40 C) and scheme, on the extracted macros, toggling word,
DUTY 0.5, at a period each scheme works at (delayed 1.5 ns at ff, 4 ns at ss; common 3 ns and 8 ns). Per cycle:
- **capture**: slack = (chain output at the capture D falls) - (capture clock falls) - hold time of dfn_1 at that corner
  (from the committed Liberty view); >= 0 passes. A chain output that never rises fails (the chain does not work there).
- **launch**: the launch register's Q (and Q_N) change after stage 1's clock falls (stage 1 in precharge); >= 0.
- **stage k -> k+1** (k = 1..5): slack = (stage k's clock rise for the next word + stage k's shortest measured
  evaluation) - (stage k+1's clock fall); >= 0 passes. In the common scheme this is the low phase plus the evaluation;
  in the delayed scheme the delay cells eat into it.
- **bite**: the same session at ff on xc_chain_dly with every clock-delay cell's slow nFET 4x longer (l=1 -> 4,
  `HOLD_DAMAGE=slowdly`): its stage check must FAIL (`PASS hold-bites`), so the check can fail.

Measured 2026-12-16 (`make hold`, 7 cycles a session; slack in ps, hold time of the register in brackets):

| corner | macro (period) | capture slack (hold time) | launch | least stage k -> k+1 |
|---|---|---|---|---|
| ff | xc_chain (3 ns) | 133 (120) | 229 | 1631 |
| ff | sr_chain (3 ns) | 123 (120) | 221 | 1711 |
| ff | xc_chain_dly (1.5 ns) | 101 (120) | 229 | 749 |
| ff | sr_chain_dly (1.5 ns) | 113 (120) | 221 | 828 |
| ss | xc_chain (8 ns) | 296 (227) | 494 | 4316 |
| ss | sr_chain (8 ns) | 299 (227) | 477 | 4640 |
| ss | xc_chain_dly (4 ns) | 264 (227) | 494 | 2051 |
| ss | sr_chain_dly (4 ns) | 296 (227) | 476 | 2358 |

Without the hold buffer the capture check failed at ff: the chain output fell 96 ps after the capture clock (XC,
common and delayed alike), slack -24 ps.
(The table in `$(B)/energy/hold/hold.md` is regenerated by every run; the figures above are the first run's.)
Cost in make test: five sessions, about 2.5 min of CPU (146 s user for all five at 7 cycles on a machine at load 20;
now 5 cycles).

## Why the registers are static flip-flops
The domino stages hold their value with keepers only during evaluation; the registers must hold data for a full cycle
at any clock frequency, so both latches of each flip-flop have feedback.
