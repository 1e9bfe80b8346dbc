* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: good twin (control), n+/p-well diode 0.4347 um2, written in Magic's units (area um2 x 1e12, perim um x 1e6)
.subckt voltdom__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11
C0 DIODE VGND 0.1f
.ends
