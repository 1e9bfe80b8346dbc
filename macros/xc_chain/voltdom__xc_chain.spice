* voltdom__xc_chain: hand-written structural netlist (from the intended circuit, not the layout).
* launch dfn_1 -> X0/X0_N -> six XC stages (NAND4, NOR4, NAND4, NOR4, NAND4, NOR4) each inverting the chain
* signal on A/A_N, the other inputs tied so the gate switches through its full stack -> capture dfn_1 on X6.
* Stage k+1 takes Y of stage k on A and Y_N on A_N. One tiehi/tielo pair (HIk/LOk) per stage, a decap_4 per row and decap_8s up to tech/decap.tcl's figure.
* Bodies: VNB on VGND, VPB on VPWR (joined by the well taps). Cell subcircuits come from cells/*/<cell>.spice.
.subckt voltdom__xc_chain CLK D Q VGND VPWR
Xlaunch  CLK D  X0 X0_N VGND VGND VPWR VPWR voltdom__dfn_1
* xcnand4/xcnor4 pins: A B C D A_N B_N C_N D_N CLK Y Y_N VGND VNB VPB VPWR
Xs1 X0 HI1 HI1 HI1 X0_N LO1 LO1 LO1 CLK X1 X1_N VGND VGND VPWR VPWR voltdom__xcnand4_1
Xs2 X1 LO2 LO2 LO2 X1_N HI2 HI2 HI2 CLK X2 X2_N VGND VGND VPWR VPWR voltdom__xcnor4_1
Xs3 X2 HI3 HI3 HI3 X2_N LO3 LO3 LO3 CLK X3 X3_N VGND VGND VPWR VPWR voltdom__xcnand4_1
Xs4 X3 LO4 LO4 LO4 X3_N HI4 HI4 HI4 CLK X4 X4_N VGND VGND VPWR VPWR voltdom__xcnor4_1
Xs5 X4 HI5 HI5 HI5 X4_N LO5 LO5 LO5 CLK X5 X5_N VGND VGND VPWR VPWR voltdom__xcnand4_1
Xs6 X5 LO6 LO6 LO6 X5_N HI6 HI6 HI6 CLK X6 X6_N VGND VGND VPWR VPWR voltdom__xcnor4_1
Xcapture CLK X6D Q CQ_N VGND VGND VPWR VPWR voltdom__dfn_1
Xhi1 HI1 VGND VGND VPWR VPWR voltdom__tiehi_1
Xlo1 LO1 VGND VGND VPWR VPWR voltdom__tielo_1
Xhi2 HI2 VGND VGND VPWR VPWR voltdom__tiehi_1
Xlo2 LO2 VGND VGND VPWR VPWR voltdom__tielo_1
Xhi3 HI3 VGND VGND VPWR VPWR voltdom__tiehi_1
Xlo3 LO3 VGND VGND VPWR VPWR voltdom__tielo_1
Xhi4 HI4 VGND VGND VPWR VPWR voltdom__tiehi_1
Xlo4 LO4 VGND VGND VPWR VPWR voltdom__tielo_1
Xhi5 HI5 VGND VGND VPWR VPWR voltdom__tiehi_1
Xlo5 LO5 VGND VGND VPWR VPWR voltdom__tielo_1
Xhi6 HI6 VGND VGND VPWR VPWR voltdom__tiehi_1
Xlo6 LO6 VGND VGND VPWR VPWR voltdom__tielo_1
Xdc1 VGND VGND VPWR VPWR voltdom__decap_4
Xdc2 VGND VGND VPWR VPWR voltdom__decap_4
Xdc3 VGND VGND VPWR VPWR voltdom__decap_4
Xdc4 VGND VGND VPWR VPWR voltdom__decap_4
Xdc5 VGND VGND VPWR VPWR voltdom__decap_4
Xdc6 VGND VGND VPWR VPWR voltdom__decap_4
Xdc0 VGND VGND VPWR VPWR voltdom__decap_4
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
