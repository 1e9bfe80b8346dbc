# voltdom__xc_chain_dly: the XC chain in the delayed-clock scheme (docs/clocking.md): stage k >= 2 clocked by
# CK(k-1), the output of clock-delay cell d(k-1) (voltdom__clkdly_1); floorplan and wiring in macros/xc_chain/macro.tcl.
set cellname voltdom__xc_chain_dly
set chain_cell $cellname
set chain_clock delayed
source [file join [file dirname [info script]] .. xc_chain macro.tcl]
