* voltdom__xcdand2_1: Cross-Coupled Domino AND2 (dual rail, partial products), hand-written schematic for the FOOTED=0 build (footless).
* Y = A&B, Y_N = !(A&B) for dual-rail inputs (A_N = !A, B_N = !B, both rails low in precharge). CLK=0 precharges
* X and XN (both outputs low); CLK=1 evaluates: X falls through the series pair A-B, XN through A_N or B_N, both
* straight to VGND (no clocked foot: the inputs must be low during precharge). Each keeper is gated by the opposite
* dynamic node. Sizes: placeholders of tech/domino.tcl.
.subckt voltdom__xcdand2_1 A B A_N B_N CLK Y Y_N VGND VNB VPB VPWR
* precharge
XPX X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XPN XN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
* cross-coupled keepers
XKX X XN VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w} l={xc_keeper_l}
XKN XN X VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w} l={xc_keeper_l}
* pull-down of X: A (at X) in series with B
XA X A M VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XB M B VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* pull-down of XN: A_N or B_N
XAN XN A_N VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XBN XN B_N VGND VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* output inverters: X -> Y, XN -> Y_N
XIXN Y X VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
XIXP Y X VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XINN Y_N XN VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
XINP Y_N XN VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
.ends
