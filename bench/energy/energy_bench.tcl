# Energy/delay/fmax bench of the six-stage chains: one ngspice session (models loaded once) runs the STYLES given,
# one instance each, through the PATTERNS given one after another (same clock, same data sequences);
# make measure gives one style and one pattern per session (bench/energy/run.sh), energy-quick six styles at once.
#   xc  : voltdom__xc_chain macro   (launch dfn_1 -> xcnand4/xcnor4 x6 dual rail -> capture dfn_1, ties, decap, taps)
#   sr  : voltdom__sr_chain macro   (srand4/sror4)
#   kit : voltdom__kit_chain macro  (sky130_fd_sc_hd nand4_1/nor4_1 with dfrtn_1 registers)
# Each style uses its tiled macro's flat extraction with parasitic caps, $BUILD/macros/<cell>.pex.spice
# (.subckt <cell>_flat CLK D Q VGND VPWR), when that file exists; otherwise (macro not built yet) the chain is
# assembled from the cell-level netlists as before (build/spice/<cell>.pex.spice and the kit's spice; tied
# inputs straight to the rails, no taps/decap/wiring) and the row says so (source "cells").
# Patterns: random (16-bit LFSR, fixed seed, ~50 % toggles), worst (toggle every cycle), idle0 / idle1.
# Per chain two supplies: vdd_<tag> for the chain (macro VPWR) and vck_<tag> for its clock driver
# (sky130_fd_sc_hd__clkbuf_4, identical in all styles): energy = chain + clock driver, clock part = driver.
# Leakage: after the NCYC cycles the clock is held low (precharge) and data held for LEAKCYC periods; the mean
# chain supply current over the last period of that tail x VDD x T is the leakage energy per operation.
# fmax (FMAX=1): after the energy runs, the same session re-runs each chain with the toggling word at a geometric
# bisection grid of periods (alter of its clock and data pulse sources; 6 cycles each) and checks each captured
# bit; fmax = 1 / the shortest grid period at and above which every period passes (on the 'worst' row).
# Only the measured vectors are saved (.save); ngspice options from the environment (SPICE_*, TSTEP), see below.
# Bad chains (xcbad, srbad, kitbad): the macro netlist copied with the gate of every device on stage 3's
# input net (s3.A) moved to VGND (cell-level fallback: stage 3's first tied input on the wrong rail); each
# must FAIL its capture check.
# Usage: tclsh energy_bench.tcl CORNER VDD TEMP OUTDIR NCYC PERIOD STYLES PATTERNS NAME ?FMAX?
#   Writes OUTDIR/{deck_NAME.sp, ngspice_NAME.log, results_NAME.txt} and prints the session's ngspice time.
source [file join [file dirname [info script]] .. domino netlist.tcl]
lassign $argv corner vdd temp outdir ncyc T styles patterns name dofmax
if {$dofmax eq ""} { set dofmax 0 }
set styles [split $styles ,]; set patterns [split $patterns ,]
set top [file normalize [file join [file dirname [info script]] .. ..]]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "$top/build"}]
set usemacro [expr {[info exists env(MACROS)] ? $env(MACROS) : 1}]
set pdk $env(PDK_ROOT)/$env(PDK)
set kitspice $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
file mkdir $outdir
set tr 50e-12
set tstep [expr {[info exists env(TSTEP)] ? $env(TSTEP) : "100p"}]
set cload 5f       ;# on the capture register outputs (as bench/domino: about two inputs plus a wire)
set warm 2         ;# cycles before the energy window (registers start in an unknown state)
set leakcyc [expr {[info exists env(LEAKCYC)] ? $env(LEAKCYC) : 4}] ;# clock held low this many periods after the last cycle; leakage over the last one
set qat 0.9        ;# captured bit k is read at (k+2+qat)T + the capture clock's lag (just before the next capture edge)
# DUTY: the precharge share of the period (CLK low from each falling edge for DUTY x T, then high: evaluation)
set duty [expr {[info exists env(DUTY)] && $env(DUTY) ne "" ? $env(DUTY) : 0.5}]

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
dict set pats idle [lrepeat $ncyc 0]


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


