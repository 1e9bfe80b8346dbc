# Collect the energy bench results of every corner run into energy.csv, energy.md and energy.res.
# Usage: tclsh report.tcl ENERGYDIR OUTDIR PERIOD NCYC TSTEP
#   ENERGYDIR/<corner>/results_*.txt (from energy_bench.tcl); writes OUTDIR/energy.{csv,md}, ENERGYDIR/energy.res
# results line: tag style pattern PASS|FAIL E_chain_fJ E_clock_fJ delay_ps eval_ps wrong missing E_leak_fJ source fmax_MHz fdetail
lassign $argv edir outdir T ncyc tstep
set pdk $env(PDK_ROOT)/$env(PDK)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file dirname $edir]}]
set cond {tt {1.80 V 25 C} ss {1.60 V 100 C} ff {1.95 V -40 C}}

# area: the macro's box (size_um line of build/macros/<cell>.magic.rpt); cell-level fallback: the 8 cells' LEF boxes
proc lef_sizes {file} {
    set fp [open $file]; set t [read $fp]; close $fp
    set s [dict create]; set m ""
    foreach l [split $t \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $l -> m]} continue
        if {$m ne "" && [regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h]} { dict set s $m [expr {$w * $h}]; set m "" }
    }
    return $s
}
set lefa [lef_sizes $pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
foreach f [glob -nocomplain $build/lef/voltdom__*.lef] { set lefa [dict merge $lefa [lef_sizes $f]] }
set cells {
    xc  {voltdom__dfn_1 2 voltdom__xcnand4_1 3 voltdom__xcnor4_1 3}
    sr  {voltdom__dfn_1 2 voltdom__srand4_1 3 voltdom__sror4_1 3}
    kit {sky130_fd_sc_hd__dfrtn_1 2 sky130_fd_sc_hd__nand4_1 3 sky130_fd_sc_hd__nor4_1 3}
}
proc area {st src} {
    global build cells lefa
    if {$src eq "macro"} {
        set f $build/macros/voltdom__${st}_chain.magic.rpt
        if {[file exists $f]} {
            set fp [open $f]; set t [read $fp]; close $fp
            if {[regexp -line {^size_um\s+([0-9.]+)\s+([0-9.]+)} $t -> w h]} { return [format %.1f [expr {$w * $h}]] }
        }
        return -
    }
    set sum 0
    foreach {c n} [dict get $cells $st] { if {![dict exists $lefa $c]} { return - }; set sum [expr {$sum + $n * [dict get $lefa $c]}] }
    return [format %.1f $sum]
}
set csv "style,corner,pattern,energy_fJ,delay_ps,fmax_MHz,area_um2\n"
set res ""
set R [dict create]    ;# corner -> style -> pattern -> dict
set corners {}
foreach d [lsort [glob -nocomplain -type d $edir/*]] {
    set corner [file tail $d]
    # fmax comes from the fmax session (results_fmax.txt: the worst-pattern chains with the bisection)
    set FM [dict create]
    if {[file exists $d/results_fmax.txt]} {
        set fp [open $d/results_fmax.txt]; set rows [split [string trim [read $fp]] \n]; close $fp
        foreach r $rows {
            lassign $r tag style pat status - - - - wrong - - src fmax fdet
            if {$status ne "PASS"} { append res "FAIL energy-fmax-$style-$corner the fmax session's chain captured wrong words: $wrong\n"; continue }
            dict set FM $style $fmax
            append res "PASS energy-fmax-$style-$corner fmax $fmax MHz (period bracket $fdet s)\n"
        }
    }
    foreach f [lsort [glob -nocomplain $d/results_*.txt]] {
        if {[file tail $f] eq "results_fmax.txt"} continue
        set fp [open $f]; set rows [split [string trim [read $fp]] \n]; close $fp
        foreach r $rows {
            lassign $r tag style pat status edd eck delay ev wrong missing elk src fmax
            if {[dict exists $FM $style]} { set fmax [dict get $FM $style] }
            if {[string match *bad $style]} {
                if {$status eq "FAIL"} { append res "PASS energy-bites-$style-$corner damaged copy ($src: stage-3 input on the wrong rail) FAILs its capture check ($wrong)\n" } \
                else { append res "FAIL energy-bites-$style-$corner a damaged chain passed its capture check\n" }
                continue
            }
            if {$corner ni $corners} { lappend corners $corner }
            set a [area $style $src]
            if {$status ne "PASS"} {
                append res "FAIL energy-$style-$pat-$corner captured wrong words: $wrong (missing settle: $missing)\n"
                append csv "$style,$corner,$pat,FAIL,FAIL,-,$a\n"
                dict set R $corner $style $pat [dict create status FAIL src $src area $a]
                continue
            }
            set e [format %.1f [expr {$edd + $eck}]]
            set dat [format %.1f [expr {$edd - $elk}]]
            dict set R $corner $style $pat [dict create status PASS e $e ck $eck lk $elk dat $dat d $delay ev $ev fmax $fmax src $src area $a]
            append res "PASS energy-$style-$pat-$corner [expr {$ncyc - 2}] words captured right ($src); $e fJ/op, delay $delay ps[expr {$fmax ne "-" ? ", fmax $fmax MHz" : ""}]\n"
            append csv "$style,$corner,$pat,$e,$delay,$fmax,$a\n"
        }
    }
}
file mkdir $outdir
set fp [open $outdir/energy.csv w]; puts -nonewline $fp $csv; close $fp
set fp [open $edir/energy.res w]; puts -nonewline $fp $res; close $fp

proc num {x} { string is double -strict $x }
proc ratio {x y} { expr {[num $x] && [num $y] && $y != 0 ? [format %.2f [expr {double($x) / $y}]] : "-"} }
proc get {c s p k} { global R; expr {[dict exists $R $c $s $p $k] ? [dict get $R $c $s $p $k] : "-"} }
set md "# Energy per operation of the six-stage chains (issue 4)\n\n"
append md "Generated by `make measure` (bench/energy, docs/energy.md). Clock period per corner in each heading "
append md "(CLK low = precharge, high = evaluate; all registers negative-edge), [expr {$ncyc - 2}] measured words after 2 warm-up cycles, "
append md "ngspice-45 step $tstep; one session per corner runs all three chains with the same clock and data.\n\n"
append md "- **E/op**: (chain supply + its clock driver's supply) over the measured cycles / words; one 1-bit word through launch register, "
append md "six stages and capture register. **clk**: the clock driver (kit clkbuf_4) alone. **leak**: chain supply current with the clock "
append md "held low (precharge) and data held, x VDD x T. **data**: chain supply minus leakage (for domino this includes the "
append md "clocked precharge/evaluate of the dynamic nodes, which happens every cycle).\n"
append md "- **delay**: launch clock edge (falling, buffered clock) to the capture register's D settled (90 %/10 % VDD), worst word; "
append md "for domino this includes the precharge half period, so **eval** gives the evaluation wave (rising edge to D settled).\n"
append md "- **fmax**: 1 / the shortest clock period found by bisection (FMAX_STEPS steps between FMAX_PMIN and the energy period) at which the toggling (worst) word sequence is still captured right; the bracket is in the capture checks below.\n"
append md "- **area**: the tiled macro's box (registers, six stages, ties, decap, taps, wiring) when source = macro; "
append md "source = cells means the macro was not built yet and the chain was assembled from the cell netlists (area = the 8 cells' boxes, no parasitics of wiring).\n"
append md "- Ratios to the kit chain as in the reference paper's Table I (pattern worst = its worst-case scenario). EDP = E/op x delay; "
append md "EDP(T) = E/op x 1/fmax.\n\n"
set corners [concat [lmap c {tt ss ff} { if {$c ni $corners} continue; set c }] [lmap c $corners { if {$c in {tt ss ff}} continue; set c }]]
# Table I of the reference paper: worst-case pattern, every figure as a ratio to the static (kit) chain
append md "## Table I layout: worst case, ratios to the kit chain\n\n| corner | style | area | energy/op | delay | 1/fmax | EDP (E x delay) | E x 1/fmax | area x delay |\n|---|---|---|---|---|---|---|---|---|\n"
foreach c $corners {
    set ak [get $c kit worst area]; set ek [get $c kit worst e]; set dk [get $c kit worst d]; set fk [get $c kit worst fmax]
    foreach st {xc sr kit} {
        if {[get $c $st worst status] ne "PASS"} { append md "| $c | $st | FAIL | | | | | | |\n"; continue }
        set a [get $c $st worst area]; set e [get $c $st worst e]; set d [get $c $st worst d]; set f [get $c $st worst fmax]
        set ra [ratio $a $ak]; set re [ratio $e $ek]; set rd [ratio $d $dk]; set rt [ratio $fk $f]
        set p1 [expr {[num $re] && [num $rd] ? [format %.2f [expr {$re * $rd}]] : "-"}]
        set p2 [expr {[num $re] && [num $rt] ? [format %.2f [expr {$re * $rt}]] : "-"}]
        set p3 [expr {[num $ra] && [num $rd] ? [format %.2f [expr {$ra * $rd}]] : "-"}]
        append md "| $c | $st | $ra | $re | $rd | $rt | $p1 | $p2 | $p3 |\n"
    }
}
append md "\n(Products from the rounded ratios. The paper's domino delays are evaluation delays; here 'delay' is the launch edge to capture D, which for domino includes the precharge half period, and 1/fmax is the shortest working clock period.)\n\n"
foreach c $corners {
    set pc [expr {[file exists $edir/$c/period] ? [string trim [exec cat $edir/$c/period]] : $T}]
    append md "## [string toupper $c] [dict get $cond $c], clock period [expr {$pc * 1e9}] ns\n\n"
    foreach pat {worst random idle} {
        append md "### pattern $pat\n\n| style | source | E/op fJ | clk fJ | leak fJ | data fJ | delay ps | eval ps | fmax MHz | area um2 | E/kit | delay/kit | fmax/kit | EDP/kit | EDP(T)/kit | area/kit |\n"
        append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
        set ek [get $c kit $pat e]; set dk [get $c kit $pat d]; set ak [get $c kit $pat area]; set fk [get $c kit worst fmax]
        foreach st {xc sr kit} {
            if {[get $c $st $pat status] ne "PASS"} { append md "| $st | [get $c $st $pat src] | FAIL | | | | | | | [get $c $st $pat area] | | | | | | |\n"; continue }
            set e [get $c $st $pat e]; set d [get $c $st $pat d]; set f [get $c $st worst fmax]; set a [get $c $st $pat area]
            set edp [expr {[num $e] && [num $d] && [num $ek] && [num $dk] ? [format %.2f [expr {$e * $d / ($ek * $dk)}]] : "-"}]
            set edpt [expr {[num $e] && [num $f] && [num $ek] && [num $fk] ? [format %.2f [expr {($e / $f) / ($ek / $fk)}]] : "-"}]
            append md "| $st | [get $c $st $pat src] | $e | [format %.1f [get $c $st $pat ck]] | [get $c $st $pat lk] | [get $c $st $pat dat] | $d | [get $c $st $pat ev] | $f | $a | [ratio $e $ek] | [ratio $d $dk] | [ratio $f $fk] | $edp | $edpt | [ratio $a $ak] |\n"
        }
        append md "\n"
    }
    # verdict on random data
    set ek [get $c kit random e]
    foreach st {xc sr} {
        set e [get $c $st random e]
        if {[num $e] && [num $ek]} {
            set r [expr {$e / $ek}]
            append md "- $c, random data: $st [expr {$r < 1 ? "spends less" : "spends more"}] energy per operation than the kit chain: $e fJ vs $ek fJ ([format %+.0f [expr {($r - 1) * 100}]] %).\n"
        }
    }
    set srcs [lsort -unique [lmap st {xc sr kit} { get $c $st random src }]]
    if {[llength $srcs] > 1} {
        append md "- Caution: the styles come from different sources here ([join [lmap st {xc sr kit} { string cat $st ": " [get $c $st random src] }] ", "]): "
        append md "a macro carries its wiring, ties, decap and taps, a cell-level chain does not (and the kit's cell netlists have no parasitics), "
        append md "so the ratios favour the cell-level chains until every macro is built.\n"
    }
    append md "\n"
}
append md "Capture checks:\n\n```\n$res```\n"
set fp [open $outdir/energy.md w]; puts -nonewline $fp $md; close $fp
puts $md
