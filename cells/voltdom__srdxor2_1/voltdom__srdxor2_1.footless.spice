* voltdom__srdxor2_1: one SR-Domino rail of a dual-rail XOR2 (Y = A^B) (footless: hand-written schematic for the FOOTED=0 build, sizes are placeholders filled from tech/domino.tcl for LVS)
* precharge while CLK=0 (X high, Y low), evaluate while CLK=1: X falls when the pull-down conducts, Y = !X.
.subckt voltdom__srdxor2_1 A A_N B B_N CLK Y VGND VNB VPB VPWR
* precharge pFET and keeper pFET (gated by the output) on the dynamic node X
XMPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XMKEEP X Y VPWR VPB sky130_fd_pr__pfet_01v8 w={sr_keeper_w} l={sr_keeper_l}
* pull-down: paths A_N-B and A-B_N from X to VGND (no clocked foot)
XMN1 X A_N n VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN2 n B VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN3 X A m VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XMN4 m B_N VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* output inverter X -> Y
XMINVP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XMINVN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
.ends
