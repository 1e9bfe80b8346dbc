* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: good twin (control): pfet pull-up gated by a diode-connected nfet
.subckt voltdom__tiehi_1 VGND HI VPWR VPB VNB
X0 HI lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1 lo lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 HI VGND 0.2f
.ends
