# voltdom__fill_2

Filler, 2 sites (0.92 x 2.38 um). No devices: only the row template drawn by
`vd::finish "CORE SPACER"` (met1 and li1 VPWR/VGND rails with one mcon per site, nwell with its
0.19 um overhang, VPB/VNB body labels). Placers use it to close gaps so the rails and the nwell stay
continuous. LEF class `CORE SPACER`, as the kit's `sky130_fd_sc_hd__fill_2`.

## Pin access (OpenROAD)
No signal pins (no access check needed).
