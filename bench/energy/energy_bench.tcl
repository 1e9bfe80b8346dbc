# Energy/delay bench: three six-stage chains in one ngspice session per corner, same clock, same data.
#   xc  : voltdom__dfn_1 (Q/Q_N) -> xcnand4, xcnor4 alternating (dual rail) -> voltdom__dfn_1
#   sr  : voltdom__dfn_1 (Q)     -> srand4, sror4 alternating                -> voltdom__dfn_1
#   kit : sky130_fd_sc_hd__dfrtn_1 -> nand4_1, nor4_1 alternating          -> dfrtn_1 (negative edge, like dfn)
# Each stage passes the chain signal on its A pin (top of the series stack) through the full stack; the
# other inputs are tied so the gate inverts A (NAND4/AND4: others high, NOR4/OR4: others low). Six
# inversions (XC, kit) or six non-inverting stages (SR): the capture register must see the launched bit.
# Patterns: random (16-bit LFSR, fixed seed, ~50 % toggles), worst (toggle every cycle), idle0 / idle1
# (data held low / high; a domino chain's energy when idle depends on the held value).
# Per chain two supplies: vdd_<tag> for the chain cells and registers, vck_<tag> for its clock buffer
# (sky130_fd_sc_hd__clkbuf_4, identical in all styles), so energy is split into clock tree and the rest.
# Extra chains with one wrongly tied input (xcbad, srbad, kitbad) run in the same session: each must FAIL
# its capture check, which shows the check can reject a chain (they report no energy).
# Usage: tclsh energy_bench.tcl CORNER VDD TEMP OUTDIR NCYC PERIOD STYLES PATTERNS NAME
#   STYLES: comma list of xc sr kit xcbad srbad kitbad; PATTERNS: comma list of random worst idle0 idle1.
#   Writes OUTDIR/{deck_NAME.sp, ngspice_NAME.log, results_NAME.txt} (one ngspice session).
source [file join [file dirname [info script]] .. domino netlist.tcl]
lassign $argv corner vdd temp outdir ncyc T styles patterns name
set styles [split $styles ,]; set patterns [split $patterns ,]
set top [file normalize [file join [file dirname [info script]] .. ..]]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "$top/build"}]
set pdk $env(PDK_ROOT)/$env(PDK)
set kitspice $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
file mkdir $outdir
set tr 50e-12
set tstep [expr {[info exists env(TSTEP)] ? $env(TSTEP) : "25p"}]
set cload 5f       ;# on the capture register outputs (as bench/domino: about two inputs plus a wire)
set warm 2         ;# cycles before the energy window (registers start in an unknown state)

# ---- data patterns -------------------------------------------------------------------------------
proc lfsr_bits {n seed} {
    set s $seed; set b {}
    for {set k 0} {$k < $n} {incr k} {
        lappend b [expr {$s & 1}]
        set fb [expr {(($s >> 0) ^ ($s >> 2) ^ ($s >> 3) ^ ($s >> 5)) & 1}]
        set s [expr {(($s >> 1) | ($fb << 15)) & 0xffff}]
    }
    return $b
}
set pats [dict create]
dict set pats random [lfsr_bits $ncyc 0xACE1]
set w {}; for {set k 0} {$k < $ncyc} {incr k} { lappend w [expr {$k & 1}] }; dict set pats worst $w
dict set pats idle0 [lrepeat $ncyc 0]
dict set pats idle1 [lrepeat $ncyc 1]

# ---- instances: port order always read from the netlists' .subckt lines, never written here -------
# Magic's extracted port order changes with the layout, so every instance is built from a name->net map.
set ports [dict create]
proc kit_ports {file cells} {
    set fp [open $file]; set text [regsub -all {\n\+} [read $fp] " "]; close $fp
    set out [dict create]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt" && [lindex $w 1] in $cells} { dict set out [lindex $w 1] [lrange $w 2 end] }
    }
    foreach c $cells { if {![dict exists $out $c]} { error "kit cell $c: no .subckt line in $file" } }
    return $out
}
# inst NAME CELL {PORT NET ...}: one instance line, nets in the cell's .subckt port order. Every port
# must be mapped (and every mapped name must be a port), else the bench stops naming cell and port.
proc inst {name cell map} {
    global ports
    if {![dict exists $ports $cell]} { error "instance $name: no port list for cell $cell" }
    set nets {}
    foreach port [dict get $ports $cell] {
        if {![dict exists $map $port]} { error "instance $name of $cell: port $port not connected (no net in map)" }
        lappend nets [dict get $map $port]
    }
    foreach port [dict keys $map] {
        if {$port ni [dict get $ports $cell]} { error "instance $name of $cell: $port is not a port of $cell ([dict get $ports $cell])" }
    }
    return "$name [join $nets] $cell\n"
}

