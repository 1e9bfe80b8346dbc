# SR-Domino drives _2/_4 (sourced by sr.tcl): every device of the _1 cell folded into `drive` fingers of the _1
# width (vd::dsize name drive = the _1 width times the drive), so every finger fits the row as the _1 device does
# and the keeper ratio is kept. The fingers of one device sit side by side and share contact columns; their gates
# are joined by a poly bar at the pad level, so a pin has one pad and no metal joins gates. Netgen adds up the
# parallel fingers (sky130A_setup: parallel w add), so a hand schematic writes one device of w={pd_w*2}.
#
# Front section (left to right): output inverter (gate bar at 1.19, Y columns joined on li at yj), keeper fingers
# (gate bar at yj, fed from the Y join), precharge fingers (gate bar at Lmid = CLK pin on the first one). X on met1:
# the trunk at xtrack over every X column, down at the last keeper X column to the high track (hightrack) that runs
# under the pull-down row. Pull-down row: segments of shared diffusion, each a list of finger groups; a node is
# joined by one or more of: li down to VGND, a met1 low track (lowtrack), the met1 high track (X only), an li comb
# over a segment's outer columns (comb level), see sr::fnode.
namespace eval sr {
    # Geometry of the front section for drive > 1 (called by setup). Keeps the _1 names: xc is where X leaves the
    # trunk for the pull-down, px the precharge gate carrying the CLK pin, col0 the first pull-down column.
    proc fold_setup {} {
        variable d
        set n [get drive]
        if {$n % 2} { vd::fail drive "$n: drives > 1 fold every device into an even number of fingers" }
        set kl [get keeper_l]
        dict set d hightrack 0.89
        # inverter: columns 0.47 + 0.44 k (k even: VGND/VPWR, odd: Y), gates between
        dict set d inv_last [g [expr {0.47 + 0.44 * $n}]]
        # Y join and keeper gate bar: 0.17 above the inverter's nFET li (0.02 above its diffusion), below its pFET li
        set yj [g [expr {[get ntop] + 0.275}]]
        if {$yj + 0.275 > 2.10 - max([get inv_p_w], [get keeper_w]) + 1e-9} { vd::fail inv_p_w "no room for the Y join between the inverter's diffusions" }
        dict set d yj $yj
        # keeper: VPWR | k | X | k | VPWR ... from kc0, pitch 0.29 + kl; precharge from the keeper's last column
        # (a VPWR column, shared when both have one width, else a new diffusion 0.27 away)
        set kc0 [g [expr {[get inv_last] + 0.56}]]
        set kp [expr {0.29 + $kl}]
        set kend [g [expr {$kc0 + $n * $kp}]]
        set pc0 [expr {[get split] ? [g [expr {$kend + 0.56}]] : $kend}]
        foreach v {kc0 kend pc0} { dict set d $v [set $v] }
        dict set d kp $kp
        dict set d xc [g [expr {$kc0 + ($n - 1) * $kp}]]
        dict set d px [g [expr {$pc0 + 0.22}]]
        dict set d pend [g [expr {$pc0 + 0.44 * $n}]]
        dict set d col0 [g [expr {[get pend] + 0.20}]]
        # input pads: above the combs (comb li 0.17 above the row's column li), 0.17 apart
        dict set d comb [g [expr {[get ntop] + 0.275}]]
        dict set d yin [g [expr {max([get lo], [get comb] + 0.42)}]]
    }

