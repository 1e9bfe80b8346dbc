# xc4: layout of a 4-input Cross-Coupled Domino (XC-Domino) cell in drive 1 or 2, shared by voltdom__xcnand4_{1,2}
# and voltdom__xcnor4_{1,2} (xc4::draw cell ser par ys yp drive).
#
# Circuit (sizes from tech/domino.tcl via vd::dsize <key> <drive>):
#   XS: dynamic node discharged by the SERIES stack s1..s4 (s1 next to XS), XP: node discharged by the PARALLEL p1..p4.
#   Precharge pFETs (gate CLK, pre_w) on XS and XP; keeper KS (VPWR->XS) gated by XP, keeper KP (VPWR->XP) gated
#   by XS (xc_keeper_w / xc_keeper_l); shared clocked foot nFET F->VGND (gate CLK) when `footed` is 1 (otherwise F
#   is VGND); output inverters XS->ys_pin and XP->yp_pin (inv_n_w / inv_p_w).
# Floor plan (x grows right):
#   left block  - pFET strip  YP |invP:XP| VPWR |KS:XP| XS |preS:CLK| VPWR |preP:CLK| XP |KP:XS| VPWR |invS:XS| YS
#                 Every device is folded into equal fingers (nfold: the fewest of 0.42..0.66, on the grid); each
#                 device starts on the net that shares a column with its neighbours. Neighbours share a contact
#                 column only when nets and widths agree; otherwise the strip splits (two columns 0.56 apart).
#                 nFETs under it: the inverters' fingers under their pFET fingers (an even inverter has its output
#                 column in the middle), the foot's fingers under the first XS precharge fingers; those gates run
#                 straight from nFET to pFET. One row of poly at y=ypad joins the gate groups XP (invP, KS), CLK
#                 (preS, preP), XS (KP, invS), with one poly contact each (on KS, preS, KP).
#   right block - the pull-down strip  XS |s1|n1|s2|n2|s3|n3|s4| F |p4| XP |p3| F |p2| XP |p1| F  with no pFET above,
#                 its gate contacts on two levels (horizontal poly pads, 0.48 apart). Drive 1: gates 0.44 apart,
#                 each jogging to its contact on a router track; the drains join XS/XP on a li1 bus above the
#                 diffusion. Drive 2: one finger per gate (2 x pd_w) under a cut in the nwell, gates on the tracks,
#                 the XP drains on a met1 track over the diffusion.
# Wiring: li1 for rails and outputs; met1 tracks F at y=0.45 (VGND rail edge), XS at 1.50 over the pFET strip, XP
#   at 1.93 (VPWR rail edge). No cell met1 in the input band over the pull-down (docs/block.md, issue 11 item 3).
# Variant VD_CUT_KEEPER=1 (voltdom__xcnand4_1_cutkeeper, a damaged copy for the hold test): the drain of keeper KS
# (the keeper of XS, the series-stack node that takes the charge-sharing hit) is a node of its own (KSD), so XS
# has no keeper.

source [file join [file dirname [info script]] .. .. tech domino.tcl]

