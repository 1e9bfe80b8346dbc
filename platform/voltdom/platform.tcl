# voltdom platform hook for ORFS (PLATFORM_TCL, sourced by every stage before it loads the design).
# voltdom is a dynamic-logic library without buffers or inverters, so ORFS's buffer-based repair steps
# have nothing to insert and OpenROAD stops with RSZ-0022 "no buffers found". Here those steps are replaced
# by a note in the log; everything else runs as ORFS does. Timing is signed off on the netlist as given
# (OpenSTA, scripts/block_sta.sh); electrical limits (slew, cap, fanout) are the netlist author's.
proc repair_design_helper { } {
  puts "voltdom: no buffer cell in the library, repair_design (buffer insertion) skipped"
}

# Clock tree synthesis builds its tree from buffers (RSZ-0110 "No clock buffer candidates"). The clock
# stays one net from the clock port to every CLK pin, routed like a signal, as in blocks/showcase/flow.tcl.
proc clock_tree_synthesis { args } {
  puts "voltdom: no clock buffer in the library, clock_tree_synthesis $args skipped: clock nets are routed as nets"
}
