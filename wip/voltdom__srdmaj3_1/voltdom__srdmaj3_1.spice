* voltdom__srdmaj3_1: dual-rail SR-Domino MAJ3 (hand-written schematic, footed, sizes are placeholders filled from tech/domino.tcl for LVS)
* two single-rail domino gates: X falls when AB|BC|CA (Y = MAJ(A,B,C)), X_N falls when A_N B_N|B_N C_N|C_N A_N (Y_N = !MAJ).
* precharge while CLK=0 (X, X_N high, Y, Y_N low), evaluate while CLK=1.
.subckt voltdom__srdmaj3_1 A A_N B B_N C C_N CLK Y Y_N VGND VNB VPB VPWR
* rail Y: precharge and keeper on X; pull-down X-C-k-B-f, X-A-m, m-C-f, m-B-f; foot; inverter X -> Y
XMPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEP X Y VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMN1 X C k VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN2 k B f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN3 X A m VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN4 m C f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN5 m B f VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOT f CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
* rail Y_N: the same network on the complements
XMPREN X_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEPN X_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMN6 X_N C_N kn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN7 kn B_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN8 X_N A_N mn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN9 mn C_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN10 mn B_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOTN fn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVPN Y_N X_N VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVNN Y_N X_N VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
.ends
