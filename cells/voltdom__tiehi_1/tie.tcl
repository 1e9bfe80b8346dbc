# voltdom tie cells, shared drawing: cross-coupled P1/N1 pair, no gate on a rail (ESD-safe like the kit's conb).
# P1: source VPWR, gate LO, drain HI.  N1: source VGND, gate HI, drain LO.
# Usage: vd_tie <cellname> HI|LO  -- the named node becomes the output pin, the other stays internal.
# The tie-high gets a second P1 finger (P1b, xc 1.32, sharing the HI drain column 1.10, source 1.54 to VPWR),
# 0.84 um of pull-up in all, and is 4 sites wide; the tie-low keeps the single finger and 3 sites.
# Plan (3 sites, 1.38 um): N1 left (xc 0.50), P1 right (xc 0.88), so the two gate poly columns are
# 0.23 apart and may overlap in y. Each gate's poly contact sits beside the *other* device's diffusion
# (licon.14, 0.19 um), HI li and LO li never cross; li crosses only the other net's poly.
proc vd_tie {name out} {
    set two [expr {$out eq "HI"}]
    vd::begin $name [expr {$two ? 4 : 3}]
    # N1: diff x 0.135..0.865, y 0.28..0.70; contact columns 0.28 (drain LO) and 0.72 (source VGND)
    vd::nmos 0.50 0.28 0.42
    # P1: diff x 0.515..1.245, y 1.68..2.10; contact columns 0.66 (source VPWR) and 1.10 (drain HI)
    vd::pmos 0.88 2.10 0.42
    # P1b (tie-high only): diff x 0.955..1.685 (0.155 from the 1.84 edge); contact columns 1.10 (HI) and 1.54 (VPWR)
    if {$two} { vd::pmos 1.32 2.10 0.42; vd::li 1.54 1.89 1.54 2.38 }
    # sources to the rails
    vd::li 0.72 0.49 0.72 0
    vd::li 0.66 1.89 0.66 2.38
    # N1 gate (HI): poly strip right of the gate end cap to a contact right of N1's diffusion
    vd::rect poly 0.425 0.83 1.14 0.98
    vd::polycon 1.14 0.975 v   ;# npc 0.79..1.16: inside the row's edge npc band (npc_lo 0.79)
    # HI li: P1 drain down to N1's gate contact
    vd::li 1.10 1.89 1.10 0.975
    # P1 gate (LO): poly strip left of the gate end cap to a contact left of P1's diffusion
    vd::rect poly 0.105 1.40 [expr {$two ? 1.395 : 0.955}] 1.55
    vd::polycon 0.24 1.40 v
    # LO li: N1 drain up to P1's gate contact
    vd::li 0.28 0.49 0.28 1.40
    if {$out eq "HI"} {
        vd::pin HI locali 1.015 0.74 1.185 1.89 output signal
        vd::finish "CORE TIEHIGH"
    } else {
        vd::pin LO locali 0.195 0.49 0.365 1.40 output signal
        vd::finish "CORE TIELOW"
    }
}
