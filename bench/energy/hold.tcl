# Hold checks of the chains' clock schemes (docs/clocking.md): one ngspice session per corner simulates each given
# macro (flat extraction with parasitic caps) with the toggling word at PERIOD and DUTY, writes the waveforms of its
# clock nets and chain nets, and measures per cycle:
#   capture  the chain output (capture register's D) must hold its value for the register's hold time after the
#            capture clock's falling edge: margin = (D falls, the precharge) - (capture clock falls) - hold, where hold is
#            the larger of the dfn_1 hold_falling constraints in views/voltdom__<lib corner>.lib; >= 0 passes
#   stage k  (k = 1..5) stage k+1 must be in precharge (its clock fallen) before stage k's next word can reach it:
#            margin = (stage k's clock rises for the next word + stage k's shortest evaluation, measured) - (stage k+1's
#            clock falls); >= 0 passes. In the common scheme both clocks are CLK (margin = low phase + evaluation); in the
#            delayed scheme the delay cells eat into it, and a delay longer than the low phase makes it negative.
#   launch   the launch register's Q changes only after stage 1 has entered precharge (same clock edge): margin =
#            (Q crosses VDD/2) - (stage 1's clock falls) >= 0
# Damage (env HOLD_DAMAGE=slowdly): the macros' clock-delay cells with their slow nFET 4x longer (l=1 -> l=4), so each
# delay exceeds the low phase; the stage check must FAIL (tests that this check can fail).
# Usage: tclsh hold.tcl CORNER VDD TEMP LIBCORNER OUTDIR PERIOD DUTY MACRO.pex.spice ...
#   writes OUTDIR/hold_<CORNER>.res (PASS/FAIL lines) and OUTDIR/hold_<CORNER>.md (the margins table).
lassign $argv corner vdd temp libcorner outdir T duty
set macros [lrange $argv 7 end]
set top [file normalize [file join [file dirname [info script]] .. ..]]
set pdk $env(PDK_ROOT)/$env(PDK)
set damage [expr {[info exists env(HOLD_DAMAGE)] ? $env(HOLD_DAMAGE) : ""}]
file mkdir $outdir
set tr 50e-12; set ncyc 5; set half [expr {$vdd / 2.0}]