# ---- chain builders: return instance text; nets prefixed by tag; power vdd_<tag> ------------------
# bad: stage number (1-based) whose first tied input is tied to the wrong rail, or 0
proc tie {tag kind bad stage} {
    set ok [expr {$kind eq "hi" ? "vdd_$tag" : "0"}]
    set wrong [expr {$kind eq "hi" ? "0" : "vdd_$tag"}]
    expr {$bad == $stage ? $wrong : $ok}
}
proc chain_xc {tag bad} {
    set p vdd_$tag
    set pw [list VGND 0 VPWR $p VPB $p VNB 0]
    set s [inst Xl_$tag voltdom__dfn_1 [list CLK ${tag}_ck D ${tag}_d Q ${tag}_s0 Q_N ${tag}_s0n {*}$pw]]
    for {set i 1} {$i <= 6} {incr i} {
        set a ${tag}_s[expr {$i-1}]; set an ${a}n; set y ${tag}_s$i; set yn ${y}n
        set h [tie $tag hi $bad $i]; set l [tie $tag lo $bad $i]
        if {$i % 2} { ;# NAND4: B..D high, B_N..D_N low
            append s [inst Xs${i}_$tag voltdom__xcnand4_1 [list A $a B $h C $p D $p D_N 0 C_N 0 B_N $l A_N $an \
                CLK ${tag}_ck Y $y Y_N $yn {*}$pw]]
        } else {       ;# NOR4: B..D low, B_N..D_N high
            append s [inst Xs${i}_$tag voltdom__xcnor4_1 [list A_N $an B_N $h C_N $p D_N $p D 0 C 0 B $l A $a \
                CLK ${tag}_ck Y_N $yn Y $y {*}$pw]]
        }
    }
    append s [inst Xc_$tag voltdom__dfn_1 [list CLK ${tag}_ck D ${tag}_s6 Q ${tag}_q Q_N ${tag}_qn {*}$pw]]
    return $s
}
proc chain_sr {tag bad} {
    set p vdd_$tag
    set pw [list VGND 0 VPWR $p VPB $p VNB 0]
    set s [inst Xl_$tag voltdom__dfn_1 [list CLK ${tag}_ck D ${tag}_d Q ${tag}_s0 Q_N ${tag}_s0n {*}$pw]]
    for {set i 1} {$i <= 6} {incr i} {
        set a ${tag}_s[expr {$i-1}]; set y ${tag}_s$i
        if {$i % 2} { ;# AND4: B..D high
            append s [inst Xs${i}_$tag voltdom__srand4_1 [list A $a B [tie $tag hi $bad $i] C $p D $p \
                Y $y CLK ${tag}_ck {*}$pw]]
        } else {       ;# OR4: B..D low
            append s [inst Xs${i}_$tag voltdom__sror4_1 [list A $a B [tie $tag lo $bad $i] C 0 D 0 \
                Y $y CLK ${tag}_ck {*}$pw]]
        }
    }
    append s [inst Xc_$tag voltdom__dfn_1 [list CLK ${tag}_ck D ${tag}_s6 Q ${tag}_q Q_N ${tag}_qn {*}$pw]]
    return $s
}
proc chain_kit {tag bad} {
    set p vdd_$tag
    set pw [list VGND 0 VNB 0 VPB $p VPWR $p]
    set s [inst Xl_$tag sky130_fd_sc_hd__dfrtn_1 [list CLK_N ${tag}_ck D ${tag}_d RESET_B $p Q ${tag}_s0 {*}$pw]]
    for {set i 1} {$i <= 6} {incr i} {
        set a ${tag}_s[expr {$i-1}]; set y ${tag}_s$i
        if {$i % 2} {
            append s [inst Xs${i}_$tag sky130_fd_sc_hd__nand4_1 [list A $a B [tie $tag hi $bad $i] C $p D $p Y $y {*}$pw]]
        } else {
            append s [inst Xs${i}_$tag sky130_fd_sc_hd__nor4_1 [list A $a B [tie $tag lo $bad $i] C 0 D 0 Y $y {*}$pw]]
        }
    }
    append s [inst Xc_$tag sky130_fd_sc_hd__dfrtn_1 [list CLK_N ${tag}_ck D ${tag}_s6 RESET_B $p Q ${tag}_q {*}$pw]]
    return $s
}

