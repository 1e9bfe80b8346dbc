# voltdom__tielo_1: tie-low cell, output LO held at VGND through N1 (gate driven by internal HI), 3 sites.
source [file join [file dirname [info script]] .. voltdom__tiehi_1 tie.tcl]
vd_tie voltdom__tielo_1 LO
