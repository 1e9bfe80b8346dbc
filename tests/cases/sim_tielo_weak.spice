* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: pull-down 100x too weak (L=15 um)
.subckt voltdom__tielo_1 LO VPWR VGND VNB VPB
X0 LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=15
X1 hi hi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 LO VGND 0.2f
.ends
