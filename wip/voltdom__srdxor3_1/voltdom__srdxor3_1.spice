* voltdom__srdxor3_1 (work in progress, no layout yet): dual-rail SR-Domino XOR3 (hand-written schematic, footed, sizes are placeholders filled from tech/domino.tcl)
* two single-rail domino gates sharing nothing: X falls on odd parity of A B C (Y = A^B^C), X_N on even parity (Y_N = !(A^B^C)).
* Each pull-down is the shared parity tree: A/A_N from the dynamic node to m1/m2, B/B_N to p/q (p: A and B equal, q: they differ), C/C_N to the foot.
.subckt voltdom__srdxor3_1 A A_N B B_N C C_N CLK Y Y_N VGND VNB VPB VPWR
* rail Y (odd parity): p needs C, q needs C_N
XMPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEP X Y VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMN1 X A m1 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN2 X A_N m2 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN3 m1 B p VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN4 m1 B_N q VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN5 m2 B q VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN6 m2 B_N p VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN7 p C f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN8 q C_N f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
* rail Y_N (even parity): the same tree, p needs C_N, q needs C
XMPREN X_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEPN X_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMN9 X_N A m1n VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN10 X_N A_N m2n VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN11 m1n B pn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN12 m1n B_N qn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN13 m2n B qn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN14 m2n B_N pn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN15 pn C_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN16 qn C fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOTN fn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVPN Y_N X_N VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVNN Y_N X_N VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
.ends
