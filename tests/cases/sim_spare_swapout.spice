* Hand-made (not extracted) netlist for bench/run_sims.sh damage tests: NAND2 drives the OY pin and NOR2 the NY pin (outputs swapped)
.subckt voltdom__spare_1_untied OY VGND NB IA VPWR NY VPB OA IY VNB NA OB
* inverter IA -> IY
X0 IY IA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 IY IA VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* NAND2 NA,NB -> OY
X2 OY NA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 OY NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 OY NA n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X5 n1 NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* NOR2 OA,OB -> NY
X6 p1 OA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 NY OB p1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 NY OA VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X9 NY OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
C0 IY VGND 0.1f
C1 NY VGND 0.1f
C2 OY VGND 0.1f
C3 n1 VGND 0.05f
.ends
