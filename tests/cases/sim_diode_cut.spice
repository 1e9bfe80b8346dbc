* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: diode junction missing, DIODE has only wiring caps
.subckt voltdom__diode_2 DIODE VGND VNB VPB VPWR
C0 DIODE VGND 0.1f
C1 DIODE VNB 0.4f
.ends
