* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: an extra 100 fF, beyond any physical 4-site decap (4 sites)
.subckt voltdom__decap_4 VGND VPWR VPB VNB
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=1.2
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=1.2
C0 VPWR VGND 0.2f
C9 VPWR VGND 100f
.ends
