# Build one cell from cells/<cell>/layout.tcl: writes its .mag, GDS, LEF and two extracted netlists to build/.
# Usage: scripts/magic.sh scripts/build_cell.tcl  (env CELL = folder under cells/, BUILD; a layout may
# draw a variant under another name, e.g. VD_UNTIED=1, and the outputs take the drawn cell's name)
set cellname $env(CELL)
set build $env(BUILD)
set top [file normalize [file join [file dirname [info script]] ..]]
source $top/lib/voltdom.tcl

if {[catch {source $top/cells/$cellname/layout.tcl} msg]} {
    puts stderr "ERROR: $msg"
    exit 1
}
set cellname $vd::cell
foreach d {mag gds lef ext spice} { file mkdir $build/$d }
cd $build/mag
save $cellname
gds write $build/gds/$cellname.gds
lef write $build/lef/$cellname.lef -hide
# Extraction: one LVS netlist (no parasitics) and one with parasitic capacitance for simulation.
cd $build/ext
extract path $build/ext
extract all
ext2spice lvs
ext2spice -p $build/ext -o $build/spice/$cellname.lvs.spice
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $build/ext -o $build/spice/$cellname.pex.spice
puts "built $cellname"
quit -noprompt
