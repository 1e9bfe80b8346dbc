* voltdom__diode_2: antenna diode, N+ diffusion 0.65 x 0.51 um (0.3315 um2, perimeter 2.32 um) to the p-substrate
* (hand-written schematic; area/perim in the kit's netlist units, as sky130_fd_sc_hd__diode_2: um2 x 1e12, um x 1e6)
.subckt voltdom__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.32e+06 area=3.315e+11
.ends
