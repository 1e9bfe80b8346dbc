# One single-rail SR-Domino gate of a dual-rail pair (cells/voltdom__srd*): the front of lib/domino/sr.tcl (inverter,
# keeper, precharge) and one pull-down strip of shared contact columns, described by its gates and the node of each
# contact column. A dual-rail function is two such cells (XOR and XNOR are one cell with A/A_N swapped), so no cell
# joins anything across rails or between gate pads: no met2 and no met1 in the pad band (the pairs drawn in one cell
# needed met2 joins that walled in pins, see docs/multiplier.md).
source [file join [file dirname [info script]] sr.tcl]

namespace eval srd {
    # Draw cell NAME. gates: the strip's gates left to right (CLK = the foot, dropped when footless); cols: the node of
    # each contact column after col0 (col0 is VGND; F = foot node, VGND when footless; X = the dynamic node, once).
    # A node (other than X) on two columns is joined on the low met1 track (one such node per cell); X goes on the low
    # track when that is free, else on y=0.885 from the pFET X column (as voltdom__sror4_1).
    proc rail {name gates cols} {
        sr::setup
        set footed [sr::get footed]
        if {!$footed} {
            # footless: the foot and its F column go, the F nodes are VGND
            set gates [lrange $gates 1 end]; set cols [lmap c [lrange $cols 1 end] {expr {$c eq "F" ? "VGND" : $c}}]
        }
        if {[llength $cols] != [llength $gates]} { vd::fail gates "$name: [llength $gates] gates need as many columns" }
        vd::begin $name [sr::sites [llength $gates]]
        set col0 [sr::front]
        set fw [sr::get foot_w]; set pw [sr::get pd_w]
        set lt [sr::get lowtrack]
        set order [lsearch -all -inline -not -exact $gates CLK]
        set pins [sr::pulldown_row $col0 $gates $order]
        set wb [expr {$footed ? $fw : $pw}]
        vd::li $col0 [sr::g [expr {0.28 + $wb / 2.0}]] $col0 0
        set xs {}; array set at {}
        set j 0
        set pcols [sr::pd_cols [llength $gates]]
        foreach n $cols {
            incr j
            set c [lindex $pcols $j]
            if {$n eq "VGND"} { vd::li $c [sr::g [expr {0.28 + $pw / 2.0}]] $c 0; continue }
            lappend at($n) $c
        }
        if {[llength $at(X)] != 1} { vd::fail cols "$name: X must be on one column" }
        set low free
        foreach n [array names at] {
            if {$n eq "X" || [llength $at($n)] < 2} continue
            if {$low ne "free"} { vd::fail cols "$name: two joined nodes ($low, $n), one low track" }
            set low $n
            foreach c $at($n) { vd::mcon $c $lt }
            vd::m1 [lindex $at($n) 0] $lt [lindex $at($n) end] $lt
        }
        set xm [expr {$low eq "free" ? $lt : 0.885}]
        vd::mcon $at(X) $xm
        sr::xlow $xm $at(X)
        # (X on 0.885: the input pins beside its column start above its mcon's li)
        sr::inpins $pins [expr {$xm != $lt ? [list $at(X) $xm] : {}}]
        sr::pins
        # X on 0.885 passes under the CLK pin: the foot's gate pad li goes up (sr::footstub) so CLK keeps router room
        # above that track (as voltdom__sror4_1)
        if {$footed && $xm != $lt} { sr::footstub }
        vd::finish "CORE"
    }
}
