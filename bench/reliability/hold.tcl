# Keeper hold run to failure on extracted netlists (issue 12): how long each dynamic node of each dynamic cell
# holds in one evaluation phase before it falls below hold_thr of VDD or its output rises over the glitch limit.
# Cases: "rail" (every cell, every node): the worst charge-sharing word opens a long evaluation with no path
#   to ground (as bench/domino did over 5 us), off inputs at the glitch limit; in XC the other rail evaluates,
#   which turns this node's keeper on.
#   "float" (cells with two dynamic nodes, XC): no valid input has arrived, every input (both rails) sits at
#   the glitch limit, both nodes float and both keepers are off: this case sets XC's lowest clock.
# Usage: tclsh hold.tcl CORNER VDD TEMP OUTDIR TSTOP TMAX COPIES RUNS NETLIST...
#   TSTOP: run length of the long phase; TMAX: largest time step; COPIES x RUNS: samples (mismatch corners
#   *_mm draw new values per instance and per run; 1 1 at a plain corner). Writes OUTDIR/hold.tsv, one line per
#   sample: cell case node hold_s held(0/1: never failed) xmin_phase vx_end ymax_phase v_end_of_run,
#   then the node's minimum over each evaluation phase of a list (comma-separated), and the sample (run.copy).
source [file join [file dirname [info script]] common.tcl]
lassign $argv corner vdd temp outdir tstop tmax copies runs
set outdir [file normalize $outdir]; file mkdir $outdir
set files [lrange $argv 8 end]
set T 4e-9
set lo [expr {$lim(glitch) * $vdd}]
set thr [expr {$lim(hold_thr) * $vdd}]
set gl $lo
set phase [expr {1.0 / (2 * $lim(fmin))}]   ;# the evaluation phase at the stated minimum clock
# the node's minimum over these evaluation phases (up to the run length): hold_judge.tcl finds from them the longest
# phase (lowest clock) that mismatch samples hold at 3 sigma
set phases [lmap P {2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 1e-5 1e-4 1e-3 1e-2} { expr {$P <= $tstop ? $P : [continue]} }]
set ip 0

