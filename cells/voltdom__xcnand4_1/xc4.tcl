# xc4: layout of a 4-input Cross-Coupled Domino (XC-Domino) cell, shared by voltdom__xcnand4_1 and voltdom__xcnor4_1.
#
# Circuit (sizes from tech/domino.tcl via vd::dsize):
#   XS: dynamic node discharged by the SERIES stack s1..s4 (s1 next to XS), XP: node discharged by the PARALLEL p1..p4.
#   Precharge pFETs (gate CLK, pre_w) on XS and XP; keeper KS (VPWR->XS) gated by XP, keeper KP (VPWR->XP) gated
#   by XS (xc_keeper_w / xc_keeper_l); shared clocked foot nFET F->VGND (gate CLK) when `footed` is 1 (otherwise F
#   is VGND); output inverters XS->ys_pin and XP->yp_pin (inv_n_w / inv_p_w).
# Floor plan (x grows right):
#   left block  - pFET strip  YP |invP:XP| VPWR |KS:XP| XS |preS:CLK| VPWR |preP:CLK| XP |KP:XS| VPWR |invS:XS| YS
#                 Neighbours share a diffusion contact column only when their widths are equal; otherwise the strip
#                 is split there (two columns of the same net 0.56 apart), so any mix of widths is DRC clean.
#                 A keeper wider than 0.66 (pdiff bottom 1.44 of the row) is folded into two equal fingers
#                 (VPWR|K|node|K|VPWR), so xc_keeper_w may be 0.42..0.66 or 0.84..1.32; other pFETs 0.42..0.66.
#                 nFETs under it: inverter of XP (under invP), foot (under preS), inverter of XS (under invS);
#                 those three gates run straight from nFET to pFET. One row of poly at y=ypad joins the gate pairs
#                 XP (invP, KS), CLK (preS, preP), XS (KP, invS), with one poly contact each (on KS, preS, KP).
#   right block - the pull-down strip  XS |s1|n1|s2|n2|s3|n3|s4| F |p4| XP |p3| F |p2| XP |p1| F  with no pFET above,
#                 so its gate contacts stagger on two levels.
# Wiring: li1 for rails, outputs and XS drain stubs; met1 tracks: F at y=0.45, XS at 1.50, XP at 1.855.
#   Pin access: the pull-down drains meet met1 at y 0.88 (XP via the cell's right end, XS left of the stack), so
#   no met1 runs beside an input pin below the XP track; upper-level input pins reach down in li1 to the lower level.
# Variant VD_CUT_KEEPER=1 (voltdom__xcnand4_1_cutkeeper, a damaged copy for the hold test): the gate of keeper KS
# (the keeper of XS, the series-stack node that takes the charge-sharing hit) is not joined to the XP poly row; it
# floats. XP reaches the invP gate from a contact of its own.

source [file join [file dirname [info script]] .. .. tech domino.tcl]

namespace eval xc4 {
    proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# snap to the 0.005 grid

