# SR-Domino drawing procedures shared by every single-rail domino cell and by the dual-rail pairs made of two
# of them (cells/voltdom__sr*, cells/voltdom__srd*): sizes, pad levels, the output inverter X->Y, the keeper and
# precharge pFETs, the clock pad, the X met1 trunk, the pull-down row, and met2 links joining gate pads.
# The cell's own layout.tcl draws the pull-down network (with its foot) to the right of what is drawn here;
# a dual-rail cell draws its second rail mirrored (vd::transform) from the right edge.
source [file join [file dirname [info script]] .. .. tech domino.tcl]

namespace eval sr {
    # round to the 0.005 um grid
    proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

    variable d [dict create]

    # Sizes and pad levels (um). Front section geometry, see cell.md for the picture. drive: 1 draws the _1 cell;
    # 2, 4 fold every device into that many fingers of the _1 width (sr_fold.tcl).
    proc setup {{drive 1}} {
        variable d
        set d [dict create]
        if {![string is integer -strict $drive] || $drive < 1} { vd::fail drive "'$drive' is not a drive (1, 2, 4 ...)" }
        dict set d drive $drive
        # the SR keeper has its own size (sr_keeper_w / sr_keeper_l); the other sizes are shared with the XC cells
        foreach n {pre_w foot_w pd_w inv_n_w inv_p_w footed} { dict set d $n [vd::dsize $n] }
        dict set d keeper_w [vd::dsize sr_keeper_w]
        dict set d keeper_l [vd::dsize sr_keeper_l]
        set nmax [expr {max([dict get $d pd_w], [dict get $d foot_w], [dict get $d inv_n_w])}]
        set pmax [expr {max([dict get $d keeper_w], [dict get $d pre_w], [dict get $d inv_p_w])}]
        if {0.28 + $nmax > 0.79 + 1e-9} { vd::fail pd_w "nFET width $nmax does not fit below y=0.79 (max 0.51)" }
        if {2.10 - $pmax < 1.44 - 1e-9} { vd::fail keeper_w "pFET width $pmax does not fit above y=1.44 (max 0.66)" }
        if {[dict get $d inv_p_w] > 0.635 + 1e-9} { vd::fail inv_p_w "inverter pFET above 0.635 meets its gate pad" }
        # devices that share a contact column are drawn at one width: a narrower gate's end cap would sit
        # against the wider neighbour's diffusion (poly.4)
        if {[dict get $d footed] && abs([dict get $d foot_w] - [dict get $d pd_w]) > 1e-9} { vd::fail foot_w "must equal pd_w (shared contact column)" }
        # keeper and precharge share the X contact column when they have one width; otherwise each gets its own
        # diffusion (a narrower gate's end cap may not sit against the wider diffusion, poly.4), 0.27 apart (diff.3)
        dict set d split [expr {abs([dict get $d keeper_w] - [dict get $d pre_w]) > 1e-9}]
        set ntop [expr {0.28 + $nmax}]
        dict set d ntop $ntop
        dict set d pbot [expr {2.10 - $pmax}]
        # pad levels: L1 under the keeper, Lmid for the clock pads, lo/hi above the pull-down stack
        dict set d L1 0.525
        dict set d Lmid [g [expr {max(1.065, $ntop + 0.355)}]]
        dict set d lo 1.385
        dict set d hi 1.925
        # the clock pad's li keeps 0.17 from the pFET columns' li (0.02 below their diffusion), its licon 0.235 from
        # their diffusion (licon.9): a wide pull-down (high Lmid) and a wide pFET do not fit together
        if {[dict get $d Lmid] + 0.355 > [dict get $d pbot] + 1e-9} { vd::fail pre_w "clock pad meets the pFETs (pull-down width [dict get $d pd_w] with pFET width $pmax)" }
        # met1 tracks: X trunk high, low track on the n contacts
        dict set d xtrack 1.80
        dict set d lowtrack 0.53
        # front section x positions: VPWR c0 | keeper kx | X xc | precharge px | VPWR c2
        # (split: VPWR c0 | keeper kx | X xc ] gap [ X xp | precharge px | VPWR c2)
        set kl [dict get $d keeper_l]
        set c0 1.47
        set kx [g [expr {$c0 + 0.145 + $kl / 2.0}]]
        set xc [g [expr {$kx + $kl / 2.0 + 0.145}]]
        set xp [expr {[dict get $d split] ? [g [expr {$xc + 0.29 + 0.27}]] : $xc}]
        set px [g [expr {$xp + 0.22}]]
        foreach n {c0 kx xc xp px} { dict set d $n [set $n] }
        dict set d c2 [g [expr {$px + 0.22}]]
        # Pull-down row (drive 1, sr::pd_x): every input gate and its pin on a vertical routing track of li1 and
        # met2 (x = 0.23 + 0.46 k in the cell: cells sit on the 0.46 site grid and are whole sites wide), one track
        # apart, so a router's via1 over a pin sits on a met2 track (an off-track via1 blocks two; at the 0.44
        # shared-column pitch the pins drifted off the tracks, docs/block.md). The first input sits on the first
        # track right of the front section: footed, the foot is 0.44 left of it (one shared column) and at least
        # 0.34 right of the precharge gate, so its gate contact keeps licon.2 (0.17) from the CLK pad's and their li
        # pads leave no notch under li.3 (its poly pad is joined to the CLK pad's: closer than 0.48 they would break
        # poly.2); footless, the first input's pin keeps li.3 (0.17) from the CLK pin's li stub.
        set tp [vd::tmpl site_width]
        dict set d pd_pitch $tp
        set in0min [expr {[dict get $d footed] ? $px + 0.34 + 0.44 : $px + 0.255 + 0.17 + 0.085}]
        set in0 [g [expr {$tp / 2.0 + $tp * ceil(($in0min - $tp / 2.0) / $tp - 1e-6)}]]
        dict set d in0 $in0
        # first pull-down column (VGND): 0.22 left of the first gate (the foot, or the first input when footless)
        dict set d col0 [g [expr {$in0 - 0.22 - ([dict get $d footed] ? 0.44 : 0.0)}]]
        if {$drive > 1} { fold_setup }
        return $d
    }
    proc get {k} { variable d; return [dict get $d $k] }

