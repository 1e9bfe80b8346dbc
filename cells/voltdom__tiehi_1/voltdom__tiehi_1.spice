* voltdom__tiehi_1: tie-high; P1a/P1b (two fingers, 0.84 um in all) hold HI at VPWR, their gates on internal
* node LO pulled to VGND by N1 (gate HI).
.subckt voltdom__tiehi_1 HI VGND VNB VPB VPWR
XP1A HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1B HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
