# voltdom__kit_chain (issue 4, the reference): the same six-stage chain from the kit's sky130_fd_sc_hd cells,
# instantiated from PDK_ROOT (never copied): launch sky130_fd_sc_hd__dfrtn_1 (falling edge, like voltdom__dfn_1;
# RESET_B tied high), nand4_1 / nor4_1 alternating, passing the chain signal on A (NAND4: B,C,D high; NOR4:
# low; six inversions), capture dfrtn_1. Tiled by the same procedures as voltdom__xc_chain on the kit's 2.72 um
# row with its tap and fill cells: the chain runs right to left (A is at a kit NAND4/NOR4's right edge),
# row 0: s3 s2 s1 launch, row 2: capture s6 s5 s4, row 1 (MX): one conb_1 (HI and LO) under each stage and
# under each register's RESET_B, decap at the row starts; CLK per row joined by a met2 spine.
tile::kit
set cellname voltdom__kit_chain
set P 2.76        ;# stage pitch: the cell plus one site where a tap may go
set B0 10.58; set B2 [expr {$B0 + 1.38}]
set xs [dict create s3 $B0 s2 [expr {$B0 + $P}] s1 [expr {$B0 + 2 * $P}] s6 $B2 s5 [expr {$B2 + $P}] s4 [expr {$B2 + 2 * $P}]]
proc stagecell {k} { return [expr {$k % 2 ? "sky130_fd_sc_hd__nand4_1" : "sky130_fd_sc_hd__nor4_1"}] }
set xl [expr {$B0 + 3 * $P}]
set ties [list [list rc sky130_fd_sc_hd__conb_1 7.82] [list rl sky130_fd_sc_hd__conb_1 [expr {$xl + 5.06}]]]
foreach k {3 2 1 6 5 4} { lappend ties [list t$k sky130_fd_sc_hd__conb_1 [dict get $xs s$k]] }
set row0 [list {dc0 sky130_fd_sc_hd__decap_4} {dc0b sky130_fd_sc_hd__decap_8}]
foreach k {3 2 1} { lappend row0 [list s$k [stagecell $k] [dict get $xs s$k]] }
lappend row0 [list launch sky130_fd_sc_hd__dfrtn_1 $xl] {dcs sky130_fd_sc_hd__decap_4}
set row1 [list {dc1 sky130_fd_sc_hd__decap_4} {*}[lsort -real -index 2 $ties]]
set row2 [list {dc2 sky130_fd_sc_hd__decap_4} {capture sky130_fd_sc_hd__dfrtn_1}]
foreach k {6 5 4} { lappend row2 [list s$k [stagecell $k] [dict get $xs s$k]] }
tile::place [list $row0 $row1 $row2]
tile::strapover 0.8 dc0 dc1 dc2
set spine [tile::spine CLK [expr {[lindex [dict get $tile::insts dcs] 1] + 0.92}]]
set nets {}
lappend nets [list CLK {launch CLK_N} $spine]
lappend nets [list CLK {capture CLK_N} $spine]
lappend nets [list X0 {launch Q} {s1 A}]
foreach k {1 2 3 4 5} { lappend nets [list X$k [list s$k Y] [list s[expr {$k + 1}] A]] }
lappend nets [list X6 {s6 Y} {capture D}]
foreach k {1 2 3 4 5 6} {
    set pin [expr {$k % 2 ? "HI" : "LO"}]
    lappend nets [list T$k [list t$k $pin] [list s$k B] [list s$k C] [list s$k D]]
}
lappend nets [list RL {rl HI} {launch RESET_B}] [list RC {rc HI} {capture RESET_B}]
lappend nets [list D {launch D}]
lappend nets [list Q {capture Q}]
puts "kit_chain: routed after [tile::routeall $nets] re-orderings"
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
