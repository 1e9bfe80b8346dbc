# voltdom__tiehi_1: tie-high cell, output HI held at VPWR through P1 (gate driven by internal LO), 3 sites.
source [file join [file dirname [info script]] tie.tcl]
vd_tie voltdom__tiehi_1 HI
