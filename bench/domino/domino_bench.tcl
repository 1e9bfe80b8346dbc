# Domino cell benches on extracted netlists: function (16 words through precharge and evaluation, against
# the Verilog model) and charge sharing (worst stack sequence).
# Usage: tclsh domino_bench.tcl MODE CORNER VDD TEMP OUTDIR NETLIST...   MODE: func (keeper hold: bench/reliability)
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

source [file join [file dirname [info script]] seq.tcl]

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
    }
}
# one analysis for every cell in the deck
append deck ".tran 20p $tstop\n"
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
