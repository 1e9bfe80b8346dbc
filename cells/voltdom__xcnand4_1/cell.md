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

## Devices (17, sizes from tech/domino.tcl; committed: all 0.42/0.15; drive 2: voltdom__xcnand4_2)
| device | count | size key |
|---|---|---|
| precharge pFET, gate CLK, on XS and XP | 2 | pre_w |
| keeper pFET KS on XS (gate XP), KP on XP (gate XS) | 2 | xc_keeper_w, xc_keeper_l |
| clocked foot nFET F->VGND (omitted when footed=0, then F is VGND: schematic voltdom__xcnand4_1.footless.spice) | 1 | foot_w |
| pull-down nFETs: series A(at XS)-B-C-D(at F); parallel A_N..D_N | 8 | pd_w |
| output inverters XS->Y_N, XP->Y | 2+2 | inv_n_w, inv_p_w |

The schematic writes every size as a placeholder (`w={xc_keeper_w} l={xc_keeper_l}` ...), filled from
tech/domino.tcl for LVS. Keeper choice 0.42/0.15 (the smallest): an XC keeper is gated by the opposite node, so it
turns on only after the other node has discharged — there is no contention to limit it, but each keeper's gate
loads the opposite node (slower evaluation, more charge-sharing droop), and the smallest keeper already holds both
nodes past the 5 us run at ff 100 C. A wider keeper only buys noise margin that the benches do not ask for.