# ---- deck ------------------------------------------------------------------------------------------
set deck "* voltdom energy bench at $corner, $vdd V, $temp C, T=$T s, $ncyc cycles (generated)\n"
append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\n"
append deck ".include $kitspice\n"
set ports [dict merge $ports [kit_ports $kitspice {sky130_fd_sc_hd__dfrtn_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__clkbuf_4}]]
foreach cell {voltdom__dfn_1 voltdom__xcnand4_1 voltdom__xcnor4_1 voltdom__srand4_1 voltdom__sror4_1} {
    set c [nl::read $build/spice/$cell.pex.spice]
    if {[dict get $c name] ne $cell} { error "$build/spice/$cell.pex.spice: first .subckt is [dict get $c name], not $cell" }
    dict set ports $cell [dict get $c ports]
    set fp [open $outdir/$cell.sp w]; puts $fp [dict get $c text]; close $fp
    append deck ".include $outdir/$cell.sp\n"
}
# clock: low (precharge) in the first half of each cycle, high (evaluate) in the second; falls at k*T
set ck "0 0"
for {set k 0} {$k < $ncyc} {incr k} {
    set t [expr {$k * $T}]
    append ck " [expr {$t + $T/2}] 0 [expr {$t + $T/2 + $tr}] $vdd [expr {$t + $T}] $vdd [expr {$t + $T + $tr}] 0"
}
append deck "Vclk clk_src 0 PWL($ck)\n"
set half [expr {$vdd / 2.0}]; set hi90 [expr {0.9 * $vdd}]; set lo10 [expr {0.1 * $vdd}]
set chains {}   ;# {tag style pattern bad}
foreach style $styles {
    foreach pat $patterns { lappend chains [list ${style}_$pat $style $pat [expr {[string match *bad $style] ? 3 : 0}]] }
}
set meas {}
foreach ch $chains {
    lassign $ch tag style pat bad
    set bits [dict get $pats $pat]
    append deck "* ---- $tag\nVdd_$tag vdd_$tag 0 $vdd\nVck_$tag vck_$tag 0 $vdd\n"
    append deck [inst Xcb_$tag sky130_fd_sc_hd__clkbuf_4 [list A clk_src VGND 0 VNB 0 VPB vck_$tag VPWR vck_$tag X ${tag}_ck]]
    append deck [chain_[string map {bad ""} $style] $tag $bad]
    append deck "Cq_$tag ${tag}_q 0 $cload\n"
    if {![string match kit* $style]} { append deck "Cqn_$tag ${tag}_qn 0 $cload\n" }
    # launch D: bit k applied at k*T + T/4 (mid precharge, far from the falling edges)
    set d "0 [expr {[lindex $bits 0] * $vdd}]"
    for {set k 1} {$k < $ncyc} {incr k} {
        set t [expr {$k * $T + $T/4}]
        append d " $t [expr {[lindex $bits [expr {$k-1}]] * $vdd}] [expr {$t + $tr}] [expr {[lindex $bits $k] * $vdd}]"
    }
    append deck "Vd_$tag ${tag}_d 0 PWL($d)\n"
    set m [string tolower $tag]
    set t0 [expr {$warm * $T}]; set t1 [expr {$ncyc * $T}]
    append deck ".meas tran ${m}_qdd INTEG i(vdd_$tag) FROM=$t0 TO=$t1\n"
    append deck ".meas tran ${m}_qck INTEG i(vck_$tag) FROM=$t0 TO=$t1\n"
    append deck ".meas tran ${m}_tfall WHEN v(${tag}_ck)=$half FALL=2\n"
    append deck ".meas tran ${m}_trise WHEN v(${tag}_ck)=$half RISE=2\n"
    # bit k: launched at edge (k+1)T, on the capture D during cycle k+1, captured at (k+2)T
    for {set k 0} {$k + 2 < $ncyc} {incr k} {
        set b [lindex $bits $k]
        append deck ".meas tran ${m}_q$k FIND v(${tag}_q) AT=[expr {($k + 2) * $T + 0.6 * $T}]\n"
        set prev [expr {$k ? [lindex $bits [expr {$k-1}]] : -1}]
        set wa [expr {($k + 1) * $T}]; set wb [expr {($k + 2) * $T}]
        if {$style in {xc sr xcbad srbad}} {
            if {$b} { append deck ".meas tran ${m}_dset$k WHEN v(${tag}_s6)=$hi90 RISE=LAST FROM=$wa TO=$wb\n" }
        } elseif {$k >= $warm && $b != $prev} {
            if {$b} { append deck ".meas tran ${m}_dset$k WHEN v(${tag}_s6)=$hi90 RISE=LAST FROM=$wa TO=$wb\n" } \
            else    { append deck ".meas tran ${m}_dset$k WHEN v(${tag}_s6)=$lo10 FALL=LAST FROM=$wa TO=$wb\n" }
        }
    }
}
append deck ".tran $tstep [expr {$ncyc * $T}]\n.end\n"
set f $outdir/deck_$name.sp
set fp [open $f w]; puts -nonewline $fp $deck; close $fp
catch {exec ngspice -b $f -o $outdir/ngspice_$name.log} err
set fp [open $outdir/ngspice_$name.log]; set log [read $fp]; close $fp
set val [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s*([a-z0-9_]+)\s+=\s+([-+0-9.eE]+)} $line -> n v]} { dict set val $n $v }
}
if {![dict exists $val [string tolower [lindex $chains 0 0]]_qdd]} { puts stderr "ngspice produced no measurements, see $outdir/ngspice_$name.log"; exit 1 }

