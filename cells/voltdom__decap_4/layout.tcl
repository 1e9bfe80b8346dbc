# voltdom__decap_4: cross-coupled MOS decoupling capacitor between VPWR and VGND, 4 sites (drawn by decap.tcl).
source [file join [file dirname [info script]] decap.tcl]
vd_decap voltdom__decap_4 4
