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
