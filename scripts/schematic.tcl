# Fill the size placeholders of a hand-written schematic: "{keeper_w}" becomes the value from tech/domino.tcl,
# so a schematic follows the one place the sizes are held (SPICE reads the same braces as parameters).
# Usage: tclsh schematic.tcl in.spice out.spice ; stops on a placeholder it does not know.
source [file join [file dirname [info script]] .. tech domino.tcl]
lassign $argv in out
set fp [open $in]; set text [read $fp]; close $fp
foreach name [regexp -all -inline {\{[a-z_0-9]+\}} $text] {
    set key [string trim $name "{}"]
    if {![dict exists $vd::domino $key]} { puts stderr "$in: unknown size placeholder $name"; exit 1 }
    set text [string map [list $name [dict get $vd::domino $key]] $text]
}
set fp [open $out w]; puts -nonewline $fp $text; close $fp
