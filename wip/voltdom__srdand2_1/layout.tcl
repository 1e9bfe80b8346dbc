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
# the clock link (sr::clklink): an mcon over each foot's gate pad at y 1.30 (footless: on a li1 stub right of the
# precharge pad, at its height), clear of the X tracks; the two joined on met1 across the middle
set ylk 1.30

# --- rail Y: AND2, as srand4_1 with two inputs ---
set col0 [sr::front X]
set pins1 [sr::pulldown_row $col0 $g1 {B A}]
vd::li $col0 [sr::g [expr {0.28 + $wb / 2.0}]] $col0 0
set xcol [sr::g [expr {$col0 + 0.44 * [llength $g1]}]]
vd::mcon $xcol $lt
sr::xlow $lt $xcol
# the pins of low pads (under the clock's met1) reach up 0.35 in li1, so a router's mcon and met1 pad land above it
proc inpin {n x y} {
    if {abs($y - [sr::get lo]) < 1e-9} {
        vd::pin $n locali [sr::g [expr {$x - 0.085}]] [sr::g [expr {$y - 0.165}]] [sr::g [expr {$x + 0.085}]] [sr::g [expr {$y + 0.165 + 0.35}]] input signal
    } else { sr::padpin $n $x $y input signal }
}
foreach {n x y} $pins1 { inpin $n $x $y }
sr::pins Y
lassign [sr::clklink $ylk] k1 yk; set k1 [sr::cx $k1]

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
foreach {n x y} $pins2 { inpin $n $x $y }
vd::pin Y_N locali 0.825 0.5 0.995 1.9 output signal
lassign [sr::clklink $ylk] k2 yk; set k2 [sr::cx $k2]
sr::unmirror
# (CLK pin on the Y rail's precharge pad, drawn by sr::pins); the Y_N rail's clock joins it on met1
vd::m1 $k1 $yk $k2 $yk
vd::finish "CORE"
