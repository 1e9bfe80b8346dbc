#!/usr/bin/env tclsh
# Refuse a bad make command line before anything is built: every NAME=value given to make must be a size of
# tech/domino.tcl (upper case, in its stated range) or a bench/build setting below (in its range).
# Usage: tclsh scripts/check_knobs.tcl NAME=value ...   (the Makefile passes $(MAKEOVERRIDES))
# Prints one line per refused setting to stderr and exits 1; prints nothing and exits 0 when all are good.
#        tclsh scripts/check_knobs.tcl --knobs FAMILY   lists the size knobs read by FAMILY (xc, sr, or all)
# (A typo such as XC_KEEPERW=0.5 used to measure the default sizes silently: an unknown name is an error.)
source [file join [file dirname [info script]] .. tech domino.tcl]

# Settings of the benches and the build: name -> kind and range. Kinds: num (a number, SI suffix allowed as
# ngspice reads it), int, word (one of the listed words, several allowed), one (exactly one of the listed words),
# path (any text). DUTY: the precharge (CLK low) share of the period, for the chains and their registers (docs/clocking.md);
# CLOCK: common (one CLK) or delayed (stage k clocked through k-1 voltdom__clkdly_1 cells); DRIVE: the drive of the
# chain macros' dynamic cells (voltdom__xcnand4_<DRIVE> ...; mk/macros.mk refuses a drive whose cells are missing).
set settings [dict create \
    PERIOD      {num 1e-10 1e-6}   SS_PERIOD {num 1e-10 1e-6}  TSTEP {num 1e-13 1e-10} \
    NCYC        {int 4 200}        FMAX      {int 0 1}          FMAX_STEPS {int 1 20} \
    FMAX_PMIN   {num 1e-11 1e-6}   DROOP_RS  {num 0 1000}       DROOP_LIMIT {num 0.001 0.5} \
    CORNERS     {word tt ss}      NGSPICE_THREADS {int 1 64} \
    DUTY        {num 0.3 0.7}      CLOCK     {one common delayed} DRIVE {one 1 2 4} \
    SWEEP_DUTY  {path} SWEEP_CLOCKS {path} SWEEP_CORNERS {path} SWEEP_DRIVES {path} SWEEP_XC_KEEPER {path} SWEEP_SR_KEEPER {path} \
    B {path} PDK_ROOT {path} PDK {path} PYTHON_EXE {path} ABUT_PY {path} KIT_XOR_PY {path}]

# a number as ngspice writes it: 25p, 5e-9, 1n
proc spice_num {v} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?s?$} $v -> n sfx]} {
        return [expr {$sfx eq "" ? double($n) : $n * [dict get $scale [string tolower $sfx]]}]
    }
    return ""
}

proc setting_error {name v} {
    global settings
    lassign [dict get $settings $name] kind lo hi
    switch $kind {
        path { return "" }
        one {
            set words [lrange [dict get $settings $name] 1 end]
            if {$v ni $words} { return "$name=$v is not one of: $words" }
            return ""
        }
        word {
            set words [lrange [dict get $settings $name] 1 end]
            if {[llength $v] == 0} { return "$name is empty (one or more of: $words)" }
            foreach w $v { if {$w ni $words} { return "$name=$v: '$w' is not one of: $words" } }
            return ""
        }
        int {
            if {![string is integer -strict $v]} { return "$name=$v is not a whole number (range $lo..$hi)" }
            set n $v
        }
        num {
            set n [spice_num $v]
            if {$n eq ""} { return "$name=$v is not a number (range $lo..$hi)" }
        }
    }
    if {$n < $lo || $n > $hi} { return "$name=$v is out of range $lo..$hi" }
    return ""
}

if {[lindex $argv 0] eq "--knobs"} {
    set fam [lindex $argv 1]
    puts [join [lmap k [dict keys $vd::domino_range] {
        expr {$fam eq "all" || $fam in [lindex [dict get $vd::domino_range $k] 3] ? [string toupper $k] : [continue]}
    }] " "]
    exit 0
}
set bad 0
foreach arg $argv {
    if {![regexp {^([^=]+)=(.*)$} $arg -> name v]} continue
    set key [string tolower $name]
    if {[dict exists $vd::domino_range $key] && $name eq [string toupper $key]} {
        set msg [vd::knob_error $key $v]
    } elseif {[dict exists $settings $name]} {
        set msg [setting_error $name $v]
    } else {
        set msg "unknown knob $name (sizes: [join [lsort [lmap k [dict keys $vd::domino_range] {string toupper $k}]] { }];\
 settings: [join [lsort [dict keys $settings]] { }])"
    }
    if {$msg ne ""} { puts stderr "voltdom: $msg"; set bad 1 }
}
exit $bad
