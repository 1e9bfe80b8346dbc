* Hand-made SR-Domino AND4 with a weak keeper (L 1.0) but 15 fF on each inner stack node: the worst charge-sharing word drags X far below its limit, so the bench must fail it.
.subckt voltdom__case_and4_sharing A B C D CLK Y VGND VNB VPB VPWR
X0 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
X2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 n3 D f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 n1 VGND 15f
C2 n2 VGND 15f
C3 n3 VGND 15f
.ends
