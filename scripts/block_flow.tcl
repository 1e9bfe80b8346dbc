# Place and route one structural-Verilog netlist on voltdom rows with OpenROAD (plain Tcl, no ORFS): the
# generic flow of the routing tests (random blocks, chain netlists); blocks/showcase/flow.tcl is the same flow
# with the showcase's fixed floorplan.
# Usage: openroad -exit -no_init scripts/block_flow.tcl
#   env TLEF, LEF, OUT (result folder), TAP_PITCH (um, tech/rules.tcl), NETLIST, TOP (module),
#   UTIL (core utilization in %, e.g. 40), SIGNAL_LAYERS (default met1-met5, as a standard flow routes),
#   DRT_ITER (default 64); experiments: GPL_DENSITY, GPL_OPTS (default -routability_driven), XC_PAD (sites, 1), GRT_ADJ (0.2)
set out $env(OUT)
set top $env(TOP)
set util [expr {$env(UTIL) / 100.0}]
set layers [expr {[info exists env(SIGNAL_LAYERS)] ? $env(SIGNAL_LAYERS) : "met1-met5"}]
file mkdir $out
set t0 [clock milliseconds]
read_lef -tech $env(TLEF)
read_lef -library $env(LEF)
read_verilog $env(NETLIST)
link_design $top

# --- floorplan: square core at the asked utilization, a row height and 6 sites around it for the IO pins ---
initialize_floorplan -site voltdom_site -utilization [expr {$util * 100}] -aspect_ratio 1 -core_space {2.38 2.38 2.76 2.76}
make_tracks
tapcell -tapcell_master voltdom__tap_1 -endcap_master voltdom__tap_1 -distance [expr {$env(TAP_PITCH) / 2.0}]

# --- power: met1 follow-pin rails, met4 straps ---
source [file join [file dirname [info script]] block_power.tcl]
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1

# --- placement ---
# density target close to the utilization spreads the cells evenly (a denser target packs the xc cells,
# eight inputs each, into clusters the router cannot untangle); PAD sites kept free beside each xc cell
set dens [expr {[info exists env(GPL_DENSITY)] ? $env(GPL_DENSITY) : min(0.95, $util + 0.05)}]
set pad [expr {[info exists env(XC_PAD)] ? $env(XC_PAD) : 1}]
# (every drive of the xc cells: the masters named voltdom__xc* in the loaded LEF)
set xcm {}
foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] { if {[string match voltdom__xc* [$m getName]]} { lappend xcm [$m getName] } } }
if {$pad > 0 && [llength $xcm]} { set_placement_padding -masters $xcm -left $pad -right $pad }
# routability-driven (ORFS's default too): cells in the global router's congested spots are inflated; without it
# random_s1 at 60 % stacked xc cells in neighbouring rows and the router stalled at 26 violations
global_placement -density $dens -skip_initial_place {*}[expr {[info exists env(GPL_OPTS)] ? $env(GPL_OPTS) : "-routability_driven"}]
detailed_placement
filler_placement {voltdom__decap_8 voltdom__decap_4 voltdom__fill_2 voltdom__fill_1}
global_connect
check_placement -verbose
optimize_mirroring
set t1 [clock milliseconds]

# --- routing ---
set_routing_layers -signal $layers
# the global router leaves a share of every layer's tracks free for the detailed router (ORFS sky130hd: 0.2)
set_global_routing_layer_adjustment $layers [expr {[info exists env(GRT_ADJ)] ? $env(GRT_ADJ) : 0.2}]
global_route -allow_congestion -verbose
write_db $out/$top.groute.odb
set t2 [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter [expr {[info exists env(DRT_ITER)] ? $env(DRT_ITER) : 64}] -verbose 1
set t3 [clock milliseconds]

source [file join [file dirname [info script]] block_stats.tcl]
block_stats $out [list $t0 $t1 $t2 $t3]
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.v
write_db $out/$top.odb
puts "flow done"
