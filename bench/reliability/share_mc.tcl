# Charge-sharing droop under the kit's mismatch models (issue 12): every dynamic node of every dynamic cell runs
# its stated worst charge-sharing sequence (bench/domino's share_seqs: the stack words, or the searched ones),
# COPIES instances of each sequence, RUNS runs (a reset draws new AGAUSS samples), in decks of at most 25
# instances (rel::sessions) that each load the models once.
# Usage: tclsh share_mc.tcl CORNER VDD TEMP OUTDIR COPIES RUNS NETLIST...
# Writes OUTDIR/share.tsv, one line per sample: cell node output sequence# droop_V glitch_V.
source [file join [file dirname [info script]] common.tcl]
lassign $argv corner vdd temp outdir copies runs
set outdir [file normalize $outdir]; file mkdir $outdir
set files [lrange $argv 6 end]
set T 4e-9
set head "Vdd vdd 0 $vdd\n"; set cases {}; set j 0; set parts {}
foreach cell [rel::dynamic_cells $files] {
    lassign $cell f c dyn outs prims
    set name [dict get $c name]
    set sp $outdir/$name.sp; set fp [open $sp w]; puts $fp [dict get $c text]; close $fp
    append head ".include $sp\n"
    foreach x $dyn o $outs {
        set lv [nl::stack $c $x CLK]
        set exp [expr {[simple_stack $lv] ? {} : [verilog_expect $name $prims $outs CLK [dict get $c ports]]}]
        set s 0
        foreach {how words} [share_seqs $c $x $o CLK $prims $outs $exp $lv] {
            incr j; incr s
            set L [llength $words]
            for {set k 0} {$k < $copies} {incr k} {
                set tag s${j}_$k
                set body [rel::inst $tag $c]
                append body "V${tag}_clk ${tag}_CLK 0 [clock_pwl $L $T $vdd $tr]\n"
                foreach p [rel::inputs $c $outs] {
                    append body "V${tag}_$p ${tag}_$p 0 [pwl [lmap w $words {value_of $p $w $prims}] $T $vdd $tr]\n"
                }
                foreach oo $outs { append body "C${tag}_$oo ${tag}_$oo 0 $lim(cload)\n" }
                set m [string tolower $tag]
                set save [list "v(x$tag.$x)" "v(${tag}_$o)"]
                append body ".meas tran ${m}_xmin MIN v(x$tag.$x) FROM=[expr {($L - 0.5) * $T}] TO=[expr {$L * $T - $tr}]\n"
                append body ".meas tran ${m}_ymax MAX v(${tag}_$o) FROM=[expr {($L - 0.5) * $T}] TO=[expr {$L * $T - $tr}]\n"
                lappend cases [list $name $x $o $s $m]
                lappend parts [list $body $save {} [expr {$L * $T}]]
            }
        }
    }
}
# decks of at most 25 instances (rel::sessions), each as long as its longest sequence
proc share_an {tstop} { return [list "" "tran 20p $tstop"] }
set runs_out [rel::sessions $outdir share $corner $temp $head $parts share_an $runs]
set fp [open $outdir/share.tsv w]
puts $fp "# cell node output sequence droop_V glitch_V ($corner $vdd V $temp C, $copies copies x $runs runs)"
foreach r $runs_out {
    foreach cs $cases {
        lassign $cs name x o s m
        set v [rel::get $r ${m}_xmin]; set y [rel::get $r ${m}_ymax]
        puts $fp "$name $x $o $s [expr {$v eq "" ? "-" : [format %.4f [expr {$vdd - $v}]]}] [expr {$y eq "" ? "-" : [format %.4f $y]}]"
    }
}
close $fp
