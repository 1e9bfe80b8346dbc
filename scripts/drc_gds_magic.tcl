# Magic full DRC of a GDS file as it stands (a KLayout merge of the cells' own GDS): read into Magic, no
# .mag of ours loaded, then drc(full) on the top cell. env GDS (file), TOP (top cell), RPT (report, "errors N"
# last), run from an empty directory so that no .mag file of the same name is picked up.
set here [file normalize [file dirname [info script]]]
gds read $env(GDS)
load $env(TOP)
source $here/drc_report.tcl
set n [drc_report $env(RPT)]
puts "DRC $env(TOP): $n"
quit -noprompt
