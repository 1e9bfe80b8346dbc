* voltdom__srdand2_1: dual-rail SR-Domino AND2 (hand-written schematic, footed, sizes are placeholders filled from tech/domino.tcl for LVS)
* two single-rail domino gates: X falls when A&B (Y = A&B), X_N falls when A_N|B_N (Y_N = !(A&B) for dual-rail inputs).
* precharge while CLK=0 (X, X_N high, Y, Y_N low), evaluate while CLK=1.
.subckt voltdom__srdand2_1 A A_N B B_N CLK Y Y_N VGND VNB VPB VPWR
* rail Y: precharge and keeper on X, series A B, foot, inverter X -> Y
XMPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEP X Y VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMNA X A n1 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOT n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
* rail Y_N: precharge and keeper on X_N, A_N and B_N in parallel to the foot node fn, foot, inverter X_N -> Y_N
XMPREN X_N CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEPN X_N Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
XMNAN X_N A_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMNBN X_N B_N fn VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMFOOTN fn CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
XMINVPN Y_N X_N VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVNN Y_N X_N VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
.ends
