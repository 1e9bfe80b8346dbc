# The dynamic cells among the hand-written schematics given (rel::dynamic_cells: a CLK-precharged node driving an
# output through an inverter, with a pull-down of input gates), one name a line: make's list of cells to bench.
# Usage: tclsh dyn_cells.tcl SCHEMATIC.spice...
source [file join [file dirname [info script]] common.tcl]
foreach c [rel::dynamic_cells $argv] { puts [dict get [lindex $c 1] name] }
