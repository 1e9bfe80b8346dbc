# voltdom__spare_1: spare gates (INV, NAND2, NOR2) with an internal ESD-safe tie-low whose met1 straps tie every input (inputs are internal nodes, not pins); VD_UNTIED=1 / ::vd_untied 1 builds voltdom__spare_1_untied without the straps.
#
# 12 sites. Blocks left to right, each with its own diffusion (0.60 um breaks):
#   INV   c0 rails | IA | c1 IY
#   NAND2 c0 rails | NB | c1 N:x P:NY | NA | c2 N:NY P:VPWR   (series pull-down, parallel pull-up)
#   NOR2  c0 rails | OA | c1 N:OY P:y | OB | c2 N:VGND P:OY   (parallel pull-down, series pull-up)
#   TIE   c0 N:VGND | HI (nmos only) | c1 N:LO P:HI | LO (pmos only) | c2 P:VPWR
# Input poly contacts sit on a rail column or on the far column, in the gap between the diffusions
# (licon 0.19 from diffusion: low level y=0.98, middle 1.19, high 1.355; licon.9 keeps poly contacts 0.235 from p+). Each input carries an mcon and
# a 0.29 met1 pad; the LO bus is met1 at y=1.86 and each tie strap is a 0.14 met1 stub from pad to bus.

set untied 0
if {[info exists ::vd_untied] && $::vd_untied == 1} { set untied 1 }
if {[info exists ::env(VD_UNTIED)] && $::env(VD_UNTIED) eq "1"} { set untied 1 }
set name [expr {$untied ? "voltdom__spare_1_untied" : "voltdom__spare_1"}]

vd::begin $name 12

set gp [vd::gate_pitch]              ;# 0.44
set nb 0.28; set pt 2.10; set w 0.42
set ybus 1.86                        ;# LO bus centre (met1 1.79..1.93, 0.21 from the VPWR rail)
set busx {}                          ;# x of every input pad that gets a strap

# full-height gate: nmos + pmos at xg, poly joined across the middle
proc gate2 {xg} {
    vd::nmos $xg $::nb $::w; vd::pmos $xg $::pt $::w
    vd::rect poly [expr {$xg-0.075}] 0.83 [expr {$xg+0.075}] 1.55
}
# input: poly contact (h) at (x y) joined to gate poly at xg, li1 pin over it, mcon + met1 pad
proc input {pin x y xg} {
    vd::polycon $x $y h
    set y1 [expr {$y-0.135}]; set y2 [expr {$y+0.135}]
    vd::rect poly [expr {min($x,$xg)-0.075}] $y1 [expr {max($x,$xg)+0.075}] $y2
    vd::mcon $x $y h
    set x1 [expr {$x-0.165}]; set y1 [expr {$y-0.085}]; set x2 [expr {$x+0.165}]; set y2 [expr {$y+0.085}]
    if {$::untied} {
        vd::pin $pin locali $x1 $y1 $x2 $y2 input signal
    } else {
        # tied: the input is the internal LO net, not a pin (the LEF shows only the outputs and power)
        vd::rect locali $x1 $y1 $x2 $y2
        vd::node $pin locali $x $y
    }
    lappend ::busx [list $x $y]
}
proc output {pin x1 y1 x2 y2} { vd::pin $pin locali $x1 $y1 $x2 $y2 output signal }
# rail columns: li from the contacts to the rails
proc gnd {x} { vd::li $x 0.5 $x 0 }
proc pwr {x} { vd::li $x 1.9 $x 2.38 }

# ---- INV ----
set c0 0.32; set g [expr {$c0+0.22}]; set c1 [expr {$c0+$gp}]
gate2 $g
gnd $c0; pwr $c0
input IA $c0 1.19 $g
vd::li $c1 0.5 $c1 1.9
output IY [expr {$c1-0.085}] 0.9 [expr {$c1+0.085}] 1.5

# ---- NAND2 ----
set c0 1.36; set g1 [expr {$c0+0.22}]; set c1 [expr {$c0+$gp}]; set g2 [expr {$c1+0.22}]; set c2 [expr {$c1+$gp}]
gate2 $g1; gate2 $g2
gnd $c0; pwr $c0; pwr $c2
input NB $c0 1.19 $g1
input NA $c2 1.355 $g2
vd::li $c2 0.5 $c2 0.975 $c1 0.975 $c1 1.9
output NY [expr {$c1-0.085}] 1.1 [expr {$c1+0.085}] 1.5

# ---- NOR2 ----
set c0 2.84; set g1 [expr {$c0+0.22}]; set c1 [expr {$c0+$gp}]; set g2 [expr {$c1+0.22}]; set c2 [expr {$c1+$gp}]
gate2 $g1; gate2 $g2
gnd $c0; pwr $c0; gnd $c2
input OA $c0 1.19 $g1
input OB $c2 0.98 $g2
vd::li $c1 0.5 $c1 1.40 $c2 1.40 $c2 1.9
output OY [expr {$c1-0.085}] 0.8 [expr {$c1+0.085}] 1.2

# ---- TIE: N (VGND, gate HI, drain LO), P (VPWR, gate LO, drain HI) ----
set c0 4.32; set g1 [expr {$c0+0.22}]; set c1 [expr {$c0+$gp}]; set g2 [expr {$c1+0.22}]; set c2 [expr {$c1+$gp}]
vd::nmos $g1 $nb $w
vd::pmos $g2 $pt $w
# P's drain (HI) diffusion carried left to x c0-0.145, under no poly: its p+ implant then closes onto the
# NOR2's (0.31 diff gap) instead of leaving a 0.50 um notch below the rail strip, which Magic's hierarchical
# GDS output filled with a 0.125 um psdm sliver in some abutments (psdm.1, 0.375 < 0.38).
vd::rect pdiff [expr {$c0-0.145}] [expr {$pt-$w}] [expr {$c1-0.145}] $pt
gnd $c0; pwr $c2
# HI: pmos drain (c1 top) -> nmos gate, poly contact low on c0
vd::polycon $c0 0.98 h
vd::rect poly [expr {$c0-0.165}] 0.78 [expr {$g1+0.075}] 1.115
vd::li $c1 1.9 $c1 1.315 $c0 1.315 $c0 0.98
vd::rect locali [expr {$c0-0.165}] 0.895 [expr {$c0+0.165}] 1.40  ;# fill the notch between pad and wire (li.3)
# LO: nmos drain (c1 bottom) -> pmos gate, poly contact high on c2
vd::polycon $c2 1.355 h
vd::rect poly [expr {$g2-0.075}] 1.265 [expr {$c2+0.165}] 1.60
vd::li $c1 0.5 $c1 0.975 $c2 0.975 $c2 1.355
vd::mcon $c2 1.355 h
vd::m1 $c2 1.355 $c2 $ybus

# ---- LO bus (met1) and the tie straps a metal-only ECO cuts ----
set xs [lsort -real [lmap p $busx {lindex $p 0}]]
vd::m1 [lindex $xs 0] $ybus $c2 $ybus
if {!$untied} {
    foreach p $busx {
        lassign $p x y
        vd::m1 $x [expr {$y+0.145}] $x $ybus
    }
}

vd::finish CORE
