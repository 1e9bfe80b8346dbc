* voltdom__xcnand4_1_cutkeeper: DAMAGED copy of voltdom__xcnand4_1 for the keeper-hold test (issue 3), hand-written.
* Same circuit except: the drain of keeper KS (VPWR->XS, keeper of the series-stack node) is cut from XS and
* floats on its own node KSD, so XS has no keeper.
* Y = NAND4(A,B,C,D), Y_N = AND4(A,B,C,D); A_N..D_N are the complements. CLK=0 precharges XS and XP high
* (both outputs low); CLK=1 evaluates. XS: series stack A-B-C-D, XP: parallel A_N..D_N, both over the
* clocked foot F. Each keeper is gated by the opposite dynamic node. Sizes: placeholders filled from tech/domino.tcl.
.subckt voltdom__xcnand4_1_cutkeeper A B C D A_N B_N C_N D_N CLK Y Y_N VGND VNB VPB VPWR
* precharge
XPS XS CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
XPP XP CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w} l=0.15
* cross-coupled keepers
XKS KSD XP VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w} l={xc_keeper_l}
XKP XP XS VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w} l={xc_keeper_l}
* clocked foot
XF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w} l=0.15
* series pull-down of XS: A at the dynamic node, D at the foot
XA XS A N1 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XB N1 B N2 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XC N2 C N3 VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XD N3 D F VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* parallel pull-down of XP
XAN XP A_N F VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XBN XP B_N F VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XCN XP C_N F VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
XDN XP D_N F VNB sky130_fd_pr__nfet_01v8 w={pd_w} l=0.15
* output inverters: XS -> Y_N (AND4), XP -> Y (NAND4)
XINS Y_N XS VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
XIPS Y_N XS VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
XINP Y XP VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w} l=0.15
XIPP Y XP VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w} l=0.15
.ends
