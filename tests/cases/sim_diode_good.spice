* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: good twin (control), n+/p-well diode 0.4347 um2
.subckt voltdom__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64
C0 DIODE VGND 0.1f
.ends