    # A gate pad of an nFET at gate x (bottom 0.28, width w, length l) at height y (v pad, poly jog when xp != x).
    proc npad {x w y {xp ""} {l 0.15}} {
        if {$xp eq ""} { set xp $x }
        set h [expr {$l / 2.0}]
        vd::rect poly [g [expr {$x - $h}]] [g [expr {0.28 + $w}]] [g [expr {$x + $h}]] $y
        if {$xp != $x} { vd::rect poly [g [expr {min($x,$xp) - $h}]] [g [expr {$y - 0.075}]] [g [expr {max($x,$xp) + $h}]] [g [expr {$y + 0.075}]] }
        vd::polycon $xp $y v
    }
    # li rectangle of a v poly pad, for a pin. A pad at the high level (hi) gets its li pin extended down by
    # 0.20 um: the pad itself sits too close to the VPWR rail for a router's mcon + met1 pad (0.29 x 0.32,
    # 0.14 from the rail), the extension gives it room below (li only; the neighbouring pads are 0.27 away).
    proc padpin {name x y class use {down ""}} {
        if {$down eq ""} { set down [expr {abs($y - [get hi]) < 1e-9 ? 0.20 : 0.0}] }
        vd::pin $name locali [g [expr {$x - 0.085}]] [g [expr {$y - 0.165 - $down}]] [g [expr {$x + 0.085}]] [g [expr {$y + 0.165}]] $class $use
    }
    # X from the pFET X column down to met1 track y at the left of the pull-down row and along it to x
    # (keeps met1 out of the pull-down row's pad area, so every input pin has router access)
    proc xlow {y x} {
        set xc [get xc]
        vd::m1 $xc [get xtrack] $xc $y $x $y
    }

