# Worst charge-sharing sequence of a dynamic node whose pull-down network is not a plain stack (a level holding
# both rails of one input, or one input at two levels: the dual-rail XOR, MAJ and similar cells), found by a
# switch-level search over word sequences on the extracted netlist.
# Model: in an evaluation with word w, each pull-down nFET conducts when its input is 1 (dual-rail inputs: A_N is
# !A; both rails low in precharge, so nothing conducts then and inner nodes keep their state). Inner nodes joined
# to the foot (or VGND) discharge; when the dynamic node is joined to the foot it evaluates and everything joined
# to it discharges; inner nodes joined to the (high) dynamic node are charged. A sequence's score is the number
# of diffusion terminals (a measure of capacitance) of the inner nodes that are low and joined to the dynamic node
# in its last word, whose word must leave the node high (the output stays 0). Every sequence of 2 and of 3 words
# is scored from a state with every inner node high (unknown history counts as harmless); the highest score
# wins; a 3-word sequence only when it scores higher than every 2-word one. Returns {score {words ...}}: every
# sequence of that length with the highest score (the terminal count ranks capacitance only roughly, so the
# benches simulate all of them and report the worst).

namespace eval share {
    # the pull-down devices of node x: {d g s} of nFETs whose gate is an input port, reachable from x
    proc network {c x clk} {
        set ends [nl::stack_ends $c $clk]
        set devs {}; set seen {}; set front [list $x]; set nodes [list $x]
        while {[llength $front]} {
            set next {}
            foreach dev [dict get $c devices] {
                lassign $dev n d g s
                if {[nl::is_p $dev] || $n in $seen || $g eq $clk || $g ni [dict get $c ports]} continue
                if {$d in $front} { set b $s } elseif {$s in $front} { set b $d } else continue
                lappend seen $n; lappend devs [list $d $g $s]
                if {$b ni $ends && $b ni $nodes} { lappend next $b; lappend nodes $b }
            }
            set front $next
        }
        return [list $devs $ends]
    }
    # the nodes joined to any of 'from' through conducting devices
    proc reach {devs on from} {
        set got $from; set grow 1
        while {$grow} {
            set grow 0
            foreach dv $devs {
                lassign $dv d g s
                if {![dict get $on $g]} continue
                if {$d in $got && $s ni $got} { lappend got $s; set grow 1 }
                if {$s in $got && $d ni $got} { lappend got $d; set grow 1 }
            }
        }
        return $got
    }
    # one evaluation: the inner node states after word on (dict gate -> 0/1)
    proc step {state devs on x ends inner} {
        set gnd [reach $devs $on $ends]
        if {$x in $gnd} { foreach v $inner { if {$v in $gnd} { dict set state $v 0 } }; return $state }
        set hi [reach $devs $on [list $x]]
        foreach v $inner { if {$v in $gnd} { dict set state $v 0 } elseif {$v in $hi} { dict set state $v 1 } }
        return $state
    }
    proc search {c x clk prims expect_low} {
        lassign [network $c $x $clk] devs ends
        # weights: diffusion terminals of the pull-down devices on each inner node
        set wt {}
        foreach dv $devs { foreach t [list [lindex $dv 0] [lindex $dv 2]] { if {$t ne $x && $t ni $ends} { dict incr wt $t } } }
        set inner [dict keys $wt]
        set n [expr {1 << [llength $prims]}]
        set ons {}
        for {set w 0} {$w < $n} {incr w} {
            set on {}
            foreach dv $devs { set g [lindex $dv 1]; dict set on $g [value_of $g $w $prims] }
            dict set ons $w $on
        }
        set best {-1 {}}
        foreach len {2 3} {
            set seqs {{}}
            for {set i 0} {$i < $len - 1} {incr i} {
                set more {}; foreach s $seqs { for {set w 0} {$w < $n} {incr w} { lappend more [concat $s $w] } }; set seqs $more
            }
            foreach s $seqs {
                set state {}; foreach v $inner { dict set state $v 1 }
                foreach w $s { set state [step $state $devs [dict get $ons $w] $x $ends $inner] }
                foreach wl $expect_low {
                    set on [dict get $ons $wl]
                    set hi [reach $devs $on [list $x]]
                    set score 0
                    foreach v $inner { if {$v in $hi && ![dict get $state $v]} { incr score [dict get $wt $v] } }
                    if {$score > [lindex $best 0]} {
                        set best [list $score [list [concat $s $wl]]]
                    } elseif {$score == [lindex $best 0] && [llength [lindex $best 1 0]] == $len} {
                        lset best 1 end+1 [concat $s $wl]
                    }
                }
            }
        }
        return $best
    }
}
