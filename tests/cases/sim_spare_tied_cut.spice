* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: the tie of input IA is cut, IA floats
* inputs tied low by an ESD-safe tie-low (nfet pull-down gated by a diode-connected pfet)
.subckt voltdom__spare_1 IY NY OY VGND VPWR VPB VNB IA NA NB OA OB
Xh hi hi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xl lo hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 lo IAcut 1
R1 lo NA 1
R2 lo NB 1
R3 lo OA 1
R4 lo OB 1
X0 IY IA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 IY IA VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X2 NY NA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 NY NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 NY NA n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X5 n1 NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X6 p1 OA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 OY OB p1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 OY OA VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X9 OY OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
C0 IA VGND 0.1f
.ends