    # Draw the output inverter, keeper and precharge. Returns the x of the first pull-down column (col0)
    # and records px (precharge gate, where the CLK pad sits) and xc (the pFET X column).
    proc front {{xname X}} {
        variable d
        if {[get drive] > 1} { return [front_fold $xname] }
        set nw [get inv_n_w]; set ipw [get inv_p_w]
        # output inverter X -> Y: gate 0.69, VGND/VPWR column 0.47, Y column 0.91, gate pad left at (0.47 1.19)
        vd::nmos 0.69 0.28 $nw
        vd::pmos 0.69 2.10 $ipw
        vd::rect poly 0.615 [g [expr {0.28 + $nw}]] 0.765 [g [expr {2.10 - $ipw}]]
        vd::polycon 0.47 1.19 h
        vd::rect poly 0.47 1.11 0.69 1.27
        vd::li 0.47 0.5 0.47 0
        vd::li 0.47 1.9 0.47 2.38
        vd::li 0.91 0.5 0.91 1.9
        # keeper (gate Y) and precharge (gate CLK) share the X column: VPWR | keeper | X | pre | VPWR
        set kw [get keeper_w]; set kl [get keeper_l]; set pw [get pre_w]
        foreach n {c0 kx xc xp px c2} { set $n [get $n] }
        vd::pmos $kx 2.10 $kw $kl
        vd::pmos $px 2.10 $pw
        if {$xp != $xc} {
            # split diffusions: join the two X columns on li across the gap, inside the narrower device's span
            set yj [g [expr {2.10 - min($kw, $pw) / 2.0}]]
            vd::li $xc $yj $xp $yj
        }
        foreach c [list $c0 $c2] { vd::li $c 1.9 $c 2.38 }
        # keeper gate pad under the keeper, wired to Y on li at the L1 level
        set L1 [get L1]
        vd::rect poly [g [expr {$kx - $kl / 2.0}]] $L1 [g [expr {$kx + $kl / 2.0}]] [g [expr {2.10 - $kw}]]
        vd::polycon $kx $L1 v
        vd::li 0.91 $L1 $kx $L1
        # precharge gate pad (CLK)
        set Lm [get Lmid]
        vd::rect poly [g [expr {$px - 0.075}]] $Lm [g [expr {$px + 0.075}]] [g [expr {2.10 - $pw}]]
        vd::polycon $px $Lm v
        # X trunk on met1: inverter gate pad -> up -> pFET X column
        set xt [get xtrack]
        vd::mcon 0.47 1.19
        vd::mcon $xc $xt
        vd::m1 0.47 1.19 0.47 $xt $xc $xt
        # name the dynamic node (netlists and benches see X instead of a generated net name)
        vd::node $xname metal1 $xc $xt
        return [get col0]
    }

