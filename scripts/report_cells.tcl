# Write reports/cells.md: one line per cell with its size, device count, the checks it passed, and for
# the dynamic cells the lowest clock frequency (keeper hold) and the worst charge-sharing droop.
# Usage: tclsh report_cells.tcl BUILD OUT.md CELL...   (reads BUILD/lef, BUILD/spice, BUILD/results;
# a check with no result yet, e.g. after `make` alone, is left out of both columns)
lassign $argv build out
set cells [lrange $argv 2 end]
source [file join [file dirname [info script]] .. bench domino limits.tcl]

proc slurp {f} { if {![file exists $f]} { return "" }; set fp [open $f]; set t [read $fp]; close $fp; return $t }
set results ""
foreach f [glob -nocomplain $build/results/*.res] { append results [slurp $f] }

set rows {}
foreach c $cells {
    set lef [slurp $build/lef/$c.lef]
    set size [expr {[regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h] ? "$w x $h" : "?"}]
    set ndev [regexp -all -line {^X\S* .*sky130_fd_pr__[np]fet} [slurp $build/spice/$c.lvs.spice]]
    set passed {}; set failed {}
    foreach k {drc_magic drc_klayout lvs} {
        set l [lsearch -inline -regexp [split $results \n] "^(PASS|FAIL) $k $c "]
        if {[string match PASS* $l]} { lappend passed $k } elseif {$l ne ""} { lappend failed $k }
    }
    # benches: simulation lines name the cell as a whole word
    foreach l [split $results \n] {
        if {![regexp "^(PASS|FAIL) (\\S+)" $l -> st id] || ![regexp "(^|\[-.\])${c}(\$|\[-.\])" $id]} continue
        regexp {^([a-z_]+)} $id -> kind
        if {$st eq "PASS"} { lappend passed $kind } else { lappend failed $kind }
    }
    set passed [lsort -unique $passed]; set failed [lsort -unique $failed]
    # worst droop over corners and nodes; lowest clock from the ff (worst leakage) hold run
    set droop ""; set fmin ""
    foreach l [split $results \n] {
        if {[regexp "share-$c-\\S+ .*droop (\[0-9.\]+) V" $l -> d] && ($droop eq "" || $d > $droop)} { set droop $d }
        if {[regexp "hold-$c-ff .*lowest clock (\[0-9.e+-\]+) Hz" $l -> f] && ($fmin eq "" || $f > $fmin)} { set fmin $f }
    }
    set fmin [expr {$fmin eq "" ? "-" : [format "< %.3g MHz" [expr {$fmin / 1e6}]]}]
    set droop [expr {$droop eq "" ? "-" : "$droop V"}]
    lappend rows "| $c | $size | $ndev | [join $passed {, }] | [expr {[llength $failed] ? [join $failed {, }] : {-}}] | $fmin | $droop |"
}

set fp [open $out w]
puts $fp "# voltdom cells (made by \`make test\` or \`make report\`, scripts/report_cells.tcl; the check columns come from the results of the last \`make test\` in the same build folder; \`make reports-update\` copies it to reports/)\n"
puts $fp "| cell | size (um) | devices | checks passed | checks failed | lowest clock (hold, ff 1.8 V 100 C) | worst charge-sharing droop |"
puts $fp "|---|---|---|---|---|---|---|"
foreach r $rows { puts $fp $r }
puts $fp "
Limits (bench/domino/limits.tcl, with their reasons there): a dynamic node holds when it stays above
[format %g [expr {$lim(hold_thr) * 100}]] % of VDD with its output below [format %g [expr {$lim(glitch) * 100}]] % of VDD through the evaluation phase of the project's
minimum clock, [format %g [expr {$lim(fmin) / 1e6}]] MHz (50 % duty, [format %g [expr {0.5e9 / $lim(fmin)}]] ns); the hold run lasts [format %g [expr {$lim(hold_tstop) * 1e6}]] us, so a cell that never
falls is reported as holding below [format %.3g [expr {0.5 / $lim(hold_tstop) / 1e6}]] MHz. Charge-sharing droop must stay below [format %g [expr {$lim(droop) * 100}]] % of VDD and
the output glitch below [format %g [expr {$lim(glitch) * 100}]] % of VDD (worst stack sequence, tt 1.80 V and ss 1.60 V 100 C)."
close $fp