# ---- macros --------------------------------------------------------------------------------------
# CLOCK=delayed: the domino chains in the delayed-clock scheme (macros xc_chain_dly, sr_chain_dly); the kit chain is static
set clocking [expr {[info exists env(CLOCK)] && $env(CLOCK) ne "" ? $env(CLOCK) : "common"}]
proc macro_file {style} {
    global build clocking
    # reg: the two registers alone (macro reg_pair: launch -> capture), their share of a chain's energy
    if {$style eq "reg"} { return $build/macros/voltdom__reg_pair.pex.spice }
    set sfx [expr {$clocking eq "delayed" && $style ne "kit" ? "_dly" : ""}]
    return $build/macros/voltdom__${style}_chain$sfx.pex.spice
}
proc have_macro {style} { global usemacro; expr {$usemacro && [file exists [macro_file $style]]} }
# include the macro (or its damaged copy) once; returns the subckt name. Damage: every device gate on the
# net s3.A (stage 3's chain input) moved to VGND.
set macro_d [dict create]
set s6name [dict create]; set capckname [dict create]
proc macro_sub {style damaged} {
    global outdir deck ports macro_d name
    set key $style$damaged
    if {[dict exists $macro_d $key]} { return [dict get $macro_d $key] }
    set c [nl::read [macro_file $style]]
    set sub [dict get $c name]
    set text [dict get $c text]
    if {$damaged} {
        # stage 3's chain input carries the label s3.A or s2.Y, whichever Magic kept for the net
        set net ""
        foreach alt {s3.a s2.y} { if {[regexp -nocase -line "^X\\S*\\s+\\S+\\s+$alt\\s" $text]} { set net $alt; break } }
        set out {}; set hit 0
        foreach line [split $text \n] {
            set w [regexp -all -inline {\S+} $line]
            if {$net ne "" && [regexp {^X} [lindex $w 0]] && [string tolower [lindex $w 2]] eq $net} {
                set line [join [lreplace $w 2 2 VGND]]; incr hit
            }
            lappend out $line
        }
        if {!$hit} { error "[macro_file $style]: no device gate on net s3.A / s2.Y to damage" }
        set text [regsub -nocase "(\\.subckt\\s+)$sub\\M" [join $out \n] "\\1${sub}_bad"]
        append sub _bad
    }
    # the chain output (capture register's D) carries the label capture.D, hb.X (the hold buffer's output, common scheme)
    # or s6.Y, whichever Magic kept; the capture register's clock (CLK, or in the delayed scheme CK5) capture.CLK, s6.CLK or d5.X
    global s6name capckname
    foreach alt {capture.d hb.x s6.y launch.q n1} { if {[regexp -nocase -line "^X\\S*\\s.*\\s$alt\\s" $text]} { dict set s6name $style $alt; break } }
    foreach alt {capture.clk s6.clk d5.x clk} { if {[regexp -nocase -line "^X\\S*\\s+\\S+\\s+$alt\\s" $text]} { dict set capckname $style $alt; break } }
    if {![dict exists $s6name $style]} { error "[macro_file $style]: no net capture.D or s6.Y (the chain output)" }
    if {[lsort [dict get $c ports]] ne [lsort {CLK D Q VGND VPWR}]} { error "[macro_file $style]: ports [dict get $c ports], expected CLK D Q VGND VPWR" }
    dict set ports $sub [dict get $c ports]
    set f $outdir/${name}_$sub.sp   ;# per session: sessions of one corner run at once in the same folder
    set fp [open $f w]; puts $fp $text; close $fp
    append deck ".include $f\n"
    dict set macro_d $key $sub
    return $sub
}
proc chain_macro {style tag damaged} {
    set sub [macro_sub $style $damaged]
    return [inst Xm_$tag $sub [list CLK ${tag}_ck D ${tag}_d Q ${tag}_q VGND 0 VPWR vdd_$tag]]
}
# node of the capture register's D (chain output) inside the instance
proc s6node {tag style} {
    global s6name
    set base [string map {bad ""} $style]
    if {[have_macro $base]} { return "xm_$tag.[dict get $s6name $base]" }
    return ${tag}_s6
}
# the capture register's clock node (its falling edge captures): the lag of that edge behind the chain's CLK is
# added to the times Q is read at (0 in the common scheme, about 5 clock-delay cells in the delayed one)
proc capcknode {tag style} {
    global capckname
    set base [string map {bad ""} $style]
    if {[have_macro $base] && [dict exists $capckname $base] && [dict get $capckname $base] ne "clk"} { return "xm_$tag.[dict get $capckname $base]" }
    return ${tag}_ck
}

