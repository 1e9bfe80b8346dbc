* voltdom__tielo_1: tie-low; N1 holds LO at VGND, its gate on internal node HI pulled to VPWR by P1 (gate LO).
.subckt voltdom__tielo_1 LO VGND VNB VPB VPWR
XP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