    # Gate x of a pull-down row of n gates (the foot first when footed): the first input on its track (in0), the
    # foot 0.44 left of it, the inputs one track (pd_pitch, 0.46) apart.
    proc pd_x {n} {
        set footed [get footed]; set xs {}
        if {$footed} { lappend xs [g [expr {[get in0] - 0.44}]] }
        for {set i 0} {$i < $n - $footed} {incr i} { lappend xs [g [expr {[get in0] + [get pd_pitch] * $i}]] }
        return $xs
    }
    # Contact column x of that row (n + 1 columns, col0 first): 0.22 outside the end gates, halfway between two
    # gates. Two inputs 0.46 apart bring their generated contact columns 0.02 apart: the diffusion contact merges
    # into one 0.19 wide column, which Magic writes as one 0.17 licon cut (licon.1), 0.06 from either gate (licon.11
    # asks 0.055); the foot and the first input share one column exactly (0.44).
    proc pd_cols {n} {
        set xs [pd_x $n]
        set cols [list [g [expr {[lindex $xs 0] - 0.22}]]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend cols [g [expr {($a + $b) / 2.0}]] }
        lappend cols [g [expr {[lindex $xs end] + 0.22}]]
        return $cols
    }
    # X on a met1 track at y (0.885) passes under the CLK pin: the foot's gate pad li goes up 0.35 um so the CLK pin
    # has room for a router's mcon and met1 pad above that track (the met1 track at 1.19 keeps m1.2 from it). Less
    # when the foot sits within 0.34 of the precharge's VPWR column (c2): its li keeps li.3 below that column's li
    # (the pFET contact li starts 0.02 below its diffusion).
    proc footstub {} {
        set xf [lindex [pd_x 1] 0]; set Lm [get Lmid]
        set top [expr {$Lm + 0.165 + 0.35}]
        if {abs($xf - [get c2]) < 0.34 - 1e-9} { set top [expr {min($top, 2.10 - [get pre_w] - 0.02 - 0.17)}] }
        vd::li $xf $Lm $xf [g [expr {$top - 0.085}]]
    }
    # Sites needed for a row of n gates: its last diffusion 0.135 from the right edge (diff/tap.3 across abutment).
    proc sites {n} {
        set xr [expr {[lindex [pd_cols $n] end] + 0.145 + 0.135}]
        return [expr {int(ceil($xr / [vd::tmpl site_width] - 1e-6))}]
    }
    # The pull-down row from column col0 (sr::pd_x): the clocked foot (gate CLK) and the input gates in drawing
    # order, sharing contact columns; input pads alternate between two heights (neighbouring pads 0.46 apart
    # would be 0.19 apart at one height, poly.2 asks 0.21), the first beside the foot pad high (low when
    # footless). order lists the inputs in that alternation. Returns the input pads as {name x y ...} for
    # sr::inpins.
    proc pulldown_row {col0 gates order} {
        set footed [get footed]; set pins {}
        if {abs($col0 - [get col0]) > 1e-9} { vd::fail col0 "$col0 is not the row's first column [get col0]" }
        foreach gname $gates x [pd_x [llength $gates]] {
            if {$gname eq "CLK"} {
                vd::nmos $x 0.28 [get foot_w]
                npad $x [get foot_w] [get Lmid]
                vd::li [get px] [get Lmid] $x [get Lmid]
                # the foot's pad joins the CLK pad in poly too, over the pads' full height: it may sit closer to
                # it than poly.2 (0.21) allows, and a narrower bridge would leave notches under poly.2
                vd::rect poly [get px] [g [expr {[get Lmid] - 0.165}]] $x [g [expr {[get Lmid] + 0.165}]]
            } else {
                vd::nmos $x 0.28 [get pd_w]
                set k [lsearch $order $gname]
                set y [expr {($k + !$footed) % 2 == 0 ? [get hi] : [get lo]}]
                npad $x [get pd_w] $y
                lappend pins $gname $x $y
            }
        }
        return $pins
    }
    # Input pins of a pull-down row (pads from sr::pulldown_row): each pad's li carried over the band from y 1.105
    # to the high pad's top (2.09), the same for every input whatever its pad level, so every pin covers the mcons
    # of the met1 tracks at y 1.19, 1.53 and 1.87 (0.17 + 0.34 k; ct.4: li encloses mcon) and a router can land
    # neighbouring pins at different heights (as the xc inputs, docs/block.md). raised: {x y ...} of mcons the
    # cell puts on contact columns above the diffusion (li top y + 0.165): a pin beside one (0.23 away, its li
    # 0.06 from the column's) starts 0.17 above that li (li.3), so it loses the 1.19 track.
    proc inpins {pins {raised {}}} {
        set top [g [expr {[get hi] + 0.165}]]
        foreach {name x y} $pins {
            set bot 1.105
            foreach {cx cy} $raised {
                if {abs($cx - $x) < [get pd_pitch] - 1e-9} { set bot [expr {max($bot, $cy + 0.165 + 0.17)}] }
            }
            vd::pin $name locali [g [expr {$x - 0.085}]] [g $bot] [g [expr {$x + 0.085}]] $top input signal
        }
    }

    # Pins shared by both cells (Y on the inverter's Y column, CLK on the precharge gate pad).
    proc pins {{out Y}} {
        vd::pin $out locali 0.825 0.5 0.995 1.9 output signal
        padpin CLK [get px] [get Lmid] input clock
        # footless (no foot pad bar): a short li stub to the right so the CLK pin has router access clear of
        # the X met1 that comes down at xc
        if {![get footed] && [get drive] == 1} { vd::li [get px] [get Lmid] [g [expr {[get px] + 0.17}]] [get Lmid] }
    }
}

