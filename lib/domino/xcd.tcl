# xcd: drawing of the dual-rail Cross-Coupled Domino (XC-Domino) gates of the multiplier (cells/voltdom__xcd*):
# a clock/keeper/inverter block on the left and a pull-down strip on the right that each cell describes.
#
# Circuit (sizes from tech/domino.tcl via vd::dsize):
#   X (discharged when the function is 1, drives Y) and XN (discharged when it is 0, drives Y_N); precharge pFETs
#   (gate CLK, pre_w) on both; keeper KX (VPWR->X) gated by XN and KN (VPWR->XN) gated by X (xc_keeper_w/_l);
#   the clocked foot F->VGND (gate CLK, foot_w; F is VGND when footed=0); inverters X->Y, XN->Y_N (inv_n_w/_p_w).
# Left block, pFET strip (x grows right):  Y_N |iN:XN| VPWR |KX:XN| X |pX:CLK| VPWR |pN:CLK| XN |KN:X| VPWR |iX:X| Y
#   Neighbours share a contact column only when their widths are equal, else the strip splits (two columns of one
#   net 0.56 apart). A keeper wider than one finger holds (pdiff above y 1.44) is drawn as two equal fingers.
#   nFETs: inverter of XN under iN, foot under pX, inverter of X under iX (straight gates). One poly row at
#   ypad joins the gate pairs XN (iN, KX), CLK (pX, pN), X (KN, iX), one contact each.
# Pull-down strip: nFETs at the shared-column pitch 0.44, columns and gates given by the cell. Joins:
#   F columns: met1 y 0.45 (mcon on the diffusion contact) back to the foot;
#   X columns: li1 stubs to a met1 track at y 0.88, from the left block;
#   XN columns: the same track at 0.88 from the right end, where a li1 drop meets a li1 track at y 2.04 under the
#   VPWR rail that brings XN from the left block (met1 1.855 there). So no met1 runs above y 1.03 over the strip:
#   the router has the whole band over the input pins (docs/block.md: cell met1 boxing in pins slowed routing).
#   Inputs: poly only. A gate alone jogs to its pin's track; two neighbouring gates of one input join on a poly bar
#   just above the diffusion and rise on the track; gates further apart rise to a poly bar at y_o above every
#   other input's contact. Pins are li1 strips on the router's tracks (x = 0.23 + 0.46 k) from y 1.135 (0.17 over
#   the stubs' li1) to 1.785 (0.17 under the XN track), contacts at 1.22 or 1.70.

source [file join [file dirname [info script]] .. .. tech domino.tcl]

namespace eval xcd {
    proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
    variable yF 0.45 ymn 0.525 ystub 0.88 yX 1.50 yXN 1.855 yTop 2.04 plo 1.135 phi 1.785 clo 1.22 chi 1.70
    variable s

