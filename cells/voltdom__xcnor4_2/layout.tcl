# voltdom__xcnor4_2: Cross-Coupled Domino NOR4/OR4 (dual rail), drive 2, Y = NOR4(A..D), Y_N = OR4(A..D); every width twice the _1 knob (vd::dsize), layout in ../voltdom__xcnand4_1/xc4.tcl.
source [file join [file dirname [info script]] .. voltdom__xcnand4_1 xc4.tcl]
xc4::draw voltdom__xcnor4_2 {A_N B_N C_N D_N} {A B C D} Y Y_N 2
