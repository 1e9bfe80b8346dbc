# Magic full DRC of one cell placed between two well taps (a lone cell has no taps: nwell.4, LU.2, LU.3).
# env CELL, BUILD; writes build/drc/<cell>.magic.rpt whose last line is "errors N", and the same
# tap|cell|tap layout as build/drc/<cell>.tap.gds (top cell drc_<cell>) for the KLayout deck.
set here [file normalize [file dirname [info script]]]
set cellname $env(CELL)
set build $env(BUILD)
file mkdir $build/drc
cd $build/mag
load $cellname
set w [magic::i2u [lindex [property FIXED_BBOX] 2]]
set tap voltdom__tap_1
load $tap
set tw [magic::i2u [lindex [property FIXED_BBOX] 2]]
cellname rename (UNNAMED) drc_$cellname
load drc_$cellname
box values 0um 0um 0um 0um
getcell $tap child 0 0
box values ${tw}um 0um ${tw}um 0um
getcell $cellname child 0 0
set x [expr {$tw + $w}]
box values ${x}um 0um ${x}um 0um
getcell $tap child 0 0
select top cell
save drc_$cellname
gds write $build/drc/$cellname.tap.gds
source $here/drc_report.tcl
set n [drc_report $build/drc/$cellname.magic.rpt]
puts "DRC $cellname: $n"
quit -noprompt
