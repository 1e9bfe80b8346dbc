* Hand-made SR-Domino MAJ3 rail (the network of voltdom__srdmaj3_1) with 15 fF on its inner node m: that node is not on a plain stack, so only the searched worst sequence (discharge m, then join it to X with A alone) finds the hit; the bench must fail it.
.subckt voltdom__case_maj3_sharing A B C CLK Y VGND VNB VPB VPWR
X0 X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
X2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 X C k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 k B f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 X A m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 m C f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 m B f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 m VGND 15f
.ends
