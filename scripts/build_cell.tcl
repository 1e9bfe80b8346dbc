# Build one cell from cells/<cell>/layout.tcl: writes its .mag, GDS, LEF and two extracted netlists to build/.
# Usage: scripts/magic.sh scripts/build_cell.tcl  (env CELL = folder under cells/, BUILD; a layout may
# draw a variant under another name, e.g. VD_UNTIED=1, and the outputs take the drawn cell's name)
set cellname $env(CELL)
set build $env(BUILD)
set top [file normalize [file join [file dirname [info script]] ..]]
source $top/lib/voltdom.tcl
# Optional env VD_PATCH: a Tcl file sourced after the library, used only by the damage tests (tests/cases/).
if {[info exists env(VD_PATCH)] && $env(VD_PATCH) ne ""} { source $env(VD_PATCH) }

# (env CELL_DIR: a folder outside cells/, for the work-in-progress cells of wip/, see wip/check.sh)
set celldir [expr {[info exists env(CELL_DIR)] ? $env(CELL_DIR) : "$top/cells/$cellname"}]
if {[catch {source $celldir/layout.tcl} msg]} {
    puts stderr "ERROR: $msg"
    exit 1
}
set cellname $vd::cell
foreach d {mag gds lef ext spice} { file mkdir $build/$d }
cd $build/mag
vd::save $build/mag
# Write every view from the saved cell: in the drawing session Magic 8.3 drops some of the mask-hint
# rectangles (the tap's ntap nsdm came out 0.01 short of both edges); reloaded from disk it writes them all.
flush $cellname
gds write $build/gds/$cellname.gds
# Plain LEF: pins on their real shapes and obstructions on the real metal (no -hide blob).
lef write $build/lef/$cellname.lef
# Extraction: one LVS netlist (no parasitics) and one with parasitic capacitance for simulation.
cd $build/ext
extract path $build/ext
extract all
# Ports joined inside the cell (the tap's VPWR/VPB, VGND/VNB) stay separate ports with a 0-ohm
# resistor between them, as the schematic draws them, instead of being merged into one port.
ext2spice lvs
ext2spice short resistor
ext2spice -p $build/ext -o $build/spice/$cellname.lvs.spice
ext2spice lvs
ext2spice short none
ext2spice cthresh 0
ext2spice -p $build/ext -o $build/spice/$cellname.pex.spice
puts "built $cellname"
quit -noprompt
