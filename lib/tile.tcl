# Tiling and wiring of leaf cells into macros (issue 4): voltdom cells on our row, or kit cells on theirs. Plain Tcl: builds a model of
# placed instances and wires, then writes one Magic .mag file (magscale 1 2, units 0.005 um) that Magic
# loads for DRC, GDS and extraction (scripts/build_macro.tcl). Pin shapes and met1 obstructions are read
# from the cells' LEF in $BUILD/lef (the cells' own pins), so no coordinate is typed by hand.
#
#   tile::init BUILD                 forget everything, read row template + rules
#   tile::place ROWS                 ROWS: list of rows, each a list of {instname cell ?X?}, bottom first (X:
#                                    fill up to x = X first, to line cells up across rows).
#                                    Each row gets a voltdom__tap_1 at its start, another wherever the
#                                    distance from the last tap would exceed tap_pitch, fill (fill_2/fill_1)
#                                    to the common row length and a tap at its end. Odd rows are MX-flipped
#                                    so rows share rails (row 0/1 share VPWR, row 1/2 share VGND, ...).
#   tile::access INST PIN ?Y?        pin access point {x y} (mcon + met1 pad + via1 + met2 pad legal against
#                                    every placed met1 shape), nearest to Y if given; error if the pin has none
#   tile::connect NET {INST PIN ?Y?} ... ?-trunk Y?   met2 wiring: a via stack at each pin, vertical met2 stubs
#                                    to a horizontal met2 trunk at Y (default: the first pin's access y)
#   tile::route NET {INST PIN} ... ?-ys {Y ...}?  crossing-capable wiring: met2 branches from each pin to a
#                                    horizontal met3 trunk (via2 at each branch); the trunk y is the
#                                    candidate (0.17 steps, or -ys) with the least branch length whose
#                                    shapes keep met2/met3 spacing to every other net already drawn
#   tile::routeall {NET PIN...} ...  route many nets, longest first; a net without a trunk moves to the front
#                                    and all are routed again. A pin {@ X Y1 Y2} is a spine drawn before.
#   tile::spine NET X                a met2 wire over the macro height that routes of NET may join
#   tile::column NET X {INST PIN} ...  a vertical met2 wire at X from the lowest to the highest pin, each pin joined
#                                    by its via stack and a short met2 jog: the shortest wire for pins stacked
#                                    in a column (the chains' CLK: one stage per row, CLK pins lined up)
#   tile::kit                        tile the kit's sky130_fd_sc_hd cells (its row height, tap, fill, LEF)
#   tile::decap ROWS ?PREFIX?        ROWS with decap cells appended (shortest row first) up to tech/decap.tcl's
#                                    figure per clocked cell (call before tile::place)
#   tile::strapover X INST...        tile::strap, checked to run over the given (pinless) cells
#   tile::strap X                    vertical met2 strap at X joining every VGND rail and every VPWR rail
#                                    (two straps side by side, via1 onto each rail)
#   tile::port NAME ?class? ?use?    label a net drawn by tile::connect as a macro port (on its met2 trunk)
#   tile::check                      met2 (>= 0.14) and met3 (>= 0.3) spacing between different nets, error on a short/near miss
#   tile::write FILE CELLNAME        the .mag file; returns the size {w h} in um
namespace eval tile {
    variable here [file dirname [file normalize [info script]]]
    variable build; variable H; variable pitch; variable insts; variable shapes; variable netshape
    variable lefcache; variable rowlen; variable nrows; variable ports
    # met1 pad around a stacked mcon+via1 (0.29 x 0.32: mcon 0.03/0.06, via1 drawn 0.26 + 0.03 on y; m1.6 area)
    variable padx 0.145 pady 0.16
    # met2 pad over via1 (drawn 0.26 + 0.03 on two sides), met2 wire width and spacing (m2.1, m2.2)
    variable m2px 0.13 m2py 0.16 m2w 0.14 m2s 0.14 m1s 0.14
    # via2 drawn 0.28 (0.2 + 0.04 per side); met2 pad 0.28 x 0.37 (via2.4a 0.085 on y); met3 pad 0.33 and
    # met3 wire 0.33 wide (met3.1 0.3, met3.4 0.065), met3 spacing 0.3 (met3.2), met3 area 0.24 (met3.6)
    variable v2m2x 0.14 v2m2y 0.185 m3w 0.33 m3s 0.3 m3len 0.8