    # The front section of a folded cell (sr::front dispatches here for drive > 1).
    proc front_fold {xname} {
        set n [get drive]; set nw [get inv_n_w]; set ipw [get inv_p_w]
        set yj [get yj]; set xt [get xtrack]
        # output inverter: n fingers, gates joined by the bar at 1.19 from the X pad at 0.47
        for {set k 0} {$k < $n} {incr k} {
            set x [g [expr {0.69 + 0.44 * $k}]]
            vd::nmos $x 0.28 $nw
            vd::pmos $x 2.10 $ipw
            vd::rect poly [g [expr {$x - 0.075}]] [g [expr {0.28 + $nw}]] [g [expr {$x + 0.075}]] [g [expr {2.10 - $ipw}]]
        }
        vd::polycon 0.47 1.19 h
        vd::rect poly 0.47 1.11 [g [expr {0.69 + 0.44 * ($n - 1) + 0.075}]] 1.27
        for {set k 0} {$k <= $n} {incr k} {
            set x [g [expr {0.47 + 0.44 * $k}]]
            if {$k % 2} { vd::li $x 0.5 $x 1.9 } else { vd::li $x 0.5 $x 0; vd::li $x 1.9 $x 2.38 }
        }
        # keeper fingers (gate Y) then precharge fingers (gate CLK), columns VPWR | X | VPWR ...
        set kw [get keeper_w]; set kl [get keeper_l]; set pw [get pre_w]; set kp [get kp]
        set kc0 [get kc0]; set pc0 [get pc0]
        set xcols {}
        for {set k 0} {$k < $n} {incr k} {
            set x [g [expr {$kc0 + $kp * $k + $kp / 2.0}]]
            vd::pmos $x 2.10 $kw $kl
            vd::rect poly [g [expr {$x - $kl / 2.0}]] [g [expr {$yj - 0.075}]] [g [expr {$x + $kl / 2.0}]] [g [expr {2.10 - $kw}]]
            if {$k == 0} { set kx0 $x }
        }
        for {set k 0} {$k <= $n} {incr k} {
            set c [g [expr {$kc0 + $kp * $k}]]
            if {$k % 2} { lappend xcols $c } else { vd::li $c 1.9 $c 2.38 }
        }
        set Lm [get Lmid]
        for {set k 0} {$k < $n} {incr k} {
            set x [g [expr {$pc0 + 0.22 + 0.44 * $k}]]
            vd::pmos $x 2.10 $pw
            vd::rect poly [g [expr {$x - 0.075}]] [g [expr {$Lm - 0.075}]] [g [expr {$x + 0.075}]] [g [expr {2.10 - $pw}]]
        }
        for {set k 0} {$k <= $n} {incr k} {
            set c [g [expr {$pc0 + 0.44 * $k}]]
            if {$k % 2} { lappend xcols $c } else { vd::li $c 1.9 $c 2.38 }
        }
        # keeper gate bar and pad at yj, fed by the Y join from the first Y column
        vd::rect poly [g [expr {$kx0 - $kl / 2.0}]] [g [expr {$yj - 0.075}]] [g [expr {$kc0 + $kp * ($n - 1) + $kp / 2.0 + $kl / 2.0}]] [g [expr {$yj + 0.075}]]
        vd::polycon $kx0 $yj v
        vd::li 0.91 $yj $kx0 $yj
        # precharge gate bar and the CLK pad on the first precharge gate
        set px [get px]
        vd::rect poly [g [expr {$px - 0.075}]] [g [expr {$Lm - 0.075}]] [g [expr {$pc0 + 0.22 + 0.44 * ($n - 1) + 0.075}]] [g [expr {$Lm + 0.075}]]
        vd::polycon $px $Lm v
        # X trunk on met1 over every X column, down at xc to the high track
        vd::mcon 0.47 1.19
        vd::m1 0.47 1.19 0.47 $xt [lindex $xcols end] $xt
        foreach c $xcols { vd::mcon $c $xt }
        vd::node $xname metal1 [get xc] $xt
        vd::m1 [get xc] $xt [get xc] [get hightrack]
        return [get col0]
    }

