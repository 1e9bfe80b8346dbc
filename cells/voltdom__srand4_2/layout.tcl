# voltdom__srand4_2: single-rail Domino AND4 (Y = A&B&C&D evaluated while CLK=1, Y=0 while CLK=0), drive 2: every device of _2 folded into 2 fingers (lib/domino/sr_fold.tcl).
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::and4_fold voltdom__srand4_2 2
