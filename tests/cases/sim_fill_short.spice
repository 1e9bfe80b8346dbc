* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: a 1 MOhm resistive short VPWR-VGND
.subckt voltdom__fill_1 VGND VPWR VPB VNB
C0 VGND VPWR 0.04f
R0 VPWR VGND 1Meg
.ends