# ---- evaluate ---------------------------------------------------------------------------------------
set fp [open $outdir/results_$name.txt w]
foreach ch $chains {
    lassign $ch tag style pat bad
    set m [string tolower $tag]; set bits [dict get $pats $pat]
    set wrong {}
    for {set k 0} {$k + 2 < $ncyc} {incr k} {
        set b [lindex $bits $k]
        if {![dict exists $val ${m}_q$k]} { lappend wrong "$k:nomeas"; continue }
        set v [dict get $val ${m}_q$k]
        if {$b ? $v < $hi90 : $v > $lo10} { lappend wrong "$k:exp$b/[format %.2f $v]V" }
    }
    set n [expr {$ncyc - $warm}]
    set e_dd [expr {-[dict get $val ${m}_qdd] * $vdd / $n * 1e15}]
    set e_ck [expr {-[dict get $val ${m}_qck] * $vdd / $n * 1e15}]
    set tf [expr {[dict get $val ${m}_tfall] - 2 * $T}]          ;# clock buffer delay, falling
    set trs [expr {[dict get $val ${m}_trise] - 1.5 * $T}]       ;# rising
    set dl {}; set ev {}; set missing 0
    for {set k 0} {$k + 2 < $ncyc} {incr k} {
        if {[dict exists $val ${m}_dset$k]} {
            set t [dict get $val ${m}_dset$k]
            lappend dl [expr {($t - (($k + 1) * $T + $tf)) * 1e12}]
            lappend ev [expr {($t - (($k + 1) * $T + $T/2 + $trs)) * 1e12}]
        } elseif {[regexp "\\m${m}_dset$k WHEN" $deck]} { incr missing }
    }
    set delay [expr {[llength $dl] ? [format %.0f [tcl::mathfunc::max {*}$dl]] : "-"}]
    set evd   [expr {[llength $ev] && $style ni {kit kitbad} ? [format %.0f [tcl::mathfunc::max {*}$ev]] : "-"}]
    set status [expr {[llength $wrong] || $missing ? "FAIL" : "PASS"}]
    puts $fp [list $tag $style $pat $status [format %.2f $e_dd] [format %.2f $e_ck] $delay $evd [join $wrong ,] $missing]
}
close $fp
