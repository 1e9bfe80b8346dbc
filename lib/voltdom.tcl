# voltdom placement and wiring library: draws cells from Magic's sky130 device generators on the row template.
# Every procedure takes microns. Bad input stops with an error naming the cell and the parameter,
# before anything is saved, so no file is written for a broken cell.

source [file join [file dirname [info script]] .. tech rules.tcl]

namespace eval vd {
    variable cell ""     ;# name of the cell being drawn
    variable width 0     ;# its width in um
    variable ndev 0      ;# devices placed, used to name generator instances
    variable polycons {} ;# centres {x y} of the poly licons drawn (finish gives those near an edge an npc stub)
    variable welltaps {} ;# left edges of well taps drawn inside the cell (welltap): the implants leave their site to them
    variable xf {0 1}    ;# x transform of what is drawn: x -> ox + sx * x (sx 1 or -1); {0 1} draws as given

    proc rule {name} { variable rules; return [dict get $rules $name] }
    proc tmpl {name} { variable row;   return [dict get $row $name] }

    # Stop with the cell and parameter named; the build scripts quit Magic without saving.
    proc fail {param msg} {
        variable cell
        error "voltdom: cell $cell: parameter $param: $msg"
    }

    # A coordinate is on the grid when it is a whole number of manufacturing-grid steps.
    proc ongrid {param v {step ""}} {
        if {$step eq ""} { set step [rule grid] }
        if {![string is double -strict $v]} { fail $param "'$v' is not a number" }
        set n [expr {$v / $step}]
        if {abs($n - round($n)) > 1e-6} { fail $param "$v is off the $step um grid" }
        return $v
    }

    # Draw the next shapes shifted by ox and, with sx = -1, mirrored (x -> ox - x): a cell made of two
    # copies of one drawing (a dual-rail pair) draws the second one in the same coordinates. ox on the grid.
    # transform {0 1} (what begin and finish set) leaves every coordinate exactly as given.
    proc transform {ox sx} {
        variable xf
        ongrid transform.ox $ox
        if {$sx ni {1 -1}} { fail transform.sx "$sx is not 1 or -1" }
        set xf [list $ox $sx]
    }
    # x after the transform, rounded to the grid (a mirrored coordinate is a difference of two grid values)
    proc tx {x} {
        variable xf
        if {$xf eq {0 1}} { return $x }
        lassign $xf ox sx
        return [expr {round(($ox + $sx * $x) * 200.0) / 200.0}]
    }

    # Paint one rectangle of a Magic layer (corners in any order).
    proc rect {layer x1 y1 x2 y2} {
        foreach p {x1 y1 x2 y2} { ongrid $layer.$p [set $p] }
        set x1 [tx $x1]; set x2 [tx $x2]
        box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
                   [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
        paint $layer
    }

    # A wire of the given width along a path of points {x y x y ...}, Manhattan segments only.
    proc wire {layer w args} {
        set pts [concat {*}$args]
        set h [expr {$w / 2.0}]
        foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
            if {$x2 eq ""} break
            if {$x1 != $x2 && $y1 != $y2} { fail $layer "wire segment $x1,$y1 -> $x2,$y2 is not Manhattan" }
            rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
        }
    }
    proc li   {args} { wire locali [rule li_width] {*}$args }
    proc m1   {args} { wire metal1 [rule m1_width] {*}$args }

    # Start a cell of a whole number of sites; everything drawn goes into it.
    proc begin {name sites} {
        variable cell $name
        variable width
        variable ndev 0
        variable polycons {}
        variable welltaps {}
        variable xf {0 1}
        if {![string is integer -strict $sites] || $sites < 1} { fail width "$sites is not a whole number of sites" }
        set width [expr {$sites * [tmpl site_width]}]
        cellname rename (UNNAMED) $name
        load $name
        snap internal
    }

