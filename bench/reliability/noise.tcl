# Input noise immunity (issue 12): for each dynamic node of each dynamic cell, the largest glitch on one off input
# during evaluation that leaves the output correct (below the glitch limit, lim(glitch) of VDD), height against
# width; the kit's sky130_fd_sc_hd__nand4_1 beside it (A glitched low->high with B, C, D high: its output must
# stay within the same limit of VDD).
# The glitched pin: a pull-down gate at the node's top level (next to the node), with a word whose output is low
# and in which that one pin completes a path to the foot (switch level on the extracted netlist), so the whole
# stack below is already conducting: the worst place. The glitch starts 0.5 ns into the evaluation phase, edges
# of 50 ps, flat for its width. Search: ROUNDS rounds, each trying 3 heights inside every curve's interval.
# Usage: tclsh noise.tcl CORNER VDD TEMP OUTDIR ROUNDS NETLIST...   (ROUNDS 0: try the stated limit only)  -> OUTDIR/noise.tsv:
#   cell node pin width_s largest_passing_height_V first_failing_height_V
# The word `kit` among the netlists adds the kit's nand4_1 curve (last), so make runs it once beside per-cell
# sessions. Each round's circuit runs in decks of at most 25 instances (rel::sessions).
source [file join [file dirname [info script]] common.tcl]
lassign $argv corner vdd temp outdir rounds
set outdir [file normalize $outdir]; file mkdir $outdir
set files [lrange $argv 5 end]
set kit [expr {"kit" in $files}]
set files [lsearch -all -inline -not -exact $files kit]
set T 4e-9
set widths {5e-11 1e-10 2e-10 5e-10 1e-9}
set gl [expr {$lim(glitch) * $vdd}]
set kitcell sky130_fd_sc_hd__nand4_1

# The curves: {cell node pin output word c} per dynamic node; the kit cell as a curve of its own (c empty).
set curves {}; set incs [expr {$kit ? ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n" : ""}]
foreach cell [rel::dynamic_cells $files] {
    lassign $cell f c dyn outs prims
    set name [dict get $c name]
    set sp $outdir/$name.sp; set fp [open $sp w]; puts $fp [dict get $c text]; close $fp
    append incs ".include $sp\n"
    set model [expr {[file exists $top/cells/$name/$name.v] || [file exists $top/cells/[regsub {_cutkeeper$} $name {}]/$name.v]}]
    foreach x $dyn o $outs {
        lassign [share::network $c $x CLK] devs ends
        set top0 [lindex [nl::stack $c $x CLK] 0]
        set found ""
        foreach p $top0 {
            for {set w 0} {$w < (1 << [llength $prims]) && $found eq ""} {incr w} {
                set on {}
                foreach q [rel::inputs $c $outs] { dict set on $q [value_of $q $w $prims] }
                if {[dict get $on $p]} continue
                # the node must stay high with this word (no path) and fall with p on
                if {[lsearch -exact [share::reach $devs $on $ends] $x] >= 0} continue
                dict set on $p 1
                if {[lsearch -exact [share::reach $devs $on $ends] $x] >= 0} { set found [list $p $w] }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} { puts stderr "noise: no glitch word for $name $x"; continue }
        lappend curves [list $name $x [lindex $found 0] $o [lindex $found 1] $c $prims $outs]
    }
}
if {$kit} { lappend curves [list $kitcell Y A Y -1 {} {} {}] }

# a glitch PWL on the evaluation phase (clock rises at T/2), height h, flat width wd
proc glitch {h wd} {
    global T tr
    set t0 [expr {$T / 2 + 0.5e-9}]
    return "PWL(0 0 $t0 0 [expr {$t0 + $tr}] $h [expr {$t0 + $tr + $wd}] $h [expr {$t0 + 2 * $tr + $wd}] 0)"
}
proc noise_an {t} { global T; return [list "" "tran 10p $T"] }
# interval per curve and width: lo passes, hi fails (hi = VDD + 1 mV counts as "never fails")
set iv {}
foreach cv $curves { foreach wd $widths { dict set iv [lindex $cv 0],[lindex $cv 1],$wd [list 0.0 [expr {$vdd + 0.001}]] } }
# ROUNDS 0: one session trying only the stated limit, lim(noise_h) of VDD, at every width (the check of make test)
set check [expr {$rounds == 0}]
if {$check} { set rounds 1 }
for {set r 0} {$r < $rounds} {incr r} {
    set parts {}; set tests {}; set n 0
    foreach cv $curves {
        lassign $cv name x p o w c prims outs
        foreach wd $widths {
            lassign [dict get $iv $name,$x,$wd] a b
            set b1 [expr {min($b, $vdd)}]
            foreach i [expr {$check ? 1 : {1 2 3}}] {
                set h [expr {$check ? $lim(noise_h) * $vdd : $a + ($b1 - $a) * $i / 4.0}]
                if {$r == 0 && $i == 3 && !$check} { set h $vdd }   ;# the first round also tries a full-swing glitch
                set tag n[incr n]
                set body ""
                if {$c eq ""} {
                    # kit nand4_1: A B C D VGND VNB VPB VPWR Y
                    append body "X$tag ${tag}_A vdd vdd vdd 0 0 vdd vdd ${tag}_Y $name\nV${tag}_A ${tag}_A 0 [glitch $h $wd]\n"
                    append body "C${tag}_Y ${tag}_Y 0 $lim(cload)\n"
                    append body ".meas tran ${tag}_y MIN v(${tag}_Y) FROM=[expr {$T / 2}] TO=$T\n"
                } else {
                    append body [rel::inst $tag $c]
                    append body "V${tag}_clk ${tag}_CLK 0 [clock_pwl 1 $T $vdd $tr]\n"
                    foreach q [rel::inputs $c $outs] {
                        if {$q eq $p} { append body "V${tag}_$q ${tag}_$q 0 [glitch $h $wd]\n"; continue }
                        append body "V${tag}_$q ${tag}_$q 0 [pwl [list [value_of $q $w $prims]] $T $vdd $tr]\n"
                    }
                    foreach oo $outs { append body "C${tag}_$oo ${tag}_$oo 0 $lim(cload)\n" }
                    append body ".meas tran ${tag}_y MAX v(${tag}_$o) FROM=[expr {$T / 2}] TO=[expr {$T - $tr}]\n"
                }
                lappend tests [list $name $x $wd $h $tag [expr {$c eq ""}]]
                lappend parts [list $body {} {} 0]
            }
        }
    }
    set out [lindex [rel::sessions $outdir noise_r$r [regsub {_mm$} $corner {}] $temp "Vdd vdd 0 $vdd\n$incs" $parts noise_an] 0]
    foreach t $tests {
        lassign $t name x wd h tag kit
        set y [rel::get $out [string tolower ${tag}_y]]
        set ok [expr {$y ne "" && ($kit ? $vdd - $y < $gl : $y < $gl)}]
        lassign [dict get $iv $name,$x,$wd] a b
        if {$ok && $h > $a} { set a $h }
        if {!$ok && $h < $b} { set b $h }
        dict set iv $name,$x,$wd [list $a $b]
    }
}
set fp [open $outdir/noise.tsv w]
puts $fp "# cell node pin width_s largest_passing_V first_failing_V ($corner $vdd V $temp C, $rounds rounds; failing = [format %.3f [expr {$vdd + 0.001}]] when none failed)"
foreach cv $curves {
    lassign $cv name x p
    foreach wd $widths { lassign [dict get $iv $name,$x,$wd] a b; puts $fp "$name $x $p $wd [format %.4f $a] [format %.4f $b]" }
}
close $fp
