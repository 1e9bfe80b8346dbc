# voltdom__sror4_1: single-rail Domino OR4 (Y = A|B|C|D evaluated while CLK=1, Y=0 while CLK=0); sizes from tech/domino.tcl.
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::setup
set footed [sr::get footed]
# pull-down row, parallel fingers sharing columns alternately with the foot node F and X:
#   VGND | foot(CLK) | F | A | X | B | F | C | X | D | F        (footless: F is VGND and the foot goes)
set gates [expr {$footed ? {CLK A B C D} : {A B C D}}]
vd::begin voltdom__sror4_1 [sr::sites [llength $gates]]
set col0 [sr::front]
set fw [sr::get foot_w]; set pw [sr::get pd_w]
set lt [sr::get lowtrack]; set xt [sr::get xtrack]
set off [expr {$footed ? 1 : 0}]
set fcols {}; set xcols {}
set pins [sr::pulldown_row $col0 $gates {A B C D}]
# contact columns after the foot alternate F, X, F, X, F
set j 0
foreach c [lrange [sr::pd_cols [llength $gates]] $off end] {
    if {$j % 2 == 0} { lappend fcols $c } else { lappend xcols $c }
    incr j
}
set wb [expr {$footed ? $fw : $pw}]
if {$footed} {
    vd::li $col0 [sr::g [expr {0.28 + $wb / 2.0}]] $col0 0
    # foot node F: the three F columns on the low met1 track
    foreach c $fcols { vd::mcon $c $lt }
    vd::m1 [lindex $fcols 0] $lt [lindex $fcols end] $lt
} else {
    foreach c $fcols { vd::li $c [sr::g [expr {0.28 + $pw / 2.0}]] $c 0 }
}
# X columns: li up to an mcon above the F track (clear of the gate pads), joined on a met1 track at that
# height that runs left to the pFET X column (no met1 above y=1.03 in the pull-down row, so every input
# pin has router access)
# (footless: the F columns go to VGND on li, so X takes the low track and stays clear of the CLK pad)
set xm [expr {$footed ? 0.885 : $lt}]
set raised {}
foreach c $xcols { vd::mcon $c $xm; lappend raised $c $xm }
sr::xlow $xm [lindex $xcols end]
# (the input pins beside the X columns start above their mcons' li)
sr::inpins $pins $raised
sr::pins
# the X track passes under the CLK pin: the foot's gate pad li goes up (sr::footstub) so the CLK pin keeps
# room for a router's met1 pad above it
if {$footed} { sr::footstub }
vd::finish "CORE"
