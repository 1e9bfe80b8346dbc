# Shared parts of the reliability benches (hold, mismatch, noise): the dynamic cells among the netlists given,
# instances, ngspice sessions that load the models once and repeat the analysis RUNS times with `reset`
# (which draws new mismatch samples from the kit's AGAUSS parameters), a circuit split into decks of at most 25
# instances (rel::sessions), and the parsed .meas values per run.
set here [file dirname [file normalize [info script]]]
source [file join $here .. domino netlist.tcl]
source [file join $here .. domino limits.tcl]
source [file join $here .. domino share_search.tcl]
set top [file normalize [file join $here .. ..]]
set pdk $env(PDK_ROOT)/$env(PDK)
set tr 50e-12
source [file join $here .. domino seq.tcl]

namespace eval rel {
    # The dynamic cells among the netlists: every node precharged by a CLK pFET drives an output port through an
    # inverter and has a pull-down network of input gates (a register or a decap has no such node). Returns a
    # list of {file c dyn outs prims}; so new cells and drives in cells/ are covered without a list to keep.
    proc dynamic_cells {files} {
        set out {}
        foreach f $files {
            set c [nl::read $f]
            set dyn [nl::dynamic_nodes $c CLK]
            if {![llength $dyn]} continue
            set outs [lmap x $dyn {nl::driven_output $c $x}]
            if {"" in $outs} continue
            if {[lsearch -exact [lmap x $dyn {llength [nl::stack $c $x CLK]}] 0] >= 0} continue
            lappend out [list $f $c $dyn $outs [primaries $c CLK $outs]]
        }
        return $out
    }
    # an instance of cell c with its nets prefixed by tag, on the supply nets vp / 0
    proc inst {tag c {vp vdd}} {
        set nets [lmap p [dict get $c ports] { expr {$p in {VPWR VPB} ? $vp : $p in {VGND VNB} ? "0" : "${tag}_$p"} }]
        return "X$tag [join $nets] [dict get $c name]\n"
    }
    # input pins of c (no clock, supply or output)
    proc inputs {c outs} { lmap p [dict get $c ports] { expr {$p in [list CLK VPWR VGND VPB VNB {*}$outs] ? [continue] : $p} } }
    # Run one session: models of `corner` loaded once, the body (instances, sources, .meas), then `runs` times
    # the analysis `an` (a reset between runs draws new mismatch samples). Returns a list (one per run) of dicts
    # meas-name -> value; a failed measurement is absent. Deck and log go to outdir/name.{sp,log}.
    proc session {outdir name corner temp body an {runs 1} {save {}} {seed 1}} {
        global pdk env
        set deck "* voltdom reliability bench $name: $corner, $temp C (generated)\n"
        append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\n$body"
        # one thread: make's -j gives each session one core
        set th [expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]
        append deck ".options num_threads=$th\n"
        # a single run draws its mismatch samples from a fixed seed, so make test's reduced mismatch checks give the same
        # samples on every machine and run (ngspice seeds from the process id otherwise: the 3-sample hold check of
        # xcnand4_1 passed in one run and failed in the next). Several runs keep the process-id seed: `reset` re-reads
        # .options, so a fixed seed would draw the same samples in every run. `sessions` gives each deck of a circuit
        # its own seed (1, 2, ...): decks of one seed drew the same samples (share_mc of srand4_1, 50 copies in two
        # decks: the second deck's 25 droops equal the first's, value for value).
        if {$runs == 1} { append deck ".options seed=$seed\n" }
        append deck ".control\nset noaskquit\n"
        if {[llength $save]} { append deck "save [join $save]\n" }
        for {set k 0} {$k < $runs} {incr k} {
            if {$k} { append deck "destroy all\nreset\n" }
            append deck "echo @@run $k\n$an\n"
        }
        append deck ".endc\n.end\n"
        set fp [open $outdir/$name.sp w]; puts -nonewline $fp $deck; close $fp
        set cwd [pwd]; cd $outdir
        catch {exec ngspice -b $outdir/$name.sp >$outdir/$name.log 2>@1}
        cd $cwd
        set fp [open $outdir/$name.log]; set log [read $fp]; close $fp
        set res {}; set cur {}; set started 0
        foreach line [split $log \n] {
            if {[regexp {^@@run (\d+)} $line]} { if {$started} { lappend res $cur }; set cur {}; set started 1; continue }
            if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} { dict set cur [string tolower $k] $v }
        }
        if {$started} { lappend res $cur }
        return $res
    }
    # A circuit as decks of at most maxinst instances (ngspice's cost grows faster than the instance count, as
    # bench/domino found: charge-sharing decks of at most 25 instances). parts: one per instance, {body save ics t}:
    # its lines (instance, sources, load, .meas), nodes to save, .ic entries, and the time it needs; `mkan T`
    # returns {lines analysis} for a deck whose parts need up to T (the caller's analysis and any lines that
    # depend on it). Decks are as even as possible, run one after another, each its own ngspice process with its own
    # mismatch draws (a single run: seed 1 for the first deck, 2 for the next...; several runs: ngspice's process-id
    # seed), named name, or name_0, name_1... Returns RUNS dicts (as `session`), each merged over the decks; a deck
    # that failed leaves its values absent.
    variable maxinst 25
    proc sessions {outdir name corner temp head parts mkan {runs 1}} {
        variable maxinst
        set res [lrepeat $runs {}]
        set n [llength $parts]
        if {!$n} { return $res }
        set nd [expr {($n + $maxinst - 1) / $maxinst}]
        set per [expr {($n + $nd - 1) / $nd}]
        for {set k 0} {$k < $nd} {incr k} {
            set body $head; set save {}; set ics {}; set t 0
            foreach p [lrange $parts [expr {$k * $per}] [expr {($k + 1) * $per - 1}]] {
                lassign $p b s ic tp
                append body $b; lappend save {*}$s; lappend ics {*}$ic; set t [expr {max($t, $tp)}]
            }
            if {[llength $ics]} { append body ".ic [join $ics]\n" }
            lassign [{*}$mkan $t] extra an
            set out [session $outdir [expr {$nd > 1 ? "${name}_$k" : $name}] $corner $temp $body$extra $an $runs [lsort -unique $save] [expr {$k + 1}]]
            for {set r 0} {$r < $runs} {incr r} { lset res $r [dict merge [lindex $res $r] [lindex $out $r]] }
        }
        return $res
    }
    proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }
    # mean, sigma (sample), min, max of a list of numbers
    proc stats {xs} {
        set n [llength $xs]
        if {!$n} { return {"" "" "" ""} }
        set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set s 0.0; foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
        set s [expr {$n > 1 ? sqrt($s / ($n - 1)) : 0.0}]
        return [list $m $s [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    proc fmt {x} { expr {$x eq "" ? "-" : [format %.4g $x]} }
}