    # Place one transistor from the kit's generator, then flatten it into the cell.
    # xc: gate centre; y: lower diffusion edge (nfet) or upper diffusion edge (pfet).
    proc fet {type xc y w l} {
        variable ndev
        foreach {p v} [list w $w l $l] {
            if {![string is double -strict $v]} { fail $p "'$v' is not a number" }
        }
        if {$w < [rule w_min] - 1e-9} { fail w "$w below [rule w_min]" }
        if {$l < [rule l_min] - 1e-9} { fail l "$l below [rule l_min]" }
        ongrid x $xc; ongrid y $y
        set xc [tx $xc]
        # Offsets of the generator's lower-left corner: 0.29 um contact column, 0.13 um gate end cap,
        # and for the pfet its own 0.18 um nwell enclosure.
        set half [expr {0.29 + $l / 2.0}]
        if {$type eq "n"} {
            set x0 [expr {$xc - $half}]
            set y0 [expr {$y - 0.13}]
        } else {
            set x0 [expr {$xc - $half - 0.18}]
            set y0 [expr {$y - $w - 0.31}]
        }
        set inst d[incr ndev]
        box values ${x0}um ${y0}um ${x0}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $inst w $w l $l nf 1 m 1 \
            guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0
        select cell $inst
        flatten -doinplace
        select clear
    }
    proc nmos {xc y w {l 0.15}} { fet n $xc $y $w $l }
    proc pmos {xc y w {l 0.15}} { fet p $xc $y $w $l }

    # Gate pitch of two generated transistors that share one diffusion contact column.
    proc gate_pitch {{l 0.15}} { return [expr {0.29 + $l}] }

