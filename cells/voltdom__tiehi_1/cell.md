# voltdom__tiehi_1 — tie high

**Function:** output `HI` = constant logic 1 (VPWR). It connects tie-high inputs without tying any gate directly to a rail.

**Size:** 3 sites, 1.38 x 2.38 um. LEF class `CORE TIEHIGH`. Pin `HI` is on li1 (x 1.015..1.185, y 0.74..1.89).

**Devices (W/L in um):**
| name | type | D | G | S | B | W | L |
|---|---|---|---|---|---|---|---|
| P1 | pfet_01v8 | HI | LO (internal) | VPWR | VPB | 0.42 | 0.15 |
| N1 | nfet_01v8 | LO (internal) | HI | VGND | VNB | 0.42 | 0.15 |

**ESD reasoning:** no gate oxide connects straight to a rail. P1's gate is on internal node LO, which N1 pulls to VGND. N1's gate is on HI, which P1 pulls to VPWR. Because the loop has positive feedback, it settles with HI = VPWR and LO = VGND. A rail transient reaches the gates only through a channel resistance and the drain junctions, so the gate oxide is not on the rail, just as in the kit's conb. The output is also a drain, not a gate, which is why a tie cell is used in the first place.

**Layout:** N1 (xc 0.50) is at the lower left and P1 (xc 0.88) at the upper right, so the two gate poly columns are 0.23 um apart. Each gate's poly contact sits beside the other device's diffusion: N1's contact is at (1.14, 0.905) and P1's at (0.24, 1.40), both 0.19 um from the diffusion (licon.14). The HI and LO li1 wires therefore cross only poly of the other net. The drawing is shared with voltdom__tielo_1 through `tie.tcl` (`vd_tie <cell> HI|LO`).

**DC test limit (stated):** HI stays within **50 mV of VPWR with a 2 uA DC load** to VGND, at VPWR = 1.8 V, tt and ss, -40..125 C.
- Measured on the extracted pex netlist, VPWR - HI: 2 uA gives 22 mV (ss). 5 uA gives 46 mV (tt) and 55 mV (ss). 10 uA gives 95 mV (tt).
- P1 at minimum width is about 9.5 kOhm. The cell is meant to drive gate inputs (nA of leakage), not DC loads.
