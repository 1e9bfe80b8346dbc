# OpenSTA on the routed showcase netlist with one Liberty view. Env: LIB, NET (routed Verilog), SDC.
# Prints the reports scripts/block_sta.sh reads (lines starting with "@@").
# No parasitics are read (pin capacitances only, ideal wires) and the clock is ideal.
foreach v {LIB NET SDC} { set $v $env($v) }
if {[catch {read_liberty $LIB} e]} { puts "Error: read_liberty: $e" }
if {[catch {read_verilog $NET} e]} { puts "Error: read_verilog: $e" }
if {[catch {link_design voltdom_showcase} e]} { puts "Error: link_design: $e" }
if {[catch {read_sdc -echo $SDC} e]} { puts "Error: read_sdc: $e" }
puts "@@ check_setup"
check_setup -verbose
puts "@@ unconstrained"
report_checks -unconstrained -path_delay max -group_path_count 1000 -format end
puts "@@ disabled"
report_disabled_edges
puts "@@ setup"
report_checks -path_delay max -digits 3 -fields {slew cap}
puts "@@ hold"
report_checks -path_delay min -digits 3
puts "@@ slack max [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "@@ slack min [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
