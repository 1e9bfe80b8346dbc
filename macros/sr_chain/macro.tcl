# voltdom__sr_chain (issue 4): launch voltdom__dfn_1 (Q = X0), six single-rail domino stages alternating
# srand4_1 / sror4_1 passing the chain signal on A (AND4: B,C,D tied high; OR4: B,C,D tied low, one tie cell
# per stage), stage k drives stage k+1 (Y -> A), capture voltdom__dfn_1 on s6/Y. Same floorplan as
# voltdom__xc_chain (see macros/xc_chain/macro.tcl): the chain runs right to left (Y at a cell's left edge,
# inputs at its right); row 0: s3 s2 s1 launch, row 2: capture s6 s5 s4, row 1 (MX) holds each stage's tie
# cell over its B,C,D pins and decap; CLK per row joined by a met2 spine.
set cellname voltdom__sr_chain
# stage pitch, row offset and start from the cells' LEF as in macros/xc_chain/macro.tcl
set P [expr {max([tile::width voltdom__srand4_1], [tile::width voltdom__sror4_1]) + 0.46}]
set half [expr {floor($P / 2 / 0.46) * 0.46}]
set B2 [expr {0.46 + 1.84 + [tile::width voltdom__dfn_1] + 0.46}]; set B0 [expr {$B2 - $half}]
set xs [dict create s3 $B0 s2 [expr {$B0 + $P}] s1 [expr {$B0 + 2 * $P}] s6 $B2 s5 [expr {$B2 + $P}] s4 [expr {$B2 + 2 * $P}]]
proc stagecell {k} { return [expr {$k % 2 ? "voltdom__srand4_1" : "voltdom__sror4_1"}] }
# each tie one site left of the leftmost pin it ties (AND4: D, OR4: B)
set ties {}
foreach k {3 2 1 6 5 4} {
    set x [dict get $xs s$k]
    if {$k % 2} { set t voltdom__tiehi_1; set left [tile::pinx voltdom__srand4_1 D] } else { set t voltdom__tielo_1; set left [tile::pinx voltdom__sror4_1 B] }
    lappend ties [list t$k $t [expr {$x + [tile::siteleft $left]}]]
}
set row0 [list {dc0 voltdom__decap_4} {dc0b voltdom__decap_8} {dc0c voltdom__decap_8}]
foreach k {3 2 1} { lappend row0 [list s$k [stagecell $k] [dict get $xs s$k]] }
lappend row0 [list launch voltdom__dfn_1 [expr {$B0 + 3 * $P}]] {dcs voltdom__decap_4}
set row1 [list {dc1 voltdom__decap_4} {*}[lsort -real -index 2 $ties]]
set row2 [list {dc2 voltdom__decap_4} {capture voltdom__dfn_1}]
foreach k {6 5 4} { lappend row2 [list s$k [stagecell $k] [dict get $xs s$k]] }
tile::place [list $row0 $row1 $row2]
tile::strapover 0.8 dc0 dc1 dc2
set spine [tile::spine CLK [expr {[lindex [dict get $tile::insts dcs] 1] + 0.92}]]
set nets {}
lappend nets [list CLK {launch CLK} {s1 CLK} {s2 CLK} {s3 CLK} $spine]
lappend nets [list CLK {s4 CLK} {s5 CLK} {s6 CLK} {capture CLK} $spine]
lappend nets [list X0 {launch Q} {s1 A}]
foreach k {1 2 3 4 5} { lappend nets [list X$k [list s$k Y] [list s[expr {$k + 1}] A]] }
lappend nets [list X6 {s6 Y} {capture D}]
foreach k {1 2 3 4 5 6} {
    set pin [expr {$k % 2 ? "HI" : "LO"}]
    lappend nets [list T$k [list t$k $pin] [list s$k B] [list s$k C] [list s$k D]]
}
lappend nets [list D {launch D}]
lappend nets [list Q {capture Q}]
puts "sr_chain: routed after [tile::routeall $nets] re-orderings"
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
