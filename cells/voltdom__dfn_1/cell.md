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
- output inverters Q = !S and Q_N = !Q (neither latch node drives the output load). Q_N follows Q
  by one inverter (~90 ps at tt); both settle in the precharge phase, long before evaluation.

Both latches are closed by a feedback loop in the phase they hold, so the cell is fully static:
it holds at any clock frequency down to DC, with CLK stopped high or low.

## Layout (27 sites, 12.42 x 2.38 um)
Left to right: INV1 (CLK->CB), INV2 (CB->CP), TG1 + master feedback stack + INVM, TG2 + slave feedback
stack, INVS and INVQ sharing a rail column, INVQN. In the gap between the rows li runs in two bands,
LOW (y 0.975: A, B, S, Q) and HIGH (y 1.36: CB to INV2, B and SB back to the feedback data gates).
CP runs on met1 at y 0.975 and CB at y 1.83; every clock gate is split (n and p gate on opposite
clocks) and has its own poly pad in the HIGH band (or, for TG1, in the channel left of D) with a met1
stub to its track. The width comes from these split gates: in the 2.38 row the gap fits one poly pad
per x position (two pads stacked are 0.16 apart in poly, 0.21 needed), so the n and p pads of a split
gate sit 0.54 um apart.

## Checks (tt unless stated, extracted netlist with parasitic caps, 5 fF loads)
- Magic full DRC between taps: 0. KLayout sky130A_mr (feol, beol, offgrid): 0.
- netgen LVS against voltdom__dfn_1.spice: match uniquely, no property errors.
- CLK fall -> Q rise 0.34 ns, CLK fall -> Q fall 0.41 ns, CLK fall -> Q_N fall 0.43 ns.
  A D change while CLK is low is not taken until the next falling edge.
- Static hold, ss 1.6 V 100 C: clock stopped 2 us low and 2 us high with D toggling: state held,
  next falling edge captures correctly.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__dfn_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| CLK | CLOCK | 3 | li1 0.230,1.190; li1 0.370,1.190; li1 0.460,1.190 |
| D | SIGNAL | 4 | li1 2.750,1.360; li1 2.750,0.510; li1 2.760,1.360; li1 2.760,0.510 |
| Q | SIGNAL | 5 | li1 11.130,1.190; li1 11.130,1.530; li1 11.130,1.870; li1 11.130,0.510; li1 11.130,0.850 |
| Q_N | SIGNAL | 5 | li1 12.190,1.190; li1 12.190,1.530; li1 12.190,1.870; li1 12.190,0.510; li1 12.190,0.850 |
