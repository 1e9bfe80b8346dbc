# voltdom__xcnor4_2 — Cross-Coupled Domino NOR4 (dual rail), drive 2

Y = NOR4(A,B,C,D), Y_N = OR4(A,B,C,D): the circuit of voltdom__xcnor4_1 (the NAND's with the rails swapped) (see its cell.md for the operation,
the keeper choice and the bench limits) with every width twice the _1 size (`vd::dsize <key> 2`, tech/domino.tcl:
evaluation devices scaled, the clock devices with them, the keeper ratio kept; lengths unchanged). Drawn by
`../voltdom__xcnand4_1/xc4.tcl` with drive 2; the schematic writes the sizes as `w={pd_w*2}` etc.

## Devices (committed sizes: every width 0.84, keeper length 0.15)
| device | drawn as | size key |
|---|---|---|
| precharge pFETs on XS and XP (gate CLK) | 2 fingers of 0.42 each | pre_w x 2 |
| keepers KS (gate XP), KP (gate XS) | 2 fingers each | xc_keeper_w x 2, xc_keeper_l |
| foot nFET F->VGND (gate CLK) | 2 fingers of 0.42 under the XS precharge fingers | foot_w x 2 |
| pull-down: series A_N-B_N-C_N-D_N, parallel A..D | one finger each, 0.84 wide | pd_w x 2 |
| output inverters XS->Y, XP->Y_N | 2 + 2 fingers, nFET fingers under the pFET fingers | inv_n_w x 2, inv_p_w x 2 |

netgen merges the parallel fingers ("Merged parallel devices"), so the schematic has one device per transistor
(17), as a designer writes it; LVS matches uniquely without property errors.

## Layout
24 sites (11.04 x 2.38 um), one row. Left block: the pFET strip of xc4.tcl with every device folded into equal
fingers (`xc4::nfold`: the fewest fingers of 0.42..0.66, on the grid; inverter pFET fingers at most 0.53, nFET
fingers at most 0.44), e.g. `VPWR|invP|Y|invP|VPWR|KS|XS|KS|VPWR|...`: an inverter in two fingers has its output
column in the middle (one li1 column from nFET to pFET), its nFET fingers under its pFET fingers. Right block: the
pull-down strip `XS|A_N|B_N|C_N|D_N|F|D|XP|C|F|B|XP|A|F`, one 0.84 finger per gate. It rises above the row's
nwell edge (y 1.13): the pull-down has no pFET over it, so the nwell is cut away above it (to 0.34 over the
diffusion, diff/tap.9; the nwell keeps a strip of at least 0.95 along VPWR, so the row's well stays one piece), the
substrate fills the cut and an nsdm mask hint covers the diffusion (psdm band starts above it there). The gates
stand straight on the router's tracks (0.46 apart, no jog), contacts on two levels 0.48 apart (horizontal poly
pads), every input pin spanning both levels (y 1.31..1.96). Wiring over the pull-down: F on a met1 track at the
VGND rail edge (y 0.45), the XP drains on a met1 track over the diffusion (y 0.925) leftwards to a met1 riser left
of pin A, up to the XP track under the VPWR rail (y 1.93), which ends there; XS leaves the series stack left in li1.
No cell met1 above y 1.04 over the pull-down: every input pin has landings at y 1.53, 1.70 and 1.87 (3 access
points each).

Widths the layout draws at drive 2 (knob x 2): pd_w up to 0.50 (1.00: the contacts above a taller diffusion would
reach the VPWR rail's li1), foot_w and inv_n_w up to 0.44 (as _1), pre_w and inv_p_w to their ranges,
xc_keeper_w to 1.32 (2.64, four fingers).

## Checks
Magic DRC between taps 0, KLayout sky130A_mr 0, LVS match uniquely (pins A A_N B B_N C CLK C_N D D_N VGND VNB VPB
VPWR Y Y_N), OpenROAD pin access >= 2 points on every pin. Domino benches (bench/domino, same limits as _1):
function all 64 samples right at tt 1.80 V 25 C and ss 1.60 V 100 C; charge-sharing droop XS 0.298 V tt / 0.289 V
ss, XP 0.034 V tt / 0.026 V ss, output glitch <= 0.006 V; keeper hold at ff 1.80 V 100 C: XS min 1.613 V, XP min
1.761 V, both back at 1.80 V by the end of the 500 ns phase and above 1.44 V past the 5 us run (tt: XS min 1.54 V).
Liberty: bench/liberty/char.py characterizes it once SPEC names it (the liberty helper's file; a trial with the
two SPEC lines added gave CLK->Y rise 113 ps at the smallest load, tt).
Footless (FOOTED=0, voltdom__xcnor4_2.footless.spice): checked by mk/footless.mk like the _1.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__xcnor4_2: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| A_N | SIGNAL | 3 | li1 6.670,1.530; li1 6.670,1.700; li1 6.670,1.870 |
| B_N | SIGNAL | 3 | li1 7.130,1.530; li1 7.130,1.700; li1 7.130,1.870 |
| C_N | SIGNAL | 3 | li1 7.590,1.530; li1 7.590,1.700; li1 7.590,1.870 |
| D_N | SIGNAL | 3 | li1 8.050,1.530; li1 8.050,1.700; li1 8.050,1.870 |
| D | SIGNAL | 3 | li1 8.510,1.530; li1 8.510,1.700; li1 8.510,1.870 |
| C | SIGNAL | 3 | li1 8.970,1.530; li1 8.970,1.700; li1 8.970,1.870 |
| B | SIGNAL | 3 | li1 9.430,1.530; li1 9.430,1.700; li1 9.430,1.870 |
| A | SIGNAL | 3 | li1 9.890,1.530; li1 9.890,1.700; li1 9.890,1.870 |
| CLK | CLOCK | 5 | li1 2.280,1.020; li1 2.280,1.055; li1 2.280,0.975; li1 2.300,1.020; li1 2.300,1.055 |
| Y_N | SIGNAL | 4 | li1 0.690,0.510; li1 0.690,0.680; li1 0.720,0.510; li1 0.720,0.680 |
| Y | SIGNAL | 4 | li1 5.060,0.850; li1 5.120,0.850; met1 5.060,1.190; met1 5.060,0.850 |
