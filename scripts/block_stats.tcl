# After a block's detailed route: write OUT/stats.txt (utilization of the core by cells other than fill,
# core size, nets with two or more pins and those of them without any routed wire, stage times) and
# OUT/taps.txt (rows and tap positions for the tap-spacing check). Sourced by the block flows.
# Usage: block_stats <out folder> {t0 t1 t2 t3}  (clock milliseconds at start, after placement, after global
# and after detailed routing)
proc block_stats {out times} {
    lassign $times t0 t1 t2 t3
    # utilization: the netlist's cells (no taps, no fillers added by the flow) over the core area
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set area 0; set n 0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        if {[$m getName] eq "voltdom__tap_1" || [string match FILLER* [$inst getName]]} continue
        set area [expr {$area + double([$m getWidth]) * [$m getHeight]}]; incr n
    }
    # nets with two or more pins (cell pins and block ports) and no routed wire: must be none
    set unwired {}; set multi 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        incr multi
        if {[$net getWire] eq "NULL"} { lappend unwired [$net getName] }
    }
    set f [open $out/stats.txt w]
    puts $f "multipin_nets $multi"
    puts $f "unwired [llength $unwired] [lrange $unwired 0 9]"
    puts $f "util [format %.1f [expr {100.0 * $area / ([$core dx] * double([$core dy]))}]]"
    puts $f "core [format %.2fx%.2f [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]]"
    puts $f "place_s [format %.1f [expr {($t1 - $t0) / 1000.0}]]"
    puts $f "groute_s [format %.1f [expr {($t2 - $t1) / 1000.0}]]"
    puts $f "droute_s [format %.1f [expr {($t3 - $t2) / 1000.0}]]"
    close $f
    set f [open $out/taps.txt w]
    foreach row [$block getRows] {
        set bb [$row getBBox]
        puts $f "row [$row getName] [ord::dbu_to_microns [$bb xMin]] [ord::dbu_to_microns [$bb xMax]] [ord::dbu_to_microns [$bb yMin]]"
    }
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq "voltdom__tap_1"} {
            set bb [$inst getBBox]
            puts $f "tap [ord::dbu_to_microns [$bb xMin]] [ord::dbu_to_microns [$bb yMin]]"
        }
    }
    close $f
}