    # Draw the pull-down segments from x0: segs = list of segments, a segment a list of groups {gate outer inner},
    # each group `drive` fingers outer|g|inner|g|outer..., neighbouring groups of a segment sharing their outer
    # column, segments 0.27 apart (diffusion). CLK gates get the foot bar and pad at Lmid (joined to the precharge
    # pad on li), inputs a bar and pad at yin on their first finger. Returns {cols pads end}: cols {x node ...},
    # pads {name x y ...}, end the last column's x.
    proc fold_row {x0 segs} {
        set n [get drive]; set pw [get pd_w]; set fw [get foot_w]
        set cols {}; set pads {}; set x $x0
        foreach seg $segs {
            if {$seg eq "TAP"} {
                # a well tap 0.28 from the diffusions on either side (0.135 each side of its site edge + 0.145)
                vd::welltap [g [expr {$x - 0.28}]]
                set x [g [expr {$x + 0.46}]]
                continue
            }
            set prev ""
            foreach grp $seg {
                lassign $grp gname outer inner
                if {$prev eq ""} { lappend cols $x $outer } elseif {$prev ne $outer} { vd::fail pulldown "group $gname: outer $outer meets $prev" }
                set w [expr {$gname eq "CLK" ? $fw : $pw}]
                set y [expr {$gname eq "CLK" ? [get Lmid] : [get yin]}]
                set gx {}
                for {set k 0} {$k < $n} {incr k} {
                    set xg [g [expr {$x + 0.22}]]
                    vd::nmos $xg 0.28 $w
                    vd::rect poly [g [expr {$xg - 0.075}]] [g [expr {0.28 + $w}]] [g [expr {$xg + 0.075}]] $y
                    lappend gx $xg
                    set x [g [expr {$x + 0.44}]]
                    lappend cols $x [expr {$k % 2 ? $outer : $inner}]
                }
                vd::rect poly [g [expr {[lindex $gx 0] - 0.075}]] [g [expr {$y - 0.075}]] [g [expr {[lindex $gx end] + 0.075}]] [g [expr {$y + 0.075}]]
                vd::polycon [lindex $gx 0] $y v
                if {$gname eq "CLK"} {
                    vd::li [get px] $y [lindex $gx 0] $y
                    # the X high track passes under the CLK pin: the foot pad's li goes up so the pin keeps room
                    # for a router's met1 pad above the track
                    vd::li [lindex $gx 0] $y [lindex $gx 0] [g [expr {$y + 0.35}]]
                } else { lappend pads $gname [lindex $gx 0] $y }
                set prev $outer
            }
            set x [g [expr {$x + 0.56}]]
        }
        return [list $cols $pads [g [expr {$x - 0.56}]]]
    }

    # Join the columns of one node: how is a list of down (li to the VGND rail), low (mcon on the met1 low track,
    # joined along it), high (mcon on the met1 high track, which runs from xc), comb (li up to the comb level
    # and along it). xs: the node's columns; lowxs: the columns that take the low track (default all).
    proc fnode {xs how {lowxs ""}} {
        set w [get pd_w]; set mid [g [expr {0.28 + $w / 2.0}]]
        if {$lowxs eq ""} { set lowxs $xs }
        if {"down" in $how} { foreach x $xs { vd::li $x $mid $x 0 } }
        if {"low" in $how} {
            set lt [get lowtrack]
            foreach x $lowxs { vd::mcon $x $lt v }
            if {[llength $lowxs] > 1} { vd::m1 [lindex $lowxs 0] $lt [lindex $lowxs end] $lt }
        }
        if {"high" in $how} {
            set ht [get hightrack]
            foreach x $xs { vd::li $x $mid $x $ht; vd::mcon $x $ht h }
            vd::m1 [get xc] $ht [lindex $xs end] $ht
        }
        if {"comb" in $how} {
            set cb [get comb]
            foreach x $xs { vd::li $x $mid $x $cb }
            vd::li [lindex $xs 0] $cb [lindex $xs end] $cb
        }
    }
    # The columns of node in a fold_row column list
    proc fcols {cols node} {
        set xs {}
        foreach {x nd} $cols { if {$nd eq $node} { lappend xs $x } }
        return $xs
    }
    # Footless folded cells: where the foot would be, the CLK li runs right from the precharge pad and up (router
    # room above the high track, as the foot pad gives a footed cell); the row starts 0.56 further right.
    proc fold_clkstub {} {
        set Lm [get Lmid]; set xs [g [expr {[get col0] + 0.22}]]
        vd::li [get px] $Lm $xs $Lm $xs [g [expr {$Lm + 0.35}]]
        return [g [expr {[get col0] + 0.56}]]
    }
    # Input pins of a folded row: the pad's li, carried 0.20 up for a router's mcon + met1 pad clear of the tracks
    proc fold_pins {pads} {
        foreach {nm x y} $pads {
            vd::pin $nm locali [g [expr {$x - 0.085}]] [g [expr {$y - 0.165}]] [g [expr {$x + 0.085}]] [g [expr {$y + 0.365}]] input signal
        }
    }
    proc fold_sites {xend} { return [expr {int(ceil(($xend + 0.145 + 0.135) / [vd::tmpl site_width] - 1e-6))}] }
    # x of the last column of fold_row's segments from x0
    proc fold_end {x0 segs} {
        set x $x0
        foreach seg $segs { set x [expr {$x + ($seg eq "TAP" ? 0.46 : [llength $seg] * [get drive] * 0.44 + 0.56)}] }
        return [g [expr {$x - 0.56}]]
    }
    # A cell wider than half a tap stretch (tap_pitch less the tap) could stand between two taps beside another
    # such cell, its far diffusions out of LU.2/LU.3 reach: it gets a well tap of its own, between the two groups
    # nearest its middle (a cut inside a segment repeats the groups' shared outer column). Returns segs, with "TAP".
    proc fold_tap {x0 segs} {
        set half [expr {([vd::tmpl tap_pitch] - [vd::tmpl site_width]) / 2.0}]
        set xe [fold_end $x0 $segs]
        if {$xe + 0.28 <= $half} { return $segs }
        set best ""; set x $x0
        for {set i 0} {$i < [llength $segs]} {incr i} {
            set seg [lindex $segs $i]
            for {set j 1} {$j <= [llength $seg]} {incr j} {
                set xc [expr {$x + $j * [get drive] * 0.44}]
                if {$i == [llength $segs] - 1 && $j == [llength $seg]} break
                set dist [expr {abs($xc - ($xe + 0.28) / 2.0)}]
                if {$best eq "" || $dist < [lindex $best 0]} { set best [list $dist $i $j] }
            }
            set x [expr {$x + [llength $seg] * [get drive] * 0.44 + 0.56}]
        }
        lassign $best dist i j
        set seg [lindex $segs $i]
        set parts [list [lrange $seg 0 $j-1] TAP]
        if {$j < [llength $seg]} { lappend parts [lrange $seg $j end] }
        return [lreplace $segs $i $i {*}$parts]
    }

