# Collect the energy bench results into energy.csv, energy.md and energy.res.
# Usage: tclsh report.tcl OUTDIR CORNER VDD TEMP NCYC PERIOD TSTEP
# results_*.txt lines: tag style pattern PASS|FAIL E_chain_fJ E_clockbuf_fJ delay_ps eval_ps wrong missing
lassign $argv outdir corner vdd temp ncyc T tstep
set pdk $env(PDK_ROOT)/$env(PDK)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file dirname [file dirname $outdir]]}]

# cell areas from the LEF SIZE lines (ours: build/lef, kit: PDK_ROOT)
proc lef_sizes {file} {
    set fp [open $file]; set t [read $fp]; close $fp
    set s [dict create]
    set m ""
    foreach l [split $t \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $l -> m]} continue
        if {$m ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} { dict set s $m [expr {$w * $h}]; set m "" }
    }
    return $s
}
set area [lef_sizes $pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
foreach f [glob -nocomplain $build/lef/voltdom__*.lef] { set area [dict merge $area [lef_sizes $f]] }
set cells {
    xc  {voltdom__dfn_1 2 voltdom__xcnand4_1 3 voltdom__xcnor4_1 3}
    sr  {voltdom__dfn_1 2 voltdom__srand4_1 3 voltdom__sror4_1 3}
    kit {sky130_fd_sc_hd__dfrtn_1 2 sky130_fd_sc_hd__nand4_1 3 sky130_fd_sc_hd__nor4_1 3}
}
set a [dict create]
dict for {st l} $cells {
    set sum 0; foreach {c n} $l { if {![dict exists $area $c]} { set sum -; break }; set sum [expr {$sum + $n * [dict get $area $c]}] }
    dict set a $st [expr {$sum eq "-" ? "-" : [format %.2f $sum]}]
}

set rows {}
foreach f [lsort [glob $outdir/results_*.txt]] {
    set fp [open $f]; foreach l [split [string trim [read $fp]] \n] { lappend rows $l }; close $fp
}
set csv "style,corner,pattern,energy_fJ,delay_ps,fmax_MHz,area_um2\n"
set res ""
set E [dict create]; set D [dict create]
foreach r $rows {
    lassign $r tag style pat status edd eck delay ev wrong missing
    if {[string match *bad $style]} {
        # a chain with one input tied to the wrong rail must be rejected
        if {$status eq "FAIL"} { append res "PASS energy-check-bites-$style wrongly tied stage-3 input: capture check FAILs ($wrong)\n" } \
        else { append res "FAIL energy-check-bites-$style a wrongly tied chain passed its capture check\n" }
        continue
    }
    if {$status ne "PASS"} {
        append res "FAIL energy-$style-$pat-$corner captured wrong words: $wrong (missing settle: $missing)\n"
        append csv "$style,$corner,$pat,FAIL,FAIL,-,[dict get $a $style]\n"
        continue
    }
    set e [format %.1f [expr {$edd + $eck}]]
    dict set E $style $pat $e; dict set E $style $pat,ck $eck; dict set D $style $pat [list $delay $ev]
    append res "PASS energy-$style-$pat-$corner [expr {$ncyc - 2}] words captured right; $e fJ/op, delay $delay ps\n"
    append csv "$style,$corner,$pat,$e,$delay,-,[dict get $a $style]\n"
}
set fp [open $outdir/energy.csv w]; puts -nonewline $fp $csv; close $fp
set fp [open $outdir/energy.res w]; puts -nonewline $fp $res; close $fp

proc ratio {x y} { expr {[string is double -strict $x] && [string is double -strict $y] && $y != 0 ? [format %.2f [expr {double($x) / $y}]] : "-"} }
set md "# Energy per operation: six-stage chains, $corner [format %.2f $vdd] V [format %.0f $temp] C\n\n"
append md "Clock period [expr {$T * 1e9}] ns (CLK low = precharge, high = evaluate; all registers negative-edge), "
append md "[expr {$ncyc - 2}] measured cycles after 2 warm-up cycles, ngspice step $tstep. Energy per operation = "
append md "(chain supply + its clock buffer supply) integrated over the measured cycles / cycles; one 1-bit word per cycle "
append md "through launch register, six stages and capture register. Delay = launch clock edge (falling, at the buffered clock) "
append md "to the capture register's D settled (90 % / 10 % VDD), worst cycle; for domino this includes the precharge half "
append md "period, so 'eval' gives the evaluation wave alone (rising clock edge to D at 90 %). fmax: not measured yet ('-').\n"
append md "Area = sum of the 8 cells' LEF boxes (2 registers + 6 gates; no taps, ties, clock buffer or wiring).\n\n"
foreach pat {random worst idle0 idle1} {
    if {![dict exists $E kit $pat]} continue
    append md "## pattern $pat\n\n| style | E/op fJ | of which clock buf fJ | E / kit | delay ps | eval ps | delay / kit | EDP / kit | area um2 | area / kit |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    set ek [dict get $E kit $pat]; lassign [dict get $D kit $pat] dk -
    foreach st {xc sr kit} {
        if {![dict exists $E $st $pat]} { append md "| $st | FAIL | | | | | | | | |\n"; continue }
        set e [dict get $E $st $pat]; lassign [dict get $D $st $pat] d ev
        set edp [expr {[string is double -strict $d] && [string is double -strict $dk] ? [format %.2f [expr {$e * $d / ($ek * $dk)}]] : "-"}]
        append md "| $st | $e | [format %.1f [dict get $E $st $pat,ck]] | [ratio $e $ek] | $d | $ev | [ratio $d $dk] | $edp | [dict get $a $st] | [ratio [dict get $a $st] [dict get $a kit]] |\n"
    }
    append md "\n"
}
append md "Capture checks:\n\n```\n$res```\n"
append md "\nCaveats: cell-level extracted netlists (our cells with parasitic caps from Magic) against the kit's schematic-level "
append md "netlists (no parasitics) - the kit chain is favoured; no macro wiring, taps or decap; D driven by an ideal source; "
append md "tied inputs go straight to the rails (no tie cells).\n"
set fp [open $outdir/energy.md w]; puts -nonewline $fp $md; close $fp
puts $md
