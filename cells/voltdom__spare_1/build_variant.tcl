# Build helper for the un-tied variant until scripts/build_cell.tcl separates folder and cell name:
# sources cells/voltdom__spare_1/layout.tcl with ::vd_untied 1 and writes build/*/voltdom__spare_1_untied.*,
# the same outputs and extraction steps as scripts/build_cell.tcl. Usage (env BUILD):
#   scripts/magic.sh cells/voltdom__spare_1/build_variant.tcl
set build $env(BUILD)
set top [file normalize [file join [file dirname [info script]] .. ..]]
source $top/lib/voltdom.tcl
set ::vd_untied 1
if {[catch {source $top/cells/voltdom__spare_1/layout.tcl} msg]} { puts stderr "ERROR: $msg"; exit 1 }
set cellname $vd::cell
foreach d {mag gds lef ext spice} { file mkdir $build/$d }
cd $build/mag
save $cellname
gds write $build/gds/$cellname.gds
lef write $build/lef/$cellname.lef -hide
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
