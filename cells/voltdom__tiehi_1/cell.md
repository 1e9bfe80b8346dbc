# voltdom__tiehi_1 — tie high

**Function:** output `HI` = constant logic 1 (VPWR). It connects tie-high inputs without tying any gate directly to a rail.

**Size:** 4 sites, 1.84 x 2.38 um. LEF class `CORE TIEHIGH`. Pin `HI` is on li1 (x 1.015..1.185, y 0.74..1.89).

**Devices (W/L in um):**
| name | type | D | G | S | B | W | L |
|---|---|---|---|---|---|---|---|
| P1A | pfet_01v8 | HI | LO (internal) | VPWR | VPB | 0.42 | 0.15 |
| P1B | pfet_01v8 | HI | LO (internal) | VPWR | VPB | 0.42 | 0.15 |
| N1 | nfet_01v8 | LO (internal) | HI | VGND | VNB | 0.42 | 0.15 |

**ESD reasoning:** no gate oxide connects straight to a rail. The gates of P1A/P1B (together P1) are on internal node LO, which N1 pulls to VGND. N1's gate is on HI, which P1 pulls to VPWR. Because the loop has positive feedback, it settles with HI = VPWR and LO = VGND. A rail transient reaches the gates only through a channel resistance and the drain junctions, so the gate oxide is not on the rail, just as in the kit's conb. The output is also a drain, not a gate, which is why a tie cell is used in the first place.

**Layout:** N1 (xc 0.50) is at the lower left; P1A (xc 0.88) and P1B (xc 1.32) are two fingers at the upper right sharing the HI drain column x 1.10, sources (x 0.66, 1.54) to VPWR, pdiff x 0.515..1.685, y 1.68..2.10. N1's gate poly column and P1A's are 0.23 um apart. Each gate's poly contact sits beside the other device's diffusion: N1's contact is at (1.14, 0.905) and P1's at (0.24, 1.40), both 0.19 um from the diffusion (licon.14); one poly strip (y 1.40..1.55) joins both P1 gates to it. The HI li1 wire crosses only that LO poly. The drawing is shared with voltdom__tielo_1 through `tie.tcl` (`vd_tie <cell> HI|LO`); the tie-low keeps one P finger and 3 sites.

**DC test (the bench's, bench/sims.py LIMITS `tie_load_a`, `tie_max_drop_v`):** a resistor from HI to VGND that draws **10 uA** with HI on the rail (R = VDD / 10 uA); HI must stay within **100 mV of VPWR**, at tt 1.80 V 25 C and ss 1.60 V 100 C, on the extracted netlist with parasitic caps (build/spice/voltdom__tiehi_1.pex.spice).
- Measured: tt HI = 1.7548 V (45.2 mV below VPWR), ss HI = 1.5394 V (60.6 mV below VPWR). Both PASS.
- With the former single 0.42 um P1 (3 sites) ss gave 120.2 mV and failed; the second finger halves the pull-up resistance.
- The cell is meant to drive gate inputs (pA of leakage); 10 uA covers many fan-outs.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__tiehi_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| HI | SIGNAL | 4 | li1 1.150,1.190; li1 1.150,1.530; li1 1.150,1.870; li1 1.150,0.850 |
