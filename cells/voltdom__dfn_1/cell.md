# voltdom__dfn_1 — static negative-edge D flip-flop, dual-rail outputs

Launch and capture register for the domino chains (see docs/clocking.md): Q takes D on the
**falling** edge of CLK; Q_N is its complement. Pins: D (input), CLK (input, clock), Q, Q_N
(outputs), VPWR VGND VPB VNB.

Circuit (24 transistors, all W 0.42 / L 0.15, schematic `voltdom__dfn_1.spice`):
- local clocks CB = !CLK, CP = !CB (two inverters), so CLK loads one gate pair;
- master latch: transmission gate D->A (on while CLK=1), inverter A->B, clocked-inverter feedback
  B->A (on while CLK=0);
- slave latch: transmission gate B->S (on while CLK=0), inverter S->SB, clocked-inverter feedback
  SB->S (on while CLK=1);
- output inverters Q = !S, Q_N = !SB (neither latch node drives the output load directly).

Both latches are closed by a feedback loop in the phase they hold, so the cell is fully static:
it holds at any clock frequency down to DC, with CLK stopped high or low.

Status: see the final report of the session that drew it (layout in `layout.tcl`).