namespace eval xc4 {
    proc r5 {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# snap to the 0.005 grid

    # Fingers of one device of width W: the fewest n with W/n on the grid and within 0.42..wmax.
    proc nfold {key W wmax} {
        for {set n 1} {$n <= 8} {incr n} {
            set f [expr {$W / double($n)}]
            if {$f > $wmax + 1e-6} continue
            if {$f < [vd::rule w_min] - 1e-6} break
            if {abs([r5 $f] * $n - $W) > 1e-6} continue
            return $n
        }
        vd::fail $key "$W cannot be drawn as equal fingers of 0.42..$wmax on the 0.005 grid"
    }

    # cell: name; ser: gates of the series stack from XS down to F; par: gates of the parallel fingers;
    # ys/yp: output pins driven from XS/XP; drive: 1, 2 (widths vd::dsize <key> drive).
    proc draw {cell ser par ys yp {drive 1}} {
        set cut [expr {[info exists ::env(VD_CUT_KEEPER)] && $::env(VD_CUT_KEEPER) eq "1"}]
        if {$cut} { set cell ${cell}_cutkeeper }
        set vd::cell $cell   ;# so size errors name the cell
        set d $drive
        set kw [vd::dsize xc_keeper_w $d]; set kl [vd::dsize xc_keeper_l $d]
        set pw [vd::dsize pre_w $d];    set fw [vd::dsize foot_w $d]
        set dw [vd::dsize pd_w $d];     set inw [vd::dsize inv_n_w $d]; set ipw [vd::dsize inv_p_w $d]
        set footed [vd::dsize footed]
        set L 0.15
        set yn [vd::tmpl ndiff_y]; set yp_top [vd::tmpl pdiff_top]; set H [vd::tmpl height]
        # widest single pFET finger: pdiff bottom no lower than nwell_y + 0.31 (the generator's well, 1.44)
        set wmax [expr {$yp_top - [vd::tmpl nwell_y] - 0.31}]
        # widest nFET finger of the left block: ndiff top 0.34 below the nwell (0.79)
        set nmax [expr {[vd::tmpl nwell_y] - [vd::rule diff_nwell] - $yn}]
        # Every device is folded into equal fingers that fit the row (nfold). The inverter pFETs sit at the cell
        # ends: their psdm must stay 0.38 (psdm.1) from a tap's ptap implant (top at y 1.065), so pdiff no lower
        # than 1.57 (a finger at most 0.53); each inverter's nFET fingers sit under its pFET fingers (same count).
        set ni 0
        for {set n 1} {$n <= 8} {incr n} {
            set ok 1
            foreach {W m} [list $ipw 0.53 $inw $nmax] {
                set f [expr {$W / double($n)}]
                if {$f > $m + 1e-6 || $f < [vd::rule w_min] - 1e-6 || abs([r5 $f] * $n - $W) > 1e-6} { set ok 0 }
            }
            if {$ok} { set ni $n; break }
        }
        if {!$ni} { vd::fail inv_p_w "inverter $ipw/$inw: no finger count gives equal fingers (pFET <= 0.53, nFET <= $nmax)" }
        if {$ni > 2} { vd::fail inv_p_w "inverter in $ni fingers: the floor plan joins at most two (one output column)" }
        set kf [nfold xc_keeper_w $kw $wmax]
        set pf [nfold pre_w $pw $wmax]
        set ff [nfold foot_w $fw $nmax]
        if {$ff > $pf} { vd::fail foot_w "$fw needs $ff fingers, more than the $pf precharge fingers it sits under" }
        if {$kl > 0.5 + 1e-6} { vd::fail xc_keeper_l "$kl above 0.5 (floor plan checked to 0.5)" }
        set kfw [r5 [expr {$kw / $kf}]]; set pfw [r5 [expr {$pw / $pf}]]; set ffw [r5 [expr {$fw / $ff}]]
        set ipf [r5 [expr {$ipw / $ni}]]; set inf [r5 [expr {$inw / $ni}]]
        set ntop [expr {$yn + max($inf, $ffw)}]                ;# highest ndiff edge of the left block
        # poly row: contacts and the bars joining gate pairs (their li1 pads 0.17 above the nFET columns' li1)
        set ypad [r5 [expr {$ntop + 0.355}]]
        # its contacts' li1 keeps 0.17 from the XS mcons' li1 (y 1.415) and their met1 0.14 from the XS pads
        if {$ypad + 0.165 > 1.415 - 0.17 + 1e-6} { vd::fail [expr {$ffw > $inf ? "foot_w" : "inv_n_w"}] "nFET finger [expr {max($ffw, $inf)}] above 0.445: the poly row comes too close to the XS track" }
        # li1 bus of the pull-down drains: 0.17 above the li1 of their diffusion contacts (0.02 above the diffusion)
        set ybus [r5 [expr {$yn + $dw + 0.02 + 0.17 + 0.085}]]
        # right block contact levels (drive 1): horizontal poly pads (0.27 high) 0.21 above the poly jogs (top
        # 0.28 above the diffusion), the pins' li1 (0.085 below the lower contact) 0.17 above the drain bus; the
        # two levels 0.48 apart (pad, poly.2)
        set nt [expr {$yn + $dw}]
        set yC [r5 [expr {max($nt + 0.28 + 0.21 + 0.135, $ybus + 0.085 + 0.17 + 0.085)}]]
        set yD [r5 [expr {$yC + 0.48}]]
        set yF 0.45; set yXS 1.50; set yXP 1.855; set ymn 0.525

        # --- pFET strip: devices {role w l leftnet rightnet}, each folded into its fingers; a device starts on
        # the net that lets it share a column with its neighbours (fewest splits, looking one device ahead) ---
        # (damaged copy: the keeper KS's drain is its own node KSD, cut from XS)
        set ksn [expr {$cut ? "KSD" : "XS"}]
        set roles [list invP $ni $ipf $L [list $yp VPWR] KS $kf $kfw $kl [list VPWR $ksn] preS $pf $pfw $L {XS VPWR} \
                        preP $pf $pfw $L {VPWR XP} KP $kf $kfw $kl {XP VPWR} invS $ni $ipf $L [list VPWR $ys]]
        set pdev {}
        set pend ""
        set nr [expr {[llength $roles] / 5}]
        for {set k 0} {$k < $nr} {incr k} {
            lassign [lrange $roles [expr {5*$k}] [expr {5*$k+4}]] rl n w l nets
            set nxt [expr {$k + 1 < $nr ? [lindex $roles [expr {5*$k+9}]] : {}}]
            if {$rl eq "invP"} {
                set s [expr {$n % 2 ? $yp : "VPWR"}]   ;# an even inverter has its output column in the middle
            } else {
                set best ""
                foreach c [list $pend {*}$nets] {
                    if {$c ni $nets} continue
                    set o [lindex $nets [expr {1 - [lsearch $nets $c]}]]
                    set e [expr {$n % 2 ? $o : $c}]
                    set cost [expr {($c ne $pend) + ($nxt ne "" && $e ni $nxt)}]
                    if {$best eq "" || $cost < $bc} { set best $c; set bc $cost }
                }
                set s $best
            }
            set o [lindex $nets [expr {1 - [lsearch $nets $s]}]]
            for {set f 0} {$f < $n} {incr f} {
                if {$f % 2} { lappend pdev [list $rl $w $l $o $s] } else { lappend pdev [list $rl $w $l $s $o] }
            }
            set pend [expr {$n % 2 ? $o : $s}]
        }
        # columns: list of {x net pbot}; gates g(i)
        set cols {}
        set x 0.28
        set prev {}
        set i 0
        foreach dv $pdev {
            lassign $dv rl w l ln rn
            if {$prev ne ""} {
                lassign $prev w0 l0 prn
                if {!($prn eq $ln && abs($w0 - $w) < 1e-6)} {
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
            set role($i) $rl; set pwa($i) $w; set pl($i) $l; set lnet($i) $ln; set rnet($i) $rn
            set x [r5 [expr {$g($i) + $l / 2.0 + 0.145}]]
            lappend cols [list $x $rn [expr {$yp_top - $w}]]
            set prev [list $w $l $rn]; set prev_rl $rl
            incr i
        }
        set np $i
        set xlast $x
        set idx {}
        for {set i 0} {$i < $np} {incr i} { dict lappend idx $role($i) $i }
        set iP [dict get $idx invP]; set iS [dict get $idx invS]; set iPreS [dict get $idx preS]
        set iPreP [dict get $idx preP]
        set iKS [dict get $idx KS]; set iKP [dict get $idx KP]
        set iF [lrange $iPreS 0 [expr {$ff - 1}]]             ;# the foot's fingers sit under these precharge gates

        # right block contact centres r(j) and gates h(j)
        # Input pins on the router's vertical tracks (met2/li1, x = 0.23 + 0.46 k in the cell).
        # Drive 1: the gates are 0.44 apart (shared contacts), so each gate's poly jogs above the diffusion to its
        # contact on track t(j); the offsets t(j) - h(j) run from -0.07 to +0.07 (0.02 a gate) so a jog keeps 0.22
        # from the next gate line (poly.2 0.21). Off-track pins 0.44 apart blocked two met2 tracks each and left the
        # router shorts over the cell. The block starts at the first track t0 that leaves r(0) 0.56 from the last
        # column.
        # Drive 2 and up: one finger per gate, as wide as the drive asks (the nwell is cut away above the
        # pull-down, which has no pFET over it), gates straight on the tracks (0.46 apart, no jog), so the block
        # starts where its nwell notch keeps 0.18 around the last pFET column.
        set pitch [vd::tmpl site_width]
        if {$d == 1} {
            # (and pin A's horizontal contact pad keeps 0.17 from the XS li1 drop 0.355 right of the last column)
            set t0 [expr {ceil(($xlast + max(0.56 + 0.15, 0.355 + 0.085 + 0.17 + 0.165) - $pitch / 2.0) / $pitch - 1e-6) * $pitch + $pitch / 2.0}]
            set r(0) [r5 [expr {$t0 - 0.15}]]
            for {set j 0} {$j < 8} {incr j} {
                set h($j) [r5 [expr {$r($j) + 0.22}]]
                set r([expr {$j+1}]) [r5 [expr {$r($j) + 0.44}]]
                set t($j) [r5 [expr {$t0 + $j * $pitch}]]
            }
            set xpe [r5 [expr {$t(7) + 0.49}]]
            set sites [expr {int(ceil(max($r(8) + 0.145 + 0.135, $xpe + 0.085 + 0.085) / $pitch - 1e-6))}]
        } else {
            # (and leaves room for XP's met1 riser 0.355 right of the XS drop and 0.355 left of pin A)
            set t0 [expr {ceil(($xlast + max(0.145 + 0.18 + 0.34 + 0.145 + 0.23, 0.355 + 0.355 + 0.355) - $pitch / 2.0) / $pitch - 1e-6) * $pitch + $pitch / 2.0}]
            for {set j 0} {$j < 8} {incr j} {
                set t($j) [r5 [expr {$t0 + $j * $pitch}]]
                set h($j) $t($j)
                set r($j) [r5 [expr {$t($j) - 0.23}]]
            }
            set r(8) [r5 [expr {$t(7) + 0.23}]]
            # the right neighbour's nwell (0.19 into this cell from y 1.13) keeps 0.34 from the last diffusion
            set sites [expr {int(ceil(($r(8) + 0.145 + 0.34 + 0.19) / $pitch - 1e-6))}]
        }
        vd::begin $cell $sites

        for {set i 0} {$i < $np} {incr i} { vd::pmos $g($i) $yp_top $pwa($i) $pl($i) }
        # nFETs of the left block: the inverters' fingers under their pFET fingers (output columns shared, VPWR
        # columns above VGND columns), the foot's fingers under the first precharge fingers of XS
        set gP $g([lindex $iP 0]); set gF $g([lindex $iPreS 0]); set gS $g([lindex $iS 0])
        set ncols {}   ;# nFET columns {x net}
        foreach i [concat $iP $iS] {
            vd::nmos $g($i) $yn $inf
            foreach {cx net} [list [expr {$g($i) - 0.22}] $lnet($i) [expr {$g($i) + 0.22}] $rnet($i)] {
                lappend ncols [list [r5 $cx] [expr {$net eq "VPWR" ? "VGND" : $net}]]
            }
        }
        if {$footed} {
            set k 0
            foreach i $iF {
                vd::nmos $g($i) $yn $ffw
                # the foot's columns: VGND first (beside the XP inverter), then F, VGND, ...
                lappend ncols [list [r5 [expr {$g($i) - 0.22}]] [expr {$k % 2 ? "F" : "VGND"}]] \
                              [list [r5 [expr {$g($i) + 0.22}]] [expr {$k % 2 ? "VGND" : "F"}]]
                incr k
            }
            if {$ni == 1 && $ff == 1} {
                # VGND columns of the XP inverter and of the foot: one diffusion when closer than diffusion spacing
                set a [expr {$gP + 0.22}]; set b [expr {$gF - 0.22}]
                if {$b - $a < 0.56 - 1e-6} { vd::rect ndiff $a $yn $b [expr {$yn + min($inf, $ffw)}] }
            } else {
                foreach {ia ib} [list [lindex $iP end] [lindex $iF 0] [lindex $iF end] [lindex $iS 0]] {
                    if {$g($ib) - $g($ia) - 0.73 < 0.27 - 1e-6} { vd::fail foot_w "foot and inverter nFETs closer than diffusion spacing" }
                }
            }
        }
        set ncols [lsort -unique -real -index 0 $ncols]

        # --- poly of the left block ---
        foreach i [concat $iP $iS] { vd::rect poly [expr {$g($i)-$L/2}] [expr {$yn+$inf}] [expr {$g($i)+$L/2}] [expr {$yp_top - $pwa($i)}] }
        set down [concat $iPreP $iKP $iKS]
        foreach i $iPreS {
            if {$footed && $i in $iF} {
                vd::rect poly [expr {$g($i)-$L/2}] [expr {$yn+$ffw}] [expr {$g($i)+$L/2}] [expr {$yp_top - $pwa($i)}]
            } else { lappend down $i }
        }
        # precharge and keeper gates come down from their pFETs to the poly row
        foreach k $down {
            vd::rect poly [expr {$g($k)-$pl($k)/2}] [expr {$ypad-0.075}] [expr {$g($k)+$pl($k)/2}] [expr {$yp_top - $pwa($k)}]
        }
        # contacts: XP on the first KS gate, CLK on the foot gate, XS on the first KP gate (pushed 0.02 apart
        # where two contacts sit on gates 0.44 apart, so their 0.27 pads keep poly spacing)
        set k1 [lindex $iKS 0]; set k2 [lindex $iKP 0]
        set xXP [r5 [expr {$g($k1) - 0.02}]]; set xCK [r5 [expr {$gF + 0.02}]]; set xXSp $g($k2)
        # poly row bars: XP invP..last KS, CLK preS..preP, XS first KP..invS
        vd::rect poly [expr {$gF-$L/2}] [expr {$ypad-0.075}] [expr {$g([lindex $iPreP end]) + $L/2}] [expr {$ypad+0.075}]
        vd::rect poly [expr {$g($k2)-$pl($k2)/2}] [expr {$ypad-0.075}] [expr {$g([lindex $iS end])+$L/2}] [expr {$ypad+0.075}]
        vd::rect poly [expr {$gP-$L/2}] [expr {$ypad-0.075}] [expr {$g([lindex $iKS end]) + $pl([lindex $iKS end])/2}] [expr {$ypad+0.075}]
        vd::polycon $xXP $ypad
        vd::polycon $xCK $ypad
        vd::polycon $xXSp $ypad

        # --- li and met1 of the left block's columns ---
        set c0 [lindex $cols 0 0]; set cN [lindex $cols end 0]
        set cyp {}; set cys {}
        set xsfirst ""
        foreach col $cols {
            lassign $col cx net pb
            switch -- $net {
                VPWR { vd::li $cx [expr {$yp_top-0.2}] $cx $H }
                XS {
                    if {$pb > $yXS} { vd::rect locali [expr {$cx-0.085}] [expr {$yXS-0.085}] [expr {$cx+0.085}] [expr {$pb+0.02}] }
                    # (mcon met1 pad 0.23 high: 0.14 from the poly row's contact pads below)
                    vd::rect locali [expr {$cx-0.165}] [expr {$yXS-0.085}] [expr {$cx+0.165}] [expr {$yXS+0.085}]
                    vd::rect mcon   [expr {$cx-0.085}] [expr {$yXS-0.085}] [expr {$cx+0.085}] [expr {$yXS+0.085}]
                    vd::rect metal1 [expr {$cx-0.145}] [expr {$yXS-0.115}] [expr {$cx+0.145}] [expr {$yXS+0.115}]
                    if {$xsfirst eq ""} { set xsfirst $cx }
                }
                XP { vd::mcon $cx $yXP }
                KSD {}
                default {
                    # an inverter output: one li1 column from its nFET to its pFET
                    vd::li $cx [expr {$yn+0.07}] $cx [expr {$yp_top-0.07}]
                    if {$net eq $yp} { lappend cyp $cx } else { lappend cys $cx }
                }
            }
        }
        if {[llength $cyp] != 1 || [llength $cys] != 1} { vd::fail inv_p_w "inverters drawn with [llength $cyp]/[llength $cys] output columns, not one" }
        # VGND columns of the nFETs down to the rail; the foot's F columns on the F track
        set fleft {}
        foreach col $ncols {
            lassign $col cx net
            if {$net eq "VGND"} { vd::li $cx 0 $cx [expr {$yn+0.2}] }
            if {$net eq "F"} { vd::mcon $cx $ymn; if {$fleft eq ""} { set fleft $cx } }
        }
        vd::mcon $xXP $ypad
        vd::mcon $xXSp $ypad

        # --- right block: pull-down nFETs, gate lines, contacts staggered on yC / yD ---
        set gates [concat $ser [lreverse $par]]
        for {set j 0} {$j < 8} {incr j} { vd::nmos $h($j) $yn $dw }
        set nt [expr {$yn + $dw}]
        set ylim [expr {$H - [vd::tmpl rail_li] / 2.0 - 0.17 - 0.085}]
        if {$d > 1} {
            # contacts 0.19 above the diffusion (licon to diff) and their li1 pads 0.17 above the columns' li1;
            # poly pads horizontal (0.27 high), so the two levels need only 0.48; the pins' li1 ends 0.085 past the
            # contacts (the pad gives li.5 its 0.08 sideways) and must stay 0.17 below the VPWR li1 rail
            set yC [r5 [expr {$nt + 0.02 + 0.17 + 0.085}]]
            set yD [r5 [expr {$yC + 0.48}]]
        }
        if {$yD > $ylim + 1e-6} { vd::fail pd_w "$dw at drive $d: the pull-down diffusion leaves no room for the input contacts (top $nt)" }
        for {set j 0} {$j < 8} {incr j} {
            set yy [expr {$j % 2 ? $yD : $yC}]
            if {$d == 1} {
                # gate line up to a jog 0.13 above the diffusion (poly end cap), the jog to t(j), then up to the contact
                set yj [expr {$nt + 0.13}]
                vd::rect poly [expr {$h($j)-$L/2}] $nt [expr {$h($j)+$L/2}] [expr {$yj+$L}]
                vd::rect poly [expr {$h($j)-$L/2}] $yj [expr {$t($j)+$L/2}] [expr {$yj+$L}]
                vd::rect poly [expr {$t($j)-$L/2}] $yj [expr {$t($j)+$L/2}] $yy
            } else {
                vd::rect poly [expr {$t($j)-$L/2}] $nt [expr {$t($j)+$L/2}] $yy
            }
            vd::polycon $t($j) $yy h
            set pb [expr {$yC-0.085}]; set pt [expr {$yD+0.085}]
            # every pin spans both contact levels (the upper-level pins reach down, the lower-level pins up), so
            # neighbouring pins can land at different heights: the router's pads and via1s then stagger
            vd::pin [lindex $gates $j] locali [expr {$t($j)-0.085}] $pb [expr {$t($j)+0.085}] $pt input signal
        }
        # F: the foot's and the pull-down's F columns on the F track at the VGND rail edge (mcon li1 pads
        # horizontal); footless, the pull-down's F columns go to the VGND rail in li1
        set fcols [list $r(4) $r(6) $r(8)]
        if {$footed} {
            foreach x $fcols { vd::mcon $x $ymn }
            vd::m1 $fleft $yF $r(8) $yF
        } else {
            foreach x $fcols { vd::li $x 0 $x [expr {$yn+0.2}] }
        }

        # --- met1 ---
        # No cell met1 in the input band over the pull-down (y 0.52..1.86 at drive 1): the router has the met1
        # tracks there for the pins' landings and jogs (docs/block.md). XP runs on a track 0.14 under the VPWR rail
        # to the right end of the cell and comes down there in li1; XS comes down in li1 left of the stack.
        set xv [r5 [expr {$xXP - 0.355}]]
        # XS comes down as far left as the ys met1 pad allows (m1.2), which keeps pin A's landings clear of it
        set xsv [r5 [expr {$cN + 0.145 + 0.14 + 0.07}]]
        # the XP track runs 0.14 under the VPWR rail (its mcon pads at yXP overlap it)
        set yXT [expr {$H - 0.24 - 0.14 - 0.07}]
        if {$d == 1} {
            vd::m1 $xXP $ypad $xv $ypad $xv $yXT $xpe $yXT                   ;# XP: contact, pFET drains,
            # the pull-down drains join in li1 on a bus at ybus, between the diffusion contacts' li1 and the pins
            set yxs $ybus
            vd::li $r(5) $ybus $xpe $ybus                                     ;#     pull-down drains (li1 bus),
            foreach j {5 7} { vd::li $r($j) [expr {$yn + 0.2}] $r($j) $ybus }
            set ydrop $ybus
        } else {
            # the pull-down drains on a met1 track over the diffusion, 0.14 above the F track's pads and below
            # the pins (mcon pads 0.23 high), to the right end
            set ydrop [r5 [expr {$ymn + 0.145 + 0.14 + 0.115}]]
            if {$ydrop + 0.085 > $nt + 0.02 + 1e-6} { vd::fail pd_w "$dw at drive $d: no room for the XP track over the pull-down" }
            # XP rises left of pin A (0.355 right of the XS drop) to its track under the VPWR rail, which then
            # ends there: over the pull-down the upper pins keep their landings up to y 1.87
            set xup [r5 [expr {$cN + 0.355 + 0.355}]]
            vd::m1 $xXP $ypad $xv $ypad $xv $yXT $xup $yXT $xup $ydrop $r(7) $ydrop
            foreach x [list $r(5) $r(7)] {
                vd::rect locali [expr {$x-0.085}] [expr {$ydrop-0.085}] [expr {$x+0.085}] [expr {$ydrop+0.085}]
                vd::rect mcon   [expr {$x-0.085}] [expr {$ydrop-0.085}] [expr {$x+0.085}] [expr {$ydrop+0.085}]
                vd::rect metal1 [expr {$x-0.145}] [expr {$ydrop-0.115}] [expr {$x+0.145}] [expr {$ydrop+0.115}]
            }
            set yxs [r5 [expr {$ydrop}]]
        }
        if {$d == 1} {
            vd::li $xpe $ydrop $xpe $yXT                                      ;#     li1 drop at the right end
            set y [expr {$yXT - 0.075}]
            vd::rect locali [expr {$xpe-0.085}] [expr {$y-0.165}] [expr {$xpe+0.085}] [expr {$y+0.165}]
            vd::rect mcon   [expr {$xpe-0.085}] [expr {$y-0.085}] [expr {$xpe+0.085}] [expr {$y+0.085}]
            vd::rect metal1 [expr {$xpe-0.115}] [expr {$y-0.145}] [expr {$xpe+0.115}] [expr {$y+0.145}]
        }
        vd::m1 $xsfirst $yXS $xsv $yXS                                        ;# XS: pFET drains, then li1 down
        # (mcon pad 0.23 high: it keeps 0.14 from the ys pin's met1 pocket pad below)
        vd::rect locali [expr {$xsv-0.085}] [expr {$yXS-0.085}] [expr {$xsv+0.085}] [expr {$yXS+0.085}]
        vd::rect mcon   [expr {$xsv-0.085}] [expr {$yXS-0.085}] [expr {$xsv+0.085}] [expr {$yXS+0.085}]
        vd::rect metal1 [expr {$xsv-0.145}] [expr {$yXS-0.115}] [expr {$xsv+0.145}] [expr {$yXS+0.115}]
        vd::li $xsv $yXS $xsv $yxs $r(0) $yxs                                 ;#     to the series stack top
        vd::li $r(0) [expr {$yn + 0.2}] $r(0) $yxs
        vd::m1 $xXSp $yXS $xXSp $ypad                                         ;#     and to the keeper/inverter gates
        vd::node XS metal1 $xsv $yXS
        vd::node XP metal1 $xv $yXP

        # --- pins ---
        vd::pin CLK locali [expr {$xCK-0.085}] [expr {$ypad-0.165}] [expr {$xCK+0.085}] [expr {$ypad+0.165}] input clock
        vd::pin $yp locali [expr {$cyp-0.085}] 0.9 [expr {$cyp+0.085}] 1.5 output signal
        vd::pin $ys locali [expr {$cys-0.085}] 0.9 [expr {$cys+0.085}] 1.5 output signal
        # The ys column sits where the F, XS and XP met1 tracks cross from the pFET strip to the pull-down
        # block, so its li1 lies in a met1 pocket; OpenROAD's pin access finds no mcon landing there
        # ([DRT-0073]). The pin is offered on met1 too: an mcon and a met1 pad filling the pocket (0.17 from
        # the F and XS tracks), which Magic's LEF writer adds to the pin.
        set yb [expr {$yF + 0.07 + 0.17}]; set yt [expr {$yXS - 0.115 - 0.14}]
        vd::mcon $cys [r5 [expr {($yb + $yt) / 2.0}]]
        vd::rect metal1 [expr {$cys-0.145}] $yb [expr {$cys+0.145}] $yt
        vd::finish "CORE"
        # one psdm mask hint over the whole pFET strip down to its lowest implant edge: pFETs of different widths
        # would otherwise leave 0.02-high psdm steps (psdm.2 width 0.38)
        set pmin [tcl::mathfunc::min {*}[lmap col $cols {lindex $col 2}]]
        set hint [dict get $vd::maskhints PSDM]
        lappend hint {*}[lmap v [list [expr {$c0 + 0.19}] [expr {$pmin - 0.125}] [expr {$cN - 0.19}] $yp_top] {expr {round([magic::u2i $v])}}]
        dict set vd::maskhints PSDM $hint
        property MASKHINTS_PSDM $hint
        if {$d > 1} {
            # the pull-down rises above the row's nwell edge: the nwell is cut away over it (0.34 above the
            # diffusion, diff/tap.9) to the cell's right edge, the substrate (pwell) fills the cut, and nsdm
            # covers the diffusion (0.125, nsd.5a) up to below the psdm band
            set xl [r5 [expr {$r(0) - 0.145 - 0.34}]]; set W [expr {$sites * $pitch}]
            set ytop [r5 [expr {$nt + 0.34}]]
            box values ${xl}um [vd::tmpl nwell_y]um [expr {$W + [vd::tmpl nwell_ext]}]um ${ytop}um
            erase nwell
            # (pwell stops where a right neighbour's nwell, 0.19 into this cell, may start)
            box values ${xl}um [vd::tmpl nwell_y]um [expr {$W - [vd::tmpl nwell_ext]}]um ${ytop}um
            paint pwell
            set ns [r5 [expr {$nt + 0.125}]]
            set xa [r5 [expr {$r(0) - 0.145 - 0.125}]]; set xb [r5 [expr {$r(8) + 0.145 + 0.125}]]
            set hint [dict get $vd::maskhints NSDM]
            lappend hint {*}[lmap v [list $xa 0 $xb $ns] {expr {round([magic::u2i $v])}}]
            dict set vd::maskhints NSDM $hint
            property MASKHINTS_NSDM $hint
            # the psdm band (its first rectangle, vd::implants) starts above that nsdm over the pull-down
            set pb [vd::tmpl psdm_bot]; set ptop [expr {$H + [vd::tmpl implant_ext]}]
            set hint [lrange [dict get $vd::maskhints PSDM] 4 end]
            foreach {x1 y1 x2 y2} [list 0 $pb $xa $ptop  $xa [expr {max($pb, $ns)}] $xb $ptop  $xb $pb $W $ptop] {
                lappend hint {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round([magic::u2i $v])}}]
            }
            dict set vd::maskhints PSDM $hint
            property MASKHINTS_PSDM $hint
        }
    }
}