    proc init {b} {
        variable build $b; variable H; variable pitch; variable insts {}; variable shapes {}; variable netshape
        variable lefcache; variable ports {}
        array unset netshape; array unset lefcache; variable spotcache; array unset spotcache
        variable here; source [file join $here .. tech rules.tcl]
        set H [dict get $vd::row height]; set pitch [dict get $vd::row tap_pitch]
        variable tapcell voltdom__tap_1; variable fills {voltdom__fill_1 voltdom__fill_2}; variable kitlef {}
    }
    # tile the kit's sky130_fd_sc_hd cells instead (reference macros in benches): its 2.72 um row, its tap and
    # fill cells, LEF read from PDK_ROOT; the tap pitch stays ours (the same latch-up rule)
    proc kit {} {
        variable H 2.72; variable tapcell sky130_fd_sc_hd__tapvpwrvgnd_1
        variable fills {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2}
        variable kitlef $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    }
    proc g {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# snap to the 0.005 grid

    # LEF of one cell -> dict: size {w h}, pin,<name> {rects on li1}, m1 {met1 rects of pins and OBS}
    proc lef {cell} {
        variable build; variable lefcache
        if {[info exists lefcache($cell)]} { return $lefcache($cell) }
        variable kitlef
        set f $build/lef/$cell.lef
        if {[string match sky130_fd_sc_hd__* $cell] && $kitlef ne ""} { set f $kitlef }
        if {![file exists $f]} { error "tile: no LEF $f (build the cell first)" }
        set fp [open $f]; set d [dict create m1 {}]; set cur ""; set layer ""; set on [expr {$f ne $kitlef}]
        while {[gets $fp line] >= 0} {
            set t [string trim $line]
            if {[regexp {^MACRO (\S+)} $t -> m]} { set on [expr {$m eq $cell}]; continue }
            if {!$on} continue
            if {[regexp {^END (\S+)} $t -> m] && $m eq $cell} break
            if {[regexp {^SIZE ([\d.]+) BY ([\d.]+)} $t -> w h]} { dict set d size [list $w $h] }
            if {[regexp {^PIN (\S+)} $t -> p]} { set cur $p; continue }
            if {$t eq "OBS"} { set cur OBS; continue }
            if {[regexp {^LAYER (\S+)} $t -> layer]} continue
            if {[regexp {^RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)} $t -> a b c e]} {
                if {$layer eq "met1"} { dict lappend d m1 [list $a $b $c $e] }
                if {$layer eq "met1" && $cur ni {OBS VPWR VGND VPB VNB}} { dict lappend d pin1,$cur [list $a $b $c $e] }
                if {$layer eq "li1" && $cur ni {OBS VPWR VGND VPB VNB}} { dict lappend d pin,$cur [list $a $b $c $e] }
            }
        }
        close $fp
        set lefcache($cell) $d
        return $d
    }
    proc width {cell} { return [lindex [dict get [lef $cell] size] 0] }
    # x of a signal pin's first li1 rectangle centre in cell coordinates (floorplans line cells up on pins)
    proc pinx {cell pin} { lassign [lindex [dict get [lef $cell] pin,$pin] 0] a b c; return [expr {($a + $c) / 2}] }
    # the site left of the one holding x (0.46 um sites)
    proc siteleft {x} { return [g [expr {(floor(($x + 0.23) / 0.46) - 1) * 0.46}]] }

