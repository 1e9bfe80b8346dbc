# voltdom__xcnand4_2: Cross-Coupled Domino NAND4/AND4 (dual rail), drive 2, Y = NAND4(A..D), Y_N = AND4(A..D); every width twice the _1 knob (vd::dsize), layout in ../voltdom__xcnand4_1/xc4.tcl.
source [file join [file dirname [info script]] .. voltdom__xcnand4_1 xc4.tcl]
xc4::draw voltdom__xcnand4_2 {A B C D} {A_N B_N C_N D_N} Y_N Y 2
