# Place and route blocks/showcase/showcase.v on voltdom rows with OpenROAD (plain Tcl, no ORFS).
# Usage: openroad -exit -no_init blocks/showcase/flow.tcl   (env: TLEF, LEF, OUT = result folder,
# TAP_PITCH = tap spacing in um from tech/rules.tcl; set by scripts/block_run.sh). Optional env for
# experiments: NETLIST, DRT_ITER, DRT_OPTS, SIGNAL_LAYERS, GPL_DENSITY, NO_MIRROR, MET2_PITCH.
set tlef $env(TLEF)
set lef  $env(LEF)
set out  $env(OUT)
set here [file dirname [file normalize [info script]]]
set tap_pitch $env(TAP_PITCH)
set drt_iter [expr {[info exists env(DRT_ITER)] ? $env(DRT_ITER) : 64}]
file mkdir $out
set t0 [clock milliseconds]

read_lef -tech $tlef
read_lef -library $lef
read_verilog [expr {[info exists env(NETLIST)] ? $env(NETLIST) : "$here/showcase.v"}]
link_design voltdom_showcase

# --- floorplan: 10 rows of voltdom_site (2.38 um), alternate rows flipped to share rails ---
set site_w 0.46
set row_h 2.38
set nsites 96
set nrows 10
set mx 2.76   ;# core margin: 6 sites left and right, one row height below and above (room for IO pins)
set my [expr {$row_h}]
set core_w [expr {$nsites * $site_w}]
set core_h [expr {$nrows * $row_h}]
initialize_floorplan -site voltdom_site \
    -die_area  [list 0 0 [expr {$core_w + 2*$mx}] [expr {$core_h + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]]
make_tracks

# --- well taps: the same spacing as the abutment array and docs/row.md (tap_pitch) ---
# endcaps (a tap at both ends of every row) and taps in between; scripts/block_run.sh measures every
# row's tap gaps from taps.txt against tap_pitch (block-taps check).
tapcell -tapcell_master voltdom__tap_1 -endcap_master voltdom__tap_1 -distance [expr {$tap_pitch / 2.0}]

# --- power: met1 rails on the cells' rails, met4 straps, block pins on the straps ---
source [file join $here .. .. scripts block_power.tcl]

# --- IO pins on the block edge ---
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 1
if {[info exists env(MET2_PITCH)]} { make_tracks met2 -x_offset 0.23 -x_pitch $env(MET2_PITCH) -y_offset 0.23 -y_pitch $env(MET2_PITCH) }

# --- placement ---
global_placement -density [expr {[info exists env(GPL_DENSITY)] ? $env(GPL_DENSITY) : 0.6}] -skip_initial_place
detailed_placement
filler_placement {voltdom__decap_8 voltdom__decap_4 voltdom__fill_2 voltdom__fill_1}
global_connect   ;# the fillers placed just now get their power pins too
check_placement -verbose
if {![info exists env(NO_MIRROR)]} { optimize_mirroring }

set t1 [clock milliseconds]
# --- routing: signals on met2..met4 (met1 only for the pin landing pads, li1 only inside the cells).
# Settings found against the xc cells' dense li1 inputs (0.44 um apart, met2 tracks 0.46): with met1
# routing allowed or with wide-met1 via1 shapes the router left 11..26 spacing violations there. ---
set_routing_layers -signal [expr {[info exists env(SIGNAL_LAYERS)] ? $env(SIGNAL_LAYERS) : "met2-met4"}]
global_route -allow_congestion -verbose
write_db $out/voltdom_showcase.groute.odb
set t2 [clock milliseconds]
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter $drt_iter {*}[expr {[info exists env(DRT_OPTS)] ? $env(DRT_OPTS) : "-via_in_pin_bottom_layer li1 -via_in_pin_top_layer met1"}] -verbose 0

# stats.txt (utilization, unwired multi-pin nets, times) and taps.txt (tap-spacing check)
source [file join $here .. .. scripts block_stats.tcl]
block_stats $out [list $t0 $t1 $t2 [clock milliseconds]]
write_def $out/voltdom_showcase.def
write_verilog -include_pwr_gnd $out/voltdom_showcase.v
write_db $out/voltdom_showcase.odb
puts "flow done"
