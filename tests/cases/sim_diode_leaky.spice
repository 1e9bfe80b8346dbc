* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: diode plus a 100 MOhm leak to VGND
.subckt voltdom__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11
R0 DIODE VGND 100Meg
.ends
