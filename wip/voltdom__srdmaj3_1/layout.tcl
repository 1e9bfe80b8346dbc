# voltdom__srdmaj3_1: dual-rail SR-Domino MAJ3 (Y = AB|BC|CA, Y_N = A_N B_N|B_N C_N|C_N A_N = !MAJ for dual-rail inputs),
# evaluated while CLK=1, both 0 while CLK=0. Two single-rail domino gates: the MAJ rail left, the rail of the complements
# (majority is self-dual: the same network on A_N B_N C_N) mirrored on the right.
source [file join [file dirname [info script]] .. .. lib domino sr.tcl]
sr::setup
set footed [sr::get footed]
if {!$footed} { vd::fail footed "the dual-rail MAJ3 is drawn footed only (its paths share the foot node F)" }
set lt [sr::get lowtrack]
# each rail: VGND | foot(CLK) | F | B | k | C | X | A | m | C | F | B | m   (the two m columns joined on met1)
#   paths X-C-k-B-F (BC), X-A-m-C-F (AC), X-A-m-B-F (AB); pads B hi, C lo, A hi, C lo, B hi
vd::begin voltdom__srdmaj3_1 [sr::pair_sites 6]
set col0 [sr::get col0]
set fw [sr::get foot_w]
set ylk 1.40
proc col {j} { global col0; sr::g [expr {$col0 + 0.44 * $j}] }
# one rail; returns its input pads {name x y ...} (cell coordinates) and the x of its clock stack
proc rail {a b c xname out} {
    global col0 fw lt ylk
    sr::front $xname
    set pads [sr::pulldown_row $col0 [list CLK $b $c $a $c $b] [list $b $c $a]]
    vd::li $col0 [sr::g [expr {0.28 + $fw / 2.0}]] $col0 0
    # F (columns 1 and 5) on the low track; X (column 3) and m (columns 4 and 6) on y=0.885
    foreach j {1 5} { vd::mcon [col $j] $lt }
    vd::m1 [col 1] $lt [col 5] $lt
    foreach j {3 4 6} { vd::mcon [col $j] 0.885 }
    sr::xlow 0.885 [col 3]
    vd::m1 [col 4] 0.885 [col 6] 0.885
    vd::pin $out locali 0.825 0.5 0.995 1.9 output signal
    set xf [sr::g [expr {$col0 + 0.22}]]
    vd::li $xf [sr::get Lmid] $xf $ylk
    sr::stack $xf $ylk
    set out {}
    foreach {n x y} $pads { lappend out $n [sr::cx $x] $y }
    return [list $out [sr::cx $xf]]
}
lassign [rail A B C X Y] p1 k1
set done {}
foreach {n x y} $p1 { if {$n ni $done} { sr::padpin $n $x $y input signal; lappend done $n } }
sr::padpin CLK [sr::get px] [sr::get Lmid] input clock
sr::mirror
lassign [rail A_N B_N C_N X_N Y_N] p2 k2
sr::unmirror
foreach {n x y} $p2 {
    if {$n ni $done} { sr::padpin $n $x $y input signal; lappend done $n }
}
foreach {n x y} [concat $p1 $p2] { lappend at($n) $x $y }
# joins inside each rail (the rails share no input): B's two pads (both high, A's between) on met2 above the
# stacks, C's two (both low) on met2 below them; the clock stacks of the two rails on met2 at y 0.30
foreach n {B B_N} { sr::link $at($n) 2.07 }
foreach n {C C_N} { sr::link $at($n) 1.00 }
sr::m2 $k1 $ylk $k1 0.30 $k2 0.30 $k2 $ylk
vd::finish "CORE"