Size ranges drawn and checked (Magic DRC, KLayout, LVS clean for the NAND, the NOR, their _2 drives and the cut
copy, scan of 2026-12-16 at each range end and two combinations): every device is folded into equal fingers
(`xc4::nfold`: the fewest fingers of 0.42..0.66 on the 0.005 grid), so xc_keeper_w 0.42 .. 0.66 as one finger and
from 0.84 up as several (0.665 .. 0.835 cannot be drawn: one finger keeps pdiff above y 1.44, two need 0.42 each;
the layout stops with a message), checked to 1.32 (2.64 at drive 2); xc_keeper_l 0.15 .. 0.5; pre_w 0.42 .. 0.66;
inv_p_w 0.42 .. 0.53 per finger (an end pFET wider than 0.53 brings its psdm within 0.38 of a tap's ptap implant);
foot_w and inv_n_w 0.42 .. 0.44 (a wider nFET finger lifts the poly row's contacts within 0.17 of the XS track's
li1: the XC left block never drew 0.51, the range said 0.51); pd_w 0.42 .. 0.50 (drive 2 draws 1.00 as one finger).

## Layout
17 sites (7.82 x 2.38 um) at the committed sizes, drawn by `xc4.tcl` (shared with voltdom__xcnor4_1 and the _2
drives; the NOR is the same circuit with the input and output rails swapped). Left block: one pFET strip
`Y|invP|VPWR|KS|XS|preS|VPWR|preP|XP|KP|VPWR|invS|Y_N`, every device folded into its fingers, each device starting
on the net that shares a column with its neighbours; where nets or widths differ the strip splits (two columns of
the same net 0.56 apart). The inverter nFETs and the foot sit under invP, preS and invS with straight gates; one
poly row (y = ndiff top + 0.355) joins the gate pairs XP (invP, KS), CLK (preS, preP), XS (KP, invS), with a contact
each. A psdm mask hint covers the pFET strip down to its lowest implant edge (no psdm steps). Right block: the
pull-down strip `XS|A|B|C|D|F|D_N|XP|C_N|F|B_N|XP|A_N|F`, gates 0.44 apart, each gate's poly jogging above the
diffusion to its contact on a router track. Wiring: li1 for outputs and rails; met1 tracks F (y 0.45, at the VGND
rail edge), XS (1.50, over the pFET strip only), XP (1.93, 0.14 under the VPWR rail; its mcons on the pFET drains
at 1.855). Dynamic nodes labelled `XS` and `XP` (vd::node). Pins on li1: inputs on the pull-down gate contacts,
CLK on the foot gate contact, outputs on the output columns (x 0.28 for Y, 2.92 for Y_N).

**The input band (issue 11, item 3):** over the pull-down the cell has no met1 between the F track (top 0.52) and
the XP track (bottom 1.86). The pull-down drains join in li1 on a bus 0.17 above their contacts' li1 (y 0.975):
XP from its two drains to the right end, where a li1 drop reaches the XP track; XS from the stack top leftwards to
a li1 drop at x 3.24 under the XS track's last mcon. (Before, both ran on met1 at y 0.81..0.95 over the pull-down,
leaving the router one or two met1 tracks between it and the XP track for eight input pins.) The contacts sit on
two levels 0.48 apart (horizontal poly pads, 0.27 high) above the bus, every input pin spanning both (y 1.24..1.89).
**Pin access** (judged by OpenROAD's router, counts below): Y_N sits where the F, XS and XP met1 tracks cross to
the pull-down; it is offered on a met1 pad too (mcon + 0.29 met1 pad in the pocket between the F and XS tracks).

## Damaged copy voltdom__xcnand4_1_cutkeeper (variants: VD_CUT_KEEPER=1)
Same layout except that keeper KS's drain column (the keeper of XS, the series-stack node) is cut from XS: it is a
node of its own (KSD, no met1 contact), so XS has no keeper; KS's gate stays on XP. Own schematic
voltdom__xcnand4_1_cutkeeper.spice (`XKS KSD XP VPWR VPB`). Magic DRC, KLayout and LVS clean.
**Why KS:** the hold test opens the long evaluation with the worst charge-sharing word. Only XS has inner stack
nodes to share with (three, between A-B-C-D); XP's four parallel pull-downs go straight to F, so XP is hardly
disturbed (droop 0.03 V) and its keeper is never needed to restore it. XS after the hit depends on KS (turned on
when XP discharges) to return to VDD.
**Why the drain, not the gate** (until 2026-12-16 the copy floated KS's gate): the floating gate, started at VPWR,
is coupled down towards 1.7 V as XP and XS fall, so KS still conducts a little; with the input band redrawn the
copy's XS minimum came to 1.442 V against the 1.44 V limit and the copy passed. Without a drain the keeper does
nothing: **measured** (ff 1.80 V 100 C, 2026-12-16) real cell XS min 1.653 V, end 1.800 V (pass); cut copy XS min
1.405 V (below 1.44 V 4 ns into the phase) and 1.50 V at the end of the 500 ns phase, under the 1.71 V restore
limit (fail twice). `make test` counts this as one passed damage test (domino-damage.res) only when the copy fails
and the real cell passes.

## Checks
Magic full DRC between taps 0, KLayout sky130A_mr (feol, beol, offgrid) 0, netgen LVS against the filled
schematic: match uniquely, no property errors. Domino benches (bench/domino, extracted netlist with parasitic caps,
5 fF on each output), thresholds from bench/domino/limits.tcl:
- function, all 16 words at tt 1.80 V 25 C and ss 1.60 V 100 C: precharge leaves both outputs below 10 % VDD,
  an evaluating output above 90 % VDD within 1 ns of CLK and until precharge, the other below the 10 % glitch
  limit (next stage's pull-down starts near 0.5 VDD). Result: all 64 samples right at both corners.
- charge sharing (inner stack nodes discharged, then connected to the node): droop limit 25 % VDD (0.45 V tt,
  0.40 V ss), output glitch < 10 % VDD. Measured (2026-12-16): XS (series stack) 0.227 V ss; XP 0.016 V ss;
  output glitch at most 0.008 V.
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
| A | SIGNAL | 6 | li1 3.830,1.325; li1 3.910,1.325; li1 3.910,1.360; li1 3.910,1.530; li1 3.910,1.565; li1 3.990,1.325 |
| B | SIGNAL | 4 | li1 4.370,1.325; li1 4.370,1.360; li1 4.370,1.530; li1 4.370,1.565 |
| C | SIGNAL | 6 | li1 4.750,1.325; li1 4.830,1.325; li1 4.830,1.360; li1 4.830,1.530; li1 4.830,1.565; li1 4.910,1.325 |
| D | SIGNAL | 4 | li1 5.290,1.325; li1 5.290,1.360; li1 5.290,1.530; li1 5.290,1.565 |
| D_N | SIGNAL | 6 | li1 5.670,1.325; li1 5.750,1.325; li1 5.750,1.360; li1 5.750,1.530; li1 5.750,1.565; li1 5.830,1.325 |
| C_N | SIGNAL | 4 | li1 6.210,1.325; li1 6.210,1.360; li1 6.210,1.530; li1 6.210,1.565 |
| B_N | SIGNAL | 6 | li1 6.590,1.325; li1 6.670,1.325; li1 6.670,1.360; li1 6.670,1.530; li1 6.670,1.565; li1 6.750,1.325 |
| A_N | SIGNAL | 4 | li1 7.130,1.325; li1 7.130,1.360; li1 7.130,1.530; li1 7.130,1.565 |
| CLK | CLOCK | 5 | li1 1.380,1.020; li1 1.380,1.055; li1 1.400,1.020; li1 1.400,1.055; li1 1.400,0.975 |
| Y | SIGNAL | 4 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,0.510; li1 0.230,0.850 |
| Y_N | SIGNAL | 4 | li1 2.920,0.850; met1 2.990,1.020; met1 2.990,0.850; met1 2.990,0.965 |