# ---- deck ------------------------------------------------------------------------------------------
set deck "* voltdom energy bench at $corner, $vdd V, $temp C, T=$T s, $ncyc cycles (generated)\n"
append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\n"
append deck ".include $kitspice\n"
set ports [dict merge $ports [kit_ports $kitspice {sky130_fd_sc_hd__dfrtn_1 sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__nor4_1 sky130_fd_sc_hd__clkbuf_4}]]
set need_cells 0
foreach s $styles { if {![have_macro [string map {bad ""} $s]] && ![string match kit* $s]} { set need_cells 1 } }
if {$need_cells} {
    foreach cell {voltdom__dfn_1 voltdom__xcnand4_1 voltdom__xcnor4_1 voltdom__srand4_1 voltdom__sror4_1} {
        set c [nl::read $build/spice/$cell.pex.spice]
        if {[dict get $c name] ne $cell} { error "$build/spice/$cell.pex.spice: first .subckt is [dict get $c name], not $cell" }
        dict set ports $cell [dict get $c ports]
        set fp [open $outdir/${name}_$cell.sp w]; puts $fp [dict get $c text]; close $fp
        append deck ".include $outdir/${name}_$cell.sp\n"
    }
}
# clock PWL for ncyc cycles at period P: low (precharge) for DUTY x P, high (evaluate) for the rest;
# falls at k*P; then held low for tail periods
proc clock_pwl {P n tail} {
    global tr vdd duty
    set ck "0 0"
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$k * $P}]
        append ck " [expr {$t + $duty*$P}] 0 [expr {$t + $duty*$P + $tr}] $vdd [expr {$t + $P}] $vdd [expr {$t + $P + $tr}] 0"
    }
    if {$tail > 0} { append ck " [expr {($n + $tail) * $P}] 0" }
    return $ck
}
# data PWL: bit k applied at k*P + P/2 (mid-cycle: half a period of setup and of hold at the launch register)
proc data_pwl {bits P} {
    global tr vdd
    set d "0 [expr {[lindex $bits 0] * $vdd}]"
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set t [expr {$k * $P + $P/2}]
        append d " $t [expr {[lindex $bits [expr {$k-1}]] * $vdd}] [expr {$t + $tr}] [expr {[lindex $bits $k] * $vdd}]"
    }
    return $d
}
set half [expr {$vdd / 2.0}]; set hi90 [expr {0.9 * $vdd}]; set lo10 [expr {0.1 * $vdd}]
# One instance per style (a session normally holds one style: make measure runs a session per style and corner,
# so a changed keeper re-simulates only its own chain). The patterns run one after another on that instance
# (alter of its data source between transients), not as parallel copies: the matrix stays one chain big.
set chains {}   ;# {tag style bad source}
foreach style $styles {
    set base [string map {bad ""} $style]
    lappend chains [list $style $style [expr {[string match *bad $style] ? 3 : 0}] [expr {[have_macro $base] ? "macro" : "cells"}]]
}
set stop [expr {($ncyc + $leakcyc) * $T}]
foreach ch $chains {
    lassign $ch tag style bad src
    set base [string map {bad ""} $style]
    append deck "* ---- $tag ($src)\nVdd_$tag vdd_$tag 0 $vdd\nVck_$tag vck_$tag 0 $vdd\n"
    # clock and data: a PWL source (the energy runs) in series with a pulse source (zero until the fmax search)
    append deck "Vcw_$tag ${tag}_cw 0 PWL([clock_pwl $T $ncyc $leakcyc])\nVcp_$tag ${tag}_cin ${tag}_cw PULSE(0 0 1n $tr $tr 1n 2n)\n"
    append deck [inst Xcb_$tag sky130_fd_sc_hd__clkbuf_4 [list A ${tag}_cin VGND 0 VNB 0 VPB vck_$tag VPWR vck_$tag X ${tag}_ck]]
    if {$src eq "macro"} { append deck [chain_macro $base $tag [expr {$bad > 0}]] } else { append deck [chain_$base $tag $bad] }
    append deck "Cq_$tag ${tag}_q 0 $cload\n"
    if {$src eq "cells" && $base ne "kit"} { append deck "Cqn_$tag ${tag}_qn 0 $cload\n" }
    append deck "Vd_$tag ${tag}_dw 0 PWL([data_pwl [dict get $pats [lindex $patterns 0]] $T])\nVdp_$tag ${tag}_d ${tag}_dw PULSE(0 0 1n $tr $tr 1n 2n)\n"
}
# measurements of one pattern's run on one chain (names <tag>_<pattern>_*)
proc pattern_meas {tag style pat} {
    global pats ncyc leakcyc T warm qat hi90 lo10 half
    set base [string map {bad ""} $style]
    set bits [dict get $pats $pat]
    set m [string tolower ${tag}_$pat]
    set s6 [s6node $tag $style]
    set t0 [expr {$warm * $T}]; set t1 [expr {$ncyc * $T}]
    set meas {}
    lappend meas "meas tran ${m}_qdd INTEG i(vdd_$tag) FROM=$t0 TO=$t1"
    lappend meas "meas tran ${m}_qck INTEG i(vck_$tag) FROM=$t0 TO=$t1"
    lappend meas "meas tran ${m}_ileak AVG i(vdd_$tag) FROM=[expr {($ncyc + $leakcyc - 1) * $T}] TO=[expr {($ncyc + $leakcyc) * $T}]"
    lappend meas "meas tran ${m}_tfall WHEN v(${tag}_ck)=$half FALL=2"
    lappend meas "meas tran ${m}_trise WHEN v(${tag}_ck)=$half RISE=2"
    # bit k: launched at edge (k+1)T, on the capture D during cycle k+1, captured at (k+2)T
    for {set k 0} {$k + 2 < $ncyc} {incr k} {
        set b [lindex $bits $k]
        lappend meas "meas tran ${m}_q$k FIND v(${tag}_q) AT=[expr {($k + 2 + $qat) * $T}]"
        set prev [expr {$k ? [lindex $bits [expr {$k-1}]] : -1}]
        set wa [expr {($k + 1) * $T}]; set wb [expr {($k + 2) * $T}]
        if {$base in {xc sr}} {
            if {$b} { lappend meas "meas tran ${m}_dset$k WHEN v($s6)=$hi90 RISE=LAST FROM=$wa TO=$wb" }
        } elseif {$k >= $warm && $b != $prev} {
            if {$b} { lappend meas "meas tran ${m}_dset$k WHEN v($s6)=$hi90 RISE=LAST FROM=$wa TO=$wb" } \
            else    { lappend meas "meas tran ${m}_dset$k WHEN v($s6)=$lo10 FALL=LAST FROM=$wa TO=$wb" }
        }
    }
    return [join $meas \n]
}
# ---- simulator settings -------------------------------------------------------------------------------
# TSTEP: the transient step (ngspice also caps its internal step at it); RELTOL, ABSTOL, VNTOL, CHGTOL, TRTOL,
# METHOD (trap|gear): ngspice options, unset = ngspice's own default. mk/energy.mk sets the fast values chosen
# in docs/energy.md; `make measure-accuracy` compares them with a careful run (small step, every default).
set opts "num_threads=[expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]"
foreach o {RELTOL ABSTOL VNTOL CHGTOL TRTOL METHOD} {
    if {[info exists env(SPICE_$o)] && $env(SPICE_$o) ne ""} { append opts " [string tolower $o]=$env(SPICE_$o)" }
}
# SPICE_SOLVER=klu: KLU instead of ngspice's default Sparse 1.3 solver
if {[info exists env(SPICE_SOLVER)] && $env(SPICE_SOLVER) eq "klu"} { append opts " klu" }
append deck ".options $opts\n"
# keep only the measured vectors (a flat macro with every node and device current saved grew to 1.7 GB)
set save {}
foreach ch $chains {
    lassign $ch tag style
    lappend save "i(vdd_$tag)" "i(vck_$tag)" "v(${tag}_ck)" "v(${tag}_q)" "v([s6node $tag $style])" "v([capcknode $tag $style])"
}
append deck ".save [join [lsort -unique $save]]\n"
# ---- control: one transient per pattern (energy), then the fmax bisection, one session ------------------
append deck ".control\nset noaskquit\n"
foreach pat $patterns {
    if {$pat ne [lindex $patterns 0]} {
        foreach ch $chains { lassign $ch tag; append deck "alter @vd_$tag\[pwl\] = \[ [data_pwl [dict get $pats $pat] $T] \]\n" }
    }
    append deck "echo BEGIN-ENERGY $pat\ntran $tstep $stop\n"
    foreach ch $chains { lassign $ch tag style; append deck [pattern_meas $tag $style $pat]\n }
    append deck "destroy all\n"
}
set nf 6        ;# cycles per fmax trial (bits 1..nf-3 checked)
set nbis [expr {[info exists env(FMAX_STEPS)] ? $env(FMAX_STEPS) : 9}]  ;# 9 steps: a grid of 0.55 % between 0.3 and 5 ns (7 gave 2.2 %, coarser than the 1 % accuracy target)
set pmin [expr {[info exists env(FMAX_PMIN)] ? $env(FMAX_PMIN) : 0.3e-9}]
if {$dofmax} {
    # bisection on the period, per chain, on the toggling word: each chain's clock and data pulse sources (in
    # series with the energy runs' PWL sources, zeroed here). lo: assumed failing (pmin), hi: known working (the
    # energy run's period T; a chain whose worst-pattern run failed gets no fmax). The bisection variables live in
    # the const plot (each tran opens a new plot, which would hide them).
    append deck "setplot const\n"
    foreach ch $chains {
        lassign $ch tag
        append deck "alter @vcw_$tag\[pwl\] = \[ 0 0 1 0 \]\nalter @vd_$tag\[pwl\] = \[ 0 0 1 0 \]\nlet lo_$tag = $pmin\nlet hi_$tag = $T\n"
    }
    set ws [lmap ch $chains { lindex $ch 0 }]
    for {set i 0} {$i < $nbis} {incr i} {
        append deck "setplot const\nlet tstop = 0\n"
        foreach m $ws {
            append deck "let p_$m = sqrt(lo_$m * hi_$m)\nlet h_$m = $duty * p_$m\nlet pw_$m = [expr {1 - $duty}] * p_$m - $tr\nlet dd_$m = 1.5 * p_$m\nlet dw_$m = p_$m - $tr\nlet d2_$m = 2 * p_$m\n"
            append deck "alter @vcp_$m\[pulse\] = \[ 0 $vdd \$&h_$m $tr $tr \$&pw_$m \$&p_$m \]\n"
            append deck "alter @vdp_$m\[pulse\] = \[ 0 $vdd \$&dd_$m $tr $tr \$&dw_$m \$&d2_$m \]\n"
            append deck "if p_$m gt tstop\nlet tstop = p_$m\nend\n"
        }
        # (a chain whose capture clock lags CLK, the delayed scheme, gets two more cycles: its last word is read later)
        set extra [expr {[llength [lmap ch $chains {expr {[capcknode [lindex $ch 0] [lindex $ch 1]] ne "[lindex $ch 0]_ck" ? 1 : [continue]}}]] ? 2 : 0}]
        append deck "let tstop = [expr {$nf + $extra}] * tstop\necho BEGIN-FMAX $i\ntran $tstep \$&tstop\n"
        foreach ch $chains {
            lassign $ch m style
            set conds {}
            # the capture edge's lag behind CLK in this trial (0 when the capture register is on CLK)
            set cap [capcknode $m $style]
            if {$cap ne "${m}_ck"} {
                append deck "meas tran f_${m}_tc WHEN v($cap)=$half FALL=2\nmeas tran f_${m}_t0 WHEN v(${m}_ck)=$half FALL=2\nlet lag_$m = f_${m}_tc - f_${m}_t0\n"
            } else { append deck "let lag_$m = 0\n" }
            for {set k 1} {$k + 2 < $nf} {incr k} {
                append deck "let at_$m = [expr {$k + 2 + $qat}] * p_$m + lag_$m\nmeas tran f_${m}_q$k FIND v(${m}_q) AT=\$&at_$m\n"
                lappend conds [expr {$k & 1 ? "(f_${m}_q$k gt $hi90)" : "(f_${m}_q$k lt $lo10)"}]
            }
            append deck "let ok_$m = [join $conds { and }]\nif ok_$m\nlet hi_$m = p_$m\nelse\nlet lo_$m = p_$m\nend\n"
        }
        append deck "destroy all\n"
    }
    foreach m $ws { append deck "print hi_$m lo_$m\n" }
}
append deck "quit\n.endc\n.end\n"
set f $outdir/deck_$name.sp
set fp [open $f w]; puts -nonewline $fp $deck; close $fp
set t0 [clock milliseconds]
catch {exec ngspice -b $f -o $outdir/ngspice_$name.log} err
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
set fp [open $outdir/ngspice_$name.log]; set log [read $fp]; close $fp
set val [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s*([a-z0-9_]+)\s+=\s+([-+0-9.eE]+)} $line -> n v]} { dict set val $n $v }
}
if {![dict exists $val [string tolower [lindex $chains 0 0]_[lindex $patterns 0]]_qdd]} { puts stderr "ngspice produced no measurements, see $outdir/ngspice_$name.log"; exit 1 }

