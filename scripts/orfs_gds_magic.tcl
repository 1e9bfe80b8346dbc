# Magic on the GDS that ORFS wrote (KLayout def2stream merge of the cells' own GDS, no .mag of ours loaded):
# full DRC of the top cell (report, "errors N" last) and the flat extraction netlist for netgen LVS.
# env GDS (file), TOP (top cell), OUT (folder: $TOP.magic.rpt, $TOP.lvs.spice, ext/). Run from an empty
# directory so no .mag file of the same name is picked up.
set here [file normalize [file dirname [info script]]]
set out $env(OUT); set top $env(TOP)
gds read $env(GDS)
load $top
source $here/drc_report.tcl
set nerr [drc_report $out/$top.magic.rpt]
flat_lvs_netlist $top $out
puts "orfs $top: Magic DRC $nerr"
quit -noprompt
