# Register bench on extracted netlists: a static negative-edge flip-flop (pins CLK D Q Q_N) takes a fixed
# pseudo-random bit sequence; after every falling edge Q and Q_N must equal its Verilog model (Icarus).
# Usage: tclsh register_bench.tcl CORNER VDD TEMP OUTDIR NETLIST...   writes OUTDIR/reg_<corner>.res
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] limits.tcl]
lassign $argv corner vdd temp outdir
set outdir [file normalize $outdir]
set netlists [lrange $argv 4 end]
set top [file normalize [file join [file dirname [info script]] .. ..]]
set pdk $env(PDK_ROOT)/$env(PDK)
file mkdir $outdir
set T 4e-9; set tr 50e-12; set n 24
# D: a 5-bit LFSR, so both values and both kinds of change occur; D moves 0.1 T after the rising edge,
# 0.4 T before the falling (capturing) edge
set bits {}; set s 0x15
for {set k 0} {$k < $n} {incr k} { lappend bits [expr {$s & 1}]; set s [expr {(($s >> 1) | ((($s ^ ($s >> 2)) & 1) << 4)) & 0x1f}] }

proc expected {cell} {
    global top outdir bits T n
    set tb "`timescale 1ps/1ps\nmodule tb;\n  supply1 VPWR, VPB; supply0 VGND, VNB;\n  reg CLK, D; wire Q, Q_N;\n"
    append tb "  $cell dut(.CLK(CLK), .D(D), .Q(Q), .Q_N(Q_N), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));\n"
    append tb "  initial begin\n    CLK = 1; D = 0;\n"
    set p [expr {round($T * 1e12)}]
    foreach b $bits {
        append tb "    #[expr {$p / 10}] D = $b; #[expr {$p * 4 / 10}] CLK = 0; #[expr {$p * 45 / 100}] \$display(\"%b %b\", Q, Q_N); #[expr {$p * 5 / 100}] CLK = 1;\n"
    }
    append tb "  end\nendmodule\n"
    set fp [open $outdir/tb_$cell.v w]; puts $fp $tb; close $fp
    set v $top/cells/$cell/$cell.v
    exec iverilog -o $outdir/tb_$cell.vvp $outdir/tb_$cell.v $v
    return [split [string trim [exec vvp -n $outdir/tb_$cell.vvp]] \n]
}

set deck "* voltdom register bench at $corner, $vdd V, $temp C (generated)\n"
append deck ".lib $pdk/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.option scale=1.0u\nVdd vdd 0 $vdd\n"
set checks {}
foreach file $netlists {
    set c [nl::read $file]; set cell [dict get $c name]
    set fp [open $outdir/$cell.sp w]; puts $fp [dict get $c text]; close $fp
    append deck ".include $outdir/$cell.sp\n"
    set nets [lmap p [dict get $c ports] {expr {$p in {VPWR VPB} ? "vdd" : $p in {VGND VNB} ? "0" : "${cell}_$p"}}]
    append deck "X$cell [join $nets] $cell\nC${cell}_q ${cell}_Q 0 $lim(cload)\nC${cell}_qn ${cell}_Q_N 0 $lim(cload)\n"
    set ck "0 $vdd"; set d "0 0"
    for {set k 0} {$k < $n} {incr k} {
        set t0 [expr {$k * $T}]
        append ck " [expr {$t0 + $T/2}] $vdd [expr {$t0 + $T/2 + $tr}] 0 [expr {$t0 + $T}] 0 [expr {$t0 + $T + $tr}] $vdd"
        append d " [expr {$t0 + $T/10}] [expr {$k ? [lindex $bits [expr {$k-1}]] * $vdd : 0}] [expr {$t0 + $T/10 + $tr}] [expr {[lindex $bits $k] * $vdd}]"
    }
    append deck "V${cell}_ck ${cell}_CLK 0 PWL($ck)\nV${cell}_d ${cell}_D 0 PWL($d)\n"
    set k 0
    foreach line [expected $cell] {
        set ts [expr {$k * $T + 0.95 * $T}]
        foreach o {Q Q_N} e [split $line " "] {
            if {$e ni {0 1}} continue
            set m [string tolower "r_${cell}_${o}_$k"]
            append deck ".meas tran $m FIND v(${cell}_$o) AT=$ts\n"
            lappend checks [list $m $cell $e "cycle $k $o"]
        }
        incr k
    }
}
# one thread: make's -j gives each session one core (ngspice's default is two OpenMP threads)
append deck ".options num_threads=[expr {[info exists env(NGSPICE_THREADS)] ? $env(NGSPICE_THREADS) : 1}]\n.tran 20p [expr {$n * $T}]\n.end\n"
set sp $outdir/reg_$corner.sp
set fp [open $sp w]; puts $fp $deck; close $fp
cd $outdir
catch {exec ngspice -b $sp 2>@1} log
set val {}
foreach line [split $log \n] { if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)} $line -> k v]} { dict set val [string tolower $k] $v } }
set bad {}; set total {}
foreach ch $checks {
    lassign $ch m cell e what
    dict incr total $cell
    set v [expr {[dict exists $val $m] ? [dict get $val $m] : ""}]
    set ok [expr {$v ne "" && ($e ? $v > $lim(high) * $vdd : $v < $lim(low) * $vdd)}]
    if {!$ok} { dict lappend bad $cell "$what expected $e got [expr {$v eq {} ? {none} : [format %.3f $v]}] V" }
}
set fp [open $outdir/reg_$corner.res w]
dict for {cell cnt} $total {
    if {[dict exists $bad $cell]} {
        puts $fp "FAIL func-$cell-$corner [llength [dict get $bad $cell]] of $cnt samples wrong: [join [lrange [dict get $bad $cell] 0 2] {; }]"
    } else {
        puts $fp "PASS func-$cell-$corner all $cnt samples of Q and Q_N after $n falling edges match the Verilog model"
    }
}
foreach file $netlists { if {![dict exists $total [dict get [nl::read $file] name]]} { puts $fp "FAIL func-[file tail $file]-$corner no samples" } }
close $fp
puts [exec cat $outdir/reg_$corner.res]
