# voltdom__sr_chain (issue 4, floorplan of issue 11): launch voltdom__dfn_1 (Q = X0), six single-rail domino stages
# alternating srand4 / sror4 passing the chain signal on A (AND4: B,C,D tied high; OR4: B,C,D tied low, one tie cell
# per stage), stage k drives stage k+1 (Y -> A), capture voltdom__dfn_1 on s6/Y. Drive from VD_DRIVE (make DRIVE=..),
# clock scheme from chain_clock (macros/sr_chain_dly/macro.tcl sets it to delayed).
# Floorplan as macros/xc_chain/macro.tcl (why there): one stage per row at one x so the CLK pins line up and CLK is one
# vertical met2 column; row 0 launch, rows 1..6 the stages (tie cell to the right), row 7 capture, a decap_4 at the
# start of every row under the VGND/VPWR strap, decap_8s to tech/decap.tcl's figure at the row ends (tile::decap: they
# fit in the fill the launch register's row leaves, the width stays 18.40 um). Delayed scheme: clock-delay cell d(k-1) left of stage k (k >= 2).
set cellname voltdom__sr_chain
if {[info exists chain_cell]} { set cellname $chain_cell }
if {![info exists chain_clock]} { set chain_clock common }
set drive [expr {[info exists env(VD_DRIVE)] && $env(VD_DRIVE) ne "" ? $env(VD_DRIVE) : 1}]
set and voltdom__srand4_$drive; set or voltdom__sror4_$drive
proc stagecell {k} { global and or; return [expr {$k % 2 ? $and : $or}] }
set dly [expr {$chain_clock eq "delayed"}]
set xs [expr {0.46 + 1.84 + ($dly ? [tile::width voltdom__clkdly_1] : 0)}]
set X [expr {$xs + [tile::pinx $and CLK]}]
set xd [expr {max(2.30, round(($X - [tile::pinx voltdom__dfn_1 CLK]) / 0.46) * 0.46)}]
set rows [list [list {dc0 voltdom__decap_4} [list launch voltdom__dfn_1 $xd]]]
for {set k 1} {$k <= 6} {incr k} {
    set row [list [list dc$k voltdom__decap_4]]
    if {$dly && $k >= 2} { lappend row [list d[expr {$k - 1}] voltdom__clkdly_1] }
    lappend row [list s$k [stagecell $k] $xs] [list t$k [expr {$k % 2 ? "voltdom__tiehi_1" : "voltdom__tielo_1"}]]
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
foreach k {1 2 3 4 5} { lappend nets [list X$k [list s$k Y] [list s[expr {$k + 1}] A]] }
lappend nets [list X6 {s6 Y} {hb A}] [list X6D {hb X} {capture D}]
foreach k {1 2 3 4 5 6} {
    set pin [expr {$k % 2 ? "HI" : "LO"}]
    lappend nets [list T$k [list t$k $pin] [list s$k B] [list s$k C] [list s$k D]]
}
lappend nets [list D {launch D}]
lappend nets [list Q {capture Q}]
# the net order that routed last time ($BUILD/macros/<cell>.order), first from the order committed beside this file
set of $tile::build/macros/$cellname.order
set seed [file join [file dirname [info script]] $cellname.order]
if {![file exists $of] && [file exists $seed]} { file copy $seed $of }
puts "sr_chain: routed after [tile::routeall $nets 40 $of] re-orderings"
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
