# voltdom__xcnor4_1: Cross-Coupled Domino NOR4/OR4 (dual rail), Y = NOR4(A..D), Y_N = OR4(A..D); same circuit as xcnand4 with the rails swapped.
source [file join [file dirname [info script]] .. voltdom__xcnand4_1 xc4.tcl]
xc4::draw voltdom__xcnor4_1 {A_N B_N C_N D_N} {A B C D} Y Y_N
