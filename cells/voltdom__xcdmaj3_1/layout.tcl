# voltdom__xcdmaj3_1: Cross-Coupled Domino MAJ3 (dual rail, carry): Y = AB|BC|CA, Y_N = !MAJ; lib/domino/xcd.tcl.
source [file join [file dirname [info script]] .. .. lib domino xcd.tcl]
# Each rail: three series pairs from its node to F, X: B-C, C-A, A-B (X |B| n |C| F |C| n |A| X |A| n |B| F), XN the
# same on the complements. Neighbouring gates of one input (C C, A A, ...) join on a low poly bar; B's two gates
# (and B_N's) rise to a bar over them.
xcd::cell voltdom__xcdmaj3_1 {X n1 F n2 X n3 F n4 XN n5 F n6 XN} {B C C A A B B_N A_N A_N C_N C_N B_N} {
    {C pair {1 2} "" lo} {A pair {3 4} "" lo} {B outer {0 5} "" hi}
    {A_N pair {7 8} "" lo} {C_N pair {9 10} "" lo} {B_N outer {6 11} "" hi}
}
