# voltdom__xcnor4_1 — Cross-Coupled Domino NOR4 (dual rail)

Y = NOR4(A,B,C,D), Y_N = OR4(A,B,C,D). The same XC-Domino circuit and layout as voltdom__xcnand4_1
(see its cell.md; both drawn by `../voltdom__xcnand4_1/xc4.tcl`) with the rails swapped: node XS is discharged by
the series stack A_N(at XS)-B_N-C_N-D_N(at F) and drives Y; node XP is discharged by the parallel A..D and
drives Y_N. CLK = 0 precharges (both outputs 0), CLK = 1 evaluates; each keeper is gated by the opposite node.

17 devices, 16 sites (7.36 x 2.38 um), sizes from tech/domino.tcl. Pins on li1: Y at x 2.92, Y_N at x 0.28.
Checks (default sizes): Magic DRC between taps 0, KLayout 0, LVS match uniquely without property errors;
sanity transient: ABCD=1111 and 1011 give Y_N=1, Y=0; ABCD=0000 gives Y=1, Y_N=0.
