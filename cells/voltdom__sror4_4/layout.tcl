# voltdom__sror4_4: single-rail Domino OR4 (Y = A|B|C|D evaluated while CLK=1, Y=0 while CLK=0), drive 4: every device of _4 folded into 4 fingers (lib/domino/sr_fold.tcl).
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::or4_fold voltdom__sror4_4 4
