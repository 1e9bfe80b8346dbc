# Evaluation droop of a row of N dynamic stages on the block's own supply grid (issue 12, docs/droop.md), and the
# decap per stage that keeps it under LIMIT of VDD. One ngspice session: one instance of the row per decap count
# (each on its own copy of the supply network), plus the same row on an ideal supply (delay/energy reference).
# Row: N stages (the dynamic cells given, in turn, as in the chain macros), all evaluating at once (worst case:
#   every stage's inputs turn its pull-down on at the same clock edge), each output loaded with lim(cload); the
#   clock from an ideal source. After each stage, k decap cells (the extracted DECAP netlist).
# Supply (per rail, VPWR and VGND alike): source -> package R and L, times K (K rows draw the same current through
#   one pin pair) -> strap node -> via stack (RVIA) at every strap crossing (every PITCH um along the row) -> met1
#   rail, RM1 ohm per um, between the stage positions (widths from the cells' LEF).
# Usage: tclsh row.tcl CORNER VDD TEMP OUTDIR N LIMIT KLIST DECAP_PEX DECAP_W RM1 PITCH RVIA RPKG LPKG K PEX:WIDTH...
# Writes OUTDIR/row.tsv: decaps_per_stage droop_V droop_pct worst_stage_delay_s ideal_delay_s energy_J ideal_energy_J
source [file join [file dirname [info script]] .. domino netlist.tcl]
source [file join [file dirname [info script]] .. domino limits.tcl]
lassign $argv corner vdd temp outdir N limit klist dpex dw rm1 pitch rvia rpkg lpkg K
set stages [lrange $argv 16 end]
set pdk $env(PDK_ROOT)/$env(PDK)
set outdir [file normalize $outdir]; file mkdir $outdir
set T 4e-9; set tr 50e-12
set body "* voltdom row droop (generated)\n.lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\n"
set dc [nl::read $dpex]; set dname [dict get $dc name]
set fp [open $outdir/$dname.sp w]; puts $fp [dict get $dc text]; close $fp
append body ".include $outdir/$dname.sp\n"
set cells {}
foreach sw $stages {
    lassign [split $sw :] f w
    set c [nl::read $f]; set name [dict get $c name]
    if {![dict exists $cells $name]} {
        set fp [open $outdir/$name.sp w]; puts $fp [dict get $c text]; close $fp
        append body ".include $outdir/$name.sp\n"
    }
    dict set cells $name [list $c $w]
}
set names [dict keys $cells]
append body "Vclk clk 0 PWL(0 0 [expr {$T/2}] 0 [expr {$T/2 + $tr}] $vdd $T $vdd [expr {$T + $tr}] 0)\n"
# inputs: every primary high in evaluation (pull-down on: AND/NAND stacks conduct, OR/NOR too), complements low
append body "Vhi hi 0 PWL(0 0 [expr {$T/2}] 0 [expr {$T/2 + $tr}] $vdd $T $vdd [expr {$T + $tr}] 0)\nVlo lo 0 0\n"
set meas ""
foreach k [concat ideal $klist] {
    set p p$k; set g g$k
    if {$k eq "ideal"} {
        append body "Vs_$k $p 0 $vdd\nVg_$k $g 0 0\n"
    } else {
        append body "Vs_$k s$k 0 $vdd\nRp_$k s$k pl$k [expr {$rpkg * $K}]\nLp_$k pl$k $p [expr {$lpkg * $K}]\n"
        append body "Vg_$k sg$k 0 0\nRg_$k $g gl$k [expr {$rpkg * $K}]\nLg_$k gl$k sg$k [expr {$lpkg * $K}]\n"
    }
    # positions: stage i's rail node at its centre; x runs along the row
    set x 0.0; set prev ""
    for {set i 0} {$i < $N} {incr i} {
        lassign [dict get $cells [lindex $names [expr {$i % [llength $names]}]]] c w
        set xc [expr {$x + $w / 2.0}]
        set vp ${p}_$i; set vg ${g}_$i
        if {$k eq "ideal"} { set vp $p; set vg $g } elseif {$prev ne ""} {
            append body "Rmp_${k}_$i ${p}_$prev $vp [expr {$rm1 * ($xc - $xprev)}]\nRmg_${k}_$i ${g}_$prev $vg [expr {$rm1 * ($xc - $xprev)}]\n"
        }
        # a via stack to the strap wherever a strap crosses this stage's span (and one at the row's start)
        if {$k ne "ideal"} {
            set x1 [expr {$x + $w + ($k eq "ideal" ? 0 : $k) * $dw}]
            if {$i == 0 || floor($x / $pitch) != floor($x1 / $pitch)} {
                append body "Rvp_${k}_$i $p $vp $rvia\nRvg_${k}_$i $g $vg $rvia\n"
            }
        }
        set tag r${k}_$i
        set nets [lmap q [dict get $c ports] {
            expr {$q in {VPWR VPB} ? $vp : $q in {VGND VNB} ? $vg : $q eq "CLK" ? "clk" : [regexp {^Y} $q] ? "${tag}_$q" : [string match *_N $q] ? "lo" : "hi"}
        }]
        append body "X$tag [join $nets] [dict get $c name]\n"
        foreach q [dict get $c ports] { if {[regexp {^Y} $q]} { append body "C${tag}_$q ${tag}_$q $vg $lim(cload)\n" } }
        if {$k ne "ideal"} { for {set d 0} {$d < $k} {incr d} { append body "Xd${tag}_$d $vg $vp $vp $vg $dname\n" } }
        append body "B$tag rail$tag 0 V=v($vp)-v($vg)\n"
        set m [string tolower $tag]
        append meas ".meas tran ${m}_min MIN v(rail$tag) FROM=[expr {$T/2}] TO=$T\n"
        # delay: clock edge to the first output that rises (the evaluating rail)
        foreach q [dict get $c ports] {
            # the output against its own local ground (the rail bounce is not a delay)
            if {[regexp {^Y} $q]} {
                append body "B${tag}_$q o${tag}_$q 0 V=v(${tag}_$q)-v($vg)\n"
                append meas ".meas tran ${m}_[string tolower $q]_d TRIG v(clk) VAL=[expr {$vdd/2}] RISE=1 TARG v(o${tag}_$q) VAL=[expr {$vdd/2}] RISE=1\n"
            }
        }
        set x [expr {$x + $w + ($k eq "ideal" ? 0 : $k) * $dw}]; set xprev $xc; set prev $i
    }
    append meas ".meas tran e_$k INTEG i(Vs_$k) FROM=[expr {$T/2}] TO=$T\n"
}
append body $meas ".options num_threads=[expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]\n.tran 5p $T\n.end\n"
set fp [open $outdir/row.sp w]; puts -nonewline $fp $body; close $fp
cd $outdir
catch {exec ngspice -b $outdir/row.sp -o $outdir/row.log}
set fp [open $outdir/row.log]; set log [read $fp]; close $fp
set val {}
foreach l [split $log \n] { if {[regexp {^\s*([a-z0-9_]+)\s+=\s+([-+0-9.eE]+)} $l -> n v]} { dict set val $n $v } }
proc worst {k what} {
    global val N
    set out ""
    foreach n [dict keys $val] {
        if {![regexp "^r${k}_\\d+_$what\$" $n]} continue
        set v [dict get $val $n]
        if {$out eq "" || ($what eq "min" ? $v < $out : $v > $out)} { set out $v }
    }
    return $out
}
proc delay {k} {
    global val
    set out ""
    foreach n [dict keys $val] { if {[regexp "^r${k}_\\d+_y\\w*_d\$" $n]} { set v [dict get $val $n]; if {$out eq "" || $v > $out} { set out $v } } }
    return $out
}
set fp [open $outdir/row.tsv w]
puts $fp "# decaps_per_stage droop_V droop_pct worst_stage_delay_s ideal_delay_s energy_J ideal_energy_J ($corner $vdd V $temp C, N=$N, K=$K, RPKG=$rpkg LPKG=$lpkg RVIA=$rvia RM1=$rm1/um PITCH=$pitch um; limit [expr {$limit * 100}] %)"
set di [delay ideal]; set ei [expr {[dict exists $val e_ideal] ? [dict get $val e_ideal] : ""}]
foreach k $klist {
    set m [worst $k min]
    if {$m eq ""} { puts $fp "$k - - - - - -"; continue }
    set dr [expr {$vdd - $m}]
    puts $fp "$k [format %.4f $dr] [format %.2f [expr {100 * $dr / $vdd}]] [delay $k] $di [expr {-$vdd * [dict get $val e_$k]}] [expr {$ei eq "" ? "-" : -$vdd * $ei}]"
}
close $fp
puts [exec cat $outdir/row.tsv]
