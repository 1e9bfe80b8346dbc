# voltdom__xcnand4_1: Cross-Coupled Domino NAND4/AND4 (dual rail), Y = NAND4(A..D), Y_N = AND4(A..D); layout in xc4.tcl.
source [file join [file dirname [info script]] xc4.tcl]
xc4::draw voltdom__xcnand4_1 {A B C D} {A_N B_N C_N D_N} Y_N Y
