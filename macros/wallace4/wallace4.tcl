# voltdom__wallace4 tiled by Tcl (lib/tile.tcl, lib/tile_mult.tcl) from the flat netlist of the hand-written structure
# (macros/wallace4/flat.py STYLE -> $BUILD/mult/wallace4_STYLE.spice). Sourced by scripts/build_macro.tcl through the
# wrapper mk/mult.mk writes (it sets `style`). Floorplan (README.md): the instances in signal-flow order, weight by
# weight (launch registers, then for w = 0..7 the partial products of weight w, its stage-1, stage-2 and final-adder
# gates and its capture register), snaking through rows of about ROWW um, so that a gate sits near the gates it
# feeds; the clock per row on a met3 trunk, the rows' clocks joined by a met2 spine at the left; a power strap pair.
source [file join $here .. lib tile_mult.tcl]
set cellname voltdom__wallace4_$style
set insts [tile_mult::read_flat $env(BUILD)/mult/wallace4_$style.spice]
set names [lmap i $insts {lindex $i 0}]
# order: launch registers, then per weight w its gates in tree order, then its capture register
proc weight_of {n} {
    # partial products mIJ: i+j; adders by their unit name (h1 f2 ... k7: the digit is the weight)
    if {[regexp {^m(\d)(\d)} $n -> i j]} { return [expr {$i + $j}] }
    if {[regexp {^[hfgk](\d)_} $n -> w] || [regexp {^[hfgk](\d)$} $n -> w]} { return $w }
    if {[regexp {^rp(\d)} $n -> w]} { return $w }
    return -1
}
proc stage_of {n} {
    if {[string match m* $n]} { return 0 }
    switch -glob -- $n { h* - f* { return 1 } g* { return 2 } k* { return 3 } rp* { return 4 } }
    return 0
}
# (ORDER=pp: all partial products first, weight by weight, then the adders weight by weight)
set order [lsort [lsearch -all -inline -regexp $names {^r[ab]}]]
set ordmode [expr {[info exists env(ORDER)] ? $env(ORDER) : "flow"}]
foreach pass [expr {$ordmode eq "pp" ? {pp rest} : {all}}] {
    for {set w 0} {$w < 8} {incr w} {
        set g {}
        foreach n $names {
            if {[weight_of $n] != $w} continue
            if {($pass eq "pp" && [stage_of $n] != 0) || ($pass eq "rest" && [stage_of $n] == 0)} continue
            lappend g [list [stage_of $n] $n]
        }
        foreach s [lsort -index 0 -integer [lsort -index 1 $g]] { lappend order [lindex $s 1] }
    }
}
if {[llength $order] != [llength $names]} { error "wallace4: [llength $names] instances, [llength $order] placed (an unknown name)" }
set roww [expr {[info exists env(ROWW)] ? $env(ROWW) : 70.0}]
set rows [tile_mult::snake $insts $order $roww]
# a decap_4 at the start of every row, under the spine and the strap pair
set rows [lmap r $rows {linsert $r 0 [list dc[incr kdc] voltdom__decap_8]}]
tile::place $rows
tile::strapover 1.0 {*}[lmap k [lsort -integer [lmap n [dict keys $tile::insts] {expr {[regexp {^dc(\d+)} $n -> k] ? $k : [continue]}}]] {string cat dc $k}]
set spine [tile::spine CLK 2.6]
set ports {A0 A1 A2 A3 B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7}
set nets [tile_mult::nets $insts CLK $spine $ports]
# the clock first, each row's trunk inside its own row (met3 over the row's cells), then every other net
set sig {}
foreach n $nets {
    if {[lindex $n 0] ne "CLK"} { lappend sig $n; continue }
    lassign [dict get $tile::insts [lindex $n 1 0]] cell x y mx
    set y0 [expr {$mx ? $y - $tile::H : $y}]
    tile::route CLK {*}[lrange $n 1 end] -ys [lmap k {0.51 0.68 0.85 1.02 1.19 1.36 1.53 1.70 1.87} {tile::g [expr {$y0 + $k}]}]
}
puts "wallace4 ($style): [llength $insts] instances in [llength $rows] rows, [llength $nets] nets, routed after [tile::routeall $sig] re-orderings"
tile::port CLK input clock
foreach p $ports { tile::port $p [expr {[string match P* $p] ? "output" : "input"}] signal }
tile::powerports
