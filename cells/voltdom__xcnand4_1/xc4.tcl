# xc4: layout of a 4-input Cross-Coupled Domino (XC-Domino) cell, shared by voltdom__xcnand4_1 and voltdom__xcnor4_1.
#
# Circuit (sizes from tech/domino.tcl via vd::dsize):
#   XS: dynamic node discharged by the SERIES stack s1..s4 (s1 next to XS), XP: node discharged by the PARALLEL p1..p4.
#   Precharge pFETs (gate CLK) on XS and XP; keeper KS (VPWR->XS) gated by XP, keeper KP (VPWR->XP) gated by XS;
#   shared clocked foot nFET F->VGND (gate CLK) when `footed` is 1 (otherwise F is VGND);
#   output inverters XS->ys_pin and XP->yp_pin.
# Floor plan (x grows right):
#   left block  - one pFET strip  YP |invP:XP| VPWR |KS:XP| XS |preS:CLK| VPWR |preP:CLK| XP |KP:XS| VPWR |invS:XS| YS
#                 nFETs under it: inverter of XP (under invP), foot (under preS), inverter of XS (under invS);
#                 those three gates run straight from nFET to pFET; the gate pairs XP/XP, CLK/CLK, XS/XS are joined
#                 by a poly bar under the pFET strip, so each pair needs one poly contact.
#   right block - the pull-down strip  XS |s1|n1|s2|n2|s3|n3|s4| F |p4| XP |p3| F |p2| XP |p1| F  with no pFET above,
#                 so its gate contacts stagger on two levels.
# Wiring: li1 for rails, outputs and the XS drain stub; met1 tracks: F at y=0.45, XS at 1.50, XP at 1.855.
# Checked at the default sizes (all 0.42/0.15), with keeper_l 0.25 and with footed 0; pFET widths must be equal and <= 0.44.

source [file join [file dirname [info script]] .. .. tech domino.tcl]

namespace eval xc4 {
    proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# snap to the 0.005 grid

