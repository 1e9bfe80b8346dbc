* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: good twin (control): inverter, NAND2, NOR2 with free inputs
.subckt voltdom__spare_1_untied OY VGND NB IA VPWR NY VPB OA IY VNB NA OB
* inverter IA -> IY
X0 IY IA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 IY IA VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* NAND2 NA,NB -> NY
X2 NY NA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 NY NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 NY NA n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X5 n1 NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* NOR2 OA,OB -> OY
X6 p1 OA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 OY OB p1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 OY OA VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X9 OY OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
C0 IY VGND 0.1f
C1 NY VGND 0.1f
C2 OY VGND 0.1f
C3 n1 VGND 0.05f
.ends
