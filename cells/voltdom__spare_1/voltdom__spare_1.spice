* voltdom__spare_1: spare INV, NAND2, NOR2 whose inputs are all strapped (met1) inside the cell to the
* tie-low node LO of an internal ESD-safe HI/LO pair, so IY=NY=OY=1. The inputs are internal (LO), not
* ports; a metal-only ECO that cuts straps turns the cell into voltdom__spare_1_untied (input pins).
* Hand-written from the circuit. W/L in um.
.subckt voltdom__spare_1 IY NY OY VGND VNB VPB VPWR
* inverter (input IA = LO)
XIP IY LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIN IY LO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NAND2: parallel pull-up, series pull-down (inputs NA, NB = LO)
XNPA NY LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNPB NY LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNNA NY LO nmid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNNB nmid LO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR2: series pull-up, parallel pull-down (inputs OA, OB = LO)
XOPA omid LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XOPB OY LO omid VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XONA OY LO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XONB OY LO VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* tie-low pair: no gate on a rail
XTP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
