# voltdom decap generator: vd_decap NAME SITES draws a cross-coupled (tie-style) MOS decoupling capacitor of SITES sites.
# Shared by every voltdom__decap_<n>/layout.tcl. Generic enough for the library: see the cells' cell.md.
#
# The cell is cut into units of at most 1.85 um (L <= 1.00 um, 0.53 <= L unless one unit is wider), each unit one NMOS and one PMOS, gates along the
# whole unit. Per unit (x0 = unit left edge, u = unit width, L = u - 0.85 so diffusion clears each unit edge by 0.135):
#   NMOS  s = VGND (left column)  d = nb (right column)  g = na  (poly contact lower left of the gap)
#   PMOS  s = VPWR (right column) d = na (left column)   g = nb  (poly contact upper right of the gap)
# so no gate touches a rail: the PMOS holds na at VPWR, the NMOS holds nb at VGND, and both gates sit at full
# gate voltage (as the kit's conb_1 tie cell does, ESD-safe).
# Gap between the devices: ndiff 0.28..0.79, pdiff 1.59..2.10; the NMOS poly contact (licon 0.98..1.15) and the
# PMOS poly contact (licon 1.18..1.35) keep 0.19 (licon.14) and 0.235 (licon.9 + psdm.5a) to their diffusion and poly.2 (0.21) to the other
# device's gate end cap (0.13 past its diffusion).
proc vd_decap {name sites} {
    set nbot [vd::tmpl ndiff_y]          ;# 0.28
    set ntop 0.79                        ;# ndiff top (row limit)
    set ptop [vd::tmpl pdiff_top]        ;# 2.10
    set pbot 1.59                        ;# pdiff bottom: licon.9+psdm.5a, 0.235 from the PMOS gate contact (1.35)
    set wn [expr {$ntop - $nbot}]
    set wp [expr {$ptop - $pbot}]
    set yn 1.065                         ;# NMOS gate contact centre
    set yp 1.265                         ;# PMOS gate contact centre
    if {$sites < 3} { vd::fail sites "$sites: a decap needs at least 3 sites (L >= 0.15 plus contacts)" }
    vd::begin $name $sites
    set width [expr {$sites * [vd::tmpl site_width]}]
    # units of at most 1.85 um, each a whole number of 0.01 um so the gate centre stays on the 0.005 grid
    # (fewer, longer units when that split would leave L < 0.5, e.g. 5 sites: one unit with L = 1.45)
    set nu [expr {int(ceil($width / 1.85 - 1e-9))}]
    if {$nu > 1 && $width / $nu - 0.85 < 0.5} { incr nu -1 }
    set step [expr {int(floor($width / $nu / 0.01 + 1e-6)) * 0.01}]
    for {set i 0} {$i < $nu} {incr i} {
        set x0 [expr {$i * $step}]
        set u  [expr {($i == $nu - 1) ? $width - $x0 : $step}]
        set l  [expr {floor(($u - 0.85) / 0.01 + 1e-6) * 0.01}]
        set xc [expr {round(($x0 + $u / 2.0) / 0.005) * 0.005}]
        set xl [expr {round(($xc - $l / 2.0 - 0.145) / 0.005) * 0.005}]   ;# left contact column
        set xr [expr {round(($xc + $l / 2.0 + 0.145) / 0.005) * 0.005}]   ;# right contact column
        vd::nmos $xc $nbot $wn $l
        vd::pmos $xc $ptop $wp $l
        # gate contacts, h-oriented pads, with a poly stub joining each to its gate end cap
        # (at the gate ends for long L; for short L pushed 0.27 each side of the centre, toward the contact
        #  columns, so the two 0.33 um pads keep poly.2 and li.3 between them)
        set xgn [expr {round(min($xc - $l / 2.0 + 0.165, $xc - 0.27) / 0.005) * 0.005}]
        set xgp [expr {round(max($xc + $l / 2.0 - 0.165, $xc + 0.27) / 0.005) * 0.005}]
        vd::polycon $xgn $yn h
        vd::rect poly [expr {$xgn - 0.165}] [expr {$ntop + 0.1}] [expr {$xgn + 0.165}] [expr {$yn}]
        vd::polycon $xgp $yp h
        vd::rect poly [expr {$xgp - 0.165}] $yp [expr {$xgp + 0.165}] [expr {$pbot - 0.1}]
        # rails
        vd::li $xl 0 $xl [expr {$nbot + 0.2}]
        vd::li $xr [expr {$ptop - 0.2}] $xr [vd::tmpl height]
        # na: PMOS drain (left column) -> NMOS gate contact
        vd::li $xl [expr {$pbot + 0.2}] $xl $yn $xgn $yn
        # nb: NMOS drain (right column) -> PMOS gate contact
        vd::li $xr [expr {$nbot + 0.2}] $xr $yp $xgp $yp
    }
    vd::finish "CORE SPACER"
}