# ---- evaluate ---------------------------------------------------------------------------------------
proc bitok {b v} { global hi90 lo10; expr {$b ? $v >= $hi90 : $v <= $lo10} }
set fp [open $outdir/results_$name.txt w]
foreach ch $chains {
  lassign $ch ctag style bad src
  foreach pat $patterns {
    set tag ${ctag}_$pat
    set base [string map {bad ""} $style]
    set m [string tolower $tag]; set bits [dict get $pats $pat]
    set wrong {}
    for {set k 0} {$k + 2 < $ncyc} {incr k} {
        set b [lindex $bits $k]
        if {![dict exists $val ${m}_q$k]} { lappend wrong "$k:nomeas"; continue }
        set v [dict get $val ${m}_q$k]
        if {![bitok $b $v]} { lappend wrong "$k:exp$b/[format %.2f $v]V" }
    }
    set n [expr {$ncyc - $warm}]
    set e_dd [expr {-[dict get $val ${m}_qdd] * $vdd / $n * 1e15}]
    set e_ck [expr {-[dict get $val ${m}_qck] * $vdd / $n * 1e15}]
    set e_lk [expr {-[dict get $val ${m}_ileak] * $vdd * $T * 1e15}]
    set tf [expr {[dict get $val ${m}_tfall] - 2 * $T}]          ;# clock buffer delay, falling
    set trs [expr {[dict get $val ${m}_trise] - (1 + $duty) * $T}] ;# rising
    set dl {}; set ev {}; set missing 0
    for {set k 0} {$k + 2 < $ncyc} {incr k} {
        if {[dict exists $val ${m}_dset$k]} {
            set t [dict get $val ${m}_dset$k]
            lappend dl [expr {($t - (($k + 1) * $T + $tf)) * 1e12}]
            lappend ev [expr {($t - (($k + 1) * $T + $duty * $T + $trs)) * 1e12}]
        } elseif {[regexp "\\m${m}_dset$k WHEN" $deck]} { incr missing }
    }
    set delay [expr {[llength $dl] ? [format %.0f [tcl::mathfunc::max {*}$dl]] : "-"}]
    set evd   [expr {[llength $ev] && $base ne "kit" ? [format %.0f [tcl::mathfunc::max {*}$ev]] : "-"}]
    set status [expr {[llength $wrong] || $missing ? "FAIL" : "PASS"}]
    # fmax (on the worst-pattern row): shortest grid period from which every longer grid period passes
    set fmax -; set fdetail {}
    if {$dofmax && $pat eq "worst" && $status eq "PASS"} {
        set mc [string tolower $ctag]
        if {[regexp "(?:const\\.)?hi_$mc\\s+=\\s+(\\S+)" $log -> hi] && [regexp "(?:const\\.)?lo_$mc\\s+=\\s+(\\S+)" $log -> lo]} {
            set fmax [format %.0f [expr {1e-6 / $hi}]]
            if {$lo == $pmin} { set fmax ">$fmax" }
            set fdetail "[format %.3g $lo]..[format %.3g $hi]"
        } else { set fmax "?" }
    }
    puts $fp [list $tag $style $pat $status [format %.2f $e_dd] [format %.2f $e_ck] $delay $evd [join $wrong ,] $missing \
        [format %.4g $e_lk] $src $fmax [join $fdetail " "]]
  }
}
close $fp
puts "session $name: ngspice [format %.1f $secs] s"
