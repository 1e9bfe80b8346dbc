# voltdom__clkdly_1: clock-delay buffer X = A after about 150-200 ps (tt): the clock of stage k of a chain in the
# delayed-clock scheme (docs/clocking.md). INV1 (A -> XB) is slow by its long nFET (L 1.0) with a pFET of L 0.15 so
# that both edges come out of the cell about equally late; INV2 (XB -> X) restores a sharp edge (pFET 0.66).
# Plan (x in um): INV1 gate at 0.925 (nFET 0.425..1.425, pFET 0.825..1.025), its A poly pad left of the gate in the
# gap (0.575, 1.15); INV1 drains at 1.57 (n) and 1.17 (p) joined by li through the HIGH band y 1.36; from the n drain
# column a li branch at y 1.10 runs to INV2's gate pad over its source column (2.13, 1.10: the 0.66 pFET starts at
# 1.44, so the contact keeps licon.9 + psdm.5a, 0.235, below it); INV2 gate 2.35, drain X at 2.57. 7 sites, 3.22 um.
set HI 1.36
vd::begin voltdom__clkdly_1 7
# ---- INV1: A -> XB ----
vd::nmos 0.925 0.28 0.42 1.0
vd::pmos 0.925 2.10 0.42
# one poly from the nFET's gate end cap (y 0.83) to the pFET gate (1.68), the width of the pFET gate
vd::rect poly 0.85 0.83 1.0 1.68
# A: poly pad left of the gate, below the HIGH band
vd::rect poly 0.41 1.015 1.025 1.285
vd::rect poly 0.425 0.83 1.025 1.285   ;# (the pad's poly up to the gate and down to the nFET end cap: no notch, poly.2)
vd::polycon 0.575 1.15 h
vd::pin A locali 0.41 1.065 0.74 1.235 input clock
# sources: nFET 0.28 -> VGND, pFET 0.68 -> VPWR
vd::li 0.28 0.49 0.28 0
vd::li 0.705 1.89 0.705 2.38
# XB: nFET drain 1.57 up to the HIGH band, pFET drain 1.17 down to it, on to INV2's pad
vd::li 1.57 0.49 1.57 $HI
vd::li 1.145 1.89 1.145 $HI
vd::li 1.145 $HI 1.57 $HI
vd::li 1.57 1.10 2.13 1.10
vd::node XB locali 1.57 1.0
# ---- INV2: XB -> X ----
vd::nmos 2.35 0.28 0.42
vd::pmos 2.35 2.10 0.66
vd::rect poly 2.275 0.83 2.425 1.44
vd::rect poly 1.965 1.025 2.425 1.175
vd::polycon 2.13 1.10 h
vd::li 2.13 0.49 2.13 0
vd::li 2.13 1.89 2.13 2.38
vd::li 2.57 0.49 2.57 1.89
vd::pin X locali 2.485 0.49 2.655 1.89 output clock
vd::finish
