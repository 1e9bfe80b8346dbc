# Read a Magic-extracted subcircuit and find its domino structure: ports, devices, dynamic nodes,
# the output each dynamic node drives, and the pull-down stack order seen from each dynamic node.

namespace eval nl {
    # Parse the first .subckt of a file: returns dict {name ports devices lines}; device = {name d g s b model}.
    # Node names with '#' (Magic's unlabelled nets) are rewritten so ngspice can print them.
    proc read {file} {
        set fp [open $file]; set text [::read $fp]; close $fp
        set text [string map {# _h} [regsub -all {\n\+} $text " "]]
        set ports {}; set devs {}; set name ""; set lines {}; set joined {}
        foreach line [split $text \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $w 0]] eq ".subckt" && $name eq ""} {
                set name [lindex $w 1]; set ports [lrange $w 2 end]
            } elseif {[regexp {^X} [lindex $w 0]] && [regexp {sky130_fd_pr__[np]fet} [lindex $w 5]]} {
                lappend devs [lrange $w 0 5]
            } elseif {[regexp {^[Rr]} [lindex $w 0]] && [llength $w] == 4 && [lindex $w 3] == 0} {
                lappend joined [lsort [lrange $w 1 2]]
            }
            lappend lines $line
        }
        # a cell with its own well tap (vd::welltap) has VPWR joined to VPB and VGND to VNB: the extraction names
        # the joined nets after the body ports and drops VPWR/VGND, and the hand schematic joins them by a 0-ohm
        # resistor with its devices on the body nets (voltdom__srand4_4), so its devices are read with the rail names
        set map {}
        foreach {rail body} {VPWR VPB VGND VNB} {
            if {$body in $ports && ($rail ni $ports || [lsort [list $rail $body]] in $joined)} { lappend map $body $rail }
        }
        if {[llength $map]} {
            set devs [lmap dv $devs {concat [lindex $dv 0] [lmap t [lrange $dv 1 4] {expr {[dict exists $map $t] ? [dict get $map $t] : $t}}] [lindex $dv 5]}]
        }
        return [dict create name $name ports $ports devices $devs text [join $lines \n]]
    }

    proc is_p {dev} { string match *pfet* [lindex $dev 5] }

    # Dynamic nodes: the drains of pFETs whose gate is the clock and whose other side is VPWR.
    proc dynamic_nodes {c clk} {
        set nodes {}
        foreach dev [dict get $c devices] {
            lassign $dev n d g s
            if {[is_p $dev] && $g eq $clk} {
                if {$s eq "VPWR"} { lappend nodes $d } elseif {$d eq "VPWR"} { lappend nodes $s }
            }
        }
        return [lsort -unique $nodes]
    }

    # The port driven by an inverter whose input is node.
    proc driven_output {c node} {
        foreach dev [dict get $c devices] {
            lassign $dev n d g s
            if {$g eq $node && ![is_p $dev]} {
                foreach t [list $d $s] { if {$t ni {VGND} && $t in [dict get $c ports]} { return $t } }
            }
        }
        return ""
    }

    # The nodes where a pull-down network ends: VGND and the drain of the clocked foot nFET.
    proc stack_ends {c clk} {
        set ends {VGND}
        foreach dev [dict get $c devices] {
            lassign $dev n d g s
            if {![is_p $dev] && $g eq $clk} { lappend ends $d $s }
        }
        return [lsort -unique $ends]
    }

    # Input gates of the pull-down network seen from node, level by level: a level with one gate is a
    # series device, with several a parallel group. Walks nFETs whose gate is an input port.
    proc stack {c node clk} {
        set ends [stack_ends $c $clk]
        set levels {}; set seen {}; set front [list $node]; set span {}
        while {[llength $front]} {
            set gates $span; set next {}
            foreach dev [dict get $c devices] {
                lassign $dev n d g s
                if {[is_p $dev] || $n in $seen || $g eq $clk || $g ni [dict get $c ports]} continue
                if {$d in $front} { set b $s } elseif {$s in $front} { set b $d } else continue
                lappend gates $g; lappend seen $n
                if {$b ni $ends} { lappend next $b } else { lappend ends_now $g }
            }
            if {[llength $gates] == [llength $span]} break
            lappend levels [lsort -unique $gates]
            # a device that reaches the foot while other branches go deeper (AO21: C beside A-B) spans the deeper
            # levels too: it is listed in each, so the network is not taken for a plain stack (simple_stack)
            if {[info exists ends_now] && [llength $next]} { lappend span {*}$ends_now }
            unset -nocomplain ends_now
            set front [lsort -unique $next]
        }
        return $levels
    }

    # Nodes that touch only transistor gates (a wire cut off its driver): {node worst-value ...}.
    # A floating pFET gate is worst high (device off), an nFET gate worst low.
    proc floating_gates {c vdd} {
        set use {}
        foreach dev [dict get $c devices] {
            lassign $dev n d g s b
            foreach t [list $d $s $b] { dict set use $t other }
            if {![dict exists $use $g]} { dict set use $g [expr {[is_p $dev] ? "pgate" : "ngate"}] }
        }
        foreach dev [dict get $c devices] { lassign $dev n d g s b; foreach t [list $d $s $b] { dict set use $t other } }
        set out {}
        dict for {node kind} $use {
            if {$kind eq "other" || $node in [dict get $c ports]} continue
            lappend out $node [expr {$kind eq "pgate" ? $vdd : 0}]
        }
        return $out
    }
}