# head: supply and the cell netlists; parts: one per instance (rel::sessions), {lines save ics t1}
set head "Vdd vdd 0 $vdd\n"; set j 0; set cases {}; set parts {}
foreach cell [rel::dynamic_cells $files] {
    lassign $cell f c dyn outs prims
    set name [dict get $c name]
    set sp $outdir/$name.sp; set fp [open $sp w]; puts $fp [dict get $c text]; close $fp
    append head ".include $sp\n"
    # case list: {case node output words}; words: the short cycles' input words then the long phase's
    set cl {}
    foreach x $dyn o $outs {
        set lv [nl::stack $c $x CLK]
        # (the model's outputs are read only for a searched network: damaged copies have no model)
        set exp [expr {[simple_stack $lv] ? {} : [verilog_expect $name $prims $outs CLK [dict get $c ports]]}]
        foreach {how words} [share_seqs $c $x $o CLK $prims $outs $exp $lv] { lappend cl [list rail $x $o $words] }
    }
    if {[llength $dyn] > 1} { lappend cl [list float $dyn $outs {}] }
    foreach cs $cl {
        lassign $cs kind xs os words
        set L [expr {[llength $words] ? [llength $words] : 1}]
        set t1 [expr {($L - 1) * $T + $T / 2}]
        incr j
        for {set k 0} {$k < $copies} {incr k} {
            set tag h${j}_$k
            set body [rel::inst $tag $c]; set save {}; set ics {}
            set ck "0 0"
            for {set i 0} {$i < $L - 1} {incr i} {
                set t0 [expr {$i * $T}]
                append ck " [expr {$t0 + $T/2}] 0 [expr {$t0 + $T/2 + $tr}] $vdd [expr {$t0 + $T}] $vdd [expr {$t0 + $T + $tr}] 0"
            }
            append body "V${tag}_clk ${tag}_CLK 0 PWL($ck $t1 0 [expr {$t1 + $tr}] $vdd)\n"
            foreach p [rel::inputs $c $outs] {
                set pts "0 $lo"
                for {set i 0} {$i < $L - 1} {incr i} {
                    set t0 [expr {$i * $T}]
                    set v [expr {[value_of $p [lindex $words $i] $prims] ? $vdd : $lo}]
                    append pts " [expr {$t0 + $T/2}] $lo [expr {$t0 + $T/2 + $tr}] $v [expr {$t0 + $T}] $v [expr {$t0 + $T + $tr}] $lo"
                }
                set v1 [expr {$kind eq "rail" && [value_of $p [lindex $words end] $prims] ? $vdd : $lo}]
                append body "V${tag}_$p ${tag}_$p 0 PWL($pts $t1 $lo [expr {$t1 + $tr}] $v1)\n"
            }
            foreach oo $outs { append body "C${tag}_$oo ${tag}_$oo 0 $lim(cload)\n" }
            # a gate connected to nothing but gates (a cut wire) floats: start it at its worst value
            foreach {node val} [nl::floating_gates $c $vdd] { lappend ics "v(x$tag.$node)=$val" }
            foreach x $xs o $os {
                set m [string tolower ${tag}_$x]
                lappend save "v(x$tag.$x)" "v(${tag}_$o)"
                append body ".meas tran ${m}_tx WHEN v(x$tag.$x)=$thr FALL=1 TD=$t1\n"
                append body ".meas tran ${m}_ty WHEN v(${tag}_$o)=$gl RISE=1 TD=[expr {$t1 + $lim(settle)}]\n"
                append body ".meas tran ${m}_xmin MIN v(x$tag.$x) FROM=$t1 TO=[expr {$t1 + $phase}]\n"
                append body ".meas tran ${m}_vx FIND v(x$tag.$x) AT=[expr {$t1 + $phase}]\n"
                foreach P $phases { append body ".meas tran ${m}_p[incr ip] MIN v(x$tag.$x) FROM=$t1 TO=[expr {$t1 + $P}]\n" }
                set ip 0
                append body ".meas tran ${m}_vend FIND v(x$tag.$x) AT=[expr {$t1 + $tstop}]\n"
                append body ".meas tran ${m}_ymax MAX v(${tag}_$o) FROM=[expr {$t1 + $lim(settle)}] TO=[expr {$t1 + $phase}]\n"
                lappend cases [list $name $kind $x $o $m $t1 $k]
            }
            lappend parts [list $body $save $ics $t1]
        }
    }
}
# The long phase may take steps up to TMAX, but the short cycles and the charge-sharing hit need picoseconds:
# a source with a corner every 10 ps until 10 ns into the deck's latest long phase (t1max) holds the step down
# there (ngspice stops at every PWL corner). The judge's steps part compares a run at TMAX with one at TMAX/10.
proc hold_an {t1max} {
    global env tstop tmax
    set lines ""
    if {![info exists env(HOLD_NOSTEPS)]} {
        set pts "0 0"
        for {set i 1} {$i < 100 * ($t1max + 10e-9) / 1e-9} {incr i} { append pts " [format %.2fn [expr {$i * 0.01}]] 0" }
        set lines "Vsteps steps 0 PWL($pts)\nRsteps steps 0 1k\n"
    }
    return [list $lines "tran 1n [expr {$t1max + $tstop}] 0 $tmax"]
}
set runs_out [rel::sessions $outdir hold $corner $temp $head $parts hold_an $runs]
set fp [open $outdir/hold.tsv w]
puts $fp "# cell case node output hold_s held xmin_phase vx_end ymax_phase v_end_of_run xmin_over:[join $phases ,] sample ($corner $vdd V $temp C, run [format %g $tstop] s, tmax [format %g $tmax] s)"
set nrun 0
foreach r $runs_out {
    incr nrun
    foreach cs $cases {
        lassign $cs name kind x o m t1 k
        set tx [rel::get $r ${m}_tx]; set ty [rel::get $r ${m}_ty]
        set tf [lsort -real [lmap t [list $tx $ty] {expr {$t eq "" ? [continue] : $t}}]]
        if {![dict exists $r ${m}_xmin]} { puts $fp "$name $kind $x $o - - - - - - - $nrun.$k"; continue }
        set held [expr {![llength $tf]}]
        set h [expr {$held ? $tstop : [lindex $tf 0] - $t1}]
        puts $fp "$name $kind $x $o [format %.4g $h] $held [rel::fmt [rel::get $r ${m}_xmin]] [rel::fmt [rel::get $r ${m}_vx]] [rel::fmt [rel::get $r ${m}_ymax]] [rel::fmt [rel::get $r ${m}_vend]] [join [lmap i [lsearch -all $phases *] {rel::fmt [rel::get $r ${m}_p[incr i]]}] ,] $nrun.$k"
    }
}
close $fp
