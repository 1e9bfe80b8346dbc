# Merge a routed block (OpenROAD DEF) with every voltdom cell's layout in Magic: write its GDS, run full DRC
# (report with "errors N" last) and write the flat LVS netlist.
# env: BUILD (cells in $BUILD/mag), TLEF (via definitions), DEF, OUT (folder), TOP (block name).
set here [file normalize [file dirname [info script]]]
set build $env(BUILD); set out $env(OUT); set top $env(TOP)
addpath $build/mag
# cells first (their real layout, not LEF abstracts), then the tech LEF for the router's vias, then the DEF
foreach f [lsort [glob $build/mag/voltdom__*.mag]] { load [file rootname [file tail $f]] -silent }
lef read $env(TLEF)
def read $env(DEF)
load $top
select top cell
gds write $out/$top.gds
source $here/drc_report.tcl
set nerr [drc_report $out/$top.magic.rpt]
flat_lvs_netlist $top $out
puts "block $top: Magic DRC $nerr"
quit -noprompt
