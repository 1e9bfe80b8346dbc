* voltdom__spare_1: spare INV (IA->IY), NAND2 (NA,NB->NY), NOR2 (OA,OB->OY); every input is strapped
* (met1) to the tie-low node LO of an internal ESD-safe HI/LO pair, so IY=NY=OY=1 until an ECO cuts a strap.
* Hand-written from the circuit. W/L in um.
.subckt voltdom__spare_1 IA IY NA NB NY OA OB OY VGND VNB VPB VPWR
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
* tie straps: the tie-low node LO is the one net of all inputs; the straps are wire (zero ohm)
RSIA LO IA 0
RSNA LO NA 0
RSNB LO NB 0
RSOA LO OA 0
RSOB LO OB 0
.ends
