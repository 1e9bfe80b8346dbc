* voltdom__decap_8: cross-coupled (tie-style) MOS decap, 8 sites = two 4-site units (hand-written schematic)
.subckt voltdom__decap_8 VGND VNB VPB VPWR
XMN1 nb1 na1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.99
XMP1 na1 nb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.99
XMN2 nb2 na2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.99
XMP2 na2 nb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.99
.ends
