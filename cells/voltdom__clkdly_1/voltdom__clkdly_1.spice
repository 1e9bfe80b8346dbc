* voltdom__clkdly_1: clock-delay buffer, hand-written schematic. INV1 A -> XB (slow: nFET L 1.0, pFET L 0.15),
* INV2 XB -> X (pFET 0.66 for a sharp output edge). X = A, delayed (docs/clocking.md, cell.md).
.subckt voltdom__clkdly_1 A X VGND VNB VPB VPWR
XN1 XB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XP1 XB A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 X XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 X XB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
.ends
