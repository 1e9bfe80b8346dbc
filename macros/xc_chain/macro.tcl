# voltdom__xc_chain (issue 4, floorplan of issue 11): launch voltdom__dfn_1 (Q/Q_N = dual-rail X0/X0_N), six XC stages
# alternating xcnand4 / xcnor4 used as inverters of the chain signal on A/A_N (NAND4: B,C,D high, B_N..D_N low; NOR4:
# the opposite, from a tiehi/tielo pair per stage), stage k drives stage k+1 (Y -> A, Y_N -> A_N), capture dfn_1 on
# s6/Y. Drive from VD_DRIVE (make DRIVE=1|2|4: voltdom__xcnand4_<drive>...), clock scheme from chain_clock
# (macros/xc_chain_dly/macro.tcl sets it to delayed).
# Floorplan (why: the clock switches every cycle and was 21 fF of wire when the stages lay side by side in two rows
# with a met3 trunk per row): one stage per row, stacked, every stage at the same x, so their CLK pins line up in a
# column and CLK is one vertical met2 wire (tile::column) with a via stack per pin. Row 0 the launch register, rows 1..6
# the stages (each with its tie pair and a decap to its right), row 7 the capture register; decap_8s to tech/decap.tcl's
# figure at the row ends (tile::decap, shortest row first: xc_chain 18.40 -> 21.16 um wide); the registers sit where
# their CLK pin meets the column. Delayed scheme: stage k (k >= 2) is clocked by CK(k-1) = the output of clock-delay
# cell d(k-1), which sits left of stage k in its row; CLK clocks the launch register, stage 1 and d1; CK5 clocks stage
# 6 and the capture register (docs/clocking.md).
set cellname voltdom__xc_chain
if {[info exists chain_cell]} { set cellname $chain_cell }
if {![info exists chain_clock]} { set chain_clock common }
set drive [expr {[info exists env(VD_DRIVE)] && $env(VD_DRIVE) ne "" ? $env(VD_DRIVE) : 1}]
set nand voltdom__xcnand4_$drive; set nor voltdom__xcnor4_$drive
proc stagecell {k} { global nand nor; return [expr {$k % 2 ? $nand : $nor}] }
set dly [expr {$chain_clock eq "delayed"}]
# stage x: after the row's first tap and, in the delayed scheme, the clock-delay cell's room
# (every row starts with a tap and a decap_4, under the VGND/VPWR strap that joins the rails of all rows)
set xs [expr {0.46 + 1.84 + ($dly ? [tile::width voltdom__clkdly_1] : 0)}]
set X [expr {$xs + [tile::pinx $nand CLK]}]
# the registers: the site that puts their CLK pin nearest the column
set xd [expr {max(2.30, round(($X - [tile::pinx voltdom__dfn_1 CLK]) / 0.46) * 0.46)}]
set rows [list [list {dc0 voltdom__decap_4} [list launch voltdom__dfn_1 $xd]]]
for {set k 1} {$k <= 6} {incr k} {
    set row [list [list dc$k voltdom__decap_4]]
    if {$dly && $k >= 2} { lappend row [list d[expr {$k - 1}] voltdom__clkdly_1] }
    lappend row [list s$k [stagecell $k] $xs] [list hi$k voltdom__tiehi_1] [list lo$k voltdom__tielo_1]
    lappend rows $row
}
# hold (docs/clocking.md): the chain output falls (stage 6's precharge) about 100 ps after stage 6's clock falls at ff,
# sooner than the capture register's hold time; a hold buffer (voltdom__clkdly_1, hb) between stage 6 and the capture
# register's D delays that fall by its delay (both schemes; clocking the capture register one delay cell earlier in
# the delayed scheme did not route: CK4 would cross stage 6's CLK pin)
lappend rows [list {dc7 voltdom__decap_4} {hb voltdom__clkdly_1} [list capture voltdom__dfn_1 [expr {max($xd, 2.30 + [tile::width voltdom__clkdly_1])}]]]
# decap per clocked cell from tech/decap.tcl (docs/droop.md): decap_8s at the row ends, shortest row first
tile::place [tile::decap $rows]
tile::strapover 0.8 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
set nets {}
if {!$dly} {
    tile::column CLK $X {launch CLK} {s1 CLK} {s2 CLK} {s3 CLK} {s4 CLK} {s5 CLK} {s6 CLK} {capture CLK}
} else {
    tile::column CLK $X {launch CLK} {s1 CLK}
    lappend nets [list CLK {s1 CLK} {d1 A}]
    for {set k 1} {$k <= 5} {incr k} {
        set to [expr {$k < 5 ? [list [list d[expr {$k + 1}] A]] : [list {capture CLK}]}]
        lappend nets [list CK$k [list d$k X] [list s[expr {$k + 1}] CLK] {*}$to]
    }
}
lappend nets [list X0 {launch Q} {s1 A}]
lappend nets [list X0_N {launch Q_N} {s1 A_N}]
foreach k {1 2 3 4 5} {
    set n [expr {$k + 1}]
    lappend nets [list X$k [list s$k Y] [list s$n A]]
    lappend nets [list X${k}_N [list s$k Y_N] [list s$n A_N]]
}
lappend nets [list X6 {s6 Y} {hb A}] [list X6D {hb X} {capture D}]
# ties: NAND stages get B C D high and complements low, NOR stages the opposite
foreach k {1 2 3 4 5 6} {
    set isnand [expr {$k % 2}]
    set hi [list [list hi$k HI]]; set lo [list [list lo$k LO]]
    foreach p {B C D} {
        if {$isnand} { lappend hi [list s$k $p]; lappend lo [list s$k ${p}_N] } else { lappend lo [list s$k $p]; lappend hi [list s$k ${p}_N] }
    }
    lappend nets [list HI$k {*}$hi] [list LO$k {*}$lo]
}
lappend nets [list D {launch D}]
lappend nets [list Q {capture Q}]
# the net order that routed last time ($BUILD/macros/<cell>.order), first from the order committed beside this file
set of $tile::build/macros/$cellname.order
set seed [file join [file dirname [info script]] $cellname.order]
if {![file exists $of] && [file exists $seed]} { file copy $seed $of }
puts "xc_chain: routed after [tile::routeall $nets 40 $of] re-orderings"
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