# the dfn_1 hold time at this corner from the committed Liberty view (ns -> s)
proc dfn_hold {lib} {
    set fp [open $lib]; set t [read $fp]; close $fp
    set i [string first "cell (voltdom__dfn_1)" $t]
    if {$i < 0} { error "$lib: no cell voltdom__dfn_1" }
    set t [string range $t $i end]
    if {![regexp {timing_type : hold_falling ;\s*rise_constraint \(scalar\) \{ values \("([-0-9.eE]+)"\) ; \}\s*fall_constraint \(scalar\) \{ values \("([-0-9.eE]+)"\)} $t -> r f]} {
        error "$lib: no hold_falling constraint of voltdom__dfn_1"
    }
    return [expr {max($r, $f) * 1e-9}]
}
set hold [dfn_hold $top/views/voltdom__$libcorner.lib]

# nets of a flat macro: the first of the alternative labels that is a device terminal (Magic keeps one per net)
proc pick {text alts} {
    foreach a $alts { if {[regexp -nocase -line "^X\\S*(\\s+\\S+){0,3}\\s+[string map {. \\.} $a]\\s" $text]} { return [string tolower $a] } }
    return ""
}
set deck "* voltdom hold checks at $corner, $vdd V, $temp C, T=$T s, duty $duty (generated)\n"
append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\n"
set ck "0 0"; set d "0 0"
for {set k 0} {$k < $ncyc} {incr k} {
    set t [expr {$k * $T}]
    append ck " [expr {$t + $duty * $T}] 0 [expr {$t + $duty * $T + $tr}] $vdd [expr {$t + $T}] $vdd [expr {$t + $T + $tr}] 0"
    if {$k} { append d " [expr {$t + $T/2}] [expr {(($k - 1) & 1) * $vdd}] [expr {$t + $T/2 + $tr}] [expr {($k & 1) * $vdd}]" }
}
append deck "Vdd vdd 0 $vdd\nVck ck 0 PWL($ck)\nVd d 0 PWL($d)\n"
set save {}; set probes {}
set i 0
foreach f $macros {
    set fp [open $f]; set text [read $fp]; close $fp
    regexp -nocase {\.subckt\s+(\S+)\s+([^\n]*)} $text -> sub ports
    set m [string map {voltdom__ "" .pex.spice ""} [file tail $f]]
    if {$damage eq "slowdly"} {
        set n [regsub -all -line {^(X\S+ .* sky130_fd_pr__nfet_01v8 .*\ml=)1(\s|$)} $text {\14\2} text]
        if {!$n} { error "$f: no clock-delay nFET (l=1) to damage" }
    }
    set text [regsub -nocase "(\\.subckt\\s+)$sub\\M" $text "\\1${sub}_h"]
    set fp [open $outdir/${m}_$corner.sp w]; puts $fp $text; close $fp
    append deck ".include $outdir/${m}_$corner.sp\n"
    set map [dict create CLK ck D d Q q$i VGND 0 VPWR vdd]
    append deck "Xm$i [lmap p $ports {dict get $map $p}] ${sub}_h\nCq$i q$i 0 5f\n"
    # the clock of stage k (k = 1..6) and of the capture register, the chain nets X0..X6 (both rails for XC)
    set cks [list clk]
    for {set k 1} {$k <= 5} {incr k} {
        set n [pick $text [list d$k.x s[expr {$k + 1}].clk d[expr {$k + 1}].a]]
        lappend cks [expr {$n eq "" ? "clk" : $n}]
    }
    set capck [pick $text {capture.clk s6.clk d5.x}]; if {$capck eq ""} { set capck clk }
    set xs {}
    for {set k 0} {$k <= 6} {incr k} {
        set alts [expr {$k == 0 ? {launch.q s1.a} : ($k == 6 ? {capture.d hb.x s6.y} : [list s$k.y s[expr {$k + 1}].a])}]
        set rails [list [pick $text $alts]]
        set altn [expr {$k == 0 ? {launch.q_n s1.a_n} : [list s$k.y_n s[expr {$k + 1}].a_n]}]
        if {$k < 6 && [set nn [pick $text $altn]] ne ""} { lappend rails $nn }
        if {[lindex $rails 0] eq ""} { error "$f: no net for X$k" }
        lappend xs $rails
    }
    foreach n [concat $cks [list $capck] {*}$xs] { if {$n ne "clk"} { lappend save "v(xm$i.$n)" } }
    lappend probes [list $m $i $cks $capck $xs]
    incr i
}
set save [lsort -unique [concat v(ck) $save]]
set opts "num_threads=1"
foreach o {RELTOL TRTOL} { if {[info exists env(SPICE_$o)] && $env(SPICE_$o) ne ""} { append opts " [string tolower $o]=$env(SPICE_$o)" } }
append deck ".options $opts\n.save [join $save]\n.control\nset noaskquit\ntran 10p [expr {$ncyc * $T}]\n"
append deck "wrdata $outdir/wave_$corner.txt [join $save]\nquit\n.endc\n.end\n"
set fp [open $outdir/hold_$corner.sp w]; puts $fp $deck; close $fp
catch {exec ngspice -b $outdir/hold_$corner.sp -o $outdir/hold_$corner.log} err
if {![file exists $outdir/wave_$corner.txt]} { puts stderr "ngspice wrote no waveforms ($outdir/hold_$corner.log)"; exit 1 }

# waveforms: wrdata writes "time value" pairs per vector on one line
set fp [open $outdir/wave_$corner.txt]; set rows [split [string trim [read $fp]] \n]; close $fp
set idx [dict create]; set j 0
foreach v $save { dict set idx [string tolower [string range $v 2 end-1]] [expr {2 * $j + 1}]; incr j }
set tcol {}; set cols [dict create]
foreach r $rows {
    set w [regexp -all -inline {\S+} $r]
    lappend tcol [lindex $w 0]
    dict for {n c} $idx { dict lappend cols $n [lindex $w $c] }
}
# crossing times of VDD/2 of one node, rising or falling
proc cross {node dir} {
    global tcol cols half
    set v [dict get $cols $node]; set out {}
    for {set k 1} {$k < [llength $v]} {incr k} {
        set a [lindex $v [expr {$k - 1}]]; set b [lindex $v $k]
        if {($dir eq "rise" && $a < $half && $b >= $half) || ($dir eq "fall" && $a >= $half && $b < $half)} {
            set ta [lindex $tcol [expr {$k - 1}]]; set tb [lindex $tcol $k]
            lappend out [expr {$ta + ($half - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    return $out
}
proc node {i n} { expr {$n eq "clk" ? "ck" : "xm$i.$n"} }
proc after {ts t} { foreach x $ts { if {$x > $t} { return $x } }; return "" }
set res {}; set md {}
set t0 [expr {2 * $T}]   ;# cycles before this are warm-up (registers start unknown)
foreach p $probes {
    lassign $p m i cks capck xs
    # capture: the chain output's changes after each capture clock fall
    set worst 1e9
    set cf [lmap t [cross [node $i $capck] fall] {expr {$t > $t0 ? $t : [continue]}}]
    set x6 [node $i [lindex $xs 6 0]]
    # (a domino output leaves a 1 only by falling, in precharge; a rise after the edge is a late word, a setup matter
    # that the energy bench's capture check judges; a chain whose output never rises does not work at this period)
    set chg [cross $x6 fall]
    if {![llength [cross $x6 rise]]} { set worst -1 }
    foreach t $cf { set c [after $chg $t]; if {$c ne "" && $worst > -1} { set worst [expr {min($worst, $c - $t - $hold)}] } }
    lappend md [list $m capture [expr {$worst * 1e12}] [expr {$hold * 1e12}]]
    lappend res [list capture $m $worst "X6 leaves its value [format %.0f [expr {($worst + $hold) * 1e12}]] ps after the capture clock falls, hold [format %.0f [expr {$hold * 1e12}]] ps"]
    # launch: Q (and Q_N) changes after stage 1's clock falls
    set worst 1e9
    set f1 [cross [node $i [lindex $cks 0]] fall]
    foreach n [lindex $xs 0] {
        foreach t [concat [cross [node $i $n] rise] [cross [node $i $n] fall]] {
            if {$t < $t0} continue
            set prev {}; foreach x $f1 { if {$x <= $t} { set prev $x } }
            if {$prev ne ""} { set worst [expr {min($worst, $t - $prev)}] }
        }
    }
    lappend md [list $m launch [expr {$worst * 1e12}] 0]
    lappend res [list launch $m $worst "the launch register's Q changes [format %.0f [expr {$worst * 1e12}]] ps after stage 1's clock falls"]
    # stages: next-word arrival at stage k+1 against its clock's fall
    for {set k 1} {$k <= 5} {incr k} {
        set ckk [node $i [lindex $cks [expr {$k - 1}]]]; set ckn [node $i [lindex $cks $k]]
        set rk [cross $ckk rise]; set fn [cross $ckn fall]
        # shortest evaluation of stage k: its output rails' rises after its clock's rise
        set ev 1e9
        foreach n [lindex $xs $k] {
            foreach t [cross [node $i $n] rise] {
                if {$t < $t0} continue
                set prev {}; foreach x $rk { if {$x <= $t} { set prev $x } }
                if {$prev ne ""} { set ev [expr {min($ev, $t - $prev)}] }
            }
        }
        set worst 1e9
        set rn [cross $ckn rise]
        foreach t $fn {
            if {$t < $t0 || $ev >= 1e9} continue
            # stage k+1 evaluated from its clock's last rise before t; stage k starts its next word at the first rise of
            # its own clock after that (stage k's clock leads by the delay, so its rise for the same word came earlier)
            set r0 {}; foreach x $rn { if {$x < $t} { set r0 $x } }
            if {$r0 eq ""} continue
            set r [after $rk $r0]
            if {$r ne ""} { set worst [expr {min($worst, $r + $ev - $t)}] }
        }
        if {$ev >= 1e9} { set worst -1 }
        lappend md [list $m "stage $k -> [expr {$k + 1}]" [expr {$worst * 1e12}] 0]
        lappend res [list stage$k $m $worst "stage $k's next word would reach stage [expr {$k + 1}] [format %.0f [expr {$worst * 1e12}]] ps after its clock fell (evaluation [format %.0f [expr {$ev * 1e12}]] ps)"]
    }
}
set fp [open $outdir/hold_$corner.res w]
foreach r $res {
    lassign $r chk m margin text
    if {abs($margin) >= 1e-6} { set text "not measurable: a clock or chain net never switched as a working chain's does ($chk of $m)" }
    puts $fp "[expr {$margin >= 0 && $margin < 1e8 ? "PASS" : "FAIL"}] hold-$corner-$m-$chk$damage $text"
}
close $fp
set fp [open $outdir/hold_$corner.md w]
puts $fp "| corner | macro | check | slack ps (>= 0 passes) | hold time of the register ps |\n|---|---|---|---|---|"
foreach r $md { lassign $r m c mg h; puts $fp "| $corner | $m | $c | [expr {abs($mg) < 1e6 ? [format %.0f $mg] : "not measurable"}] | [format %.0f $h] |" }
close $fp
