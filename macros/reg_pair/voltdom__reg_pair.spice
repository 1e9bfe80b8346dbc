* voltdom__reg_pair: hand-written structural netlist (from the intended circuit, not the layout).
* Two negative-edge flip-flops in series: D -> launch -> N1 -> capture -> Q, one clock CLK.
* Bodies: VNB on VGND, VPB on VPWR (joined by the well taps). Cell subcircuits come from cells/*/<cell>.spice.
.subckt voltdom__reg_pair CLK D Q VGND VPWR
Xlaunch  CLK D  N1 LQ_N VGND VGND VPWR VPWR voltdom__dfn_1
Xcapture CLK N1 Q  CQ_N VGND VGND VPWR VPWR voltdom__dfn_1
* decap by tech/decap.tcl (docs/droop.md): 2 x decap_8 per clocked cell, at the row ends (tile::decap)
Xdcx1 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx2 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx3 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx4 VGND VGND VPWR VPWR voltdom__decap_8
.ends
