# voltdom__xcdand2_1 — Cross-Coupled Domino AND2 (dual rail, partial products)

Y = A&B, Y_N = !(A&B) (= A_N|B_N). Inputs A, B and their complements A_N, B_N (dual rail, monotonic: low in
precharge, they may only rise during evaluation), clock CLK. XC-Domino as in section 2 of the reference paper
(fig. 4): the keeper of each dynamic node is gated by the *opposite* dynamic node, so a keeper turns off only after
the other node has discharged: no keeper/pull-down contention. The partial-product gate of the multiplier (issue 13).

## Operation
- CLK = 0, precharge: X and XN charge to VPWR, Y = Y_N = 0.
- CLK = 1, evaluate: X discharges through the series pair A-B (Y rises), XN through A_N or B_N (Y_N rises). With a
  valid input word exactly one output rises and stays until the next precharge. With no word yet (all inputs 0) both
  nodes float on their capacitance and each other's keeper (the paper's minimum clock frequency).

## Devices (13; sizes from tech/domino.tcl, committed all 0.42/0.15)
| device | count | size key |
|---|---|---|
| precharge pFET, gate CLK, on X and XN | 2 | pre_w |
| keeper KX on X (gate XN), KN on XN (gate X) | 2 | xc_keeper_w, xc_keeper_l |
| clocked foot nFET F->VGND (F is VGND when footed=0) | 1 | foot_w |
| pull-down: A (at X) - B series; A_N, B_N parallel on XN | 4 | pd_w |
| inverters X->Y, XN->Y_N | 2+2 | inv_n_w, inv_p_w |

Schematic `voltdom__xcdand2_1.spice` with placeholders filled from tech/domino.tcl for LVS; model `voltdom__xcdand2_1.v`.

## Layout (lib/domino/xcd.tcl)
14 sites, 6.44 x 2.38 um. Left block (shared by every xcd cell): pFET strip
`Y_N|iN:XN|VPWR|KX:XN|X|pX:CLK|VPWR|pN:CLK|XN|KN:X|VPWR|iX:X|Y` with the XN inverter, foot and X inverter nFETs under
it and one poly row joining XN (iN, KX), CLK (pX, pN), X (KN, iX). Pull-down strip `X|A|m|B|F|A_N|XN|B_N|F`. Wiring:
F on met1 y 0.45, X on met1 0.88 from the left (li1 stubs on its diffusion column), XN on met1 0.88 from a li1 drop at
the right end that meets a li1 track at y 2.04 under the VPWR rail (XN comes from the left block on met1 1.855 and an
mcon there). **No met1 above y 1.03 over the pull-down**: the router has the whole band over the input pins
(docs/block.md). Inputs: each gate jogs just above the diffusion onto its router track (x = 0.23 + 0.46 k, offsets
within 0.08; the strip is shifted, 0.005 steps, until every gate fits) with its contact at y 1.22 or 1.70 in turn;
pins are li1 strips on the tracks from y 1.135 (0.17 over the stubs) to 1.785 (0.17 under the XN track).
Size ranges: the left block splits its pFET strip where widths differ and folds a keeper wider than 0.66 into two
fingers (as the xc NAND4/NOR4), so the stated ranges of tech/domino.tcl apply; pd_w/foot_w/inv_n_w up to 0.51.

## Checks (measured 2026-12-16)
Magic drc(full) between taps 0, KLayout sky130A_mr 0, LVS match uniquely. Domino benches on the extraction (5 fF per
output, limits of bench/domino/limits.tcl):
- function, all 4 words (16 samples) right at tt 1.80 V 25 C and ss 1.60 V 100 C;
- charge sharing (plain stack A/B: inner node discharged, then joined to X): droop X 0.127 V tt, 0.113 V ss (limits
  0.45 / 0.40); XN (parallel, no inner node) 0.042 / 0.032 V; output glitch at most 0.008 V;
- hold (500 ns evaluation at the 1 MHz minimum clock, opened by the worst charge-sharing word, off inputs at the
  glitch limit): ff 1.80 V 100 C X min 1.692 V, XN 1.755 V, both 1.800 V at the end and above 1.44 V for the whole
  5 us run; tt X min 1.675 V, XN 1.757 V.
- routed in block `xcd_route` (blocks/xcd_route, route-xcd_route-*).

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__xcdand2_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| CLK | CLOCK | 5 | li1 1.380,1.020; li1 1.380,1.055; li1 1.400,1.020; li1 1.400,1.055; li1 1.400,0.975 |
| Y_N | SIGNAL | 4 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,0.510; li1 0.230,0.850 |
| Y | SIGNAL | 4 | met1 2.920,1.020; met1 2.920,1.100; met1 2.920,0.850; met1 2.920,0.975 |
| A | SIGNAL | 3 | li1 3.910,1.360; li1 3.910,1.530; li1 3.910,1.700 |
| B | SIGNAL | 4 | li1 4.370,1.190; li1 4.370,1.360; li1 4.370,1.530; li1 4.370,1.700 |
| A_N | SIGNAL | 3 | li1 4.830,1.360; li1 4.830,1.530; li1 4.830,1.700 |
| B_N | SIGNAL | 3 | li1 5.290,1.360; li1 5.290,1.530; li1 5.290,1.700 |
