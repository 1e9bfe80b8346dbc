# voltdom__fill_1

Filler, 1 site (0.46 x 2.38 um). No devices: only the row template drawn by
`vd::finish "CORE SPACER"` (met1 and li1 VPWR/VGND rails with one mcon per site, nwell with its
0.19 um overhang, VPB/VNB body labels). Placers use it to close gaps so the rails and the nwell stay
continuous. LEF class `CORE SPACER`, as the kit's `sky130_fd_sc_hd__fill_1`.

## Pin access (OpenROAD)
No signal pins (no access check needed).
