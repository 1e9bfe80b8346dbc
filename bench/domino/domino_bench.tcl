# Domino cell benches on extracted netlists: function (16 words through precharge and evaluation, against
# the Verilog model), charge sharing (worst stack sequence) and keeper hold (longest evaluation phase).
# Usage: tclsh domino_bench.tcl MODE CORNER VDD TEMP OUTDIR NETLIST...   MODE: func | hold
# Writes OUTDIR/<mode>_<corner>.sp, runs one ngspice session (models loaded once), writes .res lines.

source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] limits.tcl]
source [file join [file dirname [info script]] share_search.tcl]
lassign $argv mode corner vdd temp outdir
set outdir [file normalize $outdir]
set netlists [lrange $argv 5 end]
if {[info exists env(VD_MODEL_DIR)]} { set model_dir $env(VD_MODEL_DIR) }
set top [file normalize [file join [file dirname [info script]] .. ..]]
set pdk $env(PDK_ROOT)/$env(PDK)
file mkdir $outdir

set T      4e-9   ;# clock period of the function and charge-sharing runs (250 MHz)
set tr     50e-12 ;# clock and input edge time
set cload  $lim(cload)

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

set deck "* voltdom domino bench: $mode at $corner, ${vdd} V, ${temp} C (generated)\n"
append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\n"
append deck "Vdd vdd 0 $vdd\n"
set meas {}          ;# list of {name check-kind cell detail}
set tstop 0
# func mode: the charge-sharing instances (2..3 cycles each) go into a deck of their own with its own, short .tran:
# in the function deck they would be simulated for the whole length of the longest word list (16 cycles), which
# multiplied the session's time by the searched networks' many sequences (every pair of words)
set sdeck ""
set sstop 0
set tlong 0          ;# hold: the latest start of a long evaluation phase
set ics {}

