# Pin access as OpenROAD's detailed router sees it: place one cell alone on a voltdom row, run the router's
# pin-access analysis (`pin_access`, the FlexPA step detailed_route starts with) and count, for every signal
# and clock pin, the distinct access points (layer, x, y) the router stored for it. A pin passes with at least
# MIN_AP (2); a pin with none is what stops detailed_route with [DRT-0073] (then the router stores nothing, and
# the pins it names are reported with 0).
# Usage: openroad -exit -no_init scripts/pin_access_drt.tcl
#   env TLEF (tech LEF), LEF (a LEF holding CELL), CELL, OUT (result file), TABLE (optional: per-pin markdown
#   table), LAYERS (signal layers, default met1-met5 as a standard flow routes), MIN_AP (default 2)
set cell $env(CELL)
set out  $env(OUT)
set layers [expr {[info exists env(LAYERS)] ? $env(LAYERS) : "met1-met5"}]
set min_ap [expr {[info exists env(MIN_AP)] ? $env(MIN_AP) : 2}]
proc result {line} {
    global out
    set f [open $out.tmp w]; puts $f $line; close $f; file rename -force $out.tmp $out
    puts $line; exit 0
}
# the site comes from the tech LEF when the cell LEF has none (Magic's per-cell LEFs); the library LEF has it
set f [open $env(LEF)]; set has_site [regexp -line {^SITE } [read $f]]; close $f
if {$has_site} { read_lef -tech $env(TLEF) } else { read_lef $env(TLEF) }
read_lef -library $env(LEF)
set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} { result "FAIL access $cell not in $env(LEF)" }

set pins {}
foreach mt [$master getMTerms] { if {[$mt getSigType] in {SIGNAL CLOCK}} { lappend pins [$mt getName] } }
if {![llength $pins]} { result "PASS access $cell no signal pins" }
# a one-instance design: every pin on a net of its own that is also a block port (the router analyses only
# pins on nets)
set v [file join [file dirname $out] access-$cell.v]
set f [open $v w]
set ports [join [lmap p $pins {string cat p_ $p}] ", "]
puts $f "module top ($ports);\n  inout $ports;\n  $cell u ([join [lmap p $pins {string cat . $p (p_ $p )}] {, }]);\nendmodule"
close $f
read_verilog $v
link_design top
# one row with 6 empty sites either side and a free row above and below: access from every side
set w [ord::dbu_to_microns [$master getWidth]]
set h [ord::dbu_to_microns [$master getHeight]]
set m 2.76
initialize_floorplan -site voltdom_site -die_area [list 0 0 [expr {$w + 2*$m}] [expr {3*$h}]] \
    -core_area [list $m $h [expr {$w + $m}] [expr {2*$h}]]
make_tracks
set inst [[ord::get_db_block] findInst u]
$inst setLocation [ord::microns_to_dbu $m] [ord::microns_to_dbu $h]
$inst setPlacementStatus FIRM
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal $layers
# DRT-0073 is raised as an error after the analysis: keep the pins it names
set err ""
if {[catch {pin_access} e]} { set err [lindex [split $e \n] 0] }

foreach p $pins { set pts($p) {} }
foreach ap [[ord::get_db_block] getAccessPoints] {
    set mp [$ap getMPin]
    if {$mp eq "NULL"} continue      ;# block pins
    set p [[$mp getMTerm] getName]
    lassign [$ap getPoint] x y
    set k [list [[$ap getLayer] getName] $x $y]
    if {[info exists pts($p)] && $k ni $pts($p)} { lappend pts($p) $k }
}
set bad {}; set counts {}; set rows {}
foreach p $pins {
    set n [llength $pts($p)]
    lappend counts "$p=$n"
    if {$n < $min_ap} { lappend bad "$p=$n" }
    set first [join [lmap k [lrange [lsort $pts($p)] 0 5] {
        lassign $k l x y; format "%s %.3f,%.3f" $l [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]}] "; "]
    lappend rows "| $p | [[$master findMTerm $p] getSigType] | $n | $first[expr {$n > 6 ? " ..." : ""}] |"
}
if {[info exists env(TABLE)]} {
    set f [open $env(TABLE) w]
    puts $f "| pin | use | access points | first points (layer x,y, um) |\n|---|---|---|---|\n[join $rows \n]"
    close $f
}
if {$err ne ""} { result "FAIL access $cell OpenROAD pin_access stopped: $err (stored points: [join $counts { }])" }
if {[llength $bad]} { result "FAIL access $cell pins with fewer than $min_ap OpenROAD access points: [join $bad {, }] (all: [join $counts { }])" }
result "PASS access $cell OpenROAD pin_access ($layers), access points per pin: [join $counts { }]"
