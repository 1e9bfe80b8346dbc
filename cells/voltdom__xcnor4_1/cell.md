# voltdom__xcnor4_1 — Cross-Coupled Domino NOR4 (dual rail)

Y = NOR4(A,B,C,D), Y_N = OR4(A,B,C,D). The same XC-Domino circuit and layout as voltdom__xcnand4_1
(see its cell.md; both drawn by `../voltdom__xcnand4_1/xc4.tcl`) with the rails swapped: node XS is discharged by
the series stack A_N(at XS)-B_N-C_N-D_N(at F) and drives Y; node XP is discharged by the parallel A..D and
drives Y_N. CLK = 0 precharges (both outputs 0), CLK = 1 evaluates; each keeper is gated by the opposite node.

17 devices, 17 sites (7.82 x 2.38 um) at the committed sizes (drive 2: voltdom__xcnor4_2; footless schematic
voltdom__xcnor4_1.footless.spice); sizes from tech/domino.tcl (pre_w, xc_keeper_w,
xc_keeper_l, foot_w, pd_w, inv_n_w, inv_p_w; committed all 0.42/0.15), written as placeholders in the schematic.
Size ranges, floor plan (no cell met1 in the input band over the pull-down) and the keeper choice: see
../voltdom__xcnand4_1/cell.md. Dynamic nodes labelled `XS`, `XP`.
Pins on li1: Y at x 2.92, Y_N at x 0.28; every signal pin has a legal met1 access point (see the NAND's cell.md).

Checks: Magic DRC between taps 0, KLayout 0, LVS match uniquely without property errors. Benches (limits in
bench/domino/limits.tcl, same reasons as the NAND): function all 64 samples right at tt 1.80 V 25 C and ss 1.60 V
100 C; charge-sharing droop (limit 25 % VDD) XS 0.227 V ss, XP 0.016 V ss (2026-12-16), output glitch
<= 0.008 V (limit 10 % VDD); keeper hold at ff 1.80 V 100 C and tt (the 500 ns phase of the former 1 MHz minimum
clock; the stated minimum is 10 MHz now, bench/domino/limits.tcl: measured hold 363 ns at sf 1.80 V 100 C with both rails floating, lowest clock 1.38 MHz nominal, 10 MHz at 3 sigma
mismatch, reports/cells.md;
opens with the charge-sharing hit): XS min 1.635 V, XP min 1.768 V (limit 80 % VDD), both back at 1.80 V by the
end of the phase (limit 95 % VDD) and above 80 % past the 5 us run.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__xcnor4_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| A_N | SIGNAL | 6 | li1 3.830,1.325; li1 3.910,1.325; li1 3.910,1.360; li1 3.910,1.530; li1 3.910,1.565; li1 3.990,1.325 |
| B_N | SIGNAL | 4 | li1 4.370,1.325; li1 4.370,1.360; li1 4.370,1.530; li1 4.370,1.565 |
| C_N | SIGNAL | 6 | li1 4.750,1.325; li1 4.830,1.325; li1 4.830,1.360; li1 4.830,1.530; li1 4.830,1.565; li1 4.910,1.325 |
| D_N | SIGNAL | 4 | li1 5.290,1.325; li1 5.290,1.360; li1 5.290,1.530; li1 5.290,1.565 |
| D | SIGNAL | 6 | li1 5.670,1.325; li1 5.750,1.325; li1 5.750,1.360; li1 5.750,1.530; li1 5.750,1.565; li1 5.830,1.325 |
| C | SIGNAL | 4 | li1 6.210,1.325; li1 6.210,1.360; li1 6.210,1.530; li1 6.210,1.565 |
| B | SIGNAL | 6 | li1 6.590,1.325; li1 6.670,1.325; li1 6.670,1.360; li1 6.670,1.530; li1 6.670,1.565; li1 6.750,1.325 |
| A | SIGNAL | 4 | li1 7.130,1.325; li1 7.130,1.360; li1 7.130,1.530; li1 7.130,1.565 |
| CLK | CLOCK | 5 | li1 1.380,1.020; li1 1.380,1.055; li1 1.400,1.020; li1 1.400,1.055; li1 1.400,0.975 |
| Y_N | SIGNAL | 4 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,0.510; li1 0.230,0.850 |
| Y | SIGNAL | 4 | li1 2.920,0.850; met1 2.990,1.020; met1 2.990,0.850; met1 2.990,0.965 |