    # Poly contact at (x y): licon with its poly pad (0.08 in 'dir', h or v) and li1 pad.
    proc polycon {x y {dir v}} {
        variable polycons; lappend polycons [list [tx $x] $y]
        set c [expr {[rule licon_size] / 2.0}]
        set e [rule poly_licon]; set e1 [rule poly_licon_1d]; set l1 [rule li_licon_1d]
        if {$dir eq "v"} { set ex $e; set ey $e1; set lx 0; set ly $l1 } else { set ex $e1; set ey $e; set lx $l1; set ly 0 }
        rect poly    [expr {$x-$c-$ex}] [expr {$y-$c-$ey}] [expr {$x+$c+$ex}] [expr {$y+$c+$ey}]
        rect locali  [expr {$x-$c-$lx}] [expr {$y-$c-$ly}] [expr {$x+$c+$lx}] [expr {$y+$c+$ly}]
        rect pc      [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    }

    # li1-to-met1 contact with li1 and met1 pads (met1 pad meets m1.6 minimum area).
    proc mcon {x y {dir v}} {
        set c [expr {[rule mcon_size] / 2.0}]
        if {$dir eq "v"} { set lx 0; set ly 0.08 } else { set lx 0.08; set ly 0 }
        rect locali [expr {$x-$c-$lx}] [expr {$y-$c-$ly}] [expr {$x+$c+$lx}] [expr {$y+$c+$ly}]
        rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
        rect mcon   [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    }

    # Tap contact column (ptap or ntap) of height h centred at (x y), with li1 over it.
    proc tap {kind x y h} {
        set c [expr {[rule licon_size] / 2.0}]
        set sub [expr {$kind eq "n" ? "nsd" : "psd"}]
        rect $sub    [expr {$x-$c-0.01}] [expr {$y-$h/2.0}] [expr {$x+$c+0.01}] [expr {$y+$h/2.0}]
        rect locali  [expr {$x-$c}] [expr {$y-$h/2.0+0.04}] [expr {$x+$c}] [expr {$y+$h/2.0-0.04}]
        rect ${kind}sc [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}]
    }

    # A well tap inside a cell wider than half the tap pitch (LU.2/LU.3 hold next to any neighbour): the tap cell's
    # taps and implants in the 0.46 um from x (its left edge; the cell's diffusions keep 0.135 from it, as from an
    # edge). Its ptap ties the substrate to VGND and its ntap the nwell to VPWR, so the cell's schematic draws those
    # shorts (0-ohm resistors, like voltdom__tap_1).
    proc welltap {x} {
        variable welltaps
        ongrid welltap.x $x
        set xc [expr {[tx $x] + [tmpl site_width] / 2.0}]
        set y [tmpl tap_y]; set ytop [expr {[tmpl height] - $y}]
        tap p $xc $y [tmpl tap_h]
        li $xc 0 $xc $y
        tap n $xc $ytop [tmpl tap_h]
        li $xc $ytop $xc [tmpl height]
        lappend welltaps [expr {$xc - [tmpl site_width] / 2.0}]
    }

    # A port: a label on a rectangle of a layer, with LEF direction (class) and use.
    variable port_classes {input output inout bidirectional}
    variable port_uses    {signal power ground analog clock}
    proc pin {name layer x1 y1 x2 y2 class use} {
        variable port_classes; variable port_uses
        if {$class ni $port_classes} { fail port.$name "unknown port class '$class' (one of $port_classes)" }
        if {$use ni $port_uses} { fail port.$name "unknown port use '$use' (one of $port_uses)" }
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
        port class $class
        port use $use
    }

    # Save the cell as a .mag. Magic 8.3 writes MASKHINTS_* properties with an empty value (and so loses
    # the implant strips on reload), so the saved file gets its values written back.
    proc save {dir} {
        variable cell; variable maskhints
        cd $dir
        magic::save $cell
        set f $cell.mag
        set fp [open $f]; set text [read $fp]; close $fp
        dict for {layer r} $maskhints {
            set text [regsub -line "^string MASKHINTS_$layer\\s*\$" $text "string MASKHINTS_$layer $r"]
        }
        set fp [open $f w]; puts -nonewline $fp $text; close $fp
    }

    # Name an internal node (no port): a label on a point of a shape of that net, so extracted netlists and
    # benches call it by name (the domino benches report dynamic nodes this way).
    proc node {name layer x y} {
        ongrid node.$name.x $x; ongrid node.$name.y $y
        set x [tx $x]
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
    }

    # Implant bands (docs/row.md): mask hints, so Magic adds them to its derived nsdm/psdm/npc in every GDS.
    # Every cell: nsdm from 0.19 below the VGND rail to nsdm_top, psdm from psdm_bot to 0.19 above VPWR, both
    # across the full width to the left/right edges. They hold all diffusion implants (ndiff <= 0.79, pdiff
    # >= 1.44), so two cells meet with one band, and MX rows overlap theirs across the shared rail.
    # The well tap (class WELLTAP) carries the opposite implant around its taps: nsdm -0.19..0.19 along VGND,
    # psdm over its ptap up to 0.85, nsdm over its ntap from 1.53, psdm 2.19..2.57 along VPWR; its psdm and
    # nsdm keep sdm_space from the other cells' bands, and touch a neighbour's opposite band only edge to edge.
    # npc: a poly licon whose npc comes within npc_space of a left/right edge gets a stub to that edge in
    # the band npc_lo..npc_hi; any other npc is then at least npc_space from the edges.
    proc implants {class} {
        variable width; variable polycons; variable maskhints; variable welltaps
        set h [tmpl height]; set e [tmpl implant_ext]
        set u [list]
        if {[string match *WELLTAP* $class]} { set spans [list 0 $width] } else { set spans {} }
        foreach x0 [lsort -real $welltaps] { lappend spans $x0 [expr {$x0 + [tmpl site_width]}] }
        if {[llength $spans]} {
            set t0 [expr {[tmpl tap_y] - [tmpl tap_h] / 2.0 - [tmpl sdm_encl]}]
            if {abs($t0 - $e) > 1e-6} { fail tap_y "ptap implant starts at $t0, not at the rail strip edge $e" }
            set t1 [expr {[tmpl tap_y] + [tmpl tap_h] / 2.0 + [tmpl sdm_encl]}]
            if {$t1 + [tmpl sdm_space] > [tmpl psdm_bot] + 1e-6} { fail tap_y "tap psdm top $t1 within [tmpl sdm_space] of the psdm band" }
            # the tap's pattern over each tap span, the bands of the other cells between the spans
            set nsdm {}; set psdm {}; set xa 0
            foreach {x0 x1} $spans {
                lappend nsdm $x0 -$e $x1 $e   $x0 [expr {$h-$t1}] $x1 [expr {$h-$e}]
                lappend psdm $x0 $e $x1 $t1   $x0 [expr {$h-$e}] $x1 [expr {$h+$e}]
                if {$x0 > $xa + 1e-6} { lappend nsdm $xa -$e $x0 [tmpl nsdm_top]; lappend psdm $xa [tmpl psdm_bot] $x0 [expr {$h+$e}] }
                set xa $x1
            }
            if {$width > $xa + 1e-6} { lappend nsdm $xa -$e $width [tmpl nsdm_top]; lappend psdm $xa [tmpl psdm_bot] $width [expr {$h+$e}] }
        } else {
            set nsdm [list 0 -$e $width [tmpl nsdm_top]]
            set psdm [list 0 [tmpl psdm_bot] $width [expr {$h+$e}]]
        }
        # npc stubs: the band npc_lo..npc_hi from the edge to the far side of every npc box near that edge
        set npc {}
        set r [expr {[rule licon_size] / 2.0 + [tmpl npc_licon]}]
        set sp [tmpl npc_space]
        set lo [tmpl npc_lo]; set hi [tmpl npc_hi]
        foreach side {l r} {
            set near {}
            foreach p $polycons {
                lassign $p x y
                set d [expr {$side eq "l" ? $x - $r : $width - $x - $r}]
                if {$d >= $sp - 1e-6} continue
                if {$y - $r < $lo - 1e-6 || $y + $r > $hi + 1e-6} {
                    fail npc "poly licon at $x $y: its npc ([expr {$y-$r}]..[expr {$y+$r}]) comes within $sp of an edge outside the npc band $lo..$hi"
                }
                lappend near $x
            }
            if {![llength $near]} continue
            if {$side eq "l"} { lappend npc 0 $lo [expr {[tcl::mathfunc::max {*}$near] + $r}] $hi
            } else { lappend npc [expr {[tcl::mathfunc::min {*}$near] - $r}] $lo $width $hi }
        }
        set maskhints [dict create]
        foreach {layer l} [list NSDM $nsdm PSDM $psdm NPC $npc] {
            if {![llength $l]} continue
            dict set maskhints $layer [lmap v $l {expr {round([magic::u2i $v])}}]
        }
        dict for {layer v} $maskhints { property MASKHINTS_$layer $v }
    }

    # The row template every cell shares: met1 and li1 rails on the edges, nwell at its fixed height,
    # body ports VPB and VNB, then the abstract properties that 'lef write' turns into SIZE/SITE/CLASS.
    proc finish {{class CORE}} {
        variable cell; variable width
        variable xf {0 1}
        set h [tmpl height]
        set r [expr {[tmpl rail_m1] / 2.0}]
        set rl [expr {[tmpl rail_li] / 2.0}]
        rect locali 0 [expr {-$rl}] $width $rl
        rect locali 0 [expr {$h-$rl}] $width [expr {$h+$rl}]
        # one mcon per site joins each li1 rail to its met1 rail, as on every kit cell
        set c [expr {[rule mcon_size] / 2.0}]
        for {set x [expr {[tmpl site_width] / 2.0}]} {$x < $width} {set x [expr {$x + [tmpl site_width]}]} {
            foreach y [list 0 $h] { rect mcon [expr {$x-$c}] [expr {$y-$c}] [expr {$x+$c}] [expr {$y+$c}] }
        }
        pin VGND metal1 0 [expr {-$r}] $width $r inout ground
        pin VPWR metal1 0 [expr {$h-$r}] $width [expr {$h+$r}] inout power
        set e [tmpl nwell_ext]
        rect nwell [expr {-$e}] [tmpl nwell_y] [expr {$width + $e}] [expr {$h + $e}]
        box values 0um [expr {[tmpl nwell_y]+0.1}]um 0.1um [expr {[tmpl nwell_y]+0.2}]um
        label VPB c nwell
        port make; port class inout; port use power
        # the substrate under the nFETs carries the VNB port, as the kit draws it (pwell up to the nwell)
        rect pwell 0 0 $width [tmpl nwell_y]
        # (a small label in the corner, so that 'port make' finds no other label under the box)
        box values 0um 0um 0.05um 0.05um
        label VNB c pwell
        port make; port class inout; port use ground
        implants $class
        property FIXED_BBOX "0 0 [format %.3f $width]um ${h}um"
        property LEFclass $class
        property LEFsite [tmpl site_name]
        property LEFsymmetry "X Y"
        select top cell
    }
}