    # instance transform: cell point -> macro point
    proc xf {inst x y} {
        variable insts
        lassign [dict get $insts $inst] cell ix iy mx
        return [list [g [expr {$ix + $x}]] [g [expr {$mx ? $iy - $y : $iy + $y}]]]
    }
    proc xfr {inst r} {
        lassign $r a b c d
        lassign [xf $inst $a $b] x1 y1; lassign [xf $inst $c $d] x2 y2
        return [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    }

    proc place {rows} {
        variable insts; variable H; variable pitch; variable rowlen; variable nrows
        variable tapcell; variable fills; set tap $tapcell; set tw [width $tap]
        # first pass: sequence per row with taps, lengths
        set seqs {}; set lens {}; set k 0
        foreach row $rows {
            set seq [list [list tap_[incr k] $tap]]; set since $tw; set len $tw
            foreach ic $row {
                lassign $ic name cell at
                # {name cell X}: fill up to x = X first (lines cells up across rows)
                if {$at ne ""} {
                    if {$len > $at + 1e-6} { error "tile: $name cannot start at $at, the row is already at $len" }
                    set n [expr {round(($at - $len) / 0.46)}]
                    if {abs($len + 0.46 * $n - $at) > 1e-6} { error "tile: $name at $at is off the 0.46 site grid" }
                    set w [width $cell]
                    for {set i 0} {$i < $n} {incr i} {
                        # the last site before the cell becomes a tap if the cell would end too far from the last one
                        if {$since + 0.46 + $tw > $pitch || ($i == $n - 1 && $since + 0.46 + $w + $tw > $pitch)} {
                            lappend seq [list tap_[incr k] $tap]; set since $tw; set len [expr {$len + $tw}]; continue
                        }
                        lappend seq [list fill_a[incr k] [lindex $fills 0]]; set since [expr {$since + 0.46}]; set len [expr {$len + 0.46}]
                    }
                }
                set w [width $cell]
                if {$since + $w + $tw > $pitch} { lappend seq [list tap_[incr k] $tap]; set since $tw; set len [expr {$len + $tw}] }
                if {$at ne "" && abs($len - $at) > 1e-6} { error "tile: $name lands at $len, not $at (a tap went in before it)" }
                lappend seq [lrange $ic 0 1]; set since [expr {$since + $w}]; set len [expr {$len + $w}]
            }
            lappend seqs $seq; lappend lens [expr {$len + $tw}]
        }
        set L [tcl::mathfunc::max {*}$lens]
        set rowlen $L; set nrows [llength $rows]
        set r 0; set f 0
        foreach seq $seqs len $lens {
            # fill before the closing tap; if the fill would leave the closing tap too far, add taps in it
            set gap [expr {round(($L - $len) / 0.46)}]
            set mx [expr {$r % 2}]
            set iy [expr {$mx ? ($r + 1) * $H : $r * $H}]
            set x 0.0; set last 0.0
            foreach ic $seq {
                lassign $ic name cell
                if {$cell eq $tap} { set last $x }
                dict set insts $name [list $cell [g $x] [g $iy] $mx]
                set x [expr {$x + [width $cell]}]
            }
            while {$gap > 0} {
                if {$x + 0.92 - $last > $pitch} {
                    # the next tap must not sit farther than tap_pitch from the last: one more inside the fill
                    set c $tap; set last $x; incr gap -1
                    dict set insts tap_[incr k] [list $c [g $x] [g $iy] $mx]
                    set x [expr {$x + $tw}]; continue
                }
                if {$gap >= 2} { set c [lindex $fills 1]; incr gap -2 } else { set c [lindex $fills 0]; incr gap -1 }
                dict set insts fill_[incr f] [list $c [g $x] [g $iy] $mx]
                set x [expr {$x + [width $c]}]
            }
            dict set insts tap_[incr k] [list $tap [g $x] [g $iy] $mx]
            incr r
        }
        # tap spacing check along each row
        foreach row [lsort -unique [lmap {n v} $insts {lindex $v 2}]] {
            set xs [lsort -real [lmap {n v} $insts {expr {[lindex $v 2] == $row && [lindex $v 0] eq $tap ? [lindex $v 1] : [continue]}}]]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a > $pitch} { error "tile: taps $a and $b more than tap_pitch apart" }
            }
        }
        return $L
    }

    # every met1 rectangle of every placed instance (macro coordinates)
    # (cached until the next place: spots asks for it for every pin)
    proc allm1 {} {
        variable insts; variable m1cache
        if {[info exists m1cache] && [lindex $m1cache 0] eq $insts} { return [lindex $m1cache 1] }
        set out {}
        dict for {n v} $insts { foreach r [dict get [lef [lindex $v 0]] m1] { lappend out [xfr $n $r] } }
        set m1cache [list $insts $out]
        return $out
    }
    # the rectangles of RS within D of rectangle R (the only ones a pad inside R can come near)
    proc near {rs r d} {
        lassign $r a b c e
        set out {}
        foreach o $rs {
            lassign $o oa ob oc oe
            if {$oc < $a - $d || $oa > $c + $d || $oe < $b - $d || $ob > $e + $d} continue
            lappend out $o
        }
        return $out
    }
    proc sep {r s} {
        lassign $r a b c d; lassign $s e f g h
        set dx [expr {max(0, max($e - $c, $a - $g))}]; set dy [expr {max(0, max($f - $d, $b - $h))}]
        return [expr {hypot($dx, $dy)}]
    }
    proc overlaps {r s} {
        lassign $r a b c d; lassign $s e f g h
        return [expr {$a < $g && $e < $c && $b < $h && $f < $d}]
    }

    # pin access: mcon centre inside a pin li1 rectangle whose met1 pad clears every placed met1 shape
    proc access {inst pin {want {}}} {
        variable insts; variable padx; variable pady; variable m1s; variable shapes
        set cell [lindex [dict get $insts $inst] 0]
        set d [lef $cell]
        if {![dict exists $d pin,$pin]} { error "tile: $cell has no li1 pin $pin" }
        set obst [allm1]
        foreach s $shapes { if {[lindex $s 0] eq "metal1"} { lappend obst [lrange $s 1 4] } }
        set best [spot [lmap r [dict get $d pin,$pin] {xfr $inst $r}] $obst $padx $pady $m1s $want]
        if {$best eq ""} { error "tile: pin $inst/$pin ($cell) has no met1 access (its li1 pin is boxed in by the cell's own met1)" }
        return $best
    }
    # geometric part of access (also used by scripts/pin_access.tcl): an mcon centre (0.005 steps) inside one
    # of the li1 RECTS whose met1 pad (half sizes PX PY) keeps >= S from every rect in OBST and, if BOX
    # {x1 y1 x2 y2} is given, lies inside it; nearest to y WANT if given, else the first found; "" if none
    proc spot {rects obst px py s {want {}} {box {}}} {
        set best {}; set bestd 1e9
        foreach r $rects {
            lassign $r a b c e
            for {set x [expr {$a + 0.085}]} {$x <= $c - 0.085 + 1e-6} {set x [expr {$x + 0.005}]} {
                for {set y [expr {$b + 0.085}]} {$y <= $e - 0.085 + 1e-6} {set y [expr {$y + 0.005}]} {
                    set pad [list [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]]
                    if {$box ne ""} {
                        lassign $box X1 Y1 X2 Y2
                        if {[lindex $pad 0] < $X1 - 1e-6 || [lindex $pad 1] < $Y1 - 1e-6 ||
                            [lindex $pad 2] > $X2 + 1e-6 || [lindex $pad 3] > $Y2 + 1e-6} continue
                    }
                    set ok 1
                    foreach o $obst { if {[sep $pad $o] < $s - 1e-6} { set ok 0; break } }
                    if {!$ok} continue
                    set dd [expr {$want eq "" ? 0 : abs($y - $want)}]
                    if {$dd < $bestd} { set bestd $dd; set best [list [g $x] [g $y]] }
                    if {$want eq ""} break
                }
                if {$want eq "" && $best ne ""} break
            }
        }
        return $best
    }

    proc shape {net layer x1 y1 x2 y2} {
        variable shapes
        lappend shapes [list $layer [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]] $net]
    }
    # mcon + met1 pad + via1 + met2 pad at an access point
    proc stack {net x y} {
        variable padx; variable pady; variable m2px; variable m2py
        shape $net viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        shape $net metal1 [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
        shape $net via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        shape $net metal2 [expr {$x - $m2px}] [expr {$y - $m2py}] [expr {$x + $m2px}] [expr {$y + $m2py}]
    }
    proc m2 {net x1 y1 x2 y2} {
        variable m2w; set h [expr {$m2w / 2}]
        shape $net metal2 [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }

    proc connect {net args} {
        variable netshape
        set trunk {}
        if {[lindex $args end-1] eq "-trunk"} { set trunk [lindex $args end]; set args [lrange $args 0 end-2] }
        set pts {}
        foreach p $args {
            lassign $p inst pin want
            if {$want eq "" && $trunk ne ""} { set want $trunk }
            set a [access $inst $pin $want]
            stack $net {*}$a
            lappend pts $a
        }
        if {$trunk eq ""} { set trunk [lindex $pts 0 1] }
        set xs [lmap p $pts {lindex $p 0}]
        foreach p $pts { if {[lindex $p 1] != $trunk} { m2 $net [lindex $p 0] [lindex $p 1] [lindex $p 0] $trunk } }
        m2 $net [tcl::mathfunc::min {*}$xs] $trunk [tcl::mathfunc::max {*}$xs] $trunk
        set netshape($net) [list [tcl::mathfunc::min {*}$xs] $trunk]
        return $pts
    }

    # every valid access point of a pin (mcon + met1 pad clear of the cell met1; other nets' pads are checked
    # when a route is tried): list of {x y}, cached per instance pin
    # A pin {@ X Y1 Y2} is a met2 wire drawn before (a spine) at x = X from Y1 to Y2: a branch may join it anywhere.
    proc spots {inst pin args} {
        variable insts; variable padx; variable pady; variable m1s; variable spotcache
        if {$inst eq "@"} {
            lassign $args y1 y2
            set out {}
            for {set y [expr {$y1 + 0.34}]} {$y <= $y2 - 0.34 + 1e-6} {set y [expr {$y + 0.17}]} { lappend out [list $pin [g $y] m2] }
            return $out
        }
        if {[info exists spotcache($inst/$pin)]} { return $spotcache($inst/$pin) }
        set cell [lindex [dict get $insts $inst] 0]
        set d [lef $cell]
        # a pin drawn on met1 too (kit cells; the xc cells' ys pad, whose li1 the cell's met1 boxes in) is reached on met1
        if {[dict exists $d pin1,$pin]} { return [set spotcache($inst/$pin) [spots1 $inst $pin]] }
        if {![dict exists $d pin,$pin]} { error "tile: $cell has no li1 pin $pin" }
        set all [allm1]
        set out {}
        foreach r [lmap r [dict get $d pin,$pin] {xfr $inst $r}] {
            lassign $r a b c e
            set obst [near $all $r [expr {max($padx, $pady) + $m1s + 0.01}]]
            for {set x [expr {$a + 0.085}]} {$x <= $c - 0.085 + 1e-6} {set x [expr {$x + 0.02}]} {
                for {set y [expr {$b + 0.085}]} {$y <= $e - 0.085 + 1e-6} {set y [expr {$y + 0.02}]} {
                    set pad [list [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]]
                    set ok 1
                    foreach o $obst { if {[sep $pad $o] < $m1s - 1e-6} { set ok 0; break } }
                    if {$ok} { lappend out [list [g $x] [g $y]] }
                }
            }
        }
        if {![llength $out]} { error "tile: pin $inst/$pin ($cell) has no met1 access" }
        set spotcache($inst/$pin) $out
        return $out
    }
    # access points of a pin drawn on met1 (kit cells): via1 inside one of its rectangles, the met1 pad clear of
    # the cell's other met1; marked m1 (no mcon: it would touch whatever li1 lies under the pin)
    proc spots1 {inst pin} {
        variable insts; variable padx; variable pady; variable m1s
        set d [lef [lindex [dict get $insts $inst] 0]]
        set mine [lmap r [dict get $d pin1,$pin] {xfr $inst $r}]
        set all [lmap r [allm1] {expr {$r in $mine ? [continue] : $r}}]
        set out {}
        foreach r $mine {
            lassign $r a b c e
            set obst [near $all $r [expr {max($padx, $pady) + $m1s + 0.01}]]
            for {set x [expr {$a + 0.13}]} {$x <= $c - 0.13 + 1e-6} {set x [expr {$x + 0.005}]} {
                for {set y [expr {$b + 0.13}]} {$y <= $e - 0.13 + 1e-6} {set y [expr {$y + 0.01}]} {
                    set pad [list [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]]
                    set ok 1
                    foreach o $obst { if {[sep $pad $o] < $m1s - 1e-6} { set ok 0; break } }
                    # the pad must lie on the pin (a pad half off it leaves a notch)
                    foreach {px py} [list [lindex $pad 0] [lindex $pad 1] [lindex $pad 2] [lindex $pad 1] [lindex $pad 0] [lindex $pad 3] [lindex $pad 2] [lindex $pad 3] $x [lindex $pad 1] $x [lindex $pad 3]] {
                        if {!$ok} break
                        set in 0
                        foreach m $mine { lassign $m ma mb mc md; if {$px >= $ma - 1e-6 && $px <= $mc + 1e-6 && $py >= $mb - 1e-6 && $py <= $md + 1e-6} { set in 1; break } }
                        if {!$in} { set ok 0 }
                    }
                    if {$ok} { lappend out [list [g $x] [g $y] m1] }
                }
            }
        }
        if {![llength $out]} { error "tile: met1 pin $inst/$pin has no via1 access" }
        return $out
    }
    # shapes of one candidate route (list of {layer x1 y1 x2 y2}) for access points PTS and trunk Y
    proc routeshapes {pts y {bridged 0}} {
        variable padx; variable pady; variable m2px; variable m2py; variable m2w; variable v2m2x; variable v2m2y
        variable m3w; variable m3len
        set out {}; set h [expr {$m2w / 2}]
        foreach p $pts {
            # kind "" (li1 pin): mcon + met1 pad + via1 + met2 pad; m1 (met1 pin): the same without the mcon;
            # m2 (on a spine): nothing at the pin. Then the met2 branch to the trunk and via2.
            lassign $p x py kind
            if {$kind eq ""} { lappend out [list viali [expr {$x - 0.085}] [expr {$py - 0.085}] [expr {$x + 0.085}] [expr {$py + 0.085}]] }
            if {$kind ne "m2"} {
                lappend out [list metal1 [expr {$x - $padx}] [expr {$py - $pady}] [expr {$x + $padx}] [expr {$py + $pady}]]
                lappend out [list via1 [expr {$x - 0.13}] [expr {$py - 0.13}] [expr {$x + 0.13}] [expr {$py + 0.13}]]
                lappend out [list metal2 [expr {$x - $m2px}] [expr {$py - $m2py}] [expr {$x + $m2px}] [expr {$py + $m2py}]]
            }
            if {$py != $y} { lappend out [list metal2 [expr {$x - $h}] [expr {min($py,$y) - $h}] [expr {$x + $h}] [expr {max($py,$y) + $h}]] }
            lappend out [list metal2 [expr {$x - $v2m2x}] [expr {$y - $v2m2y}] [expr {$x + $v2m2x}] [expr {$y + $v2m2y}]]
            lappend out [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
        }
        set xs [lmap p $pts {lindex $p 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $m3w / 2}]; set x2 [expr {[tcl::mathfunc::max {*}$xs] + $m3w / 2}]
        if {$x2 - $x1 < $m3len} { set c [expr {($x1 + $x2) / 2}]; set x1 [expr {$c - $m3len / 2}]; set x2 [expr {$c + $m3len / 2}] }
        if {$bridged} { set out [bridge $out]; if {![llength $out]} { return {} } }
        lappend out [list metal3 $x1 [expr {$y - $m3w / 2}] $x2 [expr {$y + $m3w / 2}]]
        return [lmap s $out {list [lindex $s 0] {*}[lmap v [lrange $s 1 4] {g $v}]}]
    }
    # shapes of one net that come closer than their layer's spacing without touching (branches of neighbouring
    # pins) would fail DRC as notches: two vias become one (their bounding box, pads kept around it), two met1
    # shapes get the gap between them filled, two met2 shapes their bounding box or a slab between them
    proc bridge {rs} {
        set space {metal1 0.14 metal2 0.14 viali 0.19 via1 0.17 via2 0.12}
        # vias: merge until no two are too close
        set changed 1
        while {$changed} {
            set changed 0; set n [llength $rs]
            for {set i 0} {$i < $n && !$changed} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    lassign [lindex $rs $i] l a b c d; lassign [lindex $rs $j] m e f g h
                    if {$l ne $m || ![string match via* $l]} continue
                    if {$a == $e && $b == $f && $c == $g && $d == $h} { set rs [lreplace $rs $j $j]; set changed 1; break }
                    if {[sep [list $a $b $c $d] [list $e $f $g $h]] < [dict get $space $l] - 1e-6} {
                        # two mcons on different pins must not merge (the li1 between them would be new)
                        if {$l eq "viali"} { return {} }
                        set u [list $l [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                        set rs [lreplace [lreplace $rs $j $j] $i $i $u]; set changed 1
                        # the merged via keeps the enclosure of its pads below and above
                        lassign $u l a b c d
                        foreach {m ex ey} [dict get {via1 {metal1 0.015 0.03 metal2 0.0 0.03} via2 {metal2 0.0 0.045}} $l] {
                            lappend rs [list $m [expr {$a - $ex}] [expr {$b - $ey}] [expr {$c + $ex}] [expr {$d + $ey}]]
                        }
                        break
                    }
                }
            }
        }
        # metals: one filler over the gap of each pair that is too close (fillers may leave gaps of their own:
        # a few passes)
        for {set pass 0} {$pass < 4} {incr pass} {
          set n [llength $rs]; set add {}
          for {set i 0} {$i < $n} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                if {$pass && $j < $n0} continue
                lassign [lindex $rs $i] l a b c d; lassign [lindex $rs $j] m e f g h
                if {$l ne $m || ![string match metal* $l]} continue
                set dx [expr {max($e - $c, $a - $g)}]; set dy [expr {max($f - $d, $b - $h)}]
                set sp [expr {hypot(max(0, $dx), max(0, $dy))}]
                # met2 side by side closer than a wire of another net could pass: fill between (no ring, no hole)
                set slab [expr {$l eq "metal2" && $dy < 0 && $dx > 1e-6 && $dx < 0.42}]
                if {$slab} {
                    lappend add [list $l [expr {min($c,$g)}] [expr {max($b,$f)}] [expr {max($a,$e)}] [expr {min($d,$h)}]]
                    continue
                }
                if {$sp < 1e-6 || $sp >= [dict get $space $l] - 1e-6} continue
                if {($dx > 0 && $dy > 0) || $l eq "metal2"} {
                    # corners, and met2 always (fillers between branches can close a ring with a hole, met2.7)
                    lappend add [list $l [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
                } elseif {$dx > 0} {
                    lappend add [list $l [expr {min($c,$g)}] [expr {max($b,$f)}] [expr {max($a,$e)}] [expr {min($d,$h)}]]
                } else {
                    lappend add [list $l [expr {max($a,$e)}] [expr {min($d,$h)}] [expr {min($c,$g)}] [expr {max($b,$f)}]]
                }
            }
          }
          set n0 $n
          # keep only fillers not already covered by a shape of their layer
          set new {}
          foreach u [lsort -unique $add] {
              lassign $u l a b c d; set inside 0
              foreach r [concat $rs $new] {
                  lassign $r m e f g h
                  if {$m eq $l && $e <= $a + 1e-6 && $f <= $b + 1e-6 && $g >= $c - 1e-6 && $h >= $d - 1e-6} { set inside 1; break }
              }
              if {!$inside} { lappend new $u }
          }
          set rs [concat $rs $new]
          if {![llength $new]} break
        }
        return $rs
    }
    # li1 rectangles of the pins of every placed instance that net PINS does not use (a branch should not run
    # over them while another way is open)
    proc freepins {pins} {
        variable insts
        set mine [lmap p $pins {join [lrange $p 0 1] /}]
        set free {}
        dict for {n v} $insts {
            dict for {k rs} [lef [lindex $v 0]] {
                if {![string match pin,* $k] || "$n/[string range $k 4 end]" in $mine} continue
                foreach r $rs { lappend free [xfr $n $r] }
            }
        }
        return $free
    }
    # does the met2 branch from P to trunk Y come nearer than a via stack's room (0.4 um in x) to one of RECTS?
    proc crowds {p y rects} {
        lassign $p x py
        set lo [expr {min($py, $y) - 0.2}]; set hi [expr {max($py, $y) + 0.2}]
        foreach r $rects {
            lassign $r a b c e
            if {$hi >= $b && $lo <= $e && $x > $a - 0.3 && $x < $c + 0.3} { return 1 }
        }
        return 0
    }
    # do the shapes RS keep their layer's spacing from the other nets' shapes? OTHERVAR names an array layer -> rects
    # and, per layer and 1 um band of y, "layer,band" -> the rects reaching into that band (only those are compared)
    proc clear {rs othervar space} {
        upvar $othervar other
        foreach r $rs {
            set l [lindex $r 0]
            if {![dict exists $space $l]} continue
            set sp [dict get $space $l]
            set rr [lrange $r 1 4]
            for {set k [expr {int(floor([lindex $r 2] - $sp))}]} {$k <= int(floor([lindex $r 4] + $sp))} {incr k} {
                if {![info exists other($l,$k)]} continue
                foreach o $other($l,$k) { if {[sep $rr $o] < $sp - 1e-6} { return 0 } }
            }
        }
        return 1
    }
    # the routes of NET (pins PINS) worth trying, best first: {y shapes} for each trunk y that clears every other
    # net's shapes; a pin takes its access point nearest y whose branch clears them (first without running over
    # unused pins, then with). At most MAX of them.
    proc options {net pins {ys {}} {max 1000}} {
        variable shapes; variable nrows; variable H; variable m1s; variable m2s; variable m3s
        if {![llength $ys]} {
            for {set y 0.34} {$y <= $nrows * $H - 0.34 + 1e-6} {set y [expr {$y + 0.17}]} { lappend ys [g $y] }
        }
        set cand [lmap p $pins {spots {*}$p}]
        # only shapes within 1 um of the net's x span can come too near
        set xs [concat {*}[lmap c $cand {lmap p $c {lindex $p 0}}]]
        set xlo [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]; set xhi [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        foreach l {metal1 metal2 metal3} { set other($l) {} }
        foreach s $shapes {
            lassign $s l a b c e n
            if {$n ne $net && [info exists other($l)] && $c > $xlo && $a < $xhi} {
                lappend other($l) [list $a $b $c $e]
                for {set k [expr {int(floor($b))}]} {$k <= int(floor($e))} {incr k} { lappend other($l,$k) [list $a $b $c $e] }
            }
        }
        set space [dict create metal1 $m1s metal2 $m2s metal3 $m3s]
        set free [lsearch -all -inline -not -exact [lmap r [freepins $pins] {expr {[lindex $r 2] > $xlo && [lindex $r 0] < $xhi ? $r : "-"}}] -]
        set tries {}
        foreach y $ys {
            set len 0
            foreach c $cand {
                set bd 1e9
                foreach p $c { set bd [expr {min($bd, abs([lindex $p 1] - $y))}] }
                set len [expr {$len + $bd}]
            }
            lappend tries [list $len $y]
        }
        set out {}
        foreach pass {0 1} {
            foreach t [lsort -real -index 0 $tries] {
                set y [lindex $t 1]
                if {[lsearch -exact -index 0 $out $y] >= 0} continue
                set pts {}
                foreach c $cand {
                    set found {}
                    foreach p [lsort -real -index 0 [lmap p $c {list [expr {abs([lindex $p 1] - $y)}] $p}]] {
                        set p [lindex $p 1]
                        if {!$pass && [crowds $p $y $free]} continue
                        if {[clear [lrange [routeshapes [list $p] $y] 0 end-1] other $space]} { set found $p; break }
                    }
                    if {$found eq ""} break
                    lappend pts $found
                }
                if {[llength $pts] < [llength $cand]} continue
                if {![clear [lrange [routeshapes $pts $y] end end] other $space]} continue
                set rs [routeshapes $pts $y 1]
                if {[llength $rs] < 2 || ![clear $rs other $space]} continue
                lappend out [list $y $rs [lindex $pts 0 0]]
                if {[llength $out] >= $max} { return $out }
            }
        }
        return $out
    }
    proc commit {net opt} {
        variable shapes; variable netshape
        lassign $opt y rs x
        foreach r $rs { lappend shapes [list {*}$r $net] }
        set netshape($net) [list $x $y metal3]
        return $y
    }
    # one net at its best trunk y (met2 branches from each pin to a horizontal met3 trunk); -ys limits the y
    proc route {net args} {
        set ys {}
        if {[lindex $args end-1] eq "-ys"} { set ys [lindex $args end]; set args [lrange $args 0 end-2] }
        set o [options $net $args $ys 1]
        if {![llength $o]} { error "tile: no trunk y for net $net clears the other nets" }
        return [commit $net [lindex $o 0]]
    }

    # route a list of {net pin pin ...} nets together, longest x span first, each at its best trunk; when a net
    # finds none, everything is undone, that net moves to the front and the list is routed again (at most
    # TRIES times). Returns the number of re-orderings.
    # ORDERFILE (optional): the net order that routed last time (names, one line), tried first: a rebuild after a size
    # change that moves no pin then routes in one pass (a re-ordering re-routes every net: seconds each)
    proc routeall {nets {tries 40} {orderfile {}}} {
        variable shapes
        set span {}
        foreach n $nets {
            set xs [lmap p [lrange $n 1 end] {lindex [spots {*}$p] 0 0}]
            lappend span [list [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] $n]
        }
        set order [lmap s [lsort -real -decreasing -index 0 $span] {lindex $s 1}]
        if {$orderfile ne "" && [file exists $orderfile]} {
            set fp [open $orderfile]; set names [split [string trim [read $fp]]]; close $fp
            set known [lmap n $names {set i [lsearch -exact -index 0 $order $n]; expr {$i < 0 ? [continue] : [lindex $order $i]}}]
            set order [concat $known [lmap n $order {expr {[lindex $n 0] in $names ? [continue] : $n}}]]
        }
        set saved $shapes
        for {set t 0} {$t < $tries} {incr t} {
            set shapes $saved; set bad {}
            foreach n $order {
                # a trunk near the net's own pins first (rows of its pins and one either side), the whole height only
                # when none of those clears: a net with no way out is found without trying every y of the macro
                set o [options [lindex $n 0] [lrange $n 1 end] [nearys [lrange $n 1 end]] 1]
                if {![llength $o]} { set o [options [lindex $n 0] [lrange $n 1 end] {} 1] }
                if {![llength $o]} { set bad $n; break }
                commit [lindex $n 0] [lindex $o 0]
            }
            if {$bad eq ""} {
                if {$orderfile ne ""} { set fp [open $orderfile w]; puts $fp [lmap n $order {lindex $n 0}]; close $fp }
                return $t
            }
            puts "tile: routeall: no trunk for [lindex $bad 0], it moves to the front"
            set order [linsert [lsearch -all -inline -exact -not $order $bad] 0 $bad]
        }
        set shapes $saved
        error "tile: routeall gave up after $tries orders (last: no trunk for net [lindex $bad 0])"
    }

    # a vertical met2 wire of NET at X over the whole macro that routes may join ({@ X Y1 Y2} pins), e.g. to
    # tie the per-row trunks of a clock together; returns that pin
    proc spine {net x} {
        variable nrows; variable H; variable m2w
        set top [expr {$nrows * $H}]
        shape $net metal2 [expr {$x - $m2w / 2}] 0.2 [expr {$x + $m2w / 2}] [expr {$top - 0.2}]
        return [list @ $x 0.2 [expr {$top - 0.2}]]
    }

    # trunk candidates (0.17 steps) from one row below the lowest pin to one row above the highest
    proc nearys {pins} {
        variable nrows; variable H
        set ys [concat {*}[lmap p $pins {lmap s [spots {*}$p] {lindex $s 1}}]]
        set lo [expr {max(0.34, floor([tcl::mathfunc::min {*}$ys] / $H) * $H - $H)}]
        set hi [expr {min($nrows * $H - 0.34, (floor([tcl::mathfunc::max {*}$ys] / $H) + 1) * $H + $H)}]
        set out {}
        for {set y 0.34} {$y <= $nrows * $H - 0.34 + 1e-6} {set y [expr {$y + 0.17}]} {
            if {$y >= $lo - 1e-6 && $y <= $hi + 1e-6} { lappend out [g $y] }
        }
        return $out
    }
    # a vertical met2 wire of NET at X joining pins that lie (nearly) above one another: at each pin its access
    # point nearest X (a via stack), a horizontal met2 jog to X if the point is off it, and one vertical wire
    # from the lowest to the highest point. Other nets route around it afterwards (it is in the shapes).
    proc column {net x args} {
        variable netshape; variable insts
        set pts {}
        foreach p $args {
            lassign $p inst pin
            # the access point nearest x: try the spots in order of distance, take the first the pad fits
            set best {}; set bd 1e9
            foreach s [spots $inst $pin] {
                lassign $s sx sy kind
                if {$kind ne ""} continue
                if {abs($sx - $x) < $bd - 1e-6} { set bd [expr {abs($sx - $x)}]; set best [list $sx $sy] }
            }
            if {$best eq ""} { error "tile: column $net: pin $inst/$pin has no access point" }
            stack $net {*}$best
            if {abs([lindex $best 0] - $x) > 1e-6} { m2 $net [lindex $best 0] [lindex $best 1] $x [lindex $best 1] }
            lappend pts $best
        }
        set ys [lmap p $pts {lindex $p 1}]
        m2 $net $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
        set netshape($net) [list $x [lindex $pts 0 1]]
        return $pts
    }

    # strap at X, checked to run over the given cells (decaps: no pin under it)
    proc strapover {x args} {
        variable insts
        foreach d $args {
            lassign [dict get $insts $d] cell dx
            if {$x - 0.15 < $dx || $x + 0.75 > $dx + [width $cell]} { error "tile: strap at $x is not over $d at $dx" }
        }
        strap $x
    }

    # two vertical met2 straps (VGND at x, VPWR at x + 0.6) over the rows, via1 onto each rail they own
    proc strap {x} {
        variable nrows; variable H
        variable rowlen
        set top [expr {$nrows * $H}]
        if {$x < 0.3 || $x + 0.9 > $rowlen} { error "tile: strap at $x is not over the rails (row length $rowlen)" }
        foreach {net x0 first} [list VGND $x 0 VPWR [expr {$x + 0.6}] 1] {
            shape $net metal2 [expr {$x0 - 0.15}] -0.2 [expr {$x0 + 0.15}] [expr {$top + 0.2}]
            for {set k $first} {$k <= $nrows} {incr k 2} {
                set y [expr {$k * $H}]
                shape $net via1 [expr {$x0 - 0.13}] [expr {$y - 0.13}] [expr {$x0 + 0.13}] [expr {$y + 0.13}]
            }
        }
    }

    proc port {name {class input} {use signal}} {
        variable ports; variable netshape
        set ns $netshape($name)
        set layer [expr {[llength $ns] > 2 ? [lindex $ns 2] : "metal2"}]
        lappend ports [list $name $layer {*}[lrange $ns 0 1] $class $use]
    }
    proc powerports {} {
        variable ports; variable H
        # the body nets VPB/VNB join VPWR/VGND through the taps, so the macro has only the two rail ports
        lappend ports [list VGND metal1 0.1 0 inout ground] [list VPWR metal1 0.1 $H inout power]
    }

    # Stop when two shapes of different nets on met2 or met3 come closer than that layer's spacing.
    # Returns the number of met2 shapes.
    proc check {} {
        variable shapes; variable m2s; variable m3s
        foreach {layer space name} [list metal3 $m3s met3 metal2 $m2s met2] {
            set sh [lsearch -all -inline -index 0 $shapes $layer]
            set n [llength $sh]
            for {set i 0} {$i < $n} {incr i} {
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    set a [lindex $sh $i]; set b [lindex $sh $j]
                    if {[lindex $a 5] eq [lindex $b 5]} continue
                    if {[sep [lrange $a 1 4] [lrange $b 1 4]] < $space - 1e-6} {
                        error "tile: $name of nets [lindex $a 5] and [lindex $b 5] too close: [lrange $a 1 4] / [lrange $b 1 4]"
                    }
                }
            }
        }
        return $n
    }

    proc write {file cellname} {
        variable insts; variable shapes; variable rowlen; variable nrows; variable H; variable ports
        set u {v {expr {round($v * 200)}}}
        set fp [open $file w]
        puts $fp "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
        foreach layer {metal1 viali via1 metal2 via2 metal3} {
            set rs [lsearch -all -inline -index 0 $shapes $layer]
            if {![llength $rs]} continue
            puts $fp "<< $layer >>"
            foreach s $rs { puts $fp "rect [join [lmap v [lrange $s 1 4] {apply $u $v}]]" }
        }
        dict for {n v} $insts {
            lassign $v cell x y mx
            set w [expr {round([width $cell] * 200)}]; set h [expr {round($H * 200)}]
            puts $fp "use $cell $n\ntimestamp 0"
            puts $fp "transform 1 0 [apply $u $x] 0 [expr {$mx ? -1 : 1}] [apply $u $y]\nbox 0 0 $w $h"
        }
        puts $fp "<< labels >>"
        set k 0
        foreach p $ports {
            lassign $p name layer x y class use
            set X [apply $u $x]; set Y [apply $u $y]
            puts $fp "rlabel $layer $X $Y $X $Y 0 $name"
            set dir [dict get {input input output output inout bidirectional} $class]
            puts $fp "port [incr k] nsew $use $dir"
        }
        puts $fp "<< properties >>"
        puts $fp "string FIXED_BBOX 0 0 [apply $u $rowlen] [apply $u [expr {$nrows * $H}]]"
        puts $fp "<< end >>"
        close $fp
        decap_report [file rootname $file].decap
        return [list $rowlen [expr {$nrows * $H}]]
    }

    # --- decap by tech/decap.tcl's figure: ROWS (as for tile::place) with decap cells of the stated kind appended
    # until the decap of the rows (cells named *decap*, in units of the stated cell by width) reaches per_stage per
    # clocked cell (a CLK pin); each goes to the end of the row that is then shortest, so the macro stays as compact as
    # the decap allows (the longest row sets the width). Names PREFIX1, PREFIX2, ... Returns the new rows.
    proc decap {rows {prefix dcx}} {
        variable here
        source [file join $here .. tech decap.tcl]
        set unit [dict get $vd::decap cell]; set uw [width $unit]
        set clocked 0; set dc 0.0; set lens {}
        foreach row $rows {
            set len [width voltdom__tap_1]
            foreach ic $row {
                lassign $ic name cell at
                if {$at ne ""} { set len [expr {max($len, $at)}] }
                set len [expr {$len + [width $cell]}]
                if {[dict exists [lef $cell] pin,CLK]} { incr clocked }
                if {[string match *decap* $cell]} { set dc [expr {$dc + [width $cell] / $uw}] }
            }
            lappend lens $len
        }
        set need [expr {$clocked * [dict get $vd::decap per_stage]}]
        set k 0
        while {$dc < $need - 1e-9} {
            set r 0; for {set i 1} {$i < [llength $lens]} {incr i} { if {[lindex $lens $i] < [lindex $lens $r] - 1e-9} { set r $i } }
            lset rows $r end+1 [list $prefix[incr k] $unit]
            lset lens $r [expr {[lindex $lens $r] + $uw}]
            set dc [expr {$dc + 1.0}]
        }
        return $rows
    }

    # --- decap against tech/decap.tcl (issue 12, docs/droop.md): clocked voltdom cells (a CLK pin), decap placed (cells
    # named *decap*, counted in units of the stated decap cell by width) and the decap the figure asks for; written
    # beside the .mag for bench/droop's check (a separate report: the macros' own rows decide where decap goes)
    proc decap_report {file} {
        variable insts; variable here
        source [file join $here .. tech decap.tcl]
        set unit [dict get $vd::decap cell]
        set clocked 0; set dc 0.0
        dict for {n v} $insts { set cell [lindex $v 0]; if {![string match sky130_* $cell] && [dict exists [lef $cell] pin,CLK]} { incr clocked } }
        # (a macro of kit cells has no clocked voltdom cell: the unit's LEF is not read, it may not be built)
        if {$clocked} { dict for {n v} $insts { set cell [lindex $v 0]; if {[string match *decap* $cell]} { set dc [expr {$dc + [width $cell] / [width $unit]}] } } }
        set fp [open $file w]
        puts $fp "clocked $clocked decap [format %.2f $dc] need [expr {$clocked * [dict get $vd::decap per_stage]}] unit $unit"
        close $fp
    }
}