foreach file $netlists {
    set c [nl::read $file]
    set cell [dict get $c name]
    set fp [open $outdir/$cell.sp w]; puts $fp [dict get $c text]; close $fp
    append deck ".include $outdir/$cell.sp\n"
    append sdeck ".include $outdir/$cell.sp\n"
    set clk CLK
    set dyn [nl::dynamic_nodes $c $clk]
    set outs [lmap x $dyn {nl::driven_output $c $x}]
    set prims [primaries $c $clk $outs]
    if {![llength $dyn] || "" in $outs} { lappend meas [list none structure $cell "no dynamic node or output found"]; continue }

    # Instance with nets prefixed by tag; power pins on the supply.
    proc inst {tag c} {
        set nets [lmap p [dict get $c ports] {
            expr {$p in {VPWR VPB} ? "vdd" : $p in {VGND VNB} ? "0" : "${tag}_$p"}
        }]
        return "X$tag [join $nets] [dict get $c name]\n"
    }
    if {$mode eq "func"} {
        # Function: every input word for one precharge + evaluation cycle each.
        set exp [verilog_expect $cell $prims $outs $clk [dict get $c ports]]
        set n [expr {1 << [llength $prims]}]
        set tag f_$cell
        append deck [inst $tag $c]
        append deck "V${tag}_clk ${tag}_$clk 0 [clock_pwl $n $T $vdd $tr]\n"
        foreach p [dict get $c ports] {
            if {$p in [list $clk VPWR VGND VPB VNB {*}$outs]} continue
            set vals {}; for {set k 0} {$k < $n} {incr k} { lappend vals [value_of $p $k $prims] }
            append deck "V${tag}_$p ${tag}_$p 0 [pwl $vals $T $vdd $tr]\n"
        }
        foreach o $outs { append deck "C${tag}_$o ${tag}_$o 0 $cload\n" }
        for {set k 0} {$k < $n} {incr k} {
            set t0 [expr {$k * $T}]; set te [expr {$t0 + $T/2}]; set t1 [expr {$t0 + $T}]
            foreach o $outs e [dict get $exp $k] {
                set m [string tolower "${tag}_${o}_$k"]
                append deck ".meas tran ${m}_pre FIND v(${tag}_$o) AT=[expr {$te - 2*$tr}]\n"
                lappend meas [list ${m}_pre pre $cell "word $k $o after precharge"]
                if {$e} {
                    append deck ".meas tran ${m}_hi MIN v(${tag}_$o) FROM=[expr {$te + $lim(settle)}] TO=[expr {$t1 - $tr}]\n"
                    lappend meas [list ${m}_hi hi $cell "word $k $o high through evaluation"]
                } else {
                    append deck ".meas tran ${m}_lo MAX v(${tag}_$o) FROM=$te TO=[expr {$t1 - $tr}]\n"
                    lappend meas [list ${m}_lo lo $cell "word $k $o stays low"]
                }
            }
        }
        # Charge sharing: per dynamic node with a series stack, discharge the inner nodes in cycle 0
        # (top device off, the rest on), then connect them to the node in cycle 1 (all on but the bottom).
        # Other networks: the searched sequence and every pair of words (share_seqs); the worst one is reported.
        foreach x $dyn o $outs {
            set lv [nl::stack $c $x $clk]
            set j 0; set group {}
            foreach {how words} [share_seqs $c $x $o $clk $prims $outs $exp $lv 1] {
                set tag s_${cell}_[llength [lsearch -all $dyn $x]]_$o[expr {$j ? "_$j" : ""}]
                set L [llength $words]
                append sdeck [inst $tag $c]
                append sdeck "V${tag}_clk ${tag}_$clk 0 [clock_pwl $L $T $vdd $tr]\n"
                foreach p [dict get $c ports] {
                    if {$p in [list $clk VPWR VGND VPB VNB {*}$outs]} continue
                    append sdeck "V${tag}_$p ${tag}_$p 0 [pwl [lmap w $words {value_of $p $w $prims}] $T $vdd $tr]\n"
                }
                foreach oo $outs { append sdeck "C${tag}_$oo ${tag}_$oo 0 $cload\n" }
                set m [string tolower $tag]
                append sdeck ".meas tran ${m}_xmin MIN v(x$tag.$x) FROM=[expr {($L - 0.5)*$T}] TO=[expr {$L*$T - $tr}]\n"
                append sdeck ".meas tran ${m}_ymax MAX v(${tag}_$o) FROM=[expr {($L - 0.5)*$T}] TO=[expr {$L*$T - $tr}]\n"
                set seq [join [lmap w $words {word_text $w $prims}] " -> "]
                lappend group [list $m $how $seq]
                set sstop [expr {max($sstop, $L * $T)}]
                incr j
            }
            if {[llength $group] == 1} {
                lassign [lindex $group 0] m
                lappend meas [list ${m}_xmin share $cell "$x ($o) stack [join $lv /]"] [list ${m}_ymax glitch $cell "$o during charge sharing"]
            } else {
                lappend meas [list $group sharegroup $cell "$x ($o)"]
            }
        }
        set tstop [expr {max($tstop, $n * $T)}]
    } else {
        # Keeper hold at the lowest clock: one short cycle discharges the node's inner stack nodes, then
        # the longest evaluation phase starts with the worst charge-sharing word, so no pull-down path
        # conducts but the node is disturbed at once. Off inputs sit at the glitch limit (the highest
        # low level the library allows: most leakage). The keeper must hold the node above hold_thr
        # and restore it to hold_restore of VDD by the end of the phase. In XC the opposite rail
        # discharges in that phase, which turns the keeper on.
        foreach x $dyn o $outs {
            set lv [nl::stack $c $x $clk]
            # (the model's outputs are read only for a searched network: damaged copies have no model)
            set exp [expr {[simple_stack $lv] ? {} : [verilog_expect $cell $prims $outs $clk [dict get $c ports]]}]
            set group {}; set j 0
            foreach {how words} [share_seqs $c $x $o $clk $prims $outs $exp $lv] {
                # the short cycles of the sequence (one for a plain stack), then the long evaluation from t1
                set L [llength $words]
                set t1 [expr {($L - 1) * $T + $T / 2}]   ;# start of the long evaluation
                set tlong [expr {max($tlong, $t1)}]
                set tag h_${cell}_$o[expr {$j ? "_$j" : ""}]
                append deck [inst $tag $c]
                set ck "0 0"
                for {set k 0} {$k < $L - 1} {incr k} {
                    set t0 [expr {$k * $T}]
                    append ck " [expr {$t0 + $T/2}] 0 [expr {$t0 + $T/2 + $tr}] $vdd [expr {$t0 + $T}] $vdd [expr {$t0 + $T + $tr}] 0"
                }
                append deck "V${tag}_clk ${tag}_$clk 0 PWL($ck $t1 0 [expr {$t1 + $tr}] $vdd)\n"
                foreach p [dict get $c ports] {
                    if {$p in [list $clk VPWR VGND VPB VNB {*}$outs]} continue
                    set lo [expr {$lim(glitch) * $vdd}]
                    set pts "0 $lo"
                    for {set k 0} {$k < $L - 1} {incr k} {
                        set t0 [expr {$k * $T}]
                        set v [expr {[value_of $p [lindex $words $k] $prims] ? $vdd : $lo}]
                        append pts " [expr {$t0 + $T/2}] $lo [expr {$t0 + $T/2 + $tr}] $v [expr {$t0 + $T}] $v [expr {$t0 + $T + $tr}] $lo"
                    }
                    set v1 [expr {[value_of $p [lindex $words end] $prims] ? $vdd : $lo}]
                    append deck "V${tag}_$p ${tag}_$p 0 PWL($pts $t1 $lo [expr {$t1 + $tr}] $v1)\n"
                }
                foreach oo $outs { append deck "C${tag}_$oo ${tag}_$oo 0 $cload\n" }
                # A gate connected to nothing but gates (a cut wire) floats: start it at its worst value.
                foreach {node val} [nl::floating_gates $c $vdd] { lappend ics "v(x$tag.$node)=$val" }
                set m [string tolower $tag]
                set thr [expr {$lim(hold_thr) * $vdd}]
                set tend [expr {$t1 + 1.0 / (2 * $lim(fmin))}]
                append deck ".meas tran ${m}_tfail WHEN v(x$tag.$x)=$thr FALL=1 TD=$t1\n"
                append deck ".meas tran ${m}_xmin MIN v(x$tag.$x) FROM=$t1 TO=$tend\n"
                append deck ".meas tran ${m}_vx FIND v(x$tag.$x) AT=$tend\n"
                append deck ".meas tran ${m}_ymax MAX v(${tag}_$o) FROM=[expr {$t1 + $lim(settle)}] TO=$tend\n"
                lappend group [list ${m} hold $cell "$x ($o)[expr {[simple_stack $lv] ? "" : " after [join [lmap w $words {word_text $w $prims}] { -> }]"}]" $t1]
                incr j
            }
            # one line per node: the sequence that leaves it lowest (a searched network may have several)
            lappend meas [expr {[llength $group] == 1 ? [lindex $group 0] : [list $group holdgroup $cell "$x ($o)"]}]
        }

    }
}
# one analysis for every cell in the deck
if {$mode eq "func"} {
    append deck ".tran 20p $tstop\n"
} else {
    if {[llength $ics]} { append deck ".ic [join $ics]\n" }
    # The long run takes steps of up to 2 ns, but the short cycle and the charge-sharing hit need
    # picoseconds: a source with a corner every 10 ps until 10 ns into the long phase holds the step
    # down there (ngspice stops at every PWL corner).
    set pts "0 0"
    for {set i 1} {$i < 100 * ($tlong + 10e-9) / 1e-9} {incr i} { append pts " [format %.2fn [expr {$i * 0.01}]] 0" }
    append deck "Vsteps steps 0 PWL($pts)\nRsteps steps 0 1k\n.tran 1n $lim(hold_tstop) 0 2n\n"
}
# one thread: make's -j gives each session one core (ngspice's default is two OpenMP threads)
append deck ".options num_threads=[expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]\n.end\n"
set spfile $outdir/${mode}_$corner.sp
set fp [open $spfile w]; puts $fp $deck; close $fp
# run in the output folder: ngspice drops files (bsim4v5.out) into its working directory
cd $outdir
catch {exec ngspice -b $spfile 2>@1} log
if {$sstop > 0} {
    # the charge-sharing decks: the same header (models, supply, cells), their own length, at most 25 instances
    # each (ngspice's subcircuit expansion grows faster than the instance count: 10 extracted MAJ3 instances 5 s,
    # 60 of them 25 s)
    set head [join [lrange [split $deck \n] 0 4] \n]\n
    set incl {}; set chunks {}; set cur ""; set n 0
    foreach line [split $sdeck \n] {
        if {[string match .include* $line]} { append incl $line\n; continue }
        if {[string match X* $line] && [incr n] > 25} { lappend chunks $cur; set cur ""; set n 1 }
        if {$line ne ""} { append cur $line\n }
    }
    if {$cur ne ""} { lappend chunks $cur }
    set k 0
    foreach body $chunks {
        set sfile $outdir/${mode}_${corner}_share$k.sp
        set fp [open $sfile w]
        puts $fp "$head* charge-sharing sequences, part $k (apart from the function deck, own .tran length)\n$incl$body.tran 20p $sstop\n.options num_threads=[expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]\n.end"
        close $fp
        catch {exec ngspice -b $sfile 2>@1} slog
        append log \n$slog
        incr k
    }
}
set fp [open $outdir/${mode}_$corner.log w]; puts $fp $log; close $fp

