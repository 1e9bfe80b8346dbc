* voltdom__srdxor2_1: dual-rail SR-Domino XOR2 (hand-written schematic, footed, sizes are placeholders filled from tech/domino.tcl for LVS)
* two single-rail domino gates: X falls when A&B_N | A_N&B (Y = A^B), X_N falls when A&B | A_N&B_N (Y_N = !(A^B)).
* precharge while CLK=0 (X, X_N high, Y, Y_N low), evaluate while CLK=1.
.subckt voltdom__srdxor2_1 A A_N B B_N CLK Y Y_N VGND VNB VPB VPWR
* rail Y: precharge and keeper on X, paths A_N-B and A-B_N to the foot node f, foot, inverter X -> Y
XMPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEP X Y VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMN1 X A_N n1 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN2 n1 B f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN3 X A n2 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN4 n2 B_N f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
* rail Y_N: precharge and keeper on X_N, paths A-B and A_N-B_N to the foot node fn, foot, inverter X_N -> Y_N
XMPREN X_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEPN X_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMN5 X_N A n3 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN6 n3 B fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN7 X_N A_N n4 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN8 n4 B_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOTN fn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVPN Y_N X_N VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVNN Y_N X_N VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
.ends
