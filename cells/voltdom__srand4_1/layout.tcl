# voltdom__srand4_1: single-rail Domino AND4 (Y = A&B&C&D evaluated while CLK=1, Y=0 while CLK=0); sizes from tech/domino.tcl.
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::setup
set footed [sr::get footed]
# pull-down row: VGND | foot(CLK) | n4 | D | n3 | C | n2 | B | n1 | A | X   (footless: VGND | D | ... | A | X)
set gates [expr {$footed ? {CLK D C B A} : {D C B A}}]
vd::begin voltdom__srand4_1 [sr::sites [llength $gates]]
set col0 [sr::front]
set fw [sr::get foot_w]; set pw [sr::get pd_w]
set pins [sr::pulldown_row $col0 $gates {D C B A}]
# VGND column to the rail
set wb [expr {$footed ? $fw : $pw}]
vd::li $col0 [sr::g [expr {0.28 + $wb / 2.0}]] $col0 0
# X column (right end) to the X trunk: on the low met1 track from the pFET X column, below the input pads
# (no met1 above y=0.60 in the pull-down row, so every input pin has router access)
set xcol [lindex [sr::pd_cols [llength $gates]] end]
set lt [sr::get lowtrack]
vd::mcon $xcol $lt
sr::xlow $lt $xcol
sr::inpins $pins
sr::pins
vd::finish "CORE"
