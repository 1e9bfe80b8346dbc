# Build one macro from macros/<name>/macro.tcl with lib/tile.tcl: writes $BUILD/macros/<cell>.{mag,gds},
# the Magic full-DRC report <cell>.magic.rpt ("errors N" last), the flat LVS netlist <cell>.lvs.spice and the
# same with parasitic capacitances <cell>.pex.spice.
# env MACRO (folder under macros/), BUILD. The macro script sets `cellname` and calls the tile:: procedures.
set here [file normalize [file dirname [info script]]]
set build $env(BUILD)
set out $build/macros
file mkdir $out $out/ext
source $here/../lib/tile.tcl
tile::init $build
set cellname ""
if {[catch {source [expr {[info exists env(MACROS_DIR)] ? $env(MACROS_DIR) : "$here/../macros"}]/$env(MACRO)/macro.tcl} err]} {
    puts "build_macro: $env(MACRO): $err"
    set fp [open $out/$env(MACRO).error w]; puts $fp $err; close $fp
    quit -noprompt
}
file delete -force $out/$env(MACRO).error
set nm2 [tile::check]
set size [tile::write $out/$cellname.mag $cellname]
addpath $build/mag
# kit cells of the reference macros are read from the kit (never copied)
addpath $env(PDK_ROOT)/$env(PDK)/libs.ref/sky130_fd_sc_hd/mag
cd $out
load $cellname
select top cell
gds write $out/$cellname.gds
source $here/drc_report.tcl
set nerr [drc_report $out/$cellname.magic.rpt [list "size_um $size"]]
# flat extraction: the macro flattened into <cell>_flat (same ports), extracted and written as one subcircuit
flatten ${cellname}_flat
load ${cellname}_flat
cd $out/ext
extract path $out/ext
extract all
ext2spice lvs
ext2spice -p $out/ext -o $out/$cellname.lvs.spice
# the same with parasitic capacitances, for the benches (ext2spice lvs resets cthresh)
ext2spice cthresh 0
ext2spice -p $out/ext -o $out/$cellname.pex.spice
puts "macro $cellname: size $size, met2 shapes $nm2, Magic DRC $nerr"
quit -noprompt
