* voltdom__tiehi_1: tie-high; P1 holds HI at VPWR, its gate on internal node LO pulled to VGND by N1 (gate HI).
.subckt voltdom__tiehi_1 HI VGND VNB VPB VPWR
XP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