    # cell: name; ser: gates of the series stack from XS down to F; par: gates of the parallel fingers;
    # ys/yp: output pins driven from XS/XP.
    proc draw {cell ser par ys yp} {
        set cut [expr {[info exists ::env(VD_CUT_KEEPER)] && $::env(VD_CUT_KEEPER) eq "1"}]
        if {$cut} { set cell ${cell}_cutkeeper }
        set vd::cell $cell   ;# so size errors name the cell
        set kw [vd::dsize xc_keeper_w]; set kl [vd::dsize xc_keeper_l]
        set pw [vd::dsize pre_w];    set fw [vd::dsize foot_w]
        set dw [vd::dsize pd_w];     set inw [vd::dsize inv_n_w]; set ipw [vd::dsize inv_p_w]
        set footed [vd::dsize footed]
        set L 0.15
        set yn [vd::tmpl ndiff_y]; set yp_top [vd::tmpl pdiff_top]; set H [vd::tmpl height]
        # widest single pFET finger: pdiff bottom no lower than nwell_y + 0.31 (the generator's well, 1.44)
        set wmax [expr {$yp_top - [vd::tmpl nwell_y] - 0.31}]
        foreach {k v} [list pre_w $pw inv_p_w $ipw] {
            if {$v > $wmax + 1e-6} { vd::fail $k "$v above $wmax: one pFET finger must keep pdiff above y 1.44" }
        }
        # the inverter pFETs sit at the cell ends: their psdm must stay 0.38 (psdm.1) from a tap's ptap implant
        # (top at y 1.065), so pdiff no lower than 1.57
        if {$ipw > 0.53 + 1e-6} { vd::fail inv_p_w "$ipw above 0.53: an end pFET's psdm would come within 0.38 of a tap's psdm" }
        set kf 1
        if {$kw > $wmax + 1e-6} {
            set kf 2
            if {$kw / 2.0 < [vd::rule w_min] - 1e-6 || $kw / 2.0 > $wmax + 1e-6} {
                vd::fail xc_keeper_w "$kw: one finger holds at most $wmax, two fingers need 2 x 0.42 .. 2 x $wmax"
            }
            if {abs([r5 [expr {$kw / 2.0}]] * 2 - $kw) > 1e-6} { vd::fail xc_keeper_w "$kw: half width off the grid" }
        }
        if {$kl > 0.5 + 1e-6} { vd::fail xc_keeper_l "$kl above 0.5 (floor plan checked to 0.5)" }
        set kfw [r5 [expr {$kw / $kf}]]
        set ntop [expr {$yn + max($inw, $fw)}]                ;# highest ndiff edge of the left block
        if {$ntop > 0.79 + 1e-6} { vd::fail inv_n_w "ndiff top $ntop above 0.79" }
        set ypad [r5 [expr {$ntop + 0.355}]]                  ;# poly row: contacts and the bars joining gate pairs
        # li1 bus of the pull-down drains: 0.17 above the li1 of their diffusion contacts (0.02 above the diffusion)
        set ybus [r5 [expr {$yn + $dw + 0.02 + 0.17 + 0.085}]]
        # right block contact levels: pads 0.21 above the poly jogs, and the pins' li1 (0.165 below the lower
        # contact) 0.17 above the drain bus
        set yC [r5 [expr {max($ypad + 0.30, $ybus + 0.085 + 0.17 + 0.165)}]]
        set yD [r5 [expr {$yC + 0.54}]]
        set yF 0.45; set yXS 1.50; set yXP 1.855; set ymn 0.525

        # --- pFET strip: devices {role w l leftnet rightnet} ---
        set pdev [list [list invP $ipw $L $yp VPWR]]
        if {$kf == 1} { lappend pdev [list KS $kw $kl VPWR XS] } else { lappend pdev [list KS $kfw $kl VPWR XS] [list KS $kfw $kl XS VPWR] }
        lappend pdev [list preS $pw $L XS VPWR] [list preP $pw $L VPWR XP]
        if {$kf == 1} { lappend pdev [list KP $kw $kl XP VPWR] } else { lappend pdev [list KP $kfw $kl VPWR XP] [list KP $kfw $kl XP VPWR] }
        lappend pdev [list invS $ipw $L VPWR $ys]
        # damaged copy: the cut keeper's gate must end 0.21 above the XP poly row; when its end cap comes lower
        # (a single finger wider than about 0.54), the strip splits after invP so the XP contact sits beside it
        set cutsplit [expr {$cut && $yp_top - $kfw - 0.13 - ($ypad + 0.165) < 0.21 - 1e-6}]
        # columns: list of {x net pbot}; gates g(i)
        set cols {}
        set x 0.28
        set prev {}
        set i 0
        foreach d $pdev {
            lassign $d rl w l ln rn
            if {$prev ne ""} {
                lassign $prev w0 l0 prn
                if {!($prn eq $ln && abs($w0 - $w) < 1e-6) || ($rl eq "KS" && $prev_rl eq "invP" && $cutsplit)} {
                    # split: the previous device's right column stays, this one starts 0.56 further
                    set x [r5 [expr {$x + 0.56}]]
                    lappend cols [list $x $ln [expr {$yp_top - $w}]]
                } else {
                    # shared column: its diffusion bottom is the lower of the two
                    lset cols end 2 [expr {min([lindex $cols end 2], $yp_top - $w)}]
                }
            } else {
                lappend cols [list $x $ln [expr {$yp_top - $w}]]
            }
            set g($i) [r5 [expr {$x + 0.145 + $l / 2.0}]]
            set role($i) $rl; set pwa($i) $w; set pl($i) $l
            set x [r5 [expr {$g($i) + $l / 2.0 + 0.145}]]
            lappend cols [list $x $rn [expr {$yp_top - $w}]]
            set prev [list $w $l $rn]; set prev_rl $rl
            incr i
        }
        set np $i
        set xlast $x
        set idx {}
        for {set i 0} {$i < $np} {incr i} { dict lappend idx $role($i) $i }
        set iP [dict get $idx invP]; set iS [dict get $idx invS]; set iPre [lindex [dict get $idx preS] 0]
        set iPreP [lindex [dict get $idx preP] 0]
        set iKS [dict get $idx KS]; set iKP [dict get $idx KP]

        # right block contact centres r(j) and gates h(j)
        # Input pins on the router's vertical tracks (met2/li1, x = 0.23 + 0.46 k in the cell): the gates are
        # 0.44 apart (shared contacts), so each gate's poly jogs above the diffusion to its contact on track t(j);
        # the offsets t(j) - h(j) run from -0.07 to +0.07 (0.02 a gate) so a jog keeps 0.22 from the next gate
        # line (poly.2 0.21). Off-track pins 0.44 apart blocked two met2 tracks each and left the router shorts
        # over the cell. The block starts at the first track t0 that leaves r(0) 0.56 from the last column.
        set pitch [vd::tmpl site_width]
        set t0 [expr {ceil(($xlast + 0.56 + 0.15 - $pitch / 2.0) / $pitch - 1e-6) * $pitch + $pitch / 2.0}]
        set r(0) [r5 [expr {$t0 - 0.15}]]
        for {set j 0} {$j < 8} {incr j} {
            set h($j) [r5 [expr {$r($j) + 0.22}]]
            set r([expr {$j+1}]) [r5 [expr {$r($j) + 0.44}]]
            set t($j) [r5 [expr {$t0 + $j * $pitch}]]
        }
        set sites [expr {int(ceil(max($r(8) + 0.145 + 0.135, $t(7) + 0.49 + 0.085 + 0.085) / [vd::tmpl site_width] - 1e-6))}]
        vd::begin $cell $sites

        for {set i 0} {$i < $np} {incr i} { vd::pmos $g($i) $yp_top $pwa($i) $pl($i) }
        # nFETs of the left block: inverter of XP under invP, foot under preS, inverter of XS under invS
        set gP $g($iP); set gF $g($iPre); set gS $g($iS)
        vd::nmos $gP $yn $inw
        if {$footed} {
            vd::nmos $gF $yn $fw
            # VGND columns of the XP inverter and of the foot: one diffusion when closer than diffusion spacing
            set a [expr {$gP + 0.22}]; set b [expr {$gF - 0.22}]
            if {$b - $a < 0.56 - 1e-6} { vd::rect ndiff $a $yn $b [expr {$yn + min($inw, $fw)}] }
        }
        vd::nmos $gS $yn $inw

        # --- poly of the left block ---
        set pbot_i [expr {$yp_top - $ipw}]
        foreach k [list $gP $gS] { vd::rect poly [expr {$k-$L/2}] [expr {$yn+$inw}] [expr {$k+$L/2}] $pbot_i }
        set pbot_pre [expr {$yp_top - $pw}]
        if {$footed} {
            vd::rect poly [expr {$gF-$L/2}] [expr {$yn+$fw}] [expr {$gF+$L/2}] $pbot_pre
        } else {
            vd::rect poly [expr {$gF-$L/2}] $ypad [expr {$gF+$L/2}] $pbot_pre
        }
        # preP and keeper gates come down from their pFETs to the poly row
        set down [concat $iPreP $iKP]
        if {!$cut} { lappend down {*}$iKS }
        foreach k $down {
            vd::rect poly [expr {$g($k)-$pl($k)/2}] [expr {$ypad-0.075}] [expr {$g($k)+$pl($k)/2}] [expr {$yp_top - $pwa($k)}]
        }
        # contacts: XP on the first KS gate, CLK on the foot gate, XS on the first KP gate (pushed 0.02 apart
        # where two contacts sit on gates 0.44 apart, so their 0.27 pads keep poly spacing)
        set k1 [lindex $iKS 0]; set k2 [lindex $iKP 0]
        set xXP [r5 [expr {$g($k1) - 0.02}]]; set xCK [r5 [expr {$gF + 0.02}]]; set xXSp $g($k2)
        # poly row bars: XP invP..last KS, CLK preS..preP, XS first KP..invS
        vd::rect poly [expr {$gF-$L/2}] [expr {$ypad-0.075}] [expr {$g($iPreP) + $L/2}] [expr {$ypad+0.075}]
        vd::rect poly [expr {$g($k2)-$pl($k2)/2}] [expr {$ypad-0.075}] [expr {$gS+$L/2}] [expr {$ypad+0.075}]
        if {$cut} {
            # damaged copy: XP reaches invP from a contact of its own (where the first KS gate would take it,
            # 0.44 right of invP); KS's gate ends at its end cap and floats
            set xXP [r5 [expr {$gP + 0.42}]]
            if {$xXP + 0.135 + 0.21 > $xCK - 0.135 + 1e-6} { vd::fail VD_CUT_KEEPER "no room for the XP contact" }
            foreach k $iKS {
                if {$cutsplit && $g($k) - $pl($k)/2 - 0.21 < $xXP + 0.135 - 1e-6} { vd::fail VD_CUT_KEEPER "cut keeper gate too close to the XP contact" }
            }
            vd::rect poly [expr {$gP-$L/2}] [expr {$ypad-0.075}] [expr {$xXP+0.075}] [expr {$ypad+0.075}]
        } else {
            vd::rect poly [expr {$gP-$L/2}] [expr {$ypad-0.075}] [expr {$g([lindex $iKS end]) + $pl([lindex $iKS end])/2}] [expr {$ypad+0.075}]
        }
        vd::polycon $xXP $ypad
        vd::polycon $xCK $ypad
        vd::polycon $xXSp $ypad

        # --- li and met1 of the left block's columns ---
        set c0 [lindex $cols 0 0]; set cN [lindex $cols end 0]
        vd::li $c0 [expr {$yn+0.07}] $c0 [expr {$yp_top-0.07}]           ;# YP output
        vd::li $cN [expr {$yn+0.07}] $cN [expr {$yp_top-0.07}]           ;# YS output
        set xsfirst ""
        foreach col [lrange $cols 1 end-1] {
            lassign $col cx net pb
            switch $net {
                VPWR { vd::li $cx [expr {$yp_top-0.2}] $cx $H }
                XS {
                    if {$pb > $yXS} { vd::rect locali [expr {$cx-0.085}] [expr {$yXS-0.085}] [expr {$cx+0.085}] [expr {$pb+0.02}] }
                    vd::mcon $cx $yXS h
                    if {$xsfirst eq ""} { set xsfirst $cx }
                }
                XP { vd::mcon $cx $yXP }
            }
        }
        # VGND of the nFETs (inverters' right/left columns, foot's left column)
        vd::li [expr {$gP+0.22}] 0 [expr {$gP+0.22}] [expr {$yn+0.2}]
        if {$footed} { vd::li [expr {$gF-0.22}] 0 [expr {$gF-0.22}] [expr {$yn+0.2}] }
        vd::li [expr {$gS-0.22}] 0 [expr {$gS-0.22}] [expr {$yn+0.2}]
        vd::mcon $xXP $ypad
        vd::mcon $xXSp $ypad

        # --- right block poly: gate lines and contacts staggered on yC / yD ---
        set gates [concat $ser [lreverse $par]]
        for {set j 0} {$j < 8} {incr j} { vd::nmos $h($j) $yn $dw }
        set nt [expr {$yn + $dw}]
        for {set j 0} {$j < 8} {incr j} {
            set yy [expr {$j % 2 ? $yD : $yC}]
            # gate line up to a jog 0.13 above the diffusion (poly end cap), the jog to t(j), then up to the contact
            set yj [expr {$nt + 0.13}]
            vd::rect poly [expr {$h($j)-$L/2}] $nt [expr {$h($j)+$L/2}] [expr {$yj+$L}]
            vd::rect poly [expr {$h($j)-$L/2}] $yj [expr {$t($j)+$L/2}] [expr {$yj+$L}]
            vd::rect poly [expr {$t($j)-$L/2}] $yj [expr {$t($j)+$L/2}] $yy
            vd::polycon $t($j) $yy
            # pins on the upper level reach down in li1 to the lower level, so every input pin has room for a
            # router's mcon + met1 pad below the XP track (y 1.785) and clear of the low met1 tracks
            # every pin spans both contact levels (the lower-level pins reach up past their contact too), so
            # neighbouring pins can land at different heights: the router's pads and via1s then stagger
            vd::pin [lindex $gates $j] locali [expr {$t($j)-0.085}] [expr {$yC-0.165}] [expr {$t($j)+0.085}] [expr {$yD+0.165}] input signal
        }
        # met1 contacts: XS and XP drains raised on li stubs above the F track; F on the diffusion contacts
        # (mcon li1 pad horizontal: its top stays 0.175 below the input pins' li1)
        set fcols [list $r(4) $r(6) $r(8)]
        set xF [expr {$gF + 0.22}]
        if {$footed} {
            vd::mcon $xF $ymn
            foreach x $fcols { vd::mcon $x $ymn }
            vd::m1 $xF $yF $r(8) $yF
        } else {
            foreach x $fcols { vd::li $x 0 $x [expr {$yn+0.2}] }
        }

        # --- met1 ---
        # No met1 runs beside an input pin's lower part: XP reaches the pull-down drains from the right end of
        # the cell (vertical 0.355 right of the last gate, beyond the pins' pads) on a low track at y ystub;
        # XS comes down left of the stack (0.39 right of the Y_N column, 0.17 left of r(0)) to the same level.
        set xv [r5 [expr {$xXP - 0.355}]]
        # XP's drop at the right end is li1 (0.17 from the last F column), not met1: a met1 drop there closed
        # the pins' met1 band (y 1.17..1.64) at the cell edge, and the router shorted the last pin's exits into it.
        # Its mcon pads are 0.23 wide (m1.4 0.03 each side in x; the met1 wires meet m1.6) so they keep 0.07
        # from the cell edge.
        set xpe [r5 [expr {$t(7) + 0.49}]]
        # XS comes down as far left as the ys met1 pad allows (m1.2), which keeps pin A's landings clear of it
        set xsv [r5 [expr {$cN + 0.145 + 0.14 + 0.07}]]
        # the XP track runs 0.14 under the VPWR rail (its mcon pads at yXP overlap it): the upper input pins
        # keep landings up to y 1.72 below it
        set yXT [expr {[vd::tmpl height] - 0.24 - 0.14 - 0.07}]
        vd::m1 $xXP $ypad $xv $ypad $xv $yXT $xpe $yXT                       ;# XP: contact, pFET drains,
        # (the lower contact 0.07 above the stub: its pad keeps m1.2 from the F pad on the last column)
        # The pull-down drains join their nodes in li1 on a bus at ybus, between the diffusion contacts' li1 and
        # the input pins: no cell met1 in the input band (y 0.52..1.86) over the pull-down, so the router has
        # the met1 tracks there for the pins' landings and jogs (docs/block.md)
        vd::li $r(5) $ybus $xpe $ybus                                         ;#     pull-down drains (li1 bus),
        foreach j {5 7} { vd::li $r($j) [expr {$yn + 0.2}] $r($j) $ybus }
        vd::li $xpe $ybus $xpe $yXT                                           ;#     li1 drop at the right end
        set y [expr {$yXT - 0.075}]
        vd::rect locali [expr {$xpe-0.085}] [expr {$y-0.165}] [expr {$xpe+0.085}] [expr {$y+0.165}]
        vd::rect mcon   [expr {$xpe-0.085}] [expr {$y-0.085}] [expr {$xpe+0.085}] [expr {$y+0.085}]
        vd::rect metal1 [expr {$xpe-0.115}] [expr {$y-0.145}] [expr {$xpe+0.115}] [expr {$y+0.145}]
        vd::m1 $xsfirst $yXS $xsv $yXS                                        ;# XS: pFET drains, then li1 down
        # (mcon pad 0.23 high: it keeps 0.14 from the ys pin's met1 pocket pad below)
        vd::rect locali [expr {$xsv-0.085}] [expr {$yXS-0.085}] [expr {$xsv+0.085}] [expr {$yXS+0.085}]
        vd::rect mcon   [expr {$xsv-0.085}] [expr {$yXS-0.085}] [expr {$xsv+0.085}] [expr {$yXS+0.085}]
        vd::rect metal1 [expr {$xsv-0.145}] [expr {$yXS-0.115}] [expr {$xsv+0.145}] [expr {$yXS+0.115}]
        vd::li $xsv $yXS $xsv $ybus $r(0) $ybus                               ;#     to the series stack top
        vd::li $r(0) [expr {$yn + 0.2}] $r(0) $ybus
        vd::m1 $xXSp $yXS $xXSp $ypad                                         ;#     and to the keeper/inverter gates
        vd::node XS metal1 $xsv $yXS
        vd::node XP metal1 $xv $yXP

        # --- pins ---
        vd::pin CLK locali [expr {$xCK-0.085}] [expr {$ypad-0.165}] [expr {$xCK+0.085}] [expr {$ypad+0.165}] input clock
        vd::pin $yp locali [expr {$c0-0.085}] 0.9 [expr {$c0+0.085}] 1.5 output signal
        vd::pin $ys locali [expr {$cN-0.085}] 0.9 [expr {$cN+0.085}] 1.5 output signal
        # The ys column sits where the F, XS and XP met1 tracks cross from the pFET strip to the pull-down
        # block, so its li1 lies in a met1 pocket; OpenROAD's pin access finds no mcon landing there
        # ([DRT-0073]). The pin is offered on met1 too: an mcon and a met1 pad filling the pocket (0.17 from
        # the F and XS tracks, 0.175 from the XS drop at x 3.24), which Magic's LEF writer adds to the pin.
        set yb [expr {$yF + 0.07 + 0.17}]; set yt [expr {$yXS - 0.115 - 0.14}]
        vd::mcon $cN [r5 [expr {($yb + $yt) / 2.0}]]
        vd::rect metal1 [expr {$cN-0.145}] $yb [expr {$cN+0.145}] $yt
        vd::finish "CORE"
        # one psdm mask hint over the whole pFET strip down to its lowest implant edge: pFETs of different widths
        # would otherwise leave 0.02-high psdm steps (psdm.2 width 0.38)
        set pmin [tcl::mathfunc::min {*}[lmap col $cols {lindex $col 2}]]
        set hint [dict get $vd::maskhints PSDM]
        lappend hint {*}[lmap v [list [expr {$c0 + 0.19}] [expr {$pmin - 0.125}] [expr {$cN - 0.19}] $yp_top] {expr {round([magic::u2i $v])}}]
        dict set vd::maskhints PSDM $hint
        property MASKHINTS_PSDM $hint
    }
}
