# Evaluation-phase supply droop of the XC chain macro (issue 4), one ngspice session at tt 1.80 V 25 C.
# Supply: an ideal VDD source behind RS ohm to the macro's VPWR and RS ohm from its VGND to ground (the rail
# resistance of a power grid); the macro's clock from a kit clkbuf_4 on an ideal supply; D toggles every cycle.
# Instances (each with its own supply network):
#   chain_dc / chain_nodc : the macro as built, with its decap / with the decap devices removed
#   once_dc  / once_nodc  : "every stage at once": a netlist copy whose stage 2..6 A/A_N input gates are moved onto
#                           the launch register's Q/Q_N nets, so at the rising clock edge all six stages evaluate
#                           together (worst simultaneous evaluation current); with / without decap
#   hi_dc                 : once_dc behind 20 x RS (information: where decap starts to matter)
#   bite                  : once_nodc behind 20 x RS: must exceed the limit (shows the check can fail)
# Decap devices are found structurally in the flat netlist: a pFET (source VPWR) and an nFET (source VGND), each
# gated by the other's drain, whose two internal nets touch nothing but these two devices (a tie cell's output
# leaves the pair and is kept). They and the parasitic caps on their internal nets are removed.
# droop = VDD - min over the measured cycles of (v(VPWR) - v(VGND)) at the macro's pins.
# Usage: tclsh droop.tcl MACRO_PEX OUTDIR RS LIMIT_FRACTION NCYC PERIOD  -> OUTDIR/droop.res, droop.md
source [file join [file dirname [info script]] .. domino netlist.tcl]
lassign $argv pex outdir rs limit ncyc T
set pdk $env(PDK_ROOT)/$env(PDK)
set vdd 1.80; set tr 50e-12
file mkdir $outdir
set c [nl::read $pex]
set sub [dict get $c name]
set lines [split [dict get $c text] \n]
proc words {l} { regexp -all -inline {\S+} $l }
# device terminals and net use counts (devices only)
set devs {}; set use [dict create]
foreach l $lines {
    set w [words $l]
    if {[regexp {^X} [lindex $w 0]] && [regexp {sky130_fd_pr__[np]fet} [lindex $w 5]]} {
        lappend devs [lrange $w 0 5]
        foreach t [lrange $w 1 3] { dict incr use $t }
    }
}
set decap {}; set inner {}
foreach p $devs {
    lassign $p pn pd pg ps pb pm
    if {![string match *pfet* $pm]} continue
    if {$ps ne "VPWR"} { lassign [list $pd $ps] ps pd }
    if {$ps ne "VPWR"} continue
    foreach n $devs {
        lassign $n nn nd ng ns nb nm
        if {![string match *nfet* $nm]} continue
        if {$ns ne "VGND"} { lassign [list $nd $ns] ns nd }
        if {$ns ne "VGND"} continue
        # p drives na (pd), gated by nb; n drives nb (nd), gated by na
        if {$ng eq $pd && $pg eq $nd && [dict get $use $pd] == 2 && [dict get $use $nd] == 2} {
            lappend decap $pn $nn; lappend inner $pd $nd
        }
    }
}
if {![llength $decap]} { error "$pex: no decap pair found" }
proc variant {name drop dropnets remap} {
    global lines sub outdir
    set out {}
    foreach l $lines {
        set w [words $l]
        if {[lindex $w 0] in $drop} continue
        if {[regexp {^C} [lindex $w 0]] && ([lindex $w 1] in $dropnets || [lindex $w 2] in $dropnets)} continue
        if {[regexp {^X} [lindex $w 0]] && [dict exists $remap [string tolower [lindex $w 2]]]} {
            set w [lreplace $w 2 2 [dict get $remap [string tolower [lindex $w 2]]]]; set l [join $w]
        }
        lappend out $l
    }
    set text [regsub -nocase "(\\.subckt\\s+)$sub\\M" [join $out \n] "\\1${sub}_$name"]
    set fp [open $outdir/${sub}_$name.sp w]; puts $fp $text; close $fp
    return ${sub}_$name
}
# all-at-once remap: the chain net feeding stage k (k = 2..6) may carry the label s<k>.A or s<k-1>.Y
set nets [dict create]; foreach d $devs { foreach t [lrange $d 1 3] { dict set nets [string tolower $t] $t } }
proc pick {alts} { global nets; foreach a $alts { if {[dict exists $nets [string tolower $a]]} { return [dict get $nets [string tolower $a]] } }; error "none of $alts in the netlist" }
set q [pick {launch.Q s1.A}]; set qn [pick {launch.Q_N s1.A_N}]
set remap [dict create]
for {set k 2} {$k <= 6} {incr k} {
    set j [expr {$k - 1}]
    dict set remap [string tolower [pick [list s$k.A s$j.Y]]] $q
    dict set remap [string tolower [pick [list s$k.A_N s$j.Y_N]]] $qn
}
set subs [dict create chain_dc [variant chain_dc {} {} {}] chain_nodc [variant chain_nodc $decap $inner {}] \
    once_dc [variant once_dc {} {} $remap] once_nodc [variant once_nodc $decap $inner $remap]]