# --- dual-rail pairs (cells/voltdom__srd*): two single-rail gates in one cell, the second drawn mirrored ---
namespace eval sr {
    # Sites of a dual-rail cell whose two pull-down rows have n gates each (sr::pd_cols): the second rail is
    # the first mirrored about the cell's middle, their last diffusions 0.27 apart (diff/tap.3) or more.
    proc pair_sites {n} {
        set xr [expr {[lindex [pd_cols $n] end] + 0.145}]
        return [expr {int(ceil((2 * $xr + 0.27) / [vd::tmpl site_width] - 1e-6))}]
    }
    # Draw what follows as the second rail: mirrored about the cell's middle (x -> width - x).
    proc mirror {} { vd::transform $vd::width -1 }
    proc unmirror {} { vd::transform 0 1 }
    # x of a drawn coordinate in the cell (after the transform): for links between the rails
    proc cx {x} { return [vd::tx $x] }

    # (stack and link join pads on met2; used by the work-in-progress cells in wip/ only: in the showcase block the
    # met2 of those joins walled in pins and OpenROAD's router left 24 met2 shorts, so library cells keep off met2)
    # A stack from a li1 pad up to met2 at (x y): mcon, a 0.26 x 0.32 met1 pad (m1.4/m1.5 around the mcon,
    # via.4a/via.5a around via1, m1.6 area 0.083), via1 and the same met2 pad (m2.4/m2.5). 0.26 wide, so stacks
    # on neighbouring gate pads (0.44 apart) keep 0.18 between their met1 and met2 pads. Coordinates as drawn
    # (the transform applies).
    proc stack {x y} {
        set mc [expr {[vd::rule mcon_size] / 2.0}]; set vc [expr {[vd::rule via1_size] / 2.0}]
        vd::rect mcon   [g [expr {$x-$mc}]] [g [expr {$y-$mc}]] [g [expr {$x+$mc}]] [g [expr {$y+$mc}]]
        vd::rect metal1 [g [expr {$x-0.13}]] [g [expr {$y-0.16}]] [g [expr {$x+0.13}]] [g [expr {$y+0.16}]]
        # (Magic draws via1 with its 0.055 metal enclosure: 0.26 square, written as the 0.15 cut in GDS)
        vd::rect via1   [g [expr {$x-$vc-0.055}]] [g [expr {$y-$vc-0.055}]] [g [expr {$x+$vc+0.055}]] [g [expr {$y+$vc+0.055}]]
        vd::rect metal2 [g [expr {$x-0.13}]] [g [expr {$y-0.16}]] [g [expr {$x+0.13}]] [g [expr {$y+0.16}]]
    }
    proc m2 {args} { vd::wire metal2 0.14 {*}$args }

    # The clock of a rail brought to met1 for the link to the other rail's clock: an mcon at height y over the
    # foot's gate pad, its li1 lifted from the pad (footless: on a li1 stub right of the precharge pad, at the
    # pad's height; higher, its li1 would come within li.3 of the precharge's VPWR column). Returns the mcon's
    # {x y} as drawn; the caller joins the two rails' mcons on met1 at that y.
    proc clklink {y} {
        set px [get px]; set Lm [get Lmid]
        if {[get footed]} {
            set x [g [expr {[get col0] + 0.22}]]
            vd::li $x $Lm $x $y
        } else {
            set x [g [expr {$px + 0.22}]]; set y $Lm
            vd::li $px $Lm $x $Lm
        }
        vd::mcon $x $y
        return [list $x $y]
    }

    # Join gate pads of one input net on met2: pads {x ypad ...} in cell coordinates (no transform), each
    # pad's li1 taken to its stack (a lo pad's stack on the pad, a hi pad's 0.225 lower, clear of the VPWR
    # rail), met2 from each stack straight up or down to the track at y, and along the track.
    proc link {pads y} {
        vd::transform 0 1
        set xs {}
        foreach {x yp} $pads {
            set ys [expr {abs($yp - [get hi]) < 1e-9 ? [g [expr {$yp - 0.225}]] : $yp}]
            if {$ys != $yp} { vd::li $x $yp $x $ys }
            stack $x $ys
            m2 $x $ys $x $y
            lappend xs $x
        }
        m2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }
}

source [file join [file dirname [info script]] sr_fold.tcl]