    # The left block; returns nothing, records in s: cN (Y column), xsv (X's drop), xb (XN's mcon), xF, sizes.
    proc front {cell} {
        variable s; variable yX; variable yXN
        set vd::cell $cell
        set kw [vd::dsize xc_keeper_w]; set kl [vd::dsize xc_keeper_l]
        set pw [vd::dsize pre_w]; set fw [vd::dsize foot_w]; set dw [vd::dsize pd_w]
        set inw [vd::dsize inv_n_w]; set ipw [vd::dsize inv_p_w]; set footed [vd::dsize footed]
        set L 0.15; set yn [vd::tmpl ndiff_y]; set ypt [vd::tmpl pdiff_top]; set H [vd::tmpl height]
        set wmax [expr {$ypt - [vd::tmpl nwell_y] - 0.31}]
        foreach {k v} [list pre_w $pw inv_p_w $ipw] {
            if {$v > $wmax + 1e-6} { vd::fail $k "$v above $wmax: a pFET finger keeps pdiff above y 1.44" }
        }
        # end pFETs: their psdm keeps 0.38 from a neighbouring tap's ptap implant (top y 1.065)
        if {$ipw > 0.53 + 1e-6} { vd::fail inv_p_w "$ipw above 0.53 (end pFET psdm near a tap's implant)" }
        set kf 1
        if {$kw > $wmax + 1e-6} {
            set kf 2
            if {$kw / 2.0 < [vd::rule w_min] - 1e-6 || $kw / 2.0 > $wmax + 1e-6} { vd::fail xc_keeper_w "$kw: one finger to $wmax, two of 0.42 .. $wmax" }
            if {abs([g [expr {$kw / 2.0}]] * 2 - $kw) > 1e-6} { vd::fail xc_keeper_w "$kw: half width off the grid" }
        }
        if {$kl > 0.5 + 1e-6} { vd::fail xc_keeper_l "$kl above 0.5" }
        set kfw [g [expr {$kw / $kf}]]
        set ntop [expr {$yn + max($inw, $fw)}]
        if {$ntop > 0.79 + 1e-6} { vd::fail inv_n_w "ndiff top $ntop above 0.79" }
        if {$yn + $dw > 0.79 + 1e-6} { vd::fail pd_w "ndiff top above 0.79" }
        set ypad [g [expr {$ntop + 0.355}]]
        # pFET strip {role w l leftnet rightnet}
        set pdev [list [list iN $ipw $L Y_N VPWR]]
        if {$kf == 1} { lappend pdev [list KX $kw $kl VPWR X] } else { lappend pdev [list KX $kfw $kl VPWR X] [list KX $kfw $kl X VPWR] }
        lappend pdev [list pX $pw $L X VPWR] [list pN $pw $L VPWR XN]
        if {$kf == 1} { lappend pdev [list KN $kw $kl XN VPWR] } else { lappend pdev [list KN $kfw $kl VPWR XN] [list KN $kfw $kl XN VPWR] }
        lappend pdev [list iX $ipw $L VPWR Y]
        set cols {}; set x 0.28; set prev {}; set i 0
        foreach d $pdev {
            lassign $d rl w l ln rn
            if {$prev eq ""} {
                lappend cols [list $x $ln [expr {$ypt - $w}]]
            } elseif {[lindex $prev 2] ne $ln || abs([lindex $prev 0] - $w) > 1e-6} {
                set x [g [expr {$x + 0.56}]]
                lappend cols [list $x $ln [expr {$ypt - $w}]]
            } else {
                lset cols end 2 [expr {min([lindex $cols end 2], $ypt - $w)}]
            }
            set gx($i) [g [expr {$x + 0.145 + $l / 2.0}]]
            set role($i) $rl; set pwa($i) $w; set pl($i) $l
            set x [g [expr {$gx($i) + $l / 2.0 + 0.145}]]
            lappend cols [list $x $rn [expr {$ypt - $w}]]
            set prev [list $w $l $rn]
            incr i
        }
        set np $i
        for {set i 0} {$i < $np} {incr i} { dict lappend idx $role($i) $i }
        set iN [dict get $idx iN]; set iX [dict get $idx iX]; set ipX [dict get $idx pX]; set ipN [dict get $idx pN]
        set iKX [dict get $idx KX]; set iKN [dict get $idx KN]
        for {set i 0} {$i < $np} {incr i} { vd::pmos $gx($i) $ypt $pwa($i) $pl($i) }
        set gN $gx($iN); set gF $gx($ipX); set gX $gx($iX)
        vd::nmos $gN $yn $inw
        if {$footed} {
            vd::nmos $gF $yn $fw
            set a [expr {$gN + 0.22}]; set b [expr {$gF - 0.22}]
            if {$b - $a < 0.56 - 1e-6} { vd::rect ndiff $a $yn $b [expr {$yn + min($inw, $fw)}] }
        }
        vd::nmos $gX $yn $inw
        # poly: inverter and foot gates straight up, the others down to the poly row
        set pbi [expr {$ypt - $ipw}]
        foreach k [list $gN $gX] { vd::rect poly [expr {$k - $L/2}] [expr {$yn + $inw}] [expr {$k + $L/2}] $pbi }
        vd::rect poly [expr {$gF - $L/2}] [expr {$footed ? $yn + $fw : $ypad}] [expr {$gF + $L/2}] [expr {$ypt - $pw}]
        foreach k [concat $ipN $iKX $iKN] {
            vd::rect poly [expr {$gx($k) - $pl($k)/2}] [expr {$ypad - 0.075}] [expr {$gx($k) + $pl($k)/2}] [expr {$ypt - $pwa($k)}]
        }
        set k1 [lindex $iKX 0]; set k2 [lindex $iKN 0]
        set xXN [g [expr {$gx($k1) - 0.02}]]; set xCK [g [expr {$gF + 0.02}]]; set xXc $gx($k2)
        set kl1 [lindex $iKX end]
        vd::rect poly [expr {$gN - $L/2}] [expr {$ypad - 0.075}] [expr {$gx($kl1) + $pl($kl1)/2}] [expr {$ypad + 0.075}]
        vd::rect poly [expr {$gF - $L/2}] [expr {$ypad - 0.075}] [expr {$gx($ipN) + $L/2}] [expr {$ypad + 0.075}]
        vd::rect poly [expr {$gx($k2) - $pl($k2)/2}] [expr {$ypad - 0.075}] [expr {$gX + $L/2}] [expr {$ypad + 0.075}]
        foreach xc [list $xXN $xCK $xXc] { vd::polycon $xc $ypad }
        # li1 of the columns
        set c0 [lindex $cols 0 0]; set cN [lindex $cols end 0]
        vd::li $c0 [expr {$yn + 0.07}] $c0 [expr {$ypt - 0.07}]
        vd::li $cN [expr {$yn + 0.07}] $cN [expr {$ypt - 0.07}]
        set xfirst ""; set xnl {}
        foreach col [lrange $cols 1 end-1] {
            lassign $col cx net pb
            switch $net {
                VPWR { vd::li $cx [expr {$ypt - 0.2}] $cx $H }
                X {
                    if {$pb > $yX} { vd::rect locali [expr {$cx - 0.085}] [expr {$yX - 0.085}] [expr {$cx + 0.085}] [expr {$pb + 0.02}] }
                    vd::mcon $cx $yX h
                    if {$xfirst eq ""} { set xfirst $cx }
                }
                XN { vd::mcon $cx $yXN; lappend xnl $cx }
            }
        }
        vd::li [expr {$gN + 0.22}] 0 [expr {$gN + 0.22}] [expr {$yn + 0.2}]
        if {$footed} { vd::li [expr {$gF - 0.22}] 0 [expr {$gF - 0.22}] [expr {$yn + 0.2}] }
        vd::li [expr {$gX - 0.22}] 0 [expr {$gX - 0.22}] [expr {$yn + 0.2}]
        vd::mcon $xXN $ypad
        vd::mcon $xXc $ypad
        # met1: XN from its contact (left of it) up to 1.855, along the XN columns to the strip's li1 track;
        # X from its columns at 1.50 to the contact and down beside Y to the 0.88 track
        set xv [g [expr {$xXN - 0.355}]]
        set xsv [g [expr {$cN + 0.355}]]
        set xb $xsv
        vd::m1 $xXN $ypad $xv $ypad $xv $yXN $xb $yXN
        vd::m1 $xfirst $yX $xsv $yX $xsv [set ::xcd::ystub]
        vd::m1 $xXc $yX $xXc $ypad
        # XN onto li1: an mcon at (xb, 1.855) whose li1 pad reaches the 2.04 track
        vd::mcon $xb $yXN
        vd::node X metal1 $xsv $yX
        vd::node XN metal1 $xv $yXN
        set xF [g [expr {$gF + 0.22}]]
        if {$footed} { vd::mcon $xF [set ::xcd::ymn] }
        vd::pin CLK locali [expr {$xCK - 0.085}] [expr {$ypad - 0.165}] [expr {$xCK + 0.085}] [expr {$ypad + 0.165}] input clock
        vd::pin Y_N locali [expr {$c0 - 0.085}] 0.9 [expr {$c0 + 0.085}] 1.5 output signal
        vd::pin Y locali [expr {$cN - 0.085}] 0.9 [expr {$cN + 0.085}] 1.5 output signal
        # Y sits in a met1 pocket (F below, X above and right): offered on a met1 pad too
        set yb [expr {[set ::xcd::yF] + 0.07 + 0.17}]; set yt [expr {$yX - 0.07 - 0.17}]
        vd::mcon $cN [g [expr {($yb + $yt) / 2.0}]]
        vd::rect metal1 [expr {$cN - 0.145}] $yb [expr {$cN + 0.145}] $yt
        set pmin [tcl::mathfunc::min {*}[lmap col $cols {lindex $col 2}]]
        set s [dict create cN $cN c0 $c0 xsv $xsv xb $xb xF $xF footed $footed dw $dw yn $yn pmin $pmin]
    }

