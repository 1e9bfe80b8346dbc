# Abutment array: one row in which every cell stands beside every cell in both orders (an Euler circuit of
# the complete directed graph with self-loops), cut into tap-bounded stretches no longer than the row's
# tap pitch (the cell before a cut is repeated after the tap so no pair is lost), then the same row
# reversed and MX-flipped above it sharing VPWR, and the first row again above that sharing VGND.
# env CELLS (names, built in $BUILD/mag), BUILD, optional NAME (default voltdom_array).
# Writes $BUILD/mag/<name>.mag, $BUILD/gds/<name>.gds, $BUILD/drc/<name>.magic.rpt ("errors N" last).
set build $env(BUILD)
set name [expr {[info exists env(NAME)] ? $env(NAME) : "voltdom_array"}]
set here [file normalize [file dirname [info script]]]
source $here/../tech/rules.tcl
set cells $env(CELLS)
set tap voltdom__tap_1
file mkdir $build/drc $build/gds
cd $build/mag
# widths in 0.01 um (the unit of a .mag file without magscale, as Magic saves a cell of instances)
foreach c $cells {
    load $c
    set w([string trim $c]) [expr {round([magic::i2u [lindex [property FIXED_BBOX] 2]] * 100)}]
}
set h [expr {round([dict get $vd::row height] * 100)}]
set limit [expr {round([dict get $vd::row tap_pitch] * 100) - $w($tap)}]

# Hierholzer on nodes = cells, every ordered pair (a,b) incl. a==a is one edge
set n [llength $cells]
for {set i 0} {$i < $n} {incr i} { set next($i) 0 }
set stack {0}; set circuit {}
while {[llength $stack]} {
    set v [lindex $stack end]
    if {$next($v) < $n} { lappend stack $next($v); incr next($v) } else { lappend circuit $v; set stack [lrange $stack 0 end-1] }
}
set seq {}
foreach i [lreverse $circuit] { lappend seq [lindex $cells $i] }

# cut into tap-bounded stretches
set row [list $tap]; set cur 0; set prev ""
foreach c $seq {
    if {$cur + $w($c) > $limit && $prev ne ""} {
        lappend row $tap $prev; set cur $w($prev)
    }
    lappend row $c; set prev $c
    set cur [expr {$c eq $tap ? 0 : $cur + $w($c)}]
}
lappend row $tap

set fp [open $name.mag w]
set mp [open $build/drc/$name.map w]   ;# "y0 y1 x0 x1 cell" in um, to name the cells at a violation
puts $fp "magic\ntech $env(PDK)\ntimestamp 0"
set k 0
# rows: {cells mirror y-offset}; MX maps y -> 2h - y so its VPWR (y=h) lands on the first row's VPWR
foreach {cl sy ty} [list $row 1 0 [lreverse $row] -1 [expr {2*$h}] $row 1 [expr {2*$h}]] {
    set x 0
    foreach c $cl {
        puts $fp "use $c  ${c}_[incr k]\ntimestamp 0\ntransform 1 0 $x 0 $sy $ty\nbox 0 0 $w($c) $h"
        set y0 [expr {$sy > 0 ? $ty : $ty - $h}]
        puts $mp "[expr {$y0/100.0}] [expr {($y0+$h)/100.0}] [expr {$x/100.0}] [expr {($x+$w($c))/100.0}] $c"
        incr x $w($c)
    }
}
puts $fp "<< end >>"
close $fp; close $mp
load $name
select top cell
gds write $build/gds/$name.gds
source $here/drc_report.tcl
set nerr [drc_report $build/drc/$name.magic.rpt \
    [list "instances $k row_length_um [expr {$x / 100.0}] pairs [expr {$n * $n}]"]]
puts "array $name: $k instances, DRC $nerr"
quit -noprompt
