# voltdom__xcdmaj3_1 — Cross-Coupled Domino MAJ3 (dual rail, carry)

Y = AB|BC|CA, Y_N = !MAJ(A,B,C) (= A_N B_N|B_N C_N|C_N A_N, majority is self-dual). Inputs A, B, C and complements
A_N, B_N, C_N (dual rail, monotonic), clock CLK. XC-Domino (reference paper section 2, fig. 4): each keeper gated by
the opposite dynamic node. The carry of the multiplier's full adders (issue 13).

## Operation
- CLK = 0: X and XN precharge to VPWR, Y = Y_N = 0.
- CLK = 1: X discharges through one of the series pairs B-C, C-A, A-B (Y rises), XN through one of B_N-A_N, A_N-C_N,
  C_N-B_N (Y_N rises). Exactly one output rises for a valid word and stays until the next precharge.

## Devices (21; sizes from tech/domino.tcl, committed all 0.42/0.15)
| device | count | size key |
|---|---|---|
| precharge pFET (CLK) on X and XN | 2 | pre_w |
| keeper KX on X (gate XN), KN on XN (gate X) | 2 | xc_keeper_w, xc_keeper_l |
| clocked foot F->VGND | 1 | foot_w |
| pull-down: three series pairs per rail, no device shared (every inner node on one contact column) | 12 | pd_w |
| inverters X->Y, XN->Y_N | 2+2 | inv_n_w, inv_p_w |

## Layout (lib/domino/xcd.tcl)
20 sites, 9.20 x 2.38 um. Left block as voltdom__xcdand2_1. Pull-down strip
`X|B|n|C|F|C|n|A|X|A|n|B|F|B_N|n|A_N|XN|A_N|n|C_N|F|C_N|n|B_N|XN`: each rail's three series pairs between its node and
F, ordered so the input joins nest: the neighbouring gates C C, A A, A_N A_N, C_N C_N join on a poly bar just above
the diffusion and rise on one router track to a contact at y 1.22; B's two gates (and B_N's) rise to a poly bar at
y 1.64 over them with its contact at 1.70. X's two columns on met1 0.88 from the left, XN's two from the last column,
whose li1 rises to the XN track at y 2.04; F's three columns on met1 0.45. No met1 above y 1.03 over the pull-down;
pins on li1 router tracks from 1.135 to 1.785.
A shared-tree MAJ3 (8 pull-down devices for both rails instead of 12) has inner nodes of degree 3, which need
diffusion joins on levels the strip does not have free (met1 0.45/0.88 carry F, X, XN).

## Worst charge-sharing sequence (bench/domino/share_search.tcl, stated)
The pull-down is not a plain stack (each input at two levels of one rail), so its sequences are searched: every 2- and
3-word sequence scored at switch level (4 inner terminals at best, 4 sequences of that score per node, no 3-word
sequence scores higher), then those and every pair of words (32 sequences per node) simulated on the extraction:
- X (Y): worst `A=1 B=1 C=0 -> A=1 B=0 C=0` at tt (the first word evaluates X through A-B and leaves the A-C pair's
  inner node low, the second joins it to X through A while C is off): droop 0.162 V (limit 0.45); at ss the worst is
  `A=1 B=1 C=1 -> A=1 B=0 C=0`, 0.158 V (limit 0.40); output glitch at most 0.010 V.
- XN (Y_N): `A=0 B=0 C=0 -> A=0 B=1 C=1` (the mirror on the complements): 0.115 V tt, 0.111 V ss.
- hold after the searched sequences (lowest node of the 4): ff 1.80 V 100 C X min 1.686 V (after A=0 B=1 C=1 ->
  A=1 B=0 C=0), XN min 1.715 V; tt X 1.653 V, XN 1.692 V; all 1.800 V at the end of the 500 ns phase and above
  1.44 V for the whole 5 us run.

## Checks (measured 2026-12-16)
Magic drc(full) between taps 0, KLayout sky130A_mr 0, LVS match uniquely; function all 8 words (32 samples) right at
tt and ss; the charge-sharing and hold figures above; routed in block `xcd_route` (route-xcd_route-*).

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__xcdmaj3_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| CLK | CLOCK | 5 | li1 1.380,1.020; li1 1.380,1.055; li1 1.400,1.020; li1 1.400,1.055; li1 1.400,0.975 |
| Y_N | SIGNAL | 4 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,0.510; li1 0.230,0.850 |
| Y | SIGNAL | 4 | met1 2.920,1.020; met1 2.920,1.100; met1 2.920,0.850; met1 2.920,0.975 |
| C | SIGNAL | 3 | li1 4.370,1.360; li1 4.370,1.530; li1 4.370,1.700 |
| A | SIGNAL | 3 | li1 5.290,1.360; li1 5.290,1.530; li1 5.290,1.700 |
| B | SIGNAL | 3 | li1 4.830,1.360; li1 4.830,1.530; li1 4.830,1.700 |
| A_N | SIGNAL | 3 | li1 7.130,1.360; li1 7.130,1.530; li1 7.130,1.700 |
| C_N | SIGNAL | 3 | li1 8.050,1.360; li1 8.050,1.530; li1 8.050,1.700 |
| B_N | SIGNAL | 3 | li1 7.590,1.360; li1 7.590,1.530; li1 7.590,1.700 |
