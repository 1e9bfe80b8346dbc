# Fill the size placeholders of a hand-written schematic: "{keeper_w}" becomes the value from tech/domino.tcl,
# so a schematic follows the one place the sizes are held (SPICE reads the same braces as parameters).
# "{pd_w*2}" is the size for drive 2 (vd::dsize pd_w 2): a _2/_4 cell's schematic names its drive where it is used.
# Usage: tclsh schematic.tcl in.spice out.spice ; stops on a placeholder it does not know.
source [file join [file dirname [info script]] .. tech domino.tcl]
lassign $argv in out
set fp [open $in]; set text [read $fp]; close $fp
foreach {name key mul} [regexp -all -inline {\{([a-z_0-9]+)(?:\*([0-9]+))?\}} $text] {
    if {![dict exists $vd::domino $key]} { puts stderr "$in: unknown size placeholder $name"; exit 1 }
    set text [string map [list $name [vd::dsize $key [expr {$mul eq "" ? 1 : $mul}]]] $text]
}
set fp [open $out w]; puts -nonewline $fp $text; close $fp
