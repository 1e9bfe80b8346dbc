# voltdom__srdand2_1: one SR-Domino rail, AND2 (Y = A&B evaluated while CLK=1, Y=0 while CLK=0); the AND rail of a dual-rail AND2, whose other rail is voltdom__srdor2_1 on A_N, B_N.
source [file join [file dirname [info script]] .. .. lib domino srd.tcl]
# pull-down strip: VGND | foot(CLK) | n2 | B | n1 | A | X
srd::rail voltdom__srdand2_1 {CLK B A} {n2 n1 X}
