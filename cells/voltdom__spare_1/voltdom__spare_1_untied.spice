* voltdom__spare_1_untied: spare INV (IA->IY), NAND2 (NA,NB->NY), NOR2 (OA,OB->OY) with free inputs,
* plus the internal tie-low pair (HI/LO) that the tied variant straps to every input.
* Hand-written from the circuit. W/L in um.
.subckt voltdom__spare_1_untied IA IY NA NB NY OA OB OY VGND VNB VPB VPWR
* inverter
XIP IY IA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN IY IA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NAND2: parallel pull-up, series pull-down (NB at VGND side)
XNPA NY NA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNPB NY NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNNA NY NA nmid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNNB nmid NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR2: series pull-up (OA at VPWR side), parallel pull-down
XOPA omid OA VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPB OY OB omid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XONA OY OA VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONB OY OB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* tie-low pair: no gate on a rail
XTP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
