# voltdom__tielo_1 — tie low

**Function:** output `LO` = constant logic 0 (VGND). It connects tie-low inputs without tying any gate directly to a rail.

**Size:** 3 sites, 1.38 x 2.38 um. LEF class `CORE TIELOW`. Pin `LO` is on li1 (x 0.195..0.365, y 0.49..1.40).

**Devices (W/L in um):**
| name | type | D | G | S | B | W | L |
|---|---|---|---|---|---|---|---|
| P1 | pfet_01v8 | HI (internal) | LO | VPWR | VPB | 0.42 | 0.15 |
| N1 | nfet_01v8 | LO | HI (internal) | VGND | VNB | 0.42 | 0.15 |

**ESD reasoning:** no gate oxide connects straight to a rail. N1's gate is on internal node HI, which P1 pulls to VPWR. P1's gate is on LO, which N1 pulls to VGND. Because the loop has positive feedback, it settles with LO = VGND and HI = VPWR. A rail transient reaches the gates only through a channel and the drain junctions, as in the kit's conb. The output is a drain, not a gate.

**Layout:** same drawing as voltdom__tiehi_1, from `../voltdom__tiehi_1/tie.tcl` (`vd_tie voltdom__tielo_1 LO`). Only the exposed pin and the LEF class differ.

**DC test limit (stated):** LO stays within **50 mV of VGND with a 2 uA DC load** from VPWR, at VPWR = 1.8 V, tt and ss, -40..125 C.
- Measured on the extracted pex netlist: 2 uA gives 7 mV (ss, 125 C). 5 uA gives 12 mV (tt) and 18 mV (ss, 125 C). 10 uA gives 23..29 mV (tt).
- N1 is about 2.4 kOhm. Both tie cells use one limit, set by the weaker tiehi.
