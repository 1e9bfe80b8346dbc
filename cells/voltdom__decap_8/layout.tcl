# voltdom__decap_8: cross-coupled MOS decoupling capacitor between VPWR and VGND, 8 sites (shared generator decap.tcl).
source [file join [file dirname [info script]] .. voltdom__decap_4 decap.tcl]
vd_decap voltdom__decap_8 8
