* voltdom__kit_chain: hand-written structural netlist of the reference chain (kit cells, subcircuits read from
* PDK_ROOT by tests/macro_check.sh): launch dfrtn_1 -> X0 -> nand4_1, nor4_1 alternating on A (B,C,D from the
* stage's conb_1: HI for NAND4, LO for NOR4) -> capture dfrtn_1 on X6. RESET_B of each register from its own conb_1.
.subckt voltdom__kit_chain CLK D Q VGND VPWR
* dfrtn_1 pins: CLK_N D RESET_B VGND VNB VPB VPWR Q
Xlaunch CLK D RL VGND VGND VPWR VPWR X0 sky130_fd_sc_hd__dfrtn_1
Xcapture CLK X6 RC VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dfrtn_1
* nand4_1 / nor4_1 pins: A B C D VGND VNB VPB VPWR Y
Xs1 X0 T1 T1 T1 VGND VGND VPWR VPWR X1 sky130_fd_sc_hd__nand4_1
Xs2 X1 T2 T2 T2 VGND VGND VPWR VPWR X2 sky130_fd_sc_hd__nor4_1
Xs3 X2 T3 T3 T3 VGND VGND VPWR VPWR X3 sky130_fd_sc_hd__nand4_1
Xs4 X3 T4 T4 T4 VGND VGND VPWR VPWR X4 sky130_fd_sc_hd__nor4_1
Xs5 X4 T5 T5 T5 VGND VGND VPWR VPWR X5 sky130_fd_sc_hd__nand4_1
Xs6 X5 T6 T6 T6 VGND VGND VPWR VPWR X6 sky130_fd_sc_hd__nor4_1
* conb_1 pins: VGND VNB VPB VPWR HI LO (the unused output of each left open)
Xt1 VGND VGND VPWR VPWR T1 t1_lo sky130_fd_sc_hd__conb_1
Xt2 VGND VGND VPWR VPWR t2_hi T2 sky130_fd_sc_hd__conb_1
Xt3 VGND VGND VPWR VPWR T3 t3_lo sky130_fd_sc_hd__conb_1
Xt4 VGND VGND VPWR VPWR t4_hi T4 sky130_fd_sc_hd__conb_1
Xt5 VGND VGND VPWR VPWR T5 t5_lo sky130_fd_sc_hd__conb_1
Xt6 VGND VGND VPWR VPWR t6_hi T6 sky130_fd_sc_hd__conb_1
Xrl VGND VGND VPWR VPWR RL rl_lo sky130_fd_sc_hd__conb_1
Xrc VGND VGND VPWR VPWR RC rc_lo sky130_fd_sc_hd__conb_1
Xdc0 VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_4
Xdc0b VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_8
Xdc1 VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_4
Xdc2 VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_4
Xdcs VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_4
.ends
