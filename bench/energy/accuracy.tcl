# Compare the energy bench's figures of a fast run with a careful run (small step, ngspice defaults): each figure
# of each chain, pattern and corner must lie within LIMIT percent of the careful value (docs/energy.md).
# Usage: tclsh accuracy.tcl CAREFULDIR FASTDIR LIMIT_PCT NAME OUT.res OUT.md
#   DIRs hold <corner>/results_<style>-fmax<0|1>.txt (energy_bench.tcl rows); every careful row must have a fast row.
#   Figures: E/op (chain + clock driver), clk, leak, delay, eval, fmax (a bisection grid point: equal or off by one
#   grid step: 0.55 % at tt and 0.7 % at ss with the default 9 steps; a flip at a boundary counts as a difference).
# Writes one PASS/FAIL line (NAME) to OUT.res and the table of relative differences to OUT.md; exits 1 on FAIL.
lassign $argv cdir fdir limit name outres outmd
proc rows {dir} {
    set r [dict create]
    foreach f [lsort [glob -nocomplain $dir/*/results_*.txt]] {
        set corner [file tail [file dirname $f]]
        set fp [open $f]; set lines [split [string trim [read $fp]] \n]; close $fp
        foreach l $lines {
            lassign $l tag style pat status edd eck delay ev wrong missing elk src fmax
            if {[string match *bad $style]} continue
            dict set r "$corner $tag" [dict create status $status E [expr {$edd + $eck}] clk $eck leak $elk delay $delay eval $ev fmax [string trimleft $fmax >]]
        }
    }
    return $r
}
set C [rows $cdir]; set F [rows $fdir]
set worst 0; set worstwhat ""; set bad {}
set md "| corner chain | figure | careful | fast | difference % |\n|---|---|---|---|---|\n"
if {![dict size $C]} { lappend bad "no careful results in $cdir" }
dict for {key c} $C {
    if {![dict exists $F $key]} { lappend bad "$key: no fast result"; continue }
    set f [dict get $F $key]
    if {[dict get $c status] ne [dict get $f status]} { lappend bad "$key: careful [dict get $c status], fast [dict get $f status]"; continue }
    foreach fig {E clk leak delay eval fmax} {
        set a [dict get $c $fig]; set b [dict get $f $fig]
        if {![string is double -strict $a] && ![string is double -strict $b]} continue
        if {![string is double -strict $a] || ![string is double -strict $b] || $a == 0} { lappend bad "$key $fig: careful $a, fast $b"; continue }
        set d [expr {100.0 * ($b - $a) / abs($a)}]
        append md "| $key | $fig | [format %.6g $a] | [format %.6g $b] | [format %+.2f $d] |\n"
        if {abs($d) > abs($worst)} { set worst $d; set worstwhat "$key $fig" }
        if {abs($d) > $limit} { lappend bad "$key $fig [format %+.2f $d] %" }
    }
}
set fp [open $outmd w]; puts -nonewline $fp $md; close $fp
set fp [open $outres w]
if {[llength $bad]} {
    puts $fp "FAIL $name [llength $bad] figure(s) off the careful run by more than $limit %: [join [lrange $bad 0 4] {; }] (largest [format %+.2f $worst] % at $worstwhat)"
} else {
    puts $fp "PASS $name every figure within $limit % of the careful run (largest [format %+.2f $worst] % at $worstwhat; [dict size $C] rows)"
}
close $fp
exit [expr {[llength $bad] > 0}]
