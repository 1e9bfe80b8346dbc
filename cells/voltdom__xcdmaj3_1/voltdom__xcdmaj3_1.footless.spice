* voltdom__xcdmaj3_1: Cross-Coupled Domino MAJ3 (dual rail, carry), hand-written schematic for the FOOTED=0 build (footless).
* Y = AB|BC|CA, Y_N = !MAJ(A,B,C) for dual-rail inputs (A_N = !A ..., both rails low in precharge). CLK=0 precharges
* X and XN (both outputs low); CLK=1 evaluates: X falls through one of the series pairs B-C, C-A, A-B, XN through one
* of B_N-A_N, A_N-C_N, C_N-B_N, all straight to VGND (no clocked foot: the inputs are low during precharge). Each keeper is gated by the opposite dynamic node.
* Sizes: placeholders of tech/domino.tcl.
.subckt voltdom__xcdmaj3_1 A B C A_N B_N C_N CLK Y Y_N VGND VNB VPB VPWR
* precharge
XPX X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XPN XN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
* cross-coupled keepers
XKX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w} l={xc_keeper_l}
XKN XN X VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w} l={xc_keeper_l}
* pull-down of X: B (at X)-C, A (at X)-C, A (at X)-B
XB1 X B N1 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XC1 N1 C VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XA2 X A N2 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XC2 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XA3 X A N3 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XB3 N3 B VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* pull-down of XN: A_N (at XN)-B_N, A_N (at XN)-C_N, B_N (at XN)-C_N
XAN4 XN A_N N4 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XBN4 N4 B_N VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XAN5 XN A_N N5 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XCN5 N5 C_N VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XBN6 XN B_N N6 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XCN6 N6 C_N VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* output inverters: X -> Y, XN -> Y_N
XIXN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
XIXP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XINN Y_N XN VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
XINP Y_N XN VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
.ends
