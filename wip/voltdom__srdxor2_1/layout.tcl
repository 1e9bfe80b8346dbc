# voltdom__srdxor2_1: dual-rail SR-Domino XOR2 (Y = A^B, Y_N = !(A^B), evaluated while CLK=1, both 0 while CLK=0).
# Two single-rail domino gates in one cell: the XOR rail on the left, the XNOR rail mirrored on the right; each input's
# gate pads in the two rails joined on met2 (B_N on li1).
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::setup
set footed [sr::get footed]
if {!$footed} { vd::fail footed "the dual-rail XOR2 is drawn footed only (its two paths share the foot node F)" }
set lt [sr::get lowtrack]
# each rail: VGND | foot(CLK) | F | g1 | n | g2 | X | g3 | n | g4 | F, two paths X-g2-g1-F and X-g3-g4-F
#   rail Y  (XOR):  g1..g4 = B A_N A B_N   (A_N&B | A&B_N)
#   rail Y_N (XNOR): g1..g4 = B A A_N B_N  (A&B | A_N&B_N)
set r1 {B A_N A B_N}
set r2 {B A A_N B_N}
vd::begin voltdom__srdxor2_1 [sr::pair_sites 5]
set col0 [sr::get col0]
set fw [sr::get foot_w]
# one rail: front, pull-down row, F on the low track, X on y=0.885 from the pFET X column; a clock stack above
# the foot's gate pad at ylk. Returns the input pads {name x y ...} in cell coordinates and the clock stack x.
set ylk 1.40
proc rail {gs xname out} {
    global col0 fw lt ylk
    sr::front $xname
    set pads [sr::pulldown_row $col0 [concat CLK $gs] $gs]
    vd::li $col0 [sr::g [expr {0.28 + $fw / 2.0}]] $col0 0
    set f1 [sr::g [expr {$col0 + 0.44}]]; set f2 [sr::g [expr {$col0 + 2.20}]]; set xcol [sr::g [expr {$col0 + 1.32}]]
    foreach c [list $f1 $f2] { vd::mcon $c $lt }
    vd::m1 $f1 $lt $f2 $lt
    vd::mcon $xcol 0.885
    sr::xlow 0.885 $xcol
    vd::pin $out locali 0.825 0.5 0.995 1.9 output signal
    set xf [sr::g [expr {$col0 + 0.22}]]
    vd::li $xf [sr::get Lmid] $xf $ylk
    sr::stack $xf $ylk
    set out {}
    foreach {n x y} $pads { lappend out $n [sr::cx $x] $y }
    return [list $out [sr::cx $xf]]
}
lassign [rail $r1 X Y] p1 k1
foreach {n x y} $p1 { sr::padpin $n $x $y input signal }
sr::padpin CLK [sr::get px] [sr::get Lmid] input clock
sr::mirror
lassign [rail $r2 X_N Y_N] p2 k2
sr::unmirror
foreach {n x y} $p1 { set at($n) [list $x $y] }
foreach {n x y} $p2 { lappend at($n) $x $y }
# joins (the pads from the middle out: B_N, A, A_N, B; tracks chosen so no met2 crosses another net):
#   B_N: both pads at the low level, next to each other across the middle: li1 at that level
#   A above the stacks (y 2.07); A_N (y 1.00), B (0.60) and the clock (0.30) below, each outside the one before
lassign $at(B_N) xa ya xb yb
vd::li $xa $ya $xb $yb
sr::link $at(A) 2.07
sr::link $at(A_N) 1.00
sr::link $at(B) 0.60
sr::m2 $k1 $ylk $k1 0.30 $k2 0.30 $k2 $ylk
vd::finish "CORE"
