# voltdom__xcdand2_1: Cross-Coupled Domino AND2/NAND2 (dual rail, partial products): Y = A&B, Y_N = !(A&B); lib/domino/xcd.tcl.
source [file join [file dirname [info script]] .. .. lib domino xcd.tcl]
# strip X |A| m |B| F |A_N| XN |B_N| F: X through the series pair A-B, XN through A_N or B_N
xcd::cell voltdom__xcdand2_1 {X m F XN F} {A B A_N B_N} {
    {A single 0 "" lo} {B single 1 "" hi} {A_N single 2 "" lo} {B_N single 3 "" hi}
}
