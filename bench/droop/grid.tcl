# The block's supply grid as numbers for bench/droop/row.tcl (issue 12, docs/droop.md): met1 rail resistance per um
# from the kit's met1 sheet resistance (Magic tech file, milliohm per square) and our rail width (tech/rules.tcl),
# the met4 strap pitch from scripts/block_power.tcl, the rail-to-strap via stack from the kit's contact resistances
# and the cut counts in tech/decap.tcl, the package from tech/decap.tcl.
# Usage: tclsh grid.tcl   -> prints "RM1 PITCH RVIA RPKG LPKG K" and, on stderr, how each was found
set top [file normalize [file join [file dirname [info script]] .. ..]]
source $top/tech/rules.tcl
source $top/tech/decap.tcl
set fp [open $env(PDK_ROOT)/$env(PDK)/libs.tech/magic/$env(PDK).tech]; set tech [read $fp]; close $fp
proc kit {re what} {
    global tech
    if {![regexp -line $re $tech -> v]} { error "grid.tcl: $what not found in the kit's Magic tech file" }
    return [expr {$v / 1000.0}]
}
set sheet [kit {^\s*resist\s+\(allm1\)/metal1\s+(\d+)} "met1 sheet resistance"]
set rv {}
foreach {layer re} {via1 {^\s*contact\s+m2c\s+(\d+)} via2 {^\s*contact\s+m3c\s+(\d+)} via3 {^\s*contact\s+via3\s+(\d+)}} {
    dict set rv $layer [kit $re "$layer contact resistance"]
}
set w [dict get $vd::row rail_m1]
set rm1 [expr {$sheet / $w}]
set fp [open $top/scripts/block_power.tcl]; set bp [read $fp]; close $fp
if {![regexp {layer met4 -width \S+ -pitch (\S+)} $bp -> pitch]} { error "grid.tcl: no met4 strap pitch in block_power.tcl" }
set rvia 0.0
dict for {layer n} [dict get $vd::decap via_cuts] { set rvia [expr {$rvia + [dict get $rv $layer] / $n}] }
puts stderr "met1 sheet $sheet ohm/sq / rail [format %g $w] um = [format %.4f $rm1] ohm/um; strap pitch $pitch um; via stack [join [lmap {l n} [dict get $vd::decap via_cuts] {format "%s %g/%d" $l [dict get $rv $l] $n}] { + }] = [format %.3f $rvia] ohm"
puts "[format %.5f $rm1] $pitch [format %.4f $rvia] [dict get $vd::decap pkg_r] [dict get $vd::decap pkg_l] [dict get $vd::decap rows_per_pin]"
