# voltdom__srdao21_1: one SR-Domino rail, AO21 (Y = (A&B)|C evaluated while CLK=1, Y=0 while CLK=0): the carry rail of a full adder (A = propagate, B = carry in, C = generate).
source [file join [file dirname [info script]] .. .. lib domino srd.tcl]
# pull-down strip: VGND | foot(CLK) | F | C | X | A | n | B | F   (F joined on the low met1 track)
srd::rail voltdom__srdao21_1 {CLK C A B} {F X n F}
