* voltdom__decap_4: cross-coupled (tie-style) MOS decap, 4 sites (hand-written schematic)
* PMOS holds na at VPWR, NMOS holds nb at VGND; the gate oxide of both is the capacitor.
.subckt voltdom__decap_4 VGND VNB VPB VPWR
XMN nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.99
XMP na nb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.51 l=0.99
.ends
