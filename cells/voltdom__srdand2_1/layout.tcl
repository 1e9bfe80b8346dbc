# voltdom__srdand2_1: dual-rail SR-Domino AND2 (Y = A&B, Y_N = A_N|B_N = !(A&B), evaluated while CLK=1, both 0 while CLK=0).
# Two single-rail domino gates in one cell: the AND2 rail on the left, the OR2 rail of the complements mirrored on the right.
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::setup
set footed [sr::get footed]
set lt [sr::get lowtrack]; set xt [sr::get xtrack]
# rail Y (AND2):  VGND | foot(CLK) | n2 | B | n1 | A | X            (footless: VGND | B | n1 | A | X)
# rail Y_N (OR2): VGND | foot(CLK) | F | A_N | X_N | B_N | F         (footless: F is VGND and the foot goes)
set g1 [expr {$footed ? {CLK B A} : {B A}}]
set g2 [expr {$footed ? {CLK A_N B_N} : {A_N B_N}}]
vd::begin voltdom__srdand2_1 [sr::pair_sites [llength $g1]]
set off [expr {$footed ? 1 : 0}]
set pw [sr::get pd_w]; set fw [sr::get foot_w]
set wb [expr {$footed ? $fw : $pw}]
# the clock link: a stack above the foot's gate pad (footless: on a li stub right of the precharge pad),
# 1.40 high, clear of the X tracks; the two stacks are joined on met2
set ylk 1.40
proc clklink {} {
    global footed ylk
    set px [sr::get px]; set Lm [sr::get Lmid]
    set x [expr {$footed ? [sr::g [expr {[sr::get col0] + 0.22}]] : [sr::g [expr {$px + 0.22}]]}]
    if {!$footed} { vd::li $px $Lm $x $Lm }
    vd::li $x $Lm $x $ylk
    sr::stack $x $ylk
    return $x
}

# --- rail Y: AND2, as srand4_1 with two inputs ---
set col0 [sr::front X]
set pins1 [sr::pulldown_row $col0 $g1 {B A}]
vd::li $col0 [sr::g [expr {0.28 + $wb / 2.0}]] $col0 0
set xcol [sr::g [expr {$col0 + 0.44 * [llength $g1]}]]
vd::mcon $xcol $lt
sr::xlow $lt $xcol
foreach {n x y} $pins1 { sr::padpin $n $x $y input signal }
sr::pins Y
set k1 [sr::cx [clklink]]

# --- rail Y_N: OR2 of the complements, as sror4_1 with two inputs, mirrored ---
sr::mirror
sr::front X_N
set pins2 [sr::pulldown_row $col0 $g2 {A_N B_N}]
set fcols {}
for {set j 0} {$j <= 2} {incr j} {
    set c [sr::g [expr {$col0 + 0.44 * ($j + $off)}]]
    if {$j % 2 == 0} { lappend fcols $c } else { set xc2 $c }
}
if {$footed} {
    vd::li $col0 [sr::g [expr {0.28 + $fw / 2.0}]] $col0 0
    foreach c $fcols { vd::mcon $c $lt }
    vd::m1 [lindex $fcols 0] $lt [lindex $fcols end] $lt
    set xm 0.885
} else {
    foreach c $fcols { vd::li $c [sr::g [expr {0.28 + $pw / 2.0}]] $c 0 }
    set xm $lt
}
vd::mcon $xc2 $xm
sr::xlow $xm $xc2
foreach {n x y} $pins2 { sr::padpin $n $x $y input signal }
vd::pin Y_N locali 0.825 0.5 0.995 1.9 output signal
set k2 [sr::cx [clklink]]
sr::unmirror
# (CLK pin on the Y rail's precharge pad, drawn by sr::pins); the Y_N rail's clock joins it on met2
sr::m2 $k1 $ylk $k2 $ylk
vd::finish "CORE"
