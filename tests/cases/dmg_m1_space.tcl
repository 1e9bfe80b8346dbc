# Damage (a): a metal1 shape VD_GAP um above the VGND rail, across the whole cell. At 0.14 (m1.2, the
# control) both decks must stay clean; at 0.10 the rail-to-shape spacing is cut below m1.2 and both must flag it.
rename vd::finish vd::finish_orig
proc vd::finish {args} {
    variable width
    set y [expr {[tmpl rail_m1] / 2.0 + $::env(VD_GAP)}]
    rect metal1 0 $y $width [expr {$y + 0.30}]
    finish_orig {*}$args
}