    # cell: name; ser: gates of the series stack from XS down to F; par: gates of the parallel fingers;
    # ys/yp: output pins driven from XS/XP.
    proc draw {cell ser par ys yp} {
        set vd::cell $cell   ;# so size errors name the cell
        set kw [vd::dsize keeper_w]; set kl [vd::dsize keeper_l]
        set pw [vd::dsize pre_w];    set fw [vd::dsize foot_w]
        set dw [vd::dsize pd_w];     set inw [vd::dsize inv_n_w]; set ipw [vd::dsize inv_p_w]
        set footed [vd::dsize footed]
        set L 0.15
        set yn [vd::tmpl ndiff_y]; set yp_top [vd::tmpl pdiff_top]; set H [vd::tmpl height]
        set ntop [expr {$yn + max($inw, $fw, $dw)}]          ;# highest ndiff edge
        set pbot [expr {$yp_top - max($kw, $pw, $ipw)}]      ;# lowest pdiff edge
        # This floor plan shares diffusion columns between pFETs of different roles and fits the poly bars between
        # the contact row and the pFETs: it needs equal pFET widths (a wider neighbour's contact column sits on the
        # narrower gate's end cap, poly.4) and pdiff no lower than 1.66 (bar to contact poly.2). Stop rather than
        # save a cell that fails DRC; keeper_l is free (the strip re-spaces itself).
        foreach {k v} [list keeper_w $kw pre_w $pw] {
            if {abs($v - $ipw) > 1e-6} { vd::fail $k "$v differs from inv_p_w $ipw: xc4 floor plan needs equal pFET widths" }
        }
        if {$pbot < 1.66 - 1e-6} { vd::fail keeper_w "pFET width [expr {$yp_top - $pbot}] above 0.44: no room for the poly bars" }
        set ypad [r5 [expr {$ntop + 0.355}]]                 ;# poly contacts in the left block (li clear of diff li)
        set ybar1 [r5 [expr {$pbot - 0.08}]]                 ;# poly bars under the pFET strip
        set ybar0 [r5 [expr {$ybar1 - 0.15}]]
        set yC [r5 [expr {$ypad + 0.25}]]                    ;# right block contact levels (above the met1 stubs)
        set yD [r5 [expr {$yC + 0.54}]]
        set yF 0.45; set yXS 1.50; set yXP 1.855; set ymn 0.525; set ymp 1.855; set ystub 0.805

        # --- left block: pFET strip, contact centres c(i), gate centres g(i) ---
        set pdev [list [list $ipw $L] [list $kw $kl] [list $pw $L] [list $pw $L] [list $kw $kl] [list $ipw $L]]
        set x 0.28
        set c(0) $x
        set i 0
        foreach d $pdev {
            lassign $d w l
            set g($i) [r5 [expr {$c($i) + 0.145 + $l / 2.0}]]
            set lg($i) $l
            set c([expr {$i+1}]) [r5 [expr {$g($i) + $l / 2.0 + 0.145}]]
            incr i
        }
        # right block contact centres r(j) and gates h(j)
        set r(0) [r5 [expr {$c(6) + 0.56}]]
        for {set j 0} {$j < 8} {incr j} {
            set h($j) [r5 [expr {$r($j) + 0.22}]]
            set r([expr {$j+1}]) [r5 [expr {$r($j) + 0.44}]]
        }
        set sites [expr {int(ceil(($r(8) + 0.145 + 0.135) / [vd::tmpl site_width] - 1e-6))}]
        vd::begin $cell $sites

        set i 0
        foreach d $pdev { lassign $d w l; vd::pmos $g($i) $yp_top $w $l; incr i }
        # nFETs of the left block: inverter of XP under g0, foot under g2, inverter of XS under g5
        vd::nmos $g(0) $yn $inw
        if {$footed} {
            vd::nmos $g(2) $yn $fw
            # VGND contact of the XP inverter and of the foot are one diffusion
            vd::rect ndiff [expr {$c(1)}] $yn [expr {$c(2)}] [expr {$yn + min($inw, $fw)}]
        }
        vd::nmos $g(5) $yn $inw
        # right block: pull-down strip
        set gates [concat $ser [lreverse $par]]
        for {set j 0} {$j < 8} {incr j} { vd::nmos $h($j) $yn $dw }

        # --- poly of the left block ---
        set pb0 [expr {$yp_top - $ipw}]
        set nt0 [expr {$yn + $inw}]
        foreach k {0 5} { vd::rect poly [expr {$g($k)-$L/2}] $nt0 [expr {$g($k)+$L/2}] [expr {$yp_top - $ipw}] }
        if {$footed} {
            vd::rect poly [expr {$g(2)-$L/2}] [expr {$yn+$fw}] [expr {$g(2)+$L/2}] [expr {$yp_top - $pw}]
        } else {
            vd::rect poly [expr {$g(2)-$L/2}] $ypad [expr {$g(2)+$L/2}] [expr {$yp_top - $pw}]
        }
        # bars joining XP/XP (g0,g1), CLK/CLK (g2,g3), XS/XS (g4,g5)
        foreach {a b} {0 1 2 3 4 5} {
            vd::rect poly [expr {$g($a)-$lg($a)/2}] $ybar0 [expr {$g($b)+$lg($b)/2}] $ybar1
        }
        # poly contacts: XP on the keeper KS column (g1), CLK on the foot column (g2), XS on the keeper KP column (g4);
        # g1/g2 contacts are pushed 0.02 apart so their 0.27 pads keep poly spacing at 0.44 pitch
        set xXP [r5 [expr {$g(1) - 0.02}]]; set xCK [r5 [expr {$g(2) + 0.02}]]; set xXSp $g(4)
        foreach k {1 4} { vd::rect poly [expr {$g($k)-$lg($k)/2}] $ypad [expr {$g($k)+$lg($k)/2}] $ybar0 }
        vd::polycon $xXP $ypad
        vd::polycon $xCK $ypad
        vd::polycon $xXSp $ypad

        # --- li of the left block ---
        set ymid [expr {$H / 2.0}]
        vd::li $c(0) [expr {$yn+0.07}] $c(0) [expr {$yp_top-0.07}]           ;# YP output
        vd::li $c(6) [expr {$yn+0.07}] $c(6) [expr {$yp_top-0.07}]           ;# YS output
        vd::li $c(1) 0 $c(1) [expr {$yn+0.2}]                                ;# VGND
        if {$footed} { vd::li $c(2) 0 $c(2) [expr {$yn+0.2}] }
        vd::li $c(5) 0 $c(5) [expr {$yn+0.2}]
        foreach k {1 3 5} { vd::li $c($k) [expr {$yp_top-0.2}] $c($k) $H }    ;# VPWR
        # XS drain stub under the strip and its met1 contact
        vd::rect locali [expr {$c(2)-0.085}] [expr {$yXS-0.085}] [expr {$c(2)+0.085}] [expr {$pbot+0.02}]
        vd::mcon $c(2) $yXS h
        vd::mcon $xXP $ypad
        vd::mcon $xXSp $ypad
        vd::mcon $c(4) $ymp

        # --- right block poly: gate lines and contacts staggered on yC / yD ---
        set nt [expr {$yn + $dw}]
        for {set j 0} {$j < 8} {incr j} {
            set yy [expr {$j % 2 ? $yD : $yC}]
            vd::rect poly [expr {$h($j)-$L/2}] $nt [expr {$h($j)+$L/2}] $yy
            vd::polycon $h($j) $yy
            vd::pin [lindex $gates $j] locali [expr {$h($j)-0.085}] [expr {$yy-0.165}] [expr {$h($j)+0.085}] [expr {$yy+0.165}] input signal
        }
        # met1 contacts: XS and XP drains raised on li stubs above the F track; F on the diffusion contacts
        foreach j {0 5 7} { vd::rect locali [expr {$r($j)-0.085}] [expr {$yn+0.3}] [expr {$r($j)+0.085}] $ystub; vd::mcon $r($j) $ystub }
        set fcols [list $r(4) $r(6) $r(8)]
        if {$footed} {
            vd::mcon $c(3) $ymn
            foreach x $fcols { vd::mcon $x $ymn }
            vd::m1 $c(3) $yF $r(8) $yF
        } else {
            foreach x $fcols { vd::li $x 0 $x [expr {$yn+0.2}] }
        }

        # --- met1 ---
        set xv [r5 [expr {$xXP - 0.355}]]
        vd::m1 $xXP $ypad $xv $ypad $xv $yXP $r(7) $yXP                       ;# XP: contact, pFET drain, pull-down drains
        vd::m1 $r(5) $yXP $r(5) $ystub
        vd::m1 $r(7) $yXP $r(7) $ystub
        vd::m1 $c(2) $yXS $r(0) $yXS $r(0) $ystub                             ;# XS: pFET drain to series stack top
        vd::m1 $xXSp $yXS $xXSp $ypad                                         ;#     and to the keeper/inverter gates

        # --- pins ---
        vd::pin CLK locali [expr {$xCK-0.085}] [expr {$ypad-0.165}] [expr {$xCK+0.085}] [expr {$ypad+0.165}] input clock
        vd::pin $yp locali [expr {$c(0)-0.085}] 0.9 [expr {$c(0)+0.085}] 1.5 output signal
        vd::pin $ys locali [expr {$c(6)-0.085}] 0.9 [expr {$c(6)+0.085}] 1.5 output signal
        vd::finish "CORE"
    }
}
