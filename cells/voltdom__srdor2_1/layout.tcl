# voltdom__srdor2_1: one SR-Domino rail, OR2 (Y = A|B evaluated while CLK=1, Y=0 while CLK=0); the complement rail of a dual-rail AND2 (on A_N, B_N).
source [file join [file dirname [info script]] .. .. lib domino srd.tcl]
# pull-down strip: VGND | foot(CLK) | F | A | X | B | F   (F joined on the low met1 track)
srd::rail voltdom__srdor2_1 {CLK A B} {F X F}