    # Track x of track k (cell coordinates) and the first track at or right of x.
    proc track {k} { return [g [expr {[vd::tmpl site_width] * ($k + 0.5)}]] }
    proc track_at {x} { return [expr {int(ceil($x / [vd::tmpl site_width] - 0.5 - 1e-6))}] }

    # The track of every pin for a strip whose first column is at r0: {name k ...}, or {} when one does not fit.
    # A pin's track is the one nearest its gates' middle, moved by n when the pin gives +n/-n. Fits: a single gate
    # within 0.08 of its track (its jog keeps 0.21 from the next gate line), a pair's 0.33 riser within 0.21 of the
    # pair's middle (0.21 from the gate lines beside it), every track used once, two contacts of one level (0.33 pads,
    # 0.13 apart on neighbouring tracks) at least two tracks apart.
    proc assign {pins r0} {
        variable chi
        set pw [vd::tmpl site_width]; set out {}; set lv {}
        foreach p $pins {
            lassign $p name kind gl tk level
            set xs [lmap i $gl {expr {$r0 + 0.22 + 0.44 * $i}}]
            set xm [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set k [expr {round($xm / $pw - 0.5) + ([string is integer -strict $tk] ? $tk : 0)}]
            set off [expr {abs($pw * ($k + 0.5) - $xm)}]
            if {$kind eq "single" && $off > 0.08 + 1e-6} { return {} }
            if {$kind eq "pair" && $off > 0.21 + 1e-6} { return {} }
            set l [expr {$kind eq "outer" ? "hi" : $level}]
            foreach {n2 k2} $out { if {$k2 == $k} { return {} } }
            foreach {k2 l2} $lv { if {$l2 eq $l && abs($k2 - $k) < 2} { return {} } }
            lappend out $name $k; lappend lv $k $l
        }
        return $out
    }

    # The cell: front block, then the pull-down strip.
    #   cols: nets of the contact columns (X, XN, F, anything else is an inner node), one more than gates;
    #   gates: input of each gate; shift: extra x of the strip (tunes the gates' phase against the tracks);
    #   pins: {name kind gateindices track level}: kind single (one gate, jogs to the track), pair (two
    #   neighbouring gates on a low bar, riser on the track), outer (gates rise to a bar at y_o, contact on it);
    #   level lo|hi (contact y 1.22 / 1.70; outer pins take 1.70).
    proc draw {cell cols gates pins {shift auto}} {
        variable s; variable yF; variable ymn; variable ystub; variable yTop; variable plo; variable phi; variable clo; variable chi
        front $cell
        set ng [llength $gates]
        if {[llength $cols] != $ng + 1} { vd::fail cols "[llength $cols] columns for $ng gates" }
        set L 0.15; set yn [dict get $s yn]; set dw [dict get $s dw]; set nt [expr {$yn + $dw}]
        # the strip's phase against the tracks: the smallest extra shift (0.005 steps) at which every pin finds its
        # track (assign), unless the cell gives one
        set base [expr {[dict get $s cN] + 0.56}]
        if {$shift eq "auto"} {
            set ok 0
            for {set k 0} {$k < 93 && !$ok} {incr k} {
                set shift [expr {$k * 0.005}]
                set ok [expr {[llength [assign $pins [expr {$base + $shift}]]] > 0}]
            }
            if {!$ok} { vd::fail shift "no strip position gives every pin a track (single gates within 0.08, pair risers within 0.21, contacts of one level two tracks apart)" }
        }
        set r0 [g [expr {$base + $shift}]]
        set tks [assign $pins $r0]
        if {![llength $tks]} { vd::fail shift "$shift: not every pin finds its track at this strip position" }
        puts "xcd: $cell strip from $r0 (shift $shift)"
        for {set j 0} {$j <= $ng} {incr j} { set r($j) [g [expr {$r0 + 0.44 * $j}]] }
        for {set j 0} {$j < $ng} {incr j} { set h($j) [g [expr {$r($j) + 0.22}]] }
        # XN's drop: the last column when it is XN, else 0.44 right of the last column
        set last [lindex $cols end]
        set xd [expr {$last eq "XN" ? $r($ng) : [g [expr {$r($ng) + 0.44}]]}]
        set xr [expr {max($r($ng) + 0.145 + 0.135, $xd + 0.085 + 0.085)}]
        set sites [expr {int(ceil($xr / [vd::tmpl site_width] - 1e-6))}]
        for {set j 0} {$j < $ng} {incr j} { vd::nmos $h($j) $yn $dw }
        # --- inputs ---
        set yj [expr {$nt + 0.075}]
        set used {}
        foreach p $pins {
            lassign $p name kind gl tk level
            set t [track [dict get $tks $name]]
            foreach j $gl { if {$j in $used} { vd::fail pins "gate $j used twice" }; lappend used $j
                if {[lindex $gates $j] ne $name} { vd::fail pins "gate $j is [lindex $gates $j], not $name" } }
            set yc [expr {$level eq "hi" ? $chi : $clo}]
            switch $kind {
                single {
                    set j [lindex $gl 0]
                    vd::rect poly [expr {$h($j) - $L/2}] $nt [expr {$h($j) + $L/2}] [expr {$yj + $L}]
                    vd::rect poly [expr {min($h($j), $t) - $L/2}] $yj [expr {max($h($j), $t) + $L/2}] [expr {$yj + $L}]
                    if {$yc - 0.135 - ($yj + $L) < 0.21 - 1e-6} {
                        # a low pad: jog and riser one rectangle (h..t), so the pad leaves no notch over the jog (poly.2)
                        vd::rect poly [expr {min($h($j), $t) - $L/2}] $yj [expr {max($h($j), $t) + $L/2}] $yc
                    } else {
                        vd::rect poly [expr {$t - $L/2}] $yj [expr {$t + $L/2}] $yc
                    }
                }
                pair {
                    lassign $gl j k
                    if {$k != $j + 1} { vd::fail pins "$name: a pair is two neighbouring gates" }
                    foreach i [list $j $k] { vd::rect poly [expr {$h($i) - $L/2}] $nt [expr {$h($i) + $L/2}] [expr {$yj + $L}] }
                    vd::rect poly [expr {min($h($j), $t) - $L/2}] $yj [expr {max($h($k), $t) + $L/2}] [expr {$yj + $L}]
                    # the riser as wide as the pad (0.33): a narrower one leaves notches under the pad (poly.2)
                    vd::rect poly [expr {$t - 0.165}] $yj [expr {$t + 0.165}] $yc
                }
                outer {
                    set yo [expr {$chi - 0.06}]; set yc $chi
                    set xs [lmap i $gl {set h($i)}]
                    foreach x $xs { vd::rect poly [expr {$x - $L/2}] $nt [expr {$x + $L/2}] [expr {$yo + 0.075}] }
                    set xa [tcl::mathfunc::min {*}$xs $t]; set xz [tcl::mathfunc::max {*}$xs $t]
                    vd::rect poly [expr {$xa - $L/2}] [expr {$yo - 0.075}] [expr {$xz + $L/2}] [expr {$yo + 0.075}]
                }
                default { vd::fail pins "$name: kind $kind" }
            }
            vd::polycon $t $yc h
            vd::pin $name locali [expr {$t - 0.085}] $plo [expr {$t + 0.085}] $phi input signal
        }
        if {[llength $used] != $ng} { vd::fail pins "[expr {$ng - [llength $used]}] gates without a pin" }
        # --- columns ---
        set xs {}; set ns {}; set fs {}
        for {set j 0} {$j <= $ng} {incr j} {
            switch [lindex $cols $j] {
                X { lappend xs $r($j) }
                XN { lappend ns $r($j) }
                F { lappend fs $r($j) }
            }
        }
        foreach x [concat $xs $ns] {
            vd::rect locali [expr {$x - 0.085}] [expr {$nt - 0.1}] [expr {$x + 0.085}] [expr {$ystub + 0.085}]
            vd::mcon $x $ystub h
        }
        if {[llength $xs]} {
            vd::m1 [dict get $s xsv] $ystub [tcl::mathfunc::max {*}$xs] $ystub
            # X's drop beside Y and the first X column's mcon pad apart by less than 0.14: one met1 shape, no notch (m1.2)
            set x1 [tcl::mathfunc::min {*}$xs]
            set gap [expr {$x1 - 0.145 - ([dict get $s xsv] + 0.07)}]
            if {$gap > 1e-6 && $gap < 0.14 - 1e-6} {
                vd::rect metal1 [expr {[dict get $s xsv] - 0.07}] [expr {$ystub - 0.145}] [expr {$x1 + 0.145}] [expr {$ystub + 0.145}]
            }
        }
        if {![llength $ns]} { vd::fail cols "no XN column" }
        vd::m1 [tcl::mathfunc::min {*}$ns] $ystub $xd $ystub
        if {$xd != $r($ng)} { vd::mcon $xd $ystub h }
        # the drop and the top li1 track
        vd::li $xd $ystub $xd $yTop
        vd::li [dict get $s xb] $yTop $xd $yTop
        if {[dict get $s footed]} {
            foreach x $fs { vd::mcon $x $ymn }
            vd::m1 [dict get $s xF] $yF [tcl::mathfunc::max {*}$fs] $yF
        } else {
            foreach x $fs { vd::li $x 0 $x [expr {$yn + 0.2}] }
        }
        return $sites
    }

    # Draw a whole cell (arguments as draw): the width is known only once the strip is laid out, so the cell
    # starts one site wide and takes its width before the row template (rails, wells, implants) is added.
    proc cell {name cols gates pins {shift auto}} {
        variable s
        vd::begin $name 1
        set sites [draw $name $cols $gates $pins $shift]
        set vd::width [expr {$sites * [vd::tmpl site_width]}]
        vd::finish CORE
        # one psdm mask hint over the pFET strip down to its lowest implant edge: pFETs of different widths
        # would otherwise leave psdm steps narrower than psdm.2
        set hint [dict get $vd::maskhints PSDM]
        lappend hint {*}[lmap v [list [expr {[dict get $s c0] + 0.19}] [expr {[dict get $s pmin] - 0.125}] \
            [expr {[dict get $s cN] - 0.19}] [vd::tmpl pdiff_top]] {expr {round([magic::u2i $v])}}]
        dict set vd::maskhints PSDM $hint
        property MASKHINTS_PSDM $hint
    }
}
