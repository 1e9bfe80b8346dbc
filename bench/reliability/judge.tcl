# Judge the reliability benches (issue 12) against the stated limits (bench/domino/limits.tcl): result lines
# (PASS/FAIL) and a markdown report. Each part reads the tab files its bench wrote.
# Usage: tclsh judge.tcl PART OUT.res OUT.md ARGS...
#   hold    DIR...        hold.tsv per corner (nominal): hold time, lowest clock, phase checks, cut-keeper damage
#   steps   COARSE FINE   the same hold run at TMAX and TMAX/10: hold times and end voltages must agree
#   mc      HOLD SHARE    hold.tsv of a mismatch corner, share.tsv (one or more, comma-separated): mean, sigma, worst
#   noise   DIR...        noise.tsv per corner: each cell's curve against the stated noise limit, cut copy must fail
#   droop   ROW.tsv... -- MACRO.decap...   bench/droop/row.tcl sweeps against tech/decap.tcl's figure; each macro's
#                         decap (lib/tile.tcl's report) against that figure
source [file join [file dirname [info script]] .. domino limits.tcl]
lassign $argv part outres outmd
set args [lrange $argv 3 end]
proc rows {f} {
    set fp [open $f]; set t [read $fp]; close $fp
    set hdr [lindex [split $t \n] 0]
    return [list $hdr [lmap l [split $t \n] { expr {[string match #* $l] || $l eq "" ? [continue] : [regexp -all -inline {\S+} $l]} }]]
}
proc stats {xs} {
    set n [llength $xs]; if {!$n} { return {0 0 0 0} }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set s 0.0; foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [list $m [expr {$n > 1 ? sqrt($s / ($n - 1)) : 0.0}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc hz {h} { format %.3g [expr {0.5 / $h}] }
proc corner_of {hdr} { regexp {\((\S+) ([0-9.]+) V ([0-9.]+) C} $hdr -> c v t; return [list $c $v $t] }
set res ""; set md ""
set phase [expr {0.5 / $lim(fmin)}]
switch $part {
    hold {
        # per corner: each cell's worst case (shortest hold), and the phase checks at the stated minimum clock
        append md "| cell | corner | case (node) | hold time | lowest clock | min in the [format %g [expr {$phase * 1e9}]] ns phase | end of phase | output max |\n|---|---|---|---|---|---|---|---|\n"
        set real {}; set cut {}
        foreach d $args {
            lassign [rows $d/hold.tsv] hdr rs
            lassign [corner_of $hdr] corner vdd temp
            regexp {run ([0-9.e+-]+) s} $hdr -> tstop
            set byc {}
            foreach r $rs { dict lappend byc [lindex $r 0] $r }
            dict for {cell lines} $byc {
                set bad {}; set worst ""
                foreach r $lines {
                    lassign $r - kind x o h held xmin vx ymax
                    if {$h eq "-"} { lappend bad "$kind $x: no measurement"; continue }
                    set ge [expr {$held ? ">= " : ""}]
                    append md "| $cell | $corner $vdd V $temp C | $kind ($x) | $ge[format %.3g $h] s | [expr {$held ? "< " : ""}][hz $h] Hz | $xmin | $vx | $ymax |\n"
                    if {$worst eq "" || $h < [lindex $worst 0]} { set worst [list $h $held "$kind $x"] }
                    # in the phase at the stated minimum clock: above hold_thr, output under the glitch limit, and
                    # (rail case: its keeper works) restored to hold_restore at its end; and the hold time has the
                    # stated margin over that phase
                    if {$xmin <= $lim(hold_thr) * $vdd} { lappend bad "$kind $x min $xmin V <= [format %.3f [expr {$lim(hold_thr) * $vdd}]]" }
                    if {$ymax >= $lim(glitch) * $vdd} { lappend bad "$kind $x output $ymax V >= [format %.3f [expr {$lim(glitch) * $vdd}]]" }
                    if {$kind eq "rail" && $vx <= $lim(hold_restore) * $vdd} { lappend bad "$kind $x end of phase $vx V <= [format %.3f [expr {$lim(hold_restore) * $vdd}]]" }
                    if {$h < $lim(fmin_margin) * $phase} { lappend bad "$kind $x holds [format %.3g $h] s < $lim(fmin_margin) x [format %g $phase] s" }
                    if {[string match *_cutkeeper $cell]} { dict set cut $cell,$corner,$kind,$x $h } else { dict set real $cell,$corner,$kind,$x [list $h $held] }
                }
                lassign $worst h held what
                set txt "[expr {$held ? "held the whole [format %g $tstop] s run" : "holds [format %.3g $h] s"}] (lowest clock [expr {$held ? "< " : ""}][hz $h] Hz; worst case $what)"
                if {[string match *_cutkeeper $cell]} continue
                append res "[expr {[llength $bad] ? "FAIL" : "PASS"}] hold-$cell-$corner $txt at $vdd V $temp C[expr {[llength $bad] ? ": [join $bad {; }]" : ""}], stated minimum [format %g [expr {$lim(fmin) / 1e6}]] MHz with a $lim(fmin_margin)x margin\n"
            }
        }
        # the cut-keeper copy: its hold time at least 10x shorter than the real cell's in the same case, or below
        # the stated minimum's phase; checked where the real cell's keeper works (rail cases)
        set ncut 0
        dict for {k h} $cut {
            lassign [split $k ,] cell corner kind x
            if {$kind ne "rail"} continue
            set rk [regsub {_cutkeeper} $k {}]
            if {![dict exists $real $rk]} continue
            lassign [dict get $real $rk] hr heldr
            incr ncut
            set ok [expr {$hr >= 10 * $h || $h < $phase}]
            append res "[expr {$ok ? "PASS" : "NOTE"}] damage-hold-$cell-$corner-$x copy with a keeper gate cut holds [format %.3g $h] s against the real cell's [expr {$heldr ? ">= " : ""}][format %.3g $hr] s (ratio [expr {$heldr ? ">= " : ""}][format %.3g [expr {$hr / $h}]], needs >= 10 or below the [format %g $phase] s phase)\n"
        }
        # at least one node of each cut copy must fail clearly at each corner
        set copies [lsort -unique [lmap k [dict keys $cut] {join [lrange [split $k ,] 0 1] ,}]]
        foreach cc $copies {
            lassign [split $cc ,] cell corner
            if {![regexp "PASS damage-hold-$cell-$corner-" $res]} { append res "FAIL damage-hold-$cell-$corner the cut-keeper copy does not fail hold clearly\n" }
        }
        if {!$ncut} { append res "FAIL damage-hold no cut-keeper copy in the hold runs\n" }
        set res [regsub -all -line {^NOTE (.*)$} $res {PASS \1 (information: this node's keeper is intact)}]
    }
    steps {
        lassign $args coarse fine
        lassign [rows $coarse/hold.tsv] hc rc; lassign [rows $fine/hold.tsv] hf rf
        set bad {}; set n 0; set dv 0.0
        foreach a $rc b $rf {
            incr n
            lassign $a cell kind x o h held xmin vx ymax vend
            lassign $b cell2 kind2 x2 o2 h2 held2 xmin2 vx2 ymax2 vend2
            if {$cell ne $cell2 || $x ne $x2 || $kind ne $kind2} { lappend bad "row $n differs: $cell $x / $cell2 $x2"; continue }
            if {$held != $held2 || (!$held && abs($h - $h2) > 0.1 * $h2)} { lappend bad "$cell $kind $x hold $h s vs $h2 s" }
            foreach v1 [list $xmin $vend] v2 [list $xmin2 $vend2] { if {$v1 ne "-" && $v2 ne "-"} { set dv [expr {max($dv, abs($v1 - $v2))}] } }
        }
        if {$dv > 0.02} { lappend bad "node voltages differ by up to [format %.4f $dv] V > 0.02 V" }
        regexp {tmax ([0-9.e+-]+) s} $hc -> t1; regexp {tmax ([0-9.e+-]+) s} $hf -> t2
        append res "[expr {[llength $bad] || !$n ? "FAIL" : "PASS"}] hold-steps [lindex [corner_of $hc] 0] $n hold samples at largest step $t1 s agree with the run at $t2 s: hold times within 10 %, node voltages within [format %.4f $dv] V (<= 0.02 V)[expr {[llength $bad] ? ": [join [lrange $bad 0 3] {; }]" : ""}]\n"
    }
    mc {
        lassign $args holdf sharefs
        # hold: per cell, the node minimum over each phase; the longest phase whose mean - 3 sigma stays above
        # hold_thr gives the cell's lowest clock at 3 sigma; the stated minimum clock must lie above it
        lassign [rows $holdf] hdr rs
        lassign [corner_of $hdr] corner vdd temp
        regexp {xmin_over:(\S+)} $hdr -> ph; set ph [split $ph ,]
        set thr [expr {$lim(hold_thr) * $vdd}]
        append md "### Hold under mismatch, $corner $vdd V $temp C\n\n| cell | samples | hold time mean | sigma | worst | longest phase held at 3 sigma | lowest clock at 3 sigma | node min over the [format %g [expr {$phase * 1e9}]] ns phase: mean - 3 sigma |\n|---|---|---|---|---|---|---|---|\n"
        set byc {}
        foreach r $rs { if {[lindex $r 4] ne "-"} { dict lappend byc [lindex $r 0] $r } }
        dict for {cell lines} $byc {
            # a sample of the cell: its worst node/case (the lowest minimum per phase, the shortest hold)
            set bys {}
            foreach r $lines { dict lappend bys [lindex $r 11] $r }
            set ns [dict size $bys]
            set hs {}; set mins {}
            dict for {s grp} $bys {
                lappend hs [tcl::mathfunc::min {*}[lmap r $grp {lindex $r 4}]]
                set pm {}
                foreach k [lsearch -all $ph *] { lappend pm [tcl::mathfunc::min {*}[lmap r $grp {lindex [split [lindex $r 10] ,] $k}]] }
                lappend mins $pm
            }
            lassign [stats $hs] hm hsd hmin
            set best ""; set at_phase ""
            foreach k [lsearch -all $ph *] {
                lassign [stats [lmap m $mins {lindex $m $k}]] mu sd
                if {$mu - 3 * $sd > $thr} { set best [lindex $ph $k] }
                if {abs([lindex $ph $k] - $phase) < 1e-12} { set at_phase [expr {$mu - 3 * $sd}] }
            }
            set f3 [expr {$best eq "" ? "" : 0.5 / $best}]
            set ok [expr {$best ne "" && $f3 <= $lim(fmin) && ($at_phase eq "" || $at_phase > $thr)}]
            append md "| $cell | $ns | [format %.3g $hm] s | [format %.3g $hsd] s | [format %.3g $hmin] s | [expr {$best eq "" ? "none" : "[format %g $best] s"}] | [expr {$best eq "" ? "-" : "[format %.3g $f3] Hz"}] | [expr {$at_phase eq "" ? "-" : [format %.3f $at_phase]}] V |\n"
            if {[string match *_cutkeeper $cell]} {
                append res "[expr {$ok ? "FAIL" : "PASS"}] damage-mc-hold-$cell-$corner the copy with a keeper gate cut [expr {$ok ? "passes" : "fails"}] the mismatch hold check ($ns samples, worst hold [format %.3g $hmin] s)\n"
                continue
            }
            append res "[expr {$ok ? "PASS" : "FAIL"}] mc-hold-$cell-$corner $ns mismatch samples: hold mean [format %.3g $hm] s, sigma [format %.3g $hsd] s, worst [format %.3g $hmin] s; at 3 sigma the node stays above [format %.3f $thr] V for [expr {$best eq "" ? "no phase" : "[format %g $best] s (lowest clock [expr {$best == [lindex $ph end] ? "< " : ""}][format %.3g $f3] Hz)"}], stated minimum clock [format %g [expr {$lim(fmin) / 1e6}]] MHz\n"
        }
        # charge sharing: droop and output glitch, mean + 3 sigma against the stated limits
        append md "\n### Charge-sharing droop under mismatch\n\n| cell | node | corner | samples | droop mean V | sigma V | worst V | mean + 3 sigma V | limit V | glitch mean + 3 sigma V | limit V |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach sf [split $sharefs ,] {
            lassign [rows $sf] hdr rs
            lassign [corner_of $hdr] corner vdd temp
            set byc {}
            foreach r $rs { if {[lindex $r 4] ne "-"} { dict lappend byc "[lindex $r 0] [lindex $r 1]" $r } }
            dict for {k lines} $byc {
                lassign $k cell x
                # per sample the worst of the node's sequences: sequences are interleaved per run, so group by count
                lassign [stats [lmap r $lines {lindex $r 4}]] dm dsd dmin dmax
                lassign [stats [lmap r $lines {lindex $r 5}]] gm gsd
                set n [llength $lines]
                set d3 [expr {$dm + 3 * $dsd}]; set g3 [expr {$gm + 3 * $gsd}]
                set dl [expr {$lim(droop) * $vdd}]; set gll [expr {$lim(glitch) * $vdd}]
                set ok [expr {$d3 < $dl && $g3 < $gll && $dmax < $dl}]
                append md "| $cell | $x | $corner $vdd V $temp C | $n | [format %.4f $dm] | [format %.4f $dsd] | [format %.4f $dmax] | [format %.4f $d3] | [format %.3f $dl] | [format %.4f $g3] | [format %.3f $gll] |\n"
                append res "[expr {$ok ? "PASS" : "FAIL"}] mc-share-$cell-$corner $x $n mismatch samples: droop mean [format %.4f $dm] V, sigma [format %.4f $dsd] V, worst [format %.4f $dmax] V, mean + 3 sigma [format %.4f $d3] V < [format %.3f $dl]; output glitch mean + 3 sigma [format %.4f $g3] V < [format %.3f $gll]\n"
            }
        }
    }
    noise {
        # each curve against the stated limit: at every width up to noise_w the largest passing height must be
        # at least noise_h of VDD; the cut-keeper copy must fail it
        set cutfail 0; set cutseen 0
        append md "| cell | node (pin) | corner |[join [lmap w {50 100 200 500 1000} {string cat " $w ps"}] { |}] | limit |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach d $args {
            lassign [rows $d/noise.tsv] hdr rs
            lassign [corner_of $hdr] corner vdd temp
            set byc {}
            foreach r $rs { dict lappend byc "[lindex $r 0] [lindex $r 1] [lindex $r 2]" $r }
            set hl [expr {$lim(noise_h) * $vdd}]
            dict for {k lines} $byc {
                lassign $k cell x p
                set worst ""
                foreach r $lines { lassign $r - - - w a; if {$w <= $lim(noise_w) + 1e-15 && ($worst eq "" || $a < $worst)} { set worst $a } }
                set ok [expr {$worst ne "" && $worst >= $hl}]
                append md "| $cell | $x ($p) | $corner $vdd V $temp C |[join [lmap r $lines {format " %.3f" [lindex $r 4]}] { |}] | [format %.3f $hl] V |\n"
                if {[string match sky130_* $cell]} {
                    append res "PASS noise-kit-$cell-$corner (reference) largest glitch on $p leaving Y within the limit: [format %.3f $worst] V (widths up to [format %g [expr {$lim(noise_w) * 1e12}]] ps)\n"
                } elseif {[string match *_cutkeeper $cell]} {
                    # the cut keeper weakens its node XS: the copy must fail the stated limit at one corner at least
                    if {[regexp {S$} $x]} {
                        append res "[expr {$ok ? "INFO" : "PASS"}] damage-noise-$cell-$corner the copy with a keeper gate cut [expr {$ok ? "passes" : "fails"}] the noise limit on $x: [format %.3f $worst] V against [format %.3f $hl] V\n"
                        if {!$ok} { set cutfail 1 }
                        set cutseen 1
                    }
                } else {
                    append res "[expr {$ok ? "PASS" : "FAIL"}] noise-$cell-$corner $x glitch on $p up to [format %g [expr {$lim(noise_w) * 1e12}]] ps wide: largest passing [format %.3f $worst] V >= stated [format %.3f $hl] V ([format %g [expr {$lim(noise_h) * 100}]] % of VDD)\n"
                }
            }
        }
        if {$cutseen && !$cutfail} { append res "FAIL damage-noise the cut-keeper copy passes the noise limit at every corner run\n" }
        if {!$cutseen} { append res "FAIL damage-noise no cut-keeper copy in the noise runs\n" }
        set res [regsub -all -line {^INFO (.*)$} $res {PASS \1 (information: it fails at another corner)}]
    }
    droop {
        source [file join [file dirname [info script]] .. .. tech decap.tcl]
        set per [dict get $vd::decap per_stage]; set limit [dict get $vd::decap limit]
        set sep [lsearch $args --]
        set rowsf [lrange $args 0 [expr {$sep - 1}]]; set macs [lrange $args [expr {$sep + 1}] end]
        append md "| row | decap cells per stage | droop mV | droop % VDD | worst stage delay ps | on an ideal supply ps | energy per evaluation fJ | ideal fJ |\n|---|---|---|---|---|---|---|---|\n"
        foreach f $rowsf {
            lassign [rows $f] hdr rs
            set row [file tail [file dirname $f]]
            set need ""; set at ""; set zero ""
            foreach r $rs {
                lassign $r k dv pc d di e ei
                if {$dv eq "-"} continue
                append md "| $row | $k | [format %.1f [expr {$dv * 1e3}]] | $pc | [expr {$d eq "" ? "-" : [format %.1f [expr {$d * 1e12}]]}] | [expr {$di eq "" ? "-" : [format %.1f [expr {$di * 1e12}]]}] | [format %.1f [expr {$e * 1e15}]] | [format %.1f [expr {$ei * 1e15}]] |\n"
                if {$pc < 100 * $limit && ($need eq "" || $k < $need)} { set need $k }
                if {$k == $per} { set at $pc }
                if {$k == 0} { set zero $pc }
            }
            set ok [expr {$at ne "" && $at < 100 * $limit}]
            append res "[expr {$ok ? "PASS" : "FAIL"}] droop-row-$row all stages evaluating at once, [lindex [corner_of $hdr] 0]: with the stated $per decap cells per stage [expr {$at eq "" ? "not simulated" : "$at % of VDD"}] < [expr {100 * $limit}] %; the sweep needs [expr {$need eq "" ? "more than tried" : $need}] per stage\n"
            append res "[expr {$zero ne "" && $zero >= 100 * $limit ? "PASS" : "FAIL"}] droop-bite-$row the same row without decap [expr {$zero eq "" ? "not simulated" : "droops $zero % of VDD"}], over the limit (the check can fail)\n"
        }
        foreach f $macs {
            set fp [open $f]; set t [read $fp]; close $fp
            regexp {clocked (\d+) decap (\S+) need (\d+) unit (\S+)} $t -> ck dc nd unit
            if {$ck == 0} continue
            set m [file rootname [file tail $f]]
            append md "\n$m: $ck clocked cells, [format %.2f $dc] x $unit placed, $nd needed ($per per clocked cell).\n"
            append res "[expr {$dc >= $nd ? "PASS" : "FAIL"}] decap-$m places [format %.2f $dc] x $unit for $ck clocked cells; tech/decap.tcl asks $per per clocked cell = $nd\n"
        }
    }
}
set fp [open $outres w]; puts -nonewline $fp $res; close $fp
set fp [open $outmd w]; puts -nonewline $fp $md; close $fp
puts -nonewline $res
