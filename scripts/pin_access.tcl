#!/usr/bin/env tclsh
# Per-cell pin-access check: can a router land on every signal pin of a cell? Reads BUILD/lef/CELL.lef.
# Usage: tclsh scripts/pin_access.tcl BUILD CELL   -> BUILD/results/access-CELL.res (one PASS or FAIL line)
# Rule, for each pin with USE SIGNAL or USE CLOCK (USE POWER/GROUND pins are skipped):
#  * a pin with met1 shapes is reachable if one of its met1 RECTs is >= 0.14 um wide in x AND in y (m1.1);
#  * a pin only on li1 is reachable if some mcon centre (0.17 square, 0.005 grid) lies with the whole mcon
#    inside one li1 RECT of the pin such that the 0.29 x 0.29 met1 pad centred on it (a) lies inside the
#    cell boundary 0,0..SIZE and (b) keeps >= 0.14 um (m1.2, Euclidean corner distance) from every met1
#    RECT of every other pin (power rails included) and of the OBS.
# The search is tile::spot from lib/tile.tcl (the same one tile::access uses when wiring macros).
# Exit status 0 once the result file is written; 2 on a usage error.
if {[llength $argv] != 2} { puts stderr "usage: tclsh scripts/pin_access.tcl BUILD CELL"; exit 2 }
lassign $argv build cell
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top lib tile.tcl]
set m1w 0.14; set m1s 0.14; set pad 0.145
file mkdir [file join $build results]
set res [file join $build results access-$cell.res]
proc out {line} {
    global res
    set fp [open $res.tmp w]; puts $fp $line; close $fp; file rename -force $res.tmp $res
    puts $line; exit 0
}
set f [file join $build lef $cell.lef]
if {![file exists $f]} { out "FAIL access $cell no LEF $f" }

# parse: size, per pin its use and rects per layer, OBS met1
set fp [open $f]; set size {}; set pins {}; set cur ""; set layer ""; set obs {}
array set use {}; array set li {}; array set m1 {}
while {[gets $fp line] >= 0} {
    set t [string trim $line]
    if {[regexp {^SIZE ([\d.]+) BY ([\d.]+)} $t -> w h]} { set size [list $w $h] }
    if {[regexp {^PIN (\S+)} $t -> p]} { set cur $p; set layer ""; lappend pins $p; set li($p) {}; set m1($p) {}; set use($p) SIGNAL; continue }
    if {[regexp {^END (\S+)} $t -> p] && $p eq $cur} { set cur ""; continue }
    if {$t eq "OBS"} { set cur OBS; set layer ""; continue }
    if {$cur ne "" && $cur ne "OBS" && [regexp {^USE (\S+)} $t -> u]} { set use($cur) [string toupper $u] }
    if {[regexp {^LAYER (\S+)} $t -> layer]} continue
    if {$cur ne "" && [regexp {^RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)} $t -> a b c e]} {
        set r [list [expr {min($a,$c)}] [expr {min($b,$e)}] [expr {max($a,$c)}] [expr {max($b,$e)}]]
        if {$cur eq "OBS"} { if {$layer eq "met1"} { lappend obs $r } ; continue }
        if {$layer eq "met1"} { lappend m1($cur) $r } elseif {$layer eq "li1"} { lappend li($cur) $r }
    }
}
close $fp
if {$size eq ""} { out "FAIL access $cell no SIZE in $f" }
set box [list 0 0 {*}$size]

set sig [lmap p $pins {expr {$use($p) in {SIGNAL CLOCK} ? $p : [continue]}}]
set ok {}; set bad {}
foreach p $sig {
    if {[llength $m1($p)]} {
        set hit 0
        foreach r $m1($p) {
            lassign $r a b c e
            if {$c - $a >= $m1w - 1e-6 && $e - $b >= $m1w - 1e-6} { set hit 1; break }
        }
        if {$hit} { lappend ok "$p:met1" } else { lappend bad "$p (met1 narrower than $m1w)" }
        continue
    }
    if {![llength $li($p)]} { lappend bad "$p (no li1 or met1 shape)"; continue }
    set obst $obs
    foreach q $pins { if {$q ne $p} { lappend obst {*}$m1($q) } }
    set at [tile::spot $li($p) $obst $pad $pad $m1s {} $box]
    if {$at eq ""} { lappend bad $p } else { lappend ok "$p@[join $at ,]" }
}
if {[llength $bad]} {
    out "FAIL access $cell no met1 access to pins [join $bad {, }] (mcon 0.17 + met1 pad 0.29x0.29 in cell, >= 0.14 from other met1; reachable: [join $ok { }])"
}
out "PASS access $cell all [llength $sig] pins reachable ([join $ok { }])"
