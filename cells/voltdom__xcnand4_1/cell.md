# voltdom__xcnand4_1 — Cross-Coupled Domino NAND4 (dual rail)

Y = NAND4(A,B,C,D), Y_N = AND4(A,B,C,D). Inputs A..D and their complements A_N..D_N (dual-rail, monotonic:
they may only rise during evaluation), clock CLK. XC-Domino as in section 2 of the reference paper (fig. 4, NAND2
there): the keeper of each dynamic node is gated by the *opposite* dynamic node, so a keeper turns off only after
the other node has discharged, i.e. after the evaluation is decided — no keeper/pull-down contention.

## Operation
- CLK = 0, precharge: both dynamic nodes XS and XP charge to VPWR, both outputs are 0.
- CLK = 1, evaluate: XS discharges through the series stack A-B-C-D when all of A..D are 1 (Y_N rises);
  XP discharges through any of A_N..D_N (Y rises). With a valid input word exactly one output rises and stays
  until the next precharge; the discharged node turns on the keeper of the other node.
- With no input word yet (all inputs 0) during evaluation both nodes float, held only by their capacitance and
  the still-on keepers of each other; this sets the cell's minimum clock frequency (paper, section 2).

## Devices (17, sizes from tech/domino.tcl, all 0.42/0.15 now)
| device | count | size key |
|---|---|---|
| precharge pFET, gate CLK, on XS and XP | 2 | pre_w |
| keeper pFET XS (gate XP), XP (gate XS) | 2 | keeper_w, keeper_l |
| clocked foot nFET F->VGND (omitted when footed=0, then F is VGND) | 1 | foot_w |
| pull-down nFETs: series A(at XS)-B-C-D(at F); parallel A_N..D_N | 8 | pd_w |
| output inverters XS->Y_N, XP->Y | 2+2 | inv_n_w, inv_p_w |

## Layout
16 sites (7.36 x 2.38 um), drawn by `xc4.tcl` (shared with voltdom__xcnor4_1; the NOR is the same circuit with
the input and output rails swapped). Left block: one pFET strip
`Y|invP|VPWR|keeper|XS|preS|VPWR|preP|XP|keeper|VPWR|invS|Y_N` with the two inverter nFETs and the foot under it,
three straight gates (inverters, foot) and three poly bars pairing the gates of equal nets. Right block: the
pull-down strip `XS|A|B|C|D|F|D_N|XP|C_N|F|B_N|XP|A_N|F` with contacts staggered on two levels. Wiring: li1 for
outputs and rails, met1 tracks F (y 0.45), XS (1.50), XP (1.855). Pins on li1: inputs on the pull-down gate
contacts, CLK on the foot gate contact, outputs on the output columns (x 0.28 for Y, 2.92 for Y_N).

## Checks (default sizes)
Magic full DRC between taps 0, KLayout sky130A_mr (feol, beol, offgrid) 0, netgen LVS against
voltdom__xcnand4_1.spice: match uniquely, no property errors. Sanity transient on the parasitic netlist
(tt, 1.8 V, 10 ns clock): precharge leaves both outputs at 0; ABCD=1111 gives Y_N=1, Y=0 (CLK-rise to Y_N
0.19 ns through the 4-stack), ABCD=1011 and 0000 give Y=1, Y_N=0 (CLK to Y 0.12 ns).
Hold, charge-sharing and corner tests of issue 3 are not written yet.
