# Input sequences of the domino benches, shared by domino_bench.tcl and bench/reliability: clock and input PWL,
# a cell's primary inputs, expected outputs from its Verilog model, the worst charge-sharing words of a node.
# Needs netlist.tcl and share_search.tcl sourced, and globals top, outdir (and model_dir) set by the caller.

# PWL text of a domino input: low while the clock precharges (as a domino or dual-rail stage delivers it),
# rising to vals[k] (0/1) at the evaluating edge of cycle k and falling back at the next precharge.
proc pwl {vals period vdd tr} {
    set pts "0 0"
    set k 0
    foreach v $vals {
        set te [expr {$k * $period + $period / 2}]; set t1 [expr {($k + 1) * $period}]
        set hi [expr {$v * $vdd}]
        append pts " $te 0 [expr {$te + $tr}] $hi $t1 $hi [expr {$t1 + $tr}] 0"
        incr k
    }
    return "PWL($pts)"
}

# Clock: low (precharge) in the first half of each cycle, high (evaluate) in the second.
proc clock_pwl {ncyc period vdd tr} {
    set pts "0 0"
    for {set k 0} {$k < $ncyc} {incr k} {
        set t [expr {$k * $period}]
        append pts " [expr {$t + $period/2}] 0 [expr {$t + $period/2 + $tr}] $vdd"
        append pts " [expr {$t + $period}] $vdd [expr {$t + $period + $tr}] 0"
    }
    return "PWL($pts)"
}

# Primary inputs of a cell: input ports without the _N of a dual-rail complement.
proc primaries {c clk outs} {
    set p {}
    foreach port [dict get $c ports] {
        if {$port in [list $clk VPWR VGND VPB VNB {*}$outs] || [string match *_N $port]} continue
        lappend p $port
    }
    return [lsort $p]
}
proc value_of {pin word prims} {
    set base [regsub {_N$} $pin ""]
    set v [expr {($word >> [lsearch $prims $base]) & 1}]
    expr {[string match *_N $pin] ? 1 - $v : $v}
}

# Expected outputs after evaluation, from the cell's Verilog model run in Icarus (one word per line).
proc verilog_expect {cellname prims outs clk ports} {
    global top outdir
    # the cell's own model; hand-made bench cases keep theirs beside them in tests/cases/
    set v $top/cells/$cellname/$cellname.v
    if {![file exists $v]} { set v $top/tests/cases/$cellname.v }
    # (a work-in-progress cell outside cells/ brings its model beside its netlist: wip/<cell>/share.sh)
    if {![file exists $v] && [info exists ::model_dir]} { set v $::model_dir/$cellname.v }
    set tb "`timescale 1ns/1ps\nmodule tb;\n  supply1 VPWR, VPB; supply0 VGND, VNB;\n  reg $clk;\n"
    foreach p $ports { if {$p ni [list $clk VPWR VGND VPB VNB {*}$outs]} { append tb "  reg $p;\n" } }
    append tb "  wire [join $outs {, }];\n  $cellname dut([join [lmap p $ports {string cat . $p ( $p )}] {, }]);\n"
    append tb "  integer k;\n  initial begin\n    for (k = 0; k < [expr {1 << [llength $prims]}]; k = k + 1) begin\n"
    set i 0
    foreach p $prims { append tb "      $p = k\[$i\];\n"; incr i }
    foreach p $ports { if {[string match *_N $p] && $p ni $outs} { append tb "      $p = ~[regsub {_N$} $p {}];\n" } }
    append tb "      $clk = 0; #5; $clk = 1; #5;\n      \$display(\"%0d[string repeat { %b} [llength $outs]]\", k, [join $outs {, }]);\n"
    append tb "    end\n  end\nendmodule\n"
    set f $outdir/tb_$cellname.v
    set fp [open $f w]; puts $fp $tb; close $fp
    exec iverilog -o $outdir/tb_$cellname.vvp $f $v
    set exp {}
    foreach line [split [exec vvp -n $outdir/tb_$cellname.vvp] \n] {
        if {[regexp {^(\d+) (.*)$} $line -> k bits]} { dict set exp $k [lmap b [split [string trim $bits] " "] {expr {$b eq "1"}}] }
    }
    return $exp
}

# The two input words of the worst charge-sharing sequence for a node whose pull-down levels are lv:
# word 0 turns the top device off and the rest on (inner nodes discharge), word 1 all on but the bottom
# (they share the node's charge). A single parallel level has no inner node: both words turn it off.
proc share_words {lv prims} {
    set on0 {}; set on1 {}; set i 0
    foreach level $lv {
        foreach g $level {
            if {[llength $lv] > 1} {
                dict set on0 $g [expr {$i > 0}]
                dict set on1 $g [expr {$i < [llength $lv] - 1}]
            } else { dict set on0 $g 0; dict set on1 $g 0 }
        }
        incr i
    }
    set words {}
    foreach on [list $on0 $on1] {
        set w 0
        dict for {g v} $on {
            set b [lsearch $prims [regsub {_N$} $g ""]]
            if {([string match *_N $g] ? 1 - $v : $v)} { set w [expr {$w | (1 << $b)}] }
        }
        lappend words $w
    }
    return $words
}

# A plain stack: every level's gates are distinct inputs, each input (counting both rails as one) at one level
# only. Its worst sequence is share_words'; any other network is searched (share_search.tcl).
proc simple_stack {lv} {
    set all [concat {*}$lv]
    expr {[llength [lsort -unique [lmap g $all {regsub {_N$} $g ""}]]] == [llength $all]}
}
# The charge-sharing sequences of node x driving output o: {how {words ...} ...}, the first the stated worst one.
# A plain stack has share_words' two words. Any other network: the switch-level search's sequences (every one
# with its highest score), and (func mode, all=1) every pair of words whose second leaves o low, each simulated,
# so the search is checked against the circuit.
proc share_seqs {c x o clk prims outs exp lv {all 0}} {
    if {[simple_stack $lv]} { return [list "stack [join $lv /]" [share_words $lv $prims]] }
    set i [lsearch $outs $o]
    set low {}
    dict for {k e} $exp { if {![lindex $e $i]} { lappend low $k } }
    lassign [share::search $c $x $clk $prims $low] score seqs
    set out {}
    foreach words $seqs { lappend out "switch-level worst, $score inner terminals" $words }
    if {$all} {
        foreach w0 [lsort -integer [dict keys $exp]] { foreach w1 $low {
            if {[list $w0 $w1] ni $seqs} { lappend out "pair" [list $w0 $w1] }
        } }
    }
    return $out
}
# A word as its inputs: "A=1 B=0"
proc word_text {w prims} { join [lmap p $prims {string cat $p = [value_of $p $w $prims]}] " " }
