# voltdom__xc_chain (issue 4): launch voltdom__dfn_1 (Q/Q_N = dual-rail X0/X0_N), six XC stages alternating
# xcnand4_1 / xcnor4_1 used as inverters of the chain signal on input A/A_N (NAND4: B,C,D high, B_N..D_N low;
# NOR4: B,C,D low, complements high, from a tiehi/tielo pair per stage), stage k drives stage k+1 with
# Y -> A and Y_N -> A_N (both rails low in precharge, one rises: monotonic), capture voltdom__dfn_1 on s6/Y.
# Floorplan (why): an XC cell has its outputs at its left edge and A/A_N at its right, so the chain runs right
# to left and each X net spans half a cell. Row 0: s3 s2 s1 launch; row 2: capture s6 s5 s4; row 1 (MX) holds
# each stage's tie pair right over (under) the stage's B..D / B_N..D_N pin groups, so a tie net needs no long
# trunk, and decap in the rest. Row 2 is offset by half a stage so the two rows' ties do not meet in row 1.
set cellname voltdom__xc_chain
# stage pitch: the cell plus one site where a tap may go; row 2 offset by half a pitch (whole sites); the
# stages start where row 2's decap and capture register end (all from the cells' LEF, so sizes may change)
set P [expr {[tile::width voltdom__xcnand4_1] + 0.46}]
set half [expr {floor($P / 2 / 0.46) * 0.46}]
set B2 [expr {0.46 + 1.84 + [tile::width voltdom__dfn_1]}]; set B0 [expr {$B2 - $half}]
set tieoff [tile::siteleft [tile::pinx voltdom__xcnand4_1 B]]   ;# the tiehi starts one site left of the B..D group
set xs [dict create s3 $B0 s2 [expr {$B0 + $P}] s1 [expr {$B0 + 2 * $P}] s6 $B2 s5 [expr {$B2 + $P}] s4 [expr {$B2 + 2 * $P}]]
proc stagecell {k} { return [expr {$k % 2 ? "voltdom__xcnand4_1" : "voltdom__xcnor4_1"}] }
# the left pin group (B,C,D of a NAND4, B_N,C_N,D_N of a NOR4, same place) is tied high in both: the tiehi
# goes first at x + tieoff, the tielo right after
# it (one site later if a tap has to go between)
set pairs {}
foreach k {3 2 1 6 5 4} {
    set x [dict get $xs s$k]
    set first hi; set second lo
    lappend pairs [list [expr {$x + $tieoff}] [list $first$k voltdom__tie${first}_1 [expr {$x + $tieoff}]] [list $second$k voltdom__tie${second}_1]]
}
set row0 [list {dc0 voltdom__decap_4} {dc0b voltdom__decap_8} {dc0c voltdom__decap_8}]
foreach k {3 2 1} { lappend row0 [list s$k [stagecell $k] [dict get $xs s$k]] }
lappend row0 [list launch voltdom__dfn_1 [expr {$B0 + 3 * $P}]] {dcs voltdom__decap_4}
set row2 [list {dc2 voltdom__decap_4} {capture voltdom__dfn_1}]
foreach k {6 5 4} { lappend row2 [list s$k [stagecell $k] [dict get $xs s$k]] }
set row1 [list {dc1 voltdom__decap_4}]
foreach p [lsort -real -index 0 $pairs] { lappend row1 {*}[lrange $p 1 2] }
tile::place [list $row0 $row1 $row2]
tile::strapover 0.8 dc0 dc1 dc2
set nets {}
# CLK: one trunk per logic row, both joined by a met2 spine over the decap after the launch register
set spine [tile::spine CLK [expr {[lindex [dict get $tile::insts dcs] 1] + 0.92}]]
lappend nets [list CLK {launch CLK} {s1 CLK} {s2 CLK} {s3 CLK} $spine]
lappend nets [list CLK {s4 CLK} {s5 CLK} {s6 CLK} {capture CLK} $spine]
lappend nets [list X0 {launch Q} {s1 A}]
lappend nets [list X0_N {launch Q_N} {s1 A_N}]
foreach k {1 2 3 4 5} {
    set n [expr {$k + 1}]
    lappend nets [list X$k [list s$k Y] [list s$n A]]
    lappend nets [list X${k}_N [list s$k Y_N] [list s$n A_N]]
}
lappend nets [list X6 {s6 Y} {capture D}]
# ties: NAND stages get B C D high and complements low, NOR stages the opposite
foreach k {1 2 3 4 5 6} {
    set nand [expr {$k % 2}]
    set hi [list [list hi$k HI]]; set lo [list [list lo$k LO]]
    foreach p {B C D} {
        if {$nand} { lappend hi [list s$k $p]; lappend lo [list s$k ${p}_N] } else { lappend lo [list s$k $p]; lappend hi [list s$k ${p}_N] }
    }
    lappend nets [list HI$k {*}$hi] [list LO$k {*}$lo]
}
lappend nets [list D {launch D}]
lappend nets [list Q {capture Q}]
puts "xc_chain: routed after [tile::routeall $nets] re-orderings"
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
