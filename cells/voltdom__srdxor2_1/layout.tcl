# voltdom__srdxor2_1: one SR-Domino rail of a dual-rail XOR2 (Y = A^B from dual-rail inputs, evaluated while CLK=1, Y=0 while CLK=0); the XNOR rail is the same cell with A and A_N swapped.
source [file join [file dirname [info script]] .. .. lib domino srd.tcl]
# pull-down strip: VGND | foot(CLK) | F | B | n | A_N | X | A | m | B_N | F   (paths A_N-B, A-B_N; F joined on the low met1 track)
srd::rail voltdom__srdxor2_1 {CLK B A_N A B_N} {F n X m F}
