* voltdom__xcnor4_2: Cross-Coupled Domino NOR4 (dual rail), drive 2 (every width twice the _1 size), hand-written schematic.
* Y = NOR4(A,B,C,D), Y_N = OR4(A,B,C,D); A_N..D_N are the complements. CLK=0 precharges XS and XP high
* (both outputs low); CLK=1 evaluates. XS: series stack A_N-B_N-C_N-D_N, XP: parallel A..D, both over the
* clocked foot F. Each keeper is gated by the opposite dynamic node. Sizes: placeholders filled from tech/domino.tcl.
.subckt voltdom__xcnor4_2 A B C D A_N B_N C_N D_N CLK Y Y_N VGND VNB VPB VPWR
* precharge
XPS XS CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w*2} l=0.15
XPP XP CLK VPWR VPB sky130_fd_pr__pfet_01v8 w={pre_w*2} l=0.15
* cross-coupled keepers
XKS XS XP VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w*2} l={xc_keeper_l}
XKP XP XS VPWR VPB sky130_fd_pr__pfet_01v8 w={xc_keeper_w*2} l={xc_keeper_l}
* clocked foot
XF F CLK VGND VNB sky130_fd_pr__nfet_01v8 w={foot_w*2} l=0.15
* series pull-down of XS: A_N at the dynamic node, D_N at the foot
XA XS A_N N1 VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
XB N1 B_N N2 VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
XC N2 C_N N3 VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
XD N3 D_N F VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
* parallel pull-down of XP (A..D)
XAN XP A F VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
XBN XP B F VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
XCN XP C F VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
XDN XP D F VNB sky130_fd_pr__nfet_01v8 w={pd_w*2} l=0.15
* output inverters: XS -> Y (NOR4), XP -> Y_N (OR4)
XINS Y XS VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w*2} l=0.15
XIPS Y XS VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w*2} l=0.15
XINP Y_N XP VGND VNB sky130_fd_pr__nfet_01v8 w={inv_n_w*2} l=0.15
XIPP Y_N XP VPWR VPB sky130_fd_pr__pfet_01v8 w={inv_p_w*2} l=0.15
.ends
