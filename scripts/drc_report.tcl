# Run Magic's full DRC on the loaded top cell and write a report: one line per rule with its count and
# first boxes, any extra lines given, then "errors N" last (the line the checks read). Returns N.
proc drc_report {rpt {extra {}}} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    set fp [open $rpt w]
    foreach {why boxes} [drc listall why] { puts $fp "$why: [llength $boxes] [lrange $boxes 0 2]" }
    foreach line $extra { puts $fp $line }
    puts $fp "errors $n"
    close $fp
    return $n
}

# Flatten the loaded top cell and write its flat LVS netlist $out/$top.lvs.spice (extraction files in $out/ext):
# flat, the cells' ports become plain nets, so shorted well/rail ports inside a cell need no special case.
proc flat_lvs_netlist {top out} {
    file mkdir $out/ext
    flatten ${top}_flat
    load ${top}_flat
    cd $out/ext
    extract path $out/ext
    extract all
    ext2spice lvs
    ext2spice -p $out/ext -o $out/$top.lvs.spice
}
