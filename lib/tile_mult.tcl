# Tiling procedures of the multiplier macros (macros/wallace4): read a flat cell-level SPICE netlist (the one
# macros/wallace4/flat.py writes from the hand-written structural Verilog), place its instances in rows in a given
# order (snaking, so the next instance is always near the last), and turn its nets into lib/tile.tcl routes
# (met2 branches to met3 trunks; the clock per row, rows joined by a met2 spine). Needs lib/tile.tcl loaded.
namespace eval tile_mult {
    variable cellports [dict create]
    # port order of a library cell's hand schematic (cells/<cell>/<cell>.spice)
    proc ports {cell} {
        variable cellports
        if {![dict exists $cellports $cell]} {
            set f [file join $tile::here .. cells $cell $cell.spice]
            set fp [open $f]; set t [read $fp]; close $fp
            if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $t -> ps]} { error "tile_mult: no .subckt $cell in $f" }
            dict set cellports $cell [regexp -all -inline {\S+} $ps]
        }
        return [dict get $cellports $cell]
    }
    # instances of a flat netlist: {inst cell {pin net ...}} (power pins left out)
    proc read_flat {file} {
        set fp [open $file]; set t [read $fp]; close $fp
        set out {}
        foreach line [split $t \n] {
            set w [regexp -all -inline {\S+} $line]
            if {![regexp {^X(.*)} [lindex $w 0] -> inst]} continue
            set cell [lindex $w end]; set nets [lrange $w 1 end-1]
            set conn {}
            foreach p [ports $cell] n $nets {
                if {$p in {VPWR VGND VPB VNB}} continue
                lappend conn $p $n
            }
            lappend out [list $inst $cell $conn]
        }
        return $out
    }
    # Rows for tile::place from instance names in ORDER: each row filled up to width W (um, cells only; taps and
    # fill come on top), odd rows reversed so that the order snakes and neighbours in ORDER stay close.
    proc snake {insts order W} {
        set cellof [dict create]
        foreach i $insts { dict set cellof [lindex $i 0] [lindex $i 1] }
        set rows {}; set row {}; set w 0.0
        foreach n $order {
            set c [dict get $cellof $n]; set cw [tile::width $c]
            if {[llength $row] && $w + $cw > $W} { lappend rows $row; set row {}; set w 0.0 }
            lappend row [list $n $c]; set w [expr {$w + $cw}]
        }
        if {[llength $row]} { lappend rows $row }
        set out {}; set k 0
        foreach r $rows { lappend out [expr {$k % 2 ? [lreverse $r] : $r}]; incr k }
        return $out
    }
    # tile::routeall nets of the instances: every signal net with two or more pins (or one pin and a port), and
    # the clock CLKNET per row joined to SPINE ({@ X Y1 Y2} of tile::spine). Ports PORTS get a net even with one pin.
    proc nets {insts clknet spine ports} {
        set pins [dict create]
        foreach i $insts {
            lassign $i inst cell conn
            foreach {p n} $conn { dict lappend pins $n [list $inst $p] }
        }
        set out {}
        dict for {n ps} $pins {
            if {$n eq $clknet} continue
            if {[llength $ps] < 2 && $n ni $ports} continue
            lappend out [list $n {*}$ps]
        }
        # the clock: one net per row (pins grouped by the instance's row y), each joined to the spine
        set rows [dict create]
        foreach p [dict get $pins $clknet] {
            # the row's bottom edge: an MX row's instances have their origin at its top
            lassign [dict get $tile::insts [lindex $p 0]] cell x y mx
            dict lappend rows [tile::g [expr {$mx ? $y - $tile::H : $y}]] $p
        }
        dict for {y ps} $rows { lappend out [list $clknet {*}$ps $spine] }
        return $out
    }
}

# tile::spots with the cell met1 near the pin only: the same access points (an obstacle farther than a pad's reach
# from the pin cannot matter), found in a fraction of the time on a macro of a hundred cells and more
namespace eval tile {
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
        if {[dict exists $d pin1,$pin]} { return [set spotcache($inst/$pin) [spots1 $inst $pin]] }
        if {![dict exists $d pin,$pin]} { error "tile: $cell has no li1 pin $pin" }
        set rects [lmap r [dict get $d pin,$pin] {xfr $inst $r}]
        set obst [tile_mult::near $rects 1.0]
        set out {}
        foreach r $rects {
            lassign $r a b c e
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
}
namespace eval tile_mult {
    variable m1idx {}
    # cell met1 rectangles (tile::allm1) within D um of any of RECTS; tile::allm1 computed once per placement
    proc near {rects d} {
        variable m1idx
        if {![llength $m1idx]} { set m1idx [tile::allm1] }
        set out {}
        foreach r $rects {
            lassign $r a b c e
            foreach o $m1idx {
                lassign $o p q s t
                if {$s > $a - $d && $p < $c + $d && $t > $b - $d && $q < $e + $d} { lappend out $o }
            }
        }
        return [lsort -unique $out]
    }
}