dict set subs hi_dc [dict get $subs once_dc]
dict set subs bite [dict get $subs once_nodc]
set deck "* voltdom XC chain macro supply droop, RS=$rs ohm (generated)\n"
append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.option scale=1.0u\n"
append deck ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
foreach s [lsort -unique [dict values $subs]] { append deck ".include $outdir/$s.sp\n" }
set ck "0 0"; set d "0 0"
for {set k 0} {$k < $ncyc} {incr k} {
    set t [expr {$k * $T}]
    append ck " [expr {$t + $T/2}] 0 [expr {$t + $T/2 + $tr}] $vdd [expr {$t + $T}] $vdd [expr {$t + $T + $tr}] 0"
    if {$k} { append d " [expr {$t + $T/2}] [expr {(($k - 1) & 1) * $vdd}] [expr {$t + $T/2 + $tr}] [expr {($k & 1) * $vdd}]" }
}
append deck "Vclk clk_src 0 PWL($ck)\nVd d 0 PWL($d)\nVck vck 0 $vdd\n"
append deck "Xcb clk_src 0 0 vck vck ck sky130_fd_sc_hd__clkbuf_4\n"
set meas ""
dict for {inst s} $subs {
    set r [expr {$inst in {bite hi_dc} ? 20 * $rs : $rs}]
    append deck "Vs_$inst ext_$inst 0 $vdd\nRp_$inst ext_$inst vp_$inst $r\nRg_$inst vg_$inst 0 $r\n"
    append deck "X$inst ck d q_$inst vg_$inst vp_$inst $s\nCq_$inst q_$inst 0 5f\n"
    append deck "B$inst rail_$inst 0 V=v(vp_$inst)-v(vg_$inst)\n"
    append meas ".meas tran ${inst}_min MIN v(rail_$inst) FROM=[expr {2 * $T}] TO=[expr {$ncyc * $T}]\n"
    # the last evaluation phase alone (rising clock edge to the falling one)
    append meas ".meas tran ${inst}_emin MIN v(rail_$inst) FROM=[expr {($ncyc - 1) * $T - $T / 2}] TO=[expr {($ncyc - 1) * $T}]\n"
}
# one thread: make's -j gives each session one core (ngspice's default is two OpenMP threads)
append deck $meas ".options num_threads=[expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]\n.tran 10p [expr {$ncyc * $T}]\n.end\n"
set fp [open $outdir/droop.sp w]; puts -nonewline $fp $deck; close $fp
catch {exec ngspice -b $outdir/droop.sp -o $outdir/droop.log}
set fp [open $outdir/droop.log]; set log [read $fp]; close $fp
set val [dict create]
foreach l [split $log \n] { if {[regexp {^\s*([a-z0-9_]+)\s+=\s+([-+0-9.eE]+)} $l -> n v]} { dict set val $n $v } }
set res ""; set md "| instance | supply R ohm | decap | min VPWR-VGND V | droop mV | droop % VDD | at (ns into the cycle; 0 = falling edge, [expr {$T * 5e8}] = rising) | evaluation-phase droop mV | limit [expr {$limit * 100}] % |\n|---|---|---|---|---|---|---|---|---|\n"
dict for {inst s} $subs {
    if {![dict exists $val ${inst}_min]} { append res "FAIL droop-$inst no measurement (see $outdir/droop.log)\n"; continue }
    set m [dict get $val ${inst}_min]
    set dr [expr {$vdd - $m}]; set pc [expr {100.0 * $dr / $vdd}]
    set ok [expr {$dr <= $limit * $vdd}]
    set r [expr {$inst in {bite hi_dc} ? 20 * $rs : $rs}]
    set at [expr {[regexp "${inst}_min\\s+=\\s+\\S+\\s+at=\\s*(\\S+)" $log -> tm] ? [format %.2f [expr {fmod($tm, $T) * 1e9}]] : "-"}]
    set ed [expr {[dict exists $val ${inst}_emin] ? [format %.1f [expr {($vdd - [dict get $val ${inst}_emin]) * 1000}]] : "-"}]
    append md "| $inst | $r | [expr {[string match *nodc* $inst] || $inst eq "bite" ? "removed ([llength $decap] devices)" : "as built"}] | [format %.4f $m] | [format %.1f [expr {$dr * 1000}]] | [format %.2f $pc] | $at | $ed | [expr {$ok ? "under" : "OVER"}] |\n"
    set detail "[format %.1f [expr {$dr * 1000}]] mV = [format %.2f $pc] % of VDD with RS=$r ohm"
    switch $inst {
        once_dc - chain_dc { append res "[expr {$ok ? "PASS" : "FAIL"}] droop-xc-$inst macro with its decap: $detail (limit [expr {$limit * 100}] %)\n" }
        bite { append res "[expr {$ok ? "FAIL" : "PASS"}] droop-bite check flags a decap-less macro behind 20x RS: $detail\n" }
        hi_dc { append res "PASS droop-xc-hi_dc (information, decap as built, 20x RS): $detail\n" }
        default { append res "PASS droop-xc-$inst (information, decap removed): $detail\n" }
    }
}
set fp [open $outdir/droop.res w]; puts -nonewline $fp $res; close $fp
set fp [open $outdir/droop.md w]; puts -nonewline $fp $md; close $fp
puts -nonewline $md; puts -nonewline $res
