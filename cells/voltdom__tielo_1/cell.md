# voltdom__tielo_1 — tie low

**Function:** output `LO` = constant logic 0 (VGND). It connects tie-low inputs without tying any gate directly to a rail.

**Size:** 3 sites, 1.38 x 2.38 um. LEF class `CORE TIELOW`. Pin `LO` is on li1 (x 0.195..0.365, y 0.49..1.40).

**Devices (W/L in um):**
| name | type | D | G | S | B | W | L |
|---|---|---|---|---|---|---|---|
| P1 | pfet_01v8 | HI (internal) | LO | VPWR | VPB | 0.42 | 0.15 |
| N1 | nfet_01v8 | LO | HI (internal) | VGND | VNB | 0.42 | 0.15 |

**ESD reasoning:** no gate oxide connects straight to a rail. N1's gate is on internal node HI, which P1 pulls to VPWR. P1's gate is on LO, which N1 pulls to VGND. Because the loop has positive feedback, it settles with LO = VGND and HI = VPWR. A rail transient reaches the gates only through a channel and the drain junctions, as in the kit's conb. The output is a drain, not a gate.

**Layout:** same drawing as voltdom__tiehi_1, from `../voltdom__tiehi_1/tie.tcl` (`vd_tie voltdom__tielo_1 LO`), but with a single P1 finger and 3 sites (the tie-high has a second P finger and 4 sites). Only the exposed pin, the width and the LEF class differ.

**DC test (the bench's, bench/sims.py LIMITS `tie_load_a`, `tie_max_drop_v`):** a resistor from LO to VPWR that draws **10 uA** with LO on the rail (R = VDD / 10 uA); LO must stay within **100 mV of VGND**, at tt 1.80 V 25 C and ss 1.60 V 100 C, on the extracted netlist with parasitic caps.
- Measured: tt LO = 23.0 mV, ss LO = 39.2 mV. Both PASS.
- N1 is about 2.4 kOhm; the tie-low needs no second finger.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__tielo_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| LO | SIGNAL | 4 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,0.510; li1 0.230,0.850 |
