# voltdom__srdoa21_1: one SR-Domino rail, OA21 (Y = (A|B)&C evaluated while CLK=1, Y=0 while CLK=0): the complement carry rail of a full adder (on the complements: A = !propagate, B = !carry in, C = !generate).
source [file join [file dirname [info script]] .. .. lib domino srd.tcl]
# pull-down strip: VGND | foot(CLK) | F | C | m | A | X | B | m   (A and B in parallel above C; m joined on the low met1 track)
srd::rail voltdom__srdoa21_1 {CLK C A B} {F m X m}
