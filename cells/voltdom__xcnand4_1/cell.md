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

## Devices (17, sizes from tech/domino.tcl; committed: all 0.42/0.15)
| device | count | size key |
|---|---|---|
| precharge pFET, gate CLK, on XS and XP | 2 | pre_w |
| keeper pFET KS on XS (gate XP), KP on XP (gate XS) | 2 | xc_keeper_w, xc_keeper_l |
| clocked foot nFET F->VGND (omitted when footed=0, then F is VGND) | 1 | foot_w |
| pull-down nFETs: series A(at XS)-B-C-D(at F); parallel A_N..D_N | 8 | pd_w |
| output inverters XS->Y_N, XP->Y | 2+2 | inv_n_w, inv_p_w |

The schematic writes every size as a placeholder (`w={xc_keeper_w} l={xc_keeper_l}` ...), filled from
tech/domino.tcl for LVS. Keeper choice 0.42/0.15 (the smallest): an XC keeper is gated by the opposite node, so it
turns on only after the other node has discharged — there is no contention to limit it, but each keeper's gate
loads the opposite node (slower evaluation, more charge-sharing droop), and the smallest keeper already holds both
nodes past the 5 us run at ff 100 C. A wider keeper only buys noise margin that the benches do not ask for.

Size ranges drawn and checked (Magic DRC, KLayout, LVS all clean for the NAND, the NOR and the cut copy):
xc_keeper_w 0.42 .. 0.66 as one finger and 0.84 .. 1.32 as two equal fingers (widths between 0.66 and 0.84 cannot
be drawn: one finger must keep pdiff above y 1.44, two fingers need 0.42 each; the layout stops with a message);
xc_keeper_l 0.15 .. 0.5; pre_w 0.42 .. 0.64 (up to 0.66); inv_p_w 0.42 .. 0.53 (an end pFET wider than 0.53 brings
its psdm within 0.38 of a tap's ptap implant). Checked combinations (kw/kl/pre_w/inv_p_w): 0.42/0.15/0.42/0.42,
0.5/0.15, 0.54/0.15, 0.56/0.25/0.64, 0.6/0.5/0.42/0.5, 0.66/0.15, 0.84/0.15, 0.84/0.15/0.64/0.5, 0.84/0.5/0.64,
1.0/0.35/0.5, 0.42/0.5.

## Layout
17 sites (7.82 x 2.38 um; 16 before the inputs moved onto the router's tracks, docs/block.md) at the committed sizes, drawn by `xc4.tcl` (shared with voltdom__xcnor4_1; the NOR is the
same circuit with the input and output rails swapped). Left block: one pFET strip
`Y|invP|VPWR|KS|XS|preS|VPWR|preP|XP|KP|VPWR|invS|Y_N`; neighbours share a contact column only when their widths
are equal, otherwise the strip splits there (two columns of the same net 0.56 apart) and the cell grows; a folded
keeper is `VPWR|K|node|K|VPWR`. The inverter nFETs and the foot sit under invP, preS and invS with straight gates;
one poly row (y = ndiff top + 0.355) joins the gate pairs XP (invP, KS), CLK (preS, preP), XS (KP, invS), with a
contact each. A psdm mask hint covers the pFET strip down to its lowest implant edge (no psdm steps). Right block:
the pull-down strip `XS|A|B|C|D|F|D_N|XP|C_N|F|B_N|XP|A_N|F` with contacts staggered on two levels. Wiring: li1 for
outputs and rails, met1 tracks F (y 0.45), XS (1.50), XP (1.93; its mcons on the pFET drains at 1.855). Dynamic nodes labelled `XS` and `XP`
(vd::node). Pins on li1: inputs on the pull-down gate contacts, CLK on the foot gate contact, outputs on the
output columns (x 0.28 for Y, 2.92 for Y_N).
**Pin access** (judged by OpenROAD's router, counts below): the input contacts sit on the router's vertical
tracks (x = 0.23 + 0.46 k): each gate's poly jogs above the diffusion by -0.07..+0.07 to its contact, and every
input pin spans both contact levels (y 1.19..2.06), so neighbours can land at different heights. Y_N sits where
the F, XS and XP met1 tracks cross to the pull-down; it is offered on a met1 pad too (mcon + 0.29 x 0.57 met1
in the pocket). The pull-down drains are raised on li1 stubs to a low met1 level y 0.88; XP reaches them through
a li1 drop at the right end (no met1 there closing the pins' met1 band) and its track runs at y 1.93, 0.14 under
the VPWR rail; XS comes down as far left as the Y_N pad allows.

## Damaged copy voltdom__xcnand4_1_cutkeeper (variants: VD_CUT_KEEPER=1)
Same layout except that keeper KS's gate (the keeper of XS, the series-stack node) is not joined to the XP poly row:
it stops at its end cap above the row and floats. XP still reaches the Y inverter (invP) through a poly contact of
its own, placed where the first KS gate used to take it (0.42 right of invP, so its pad keeps 0.21 from the CLK
pad); when a wide single-finger keeper's end cap comes too close to the poly row, the strip splits after invP so
the contact sits beside the keeper. Own schematic voltdom__xcnand4_1_cutkeeper.spice (KS gate on node KSG). Magic
DRC, KLayout and LVS clean at the committed sizes and at every checked size combination listed above.
**Why KS:** the hold test opens the long evaluation with the worst charge-sharing word. Only XS has inner stack
nodes to share with (three, between A-B-C-D); XP's four parallel pull-downs go straight to F, so XP is hardly
disturbed (droop 0.03 V) and its keeper is never needed to restore it — the earlier copy with KP cut held XP at
1.79..1.80 V like the real cell. XS after the hit depends on KS (turned on when XP discharges) to return to VDD.
**Measured** (ff 1.80 V 100 C; the hold deck keeps a 10 ps step through the short cycle and the
charge-sharing hit, then up to 2 ns): real cell XS min 1.635 V, end 1.800 V (pass); cut copy XS min 1.406 V,
below the 1.44 V hold limit 0.84 ns into the phase (fail), end 1.794 V. `make test` counts this as one passed
damage test (domino-damage.res) only when the copy fails and the real cell passes. The margin is small
(1.406 V against 1.44 V): the floating KS gate, started at VPWR, is pulled down to about 1.69..1.73 V by its
coupling to XP and XS as they fall, so KS still conducts weakly; with the KS gate tied to VPWR XS ends at
1.639 V, below the 1.71 V restore limit as well.

## Checks
Magic full DRC between taps 0, KLayout sky130A_mr (feol, beol, offgrid) 0, netgen LVS against the filled
schematic: match uniquely, no property errors. Domino benches (bench/domino, extracted netlist with parasitic caps,
5 fF on each output), thresholds from bench/domino/limits.tcl:
- function, all 16 words at tt 1.80 V 25 C and ss 1.60 V 100 C: precharge leaves both outputs below 10 % VDD,
  an evaluating output above 90 % VDD within 1 ns of CLK and until precharge, the other below the 10 % glitch
  limit (next stage's pull-down starts near 0.5 VDD). Result: all 64 samples right at both corners.
- charge sharing (inner stack nodes discharged, then connected to the node): droop limit 25 % VDD (0.45 V tt,
  0.40 V ss), output glitch < 10 % VDD. Measured: XS (series stack) 0.260 V tt, 0.246 V ss; XP 0.026 V tt,
  0.020 V ss; output glitch at most 0.008 V.
- keeper hold (the longest evaluation phase opens with the worst charge-sharing word, off inputs at the glitch
  limit, opposite rail discharged, up to 5 us): node above 80 % VDD (1.44 V) through the 500 ns phase (stated minimum
  clock then 1 MHz, 50 % duty; now 10 MHz, bench/domino/limits.tcl: measured hold 363 ns at sf 1.80 V 100 C with both
  rails floating, lowest clock 1.38 MHz nominal, 5 MHz at 3 sigma mismatch, reports/cells.md) and restored to 95 % VDD (1.71 V) by its end, output below the glitch limit. Measured at
  ff 1.80 V 100 C: XS min 1.635 V, XP min 1.768 V, both 1.800 V at 500 ns and above 1.44 V past the 5 us run
  (lowest clock below 100 kHz), outputs 0.0 V.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__xcnand4_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| A | SIGNAL | 2 | li1 3.910,1.360; li1 3.910,1.530 |
| B | SIGNAL | 3 | li1 4.370,1.190; li1 4.370,1.360; li1 4.370,1.530 |
| C | SIGNAL | 3 | li1 4.830,1.190; li1 4.830,1.360; li1 4.830,1.530 |
| D | SIGNAL | 3 | li1 5.290,1.190; li1 5.290,1.360; li1 5.290,1.530 |
| D_N | SIGNAL | 2 | li1 5.750,1.360; li1 5.750,1.530 |
| C_N | SIGNAL | 2 | li1 6.210,1.360; li1 6.210,1.530 |
| B_N | SIGNAL | 2 | li1 6.670,1.360; li1 6.670,1.530 |
| A_N | SIGNAL | 2 | li1 7.130,1.360; li1 7.130,1.530 |
| CLK | CLOCK | 5 | li1 1.380,1.020; li1 1.380,1.055; li1 1.400,1.020; li1 1.400,1.055; li1 1.400,0.975 |
| Y | SIGNAL | 4 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,0.510; li1 0.230,0.850 |
| Y_N | SIGNAL | 4 | met1 2.920,1.020; met1 2.920,1.100; met1 2.920,0.850; met1 2.920,0.975 |
