* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: good twin (control), rails only
.subckt voltdom__fill_1 VGND VPWR VPB VNB
C0 VGND VPWR 0.04f
C1 VPB VNB 0.3f
.ends
