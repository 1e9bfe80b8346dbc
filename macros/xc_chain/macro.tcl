# voltdom__xc_chain (issue 4): launch voltdom__dfn_1 (Q/Q_N = dual-rail X0/X0_N), six XC stages alternating
# xcnand4_1 / xcnor4_1 used as inverters of the chain signal on input A/A_N (NAND4: B,C,D high, B_N..D_N low;
# NOR4: B,C,D low, complements high, from one tiehi/tielo pair per row, shared by the row's two stages), stage k drives stage k+1 with
# Y -> A and Y_N -> A_N (Y = NOT chain signal, both rails low in precharge, one rises: monotonic), capture
# voltdom__dfn_1 on s6/Y. Three rows in a snake (s1 s2 left to right, s4 s3 in row 1, s5 s6 capture; row 1 MX-flipped), CLK to every clocked pin, rails joined by a strap.
# Nets are routed by lappend nets [list (met2 branches, met3 trunks), so they may cross.]
set cellname voltdom__xc_chain
tile::place {
    {{launch voltdom__dfn_1} {s1 voltdom__xcnand4_1} {hi1 voltdom__tiehi_1} {lo1 voltdom__tielo_1} {s2 voltdom__xcnor4_1} {dc1 voltdom__decap_4}}
    {{hi2 voltdom__tiehi_1} {lo2 voltdom__tielo_1} {s4 voltdom__xcnor4_1} {s3 voltdom__xcnand4_1}}
    {{s5 voltdom__xcnand4_1} {hi3 voltdom__tiehi_1} {lo3 voltdom__tielo_1} {s6 voltdom__xcnor4_1} {capture voltdom__dfn_1} {dc3 voltdom__decap_4}}
}
# the strap runs over the decap_4 that ends rows 0 and 2 (row 1 has fill there): no pin under it
set strapx [expr {$tile::rowlen - 1.9}]
foreach d {dc1 dc3} {
    set dx [lindex [dict get $tile::insts $d] 1]
    if {$strapx - 0.15 < $dx || $strapx + 0.75 > $dx + 1.84} { error "xc_chain: strap at $strapx is not over $d at $dx" }
}
tile::strap $strapx
# chain
set nets {}
lappend nets [list X0 {launch Q} {s1 A}]
lappend nets [list X0_N {launch Q_N} {s1 A_N}]
foreach k {1 2 3 4 5} {
    set n [expr {$k + 1}]
    lappend nets [list X$k [list s$k Y] [list s$n A]]
    lappend nets [list X${k}_N [list s$k Y_N] [list s$n A_N]]
}
lappend nets [list X6 {s6 Y} {capture D}]
# ties: per row, NAND stages get B C D high and complements low, NOR stages the opposite
foreach {row stages} {1 {s1 s2} 2 {s3 s4} 3 {s5 s6}} {
    set hi [list [list hi$row HI]]; set lo [list [list lo$row LO]]
    foreach s $stages {
        set nand [expr {[lindex [dict get $tile::insts $s] 0] eq "voltdom__xcnand4_1"}]
        foreach p {B C D} {
            if {$nand} { lappend hi [list $s $p]; lappend lo [list $s ${p}_N] } else { lappend lo [list $s $p]; lappend hi [list $s ${p}_N] }
        }
    }
    lappend nets [list HI$row {*}$hi]
    lappend nets [list LO$row {*}$lo]
}
lappend nets [list CLK {launch CLK} {s1 CLK} {s2 CLK} {s3 CLK} {s4 CLK} {s5 CLK} {s6 CLK} {capture CLK}]
lappend nets [list D {launch D}]
lappend nets [list Q {capture Q}]
puts "xc_chain: routed after [tile::routeall $nets] reorderings"
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