    # The folded AND4 and OR4 (cells voltdom__srand4_<drive>, voltdom__sror4_<drive>): Y = A&B&C&D / A|B|C|D.
    # AND4: foot | D | C B | A: outer/inner nodes chosen so that each node is one piece of a track or a comb:
    #   G (foot to VGND) down, n4 low, n3 comb + low, n2 comb, n1 low, X high. Footless: n4 is VGND (down).
    proc and4_fold {name drive} {
        setup $drive
        set footed [get footed]; set n4 [expr {$footed ? "n4" : "VGND"}]
        set segs [list [list [list D n3 $n4]] [list {C n2 n3} {B n2 n1}] [list {A X n1}]]
        if {$footed} { set segs [linsert $segs 0 [list {CLK VGND n4}]] }
        set x0 [expr {$footed ? [get col0] : [g [expr {[get col0] + 0.56}]]}]
        set segs [fold_tap $x0 $segs]
        vd::begin $name [fold_sites [fold_end $x0 $segs]]
        front
        if {!$footed} { fold_clkstub }
        lassign [fold_row $x0 $segs] cols pads
        set n3 [fcols $cols n3]; set h [expr {$drive / 2}]
        fnode [fcols $cols VGND] down
        if {$footed} { fnode [fcols $cols n4] low }
        # n3: comb over D's outer columns, and the low track from D's last one to C's inner columns
        fnode [lrange $n3 0 $h] comb
        fnode $n3 low [lrange $n3 $h end]
        fnode [fcols $cols n2] comb
        fnode [fcols $cols n1] low
        fnode [fcols $cols X] high
        fold_pins $pads
        pins
        vd::finish "CORE"
    }
    # OR4: one diffusion F|foot|G|foot|F|A|X|A|F|B|X..., F low, G down, X high. Footless: F is VGND (down).
    proc or4_fold {name drive} {
        setup $drive
        set footed [get footed]; set f [expr {$footed ? "F" : "VGND"}]
        set seg {}
        if {$footed} { lappend seg [list CLK F VGND] }
        foreach i {A B C D} { lappend seg [list $i $f X] }
        set x0 [expr {$footed ? [get col0] : [g [expr {[get col0] + 0.56}]]}]
        set segs [fold_tap $x0 [list $seg]]
        vd::begin $name [fold_sites [fold_end $x0 $segs]]
        front
        if {!$footed} { fold_clkstub }
        lassign [fold_row $x0 $segs] cols pads
        fnode [fcols $cols VGND] down
        if {$footed} { fnode [fcols $cols F] low }
        fnode [fcols $cols X] high
        fold_pins $pads
        pins
        vd::finish "CORE"
    }
}
