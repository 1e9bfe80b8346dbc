# Place and route one kit-cell multiplier (blocks/mult_kit: mult_kit_hand, mult_kit_synth) with OpenROAD on the
# kit's rows, a plain script on the ORFS sky130hd platform files: unithd site, its tracks, tapvpwrvgnd_1 every
# 14 um (platform tapcell.tcl), the project's power grid (scripts/block_power.tcl: met1 rails, met4 straps with
# the VPWR/VGND pins), pins on met2/met3, global placement, kit fill/decap, global and detailed route.
# No clock tree: CLK drives the 16 dfxtp_1 directly (the bench drives CLK with one kit clock buffer, as every
# implementation). Usage: openroad -exit -no_init flow.tcl, env PLATFORM (the sky130hd folder), NETLIST, TOP,
# OUT, UTIL (%).
set out $env(OUT); set top $env(TOP); set plat $env(PLATFORM)
set here [file normalize [file dirname [info script]]]
file mkdir $out
set t0 [clock milliseconds]
read_lef $plat/lef/sky130_fd_sc_hd.tlef
read_lef $plat/lef/sky130_fd_sc_hd_merged.lef
read_verilog $env(NETLIST)
link_design $top
# a square core at UTIL, 5 um around it for the pins
initialize_floorplan -site unithd -utilization $env(UTIL) -aspect_ratio 1 -core_space 5
source $plat/make_tracks.tcl
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
source $here/../../scripts/block_power.tcl
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1
global_placement -density [expr {min(0.9, $env(UTIL) / 100.0 + 0.1)}] -skip_initial_place
detailed_placement
filler_placement {sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
global_connect
check_placement -verbose
set t1 [clock milliseconds]
# signals on met1..met4 (met4 also carries the straps), 20 % of each layer's tracks left to the detailed router
set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2
global_route -allow_congestion
set t2 [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 1
set t3 [clock milliseconds]
source $here/../../scripts/block_stats.tcl
block_stats $out [list $t0 $t1 $t2 $t3]
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
puts "flow done"
