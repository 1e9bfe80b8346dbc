* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: both MOS gates cut off their rails (4 sites)
.subckt voltdom__decap_4 VGND VPWR VPB VNB
X0 VGND gcut1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=1.2
X1 VPWR gcut2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=1.2
C0 VPWR VGND 0.2f
*
.ends