# Parse ".meas" results: "name = value".
set val {}
foreach line [split $log \n] {
    if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} { dict set val [string tolower $k] $v }
}
proc get {k} { upvar val val; expr {[dict exists $val $k] ? [dict get $val $k] : ""} }
set res $outdir/${mode}_$corner.res
set fp [open $res w]
proc mv {x} { format %.3f $x }
set lo [mv [expr {$lim(low) * $vdd}]]; set hi [mv [expr {$lim(high) * $vdd}]]; set gl [mv [expr {$lim(glitch) * $vdd}]]
# Function: one line per cell (every word, every output, through precharge and evaluation).
set func {}
foreach m $meas {
    lassign $m name kind cell detail t1
    switch $kind {
        structure { puts $fp "FAIL func-$cell-$corner $detail"; continue }
        pre   { set v [get $name]; set ok [expr {$v ne "" && $v < $lo}]; set why "$detail: [format %.3f [expr {$v eq {} ? -1 : $v}]] V < $lo" }
        lo    { set v [get $name]; set ok [expr {$v ne "" && $v < $gl}]; set why "$detail: max [format %.3f [expr {$v eq {} ? -1 : $v}]] V < $gl" }
        hi    { set v [get $name]; set ok [expr {$v ne "" && $v > $hi}]; set why "$detail: min [format %.3f [expr {$v eq {} ? -1 : $v}]] V > $hi" }
        share { set v [get $name]; set d [expr {$v eq "" ? 99 : $vdd - $v}]; set ok [expr {$d < $lim(droop) * $vdd}]
                set why "$detail: droop [format %.3f $d] V < [mv [expr {$lim(droop) * $vdd}]]" }
        sharegroup {
            # the worst droop and the worst glitch over the searched sequence and every pair of words
            set worst ""; set wy ""
            foreach g $name {
                lassign $g m how seq
                set v [get ${m}_xmin]; set y [get ${m}_ymax]
                set d [expr {$v eq "" ? 99 : $vdd - $v}]
                if {$worst eq "" || $d > [lindex $worst 0]} { set worst [list $d $how $seq] }
                if {$wy eq "" || $y eq "" || $y > [lindex $wy 0]} { set wy [list [expr {$y eq "" ? 99 : $y}] $seq] }
            }
            # the switch-level search's own sequences: the worst of them, to show what the search alone finds
            set sw ""; set nsw 0
            foreach g $name {
                lassign $g m how seq
                if {![string match switch-level* $how]} continue
                incr nsw
                set v [get ${m}_xmin]; set d [expr {$v eq "" ? 99 : $vdd - $v}]
                if {$sw eq "" || $d > [lindex $sw 0]} { set sw [list $d $seq] }
            }
            lassign $worst d how seq
            set ok [expr {$d < $lim(droop) * $vdd}]
            puts $fp "[expr {$ok ? {PASS} : {FAIL}}] share-$cell-$corner $detail worst of [llength $name] sequences: $seq ($how): droop [format %.3f $d] V < [mv [expr {$lim(droop) * $vdd}]]; the search's $nsw sequence(s): worst droop [format %.3f [lindex $sw 0]] V ([lindex $sw 1])"
            lassign $wy y seq
            set ok [expr {$y < $gl}]
            puts $fp "[expr {$ok ? {PASS} : {FAIL}}] glitch-$cell-$corner [regsub { \(} $detail { (}] output during charge sharing, worst of [llength $name] sequences ($seq): [format %.3f $y] V < $gl"
            continue
        }
        glitch { set v [get $name]; set ok [expr {$v ne "" && $v < $gl}]; set why "$detail: [format %.3f [expr {$v eq {} ? -1 : $v}]] V < $gl" }
        holdgroup {
            set worst ""; set ng [llength $name]
            foreach g $name {
                set xm [get [lindex $g 0]_xmin]
                if {$worst eq "" || $xm eq "" || ($wx ne "" && $xm < $wx)} { set worst $g; set wx $xm }
            }
            lassign $worst name kind cell detail t1
            set detail "$detail (the lowest of $ng sequences of equal switch-level score)"
        }
    }
    switch $kind {
        hold {
            set tf [get ${name}_tfail]; set vx [get ${name}_vx]; set ym [get ${name}_ymax]; set xm [get ${name}_xmin]
            set th [expr {$tf eq "" ? $lim(hold_tstop) - $t1 : $tf - $t1}]
            set fmin [expr {1.0 / (2 * $th)}]
            set ok [expr {$xm ne "" && $xm > $lim(hold_thr) * $vdd && $vx ne "" && $vx > $lim(hold_restore) * $vdd && $ym ne "" && $ym < $gl}]
            set f3 {x {expr {$x eq {} ? {?} : [format %.3f $x]}}}
            set why "$detail: above [mv [expr {$lim(hold_thr) * $vdd}]] V for [format %.3g $th] s ([expr {$tf eq {} ? {whole run, } : {}}]lowest clock [format %.3g $fmin] Hz); in the [format %g [expr {0.5e9 / $lim(fmin)}]] ns phase min [apply $f3 $xm] V, end [apply $f3 $vx] V > [mv [expr {$lim(hold_restore) * $vdd}]], output max [apply $f3 $ym] V < $gl"
        }
    }
    if {$kind in {pre lo hi}} {
        dict lappend func $cell [list $ok $why]
    } else {
        puts $fp "[expr {$ok ? {PASS} : {FAIL}}] $kind-$cell-$corner $why"
    }
}
dict for {cell checks} $func {
    set bad [lmap c $checks {expr {[lindex $c 0] ? [continue] : [lindex $c 1]}}]
    if {[llength $bad]} {
        puts $fp "FAIL func-$cell-$corner [llength $bad] of [llength $checks] samples wrong: [join [lrange $bad 0 2] {; }]"
    } else {
        puts $fp "PASS func-$cell-$corner all [llength $checks] samples right (every word, precharge low, evaluation per the Verilog model)"
    }
}
close $fp
puts [exec cat $res]
