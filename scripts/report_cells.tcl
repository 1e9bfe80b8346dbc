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
set relfull ""; foreach f [glob -nocomplain $build/results/relfull-*.res] { append relfull [slurp $f] }
set relquick ""; foreach f [glob -nocomplain $build/results/rel-*.res] { append relquick [slurp $f] }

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
    # worst droop over corners and nodes (bench/domino); hold time and lowest clock: the shortest over the nominal
    # hot corners, and the lowest clock at 3 sigma of mismatch; mismatch-worst droop (bench/reliability: the full
    # runs of `make`, else the reduced ones of `make test`)
    set droop ""; set hold ""; set fmin ""; set f3 ""; set mcd ""
    foreach l [split $results \n] {
        if {[regexp "share-$c-\\S+ .*droop (\[0-9.\]+) V" $l -> d] && ($droop eq "" || $d > $droop)} { set droop $d }
    }
    foreach src [list $relfull $relquick] {
        foreach l [split $src \n] {
            if {[regexp "^\\S+ hold-$c-(\\S+) (held the whole (\\S+) s run|holds (\\S+) s) \\(lowest clock (< )?(\\S+) Hz" $l -> cn - hw hh lt f]} {
                set h [expr {$hw ne "" ? $hw : $hh}]
                if {$hold eq "" || $h < [lindex $hold 0]} { set hold [list $h [expr {$hw ne ""}] $cn]; set fmin "$lt[format %.3g $f] Hz" }
            }
            if {[regexp "^\\S+ mc-hold-$c-\\S+ .*lowest clock (< )?(\\S+) Hz" $l -> lt f]} { set f3 "$lt[format %.3g $f] Hz" }
            if {[regexp "^\\S+ mc-hold-$c-\\S+ .* for no phase" $l]} { set f3 "fails every phase" }
            if {[regexp "^\\S+ mc-share-$c-\\S+ .* (\\d+) mismatch samples: .*worst (\[0-9.\]+) V, mean \\+ 3 sigma" $l -> n d] && ($mcd eq "" || $d > [lindex $mcd 0])} { set mcd [list $d $n] }
        }
        if {$hold ne "" || $mcd ne ""} break
    }
    set hold [expr {$hold eq "" ? "-" : "[expr {[lindex $hold 1] ? ">= " : ""}][format %.3g [lindex $hold 0]] s ([lindex $hold 2])"}]
    foreach v {fmin f3} { if {[set $v] eq ""} { set $v - } }
    set droop [expr {$droop eq "" ? "-" : "$droop V"}]
    set mcd [expr {$mcd eq "" ? "-" : "[lindex $mcd 0] V ([lindex $mcd 1] samples)"}]
    lappend rows "| $c | $size | $ndev | [join $passed {, }] | [expr {[llength $failed] ? [join $failed {, }] : {-}}] | $hold | $fmin | $f3 | $droop | $mcd |"
}

set fp [open $out w]
puts $fp "# voltdom cells (made by \`make test\` or \`make report\`, scripts/report_cells.tcl; the check columns come from the results of the last \`make test\` in the same build folder; \`make reports-update\` copies it to reports/)\n"
puts $fp "| cell | size (um) | devices | checks passed | checks failed | hold time (shortest, hot corners 1.8 V 100 C) | lowest clock (nominal) | lowest clock (3 sigma mismatch, sf_mm 1.8 V 100 C) | worst charge-sharing droop | mismatch-worst droop (ss 1.6 V 100 C) |"
puts $fp "|---|---|---|---|---|---|---|---|---|---|"
foreach r $rows { puts $fp $r }
puts $fp "
Limits (bench/domino/limits.tcl, with their reasons there): a dynamic node holds when it stays above
[format %g [expr {$lim(hold_thr) * 100}]] % of VDD with its output below [format %g [expr {$lim(glitch) * 100}]] % of VDD. Hold time: bench/reliability/hold.tcl, run to failure
(up to 10 ms in \`make\`, 100 us in \`make test\`; \">=\" = never failed) in the rail case and, for XC, the case with both rails
floating; lowest clock = 1 / (2 x hold time). The project's minimum clock is [format %g [expr {$lim(fmin) / 1e6}]] MHz ([format %g [expr {0.5e9 / $lim(fmin)}]] ns evaluation
phase), held with a [format %g $lim(fmin_margin)]x margin at every nominal corner and at 3 sigma of the kit's mismatch models (docs/reliability.md).
Charge-sharing droop must stay below [format %g [expr {$lim(droop) * 100}]] % of VDD and the output glitch below [format %g [expr {$lim(glitch) * 100}]] % of VDD (worst stack sequence,
tt 1.80 V and ss 1.60 V 100 C; mismatch: mean + 3 sigma, 200 samples in \`make\`)."
close $fp
