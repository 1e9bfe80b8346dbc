* voltdom__sr_chain: hand-written structural netlist (from the intended circuit, not the layout).
* launch dfn_1 -> X0 -> six SR-Domino stages (AND4, OR4, AND4, OR4, AND4, OR4) passing the chain signal on A,
* B C D tied (AND4 high, OR4 low: the gate follows A) -> capture dfn_1 on X6. One tie cell per stage (Tk), a decap_4 per row and decap_8s up to tech/decap.tcl's figure.
* Bodies: VNB on VGND, VPB on VPWR (joined by the well taps). Cell subcircuits come from cells/*/<cell>.spice.
.subckt voltdom__sr_chain CLK D Q VGND VPWR
Xlaunch  CLK D X0 LQ_N VGND VGND VPWR VPWR voltdom__dfn_1
* srand4/sror4 pins: A B C D CLK Y VGND VNB VPB VPWR
Xs1 X0 T1 T1 T1 CLK X1 VGND VGND VPWR VPWR voltdom__srand4_1
Xs2 X1 T2 T2 T2 CLK X2 VGND VGND VPWR VPWR voltdom__sror4_1
Xs3 X2 T3 T3 T3 CLK X3 VGND VGND VPWR VPWR voltdom__srand4_1
Xs4 X3 T4 T4 T4 CLK X4 VGND VGND VPWR VPWR voltdom__sror4_1
Xs5 X4 T5 T5 T5 CLK X5 VGND VGND VPWR VPWR voltdom__srand4_1
Xs6 X5 T6 T6 T6 CLK X6 VGND VGND VPWR VPWR voltdom__sror4_1
Xcapture CLK X6D Q CQ_N VGND VGND VPWR VPWR voltdom__dfn_1
Xt1 T1 VGND VGND VPWR VPWR voltdom__tiehi_1
Xt2 T2 VGND VGND VPWR VPWR voltdom__tielo_1
Xt3 T3 VGND VGND VPWR VPWR voltdom__tiehi_1
Xt4 T4 VGND VGND VPWR VPWR voltdom__tielo_1
Xt5 T5 VGND VGND VPWR VPWR voltdom__tiehi_1
Xt6 T6 VGND VGND VPWR VPWR voltdom__tielo_1
Xdc0 VGND VGND VPWR VPWR voltdom__decap_4
Xdc1 VGND VGND VPWR VPWR voltdom__decap_4
Xdc2 VGND VGND VPWR VPWR voltdom__decap_4
Xdc3 VGND VGND VPWR VPWR voltdom__decap_4
Xdc4 VGND VGND VPWR VPWR voltdom__decap_4
Xdc5 VGND VGND VPWR VPWR voltdom__decap_4
Xdc6 VGND VGND VPWR VPWR voltdom__decap_4
Xdc7 VGND VGND VPWR VPWR voltdom__decap_4
* decap by tech/decap.tcl (docs/droop.md): 2 x decap_8 per clocked cell less the decap_4s above, at the row ends (tile::decap)
Xdcx1 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx2 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx3 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx4 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx5 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx6 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx7 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx8 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx9 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx10 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx11 VGND VGND VPWR VPWR voltdom__decap_8
Xdcx12 VGND VGND VPWR VPWR voltdom__decap_8
* hold buffer between stage 6 and the capture register (voltdom__clkdly_1 pins: A X VGND VNB VPB VPWR)
Xhb X6 X6D VGND VGND VPWR VPWR voltdom__clkdly_1
.ends
