# macros/wallace4: the 4x4 Wallace tree multiplier (issue 13)

`voltdom__wallace4_<style>`: ports exactly `CLK A0 A1 A2 A3 B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7 VPWR VGND` (the body
nets VPB/VNB are joined to VPWR/VGND by the taps inside; no VPB/VNB port), the same as the kit reference and the
measurement bench (branch multkit). P = A*B is at the P outputs after the second falling CLK edge after A, B are
presented (launch on one falling edge, evaluate while CLK=1, capture on the next falling edge).

## Sources
| file | what |
|---|---|
| `wallace4.v` | the hand-written structure, style-free: launch registers, 16 partial products, the Wallace stages, the final adder, capture registers; half and full adders composed of dual-rail gates |
| `sr.v` | the SR-Domino dual-rail gates (`dr_and2`, `dr_xor2`, `dr_carry`, and the single-rail `sr_and2`/`sr_xor2` for product bits): each a pair of single-rail cells `voltdom__srd*` |
| `<style>.v` | another style provides the same modules (`xc.v` when the cross-coupled cells of branch xcmult land) |
| `flat.py` | yosys `hierarchy; flatten` (no synthesis) of the two files into `$BUILD/mult/wallace4_<style>.{v,spice}`: the flat Verilog OpenROAD reads and the SPICE netlist LVS compares with. The layout never feeds it. |
| `wallace4.tcl` | the Tcl tiling (lib/tile.tcl, lib/tile_mult.tcl) of that netlist |
| `products.tcl` | all 256 products on an extracted netlist in one ngspice session |

## Logic
Partial products `pij = a[i] & b[j]` (weight i+j), each dual-rail: `voltdom__srdand2_1` on a, b and
`voltdom__srdor2_1` on a_n, b_n (p00 is product bit 0: its true rail only). Column heights 1 2 3 4 3 2 1 (w0..w6).

Greedy Wallace reduction (per stage and column: a full adder for each three bits, a half adder for two left over;
bits of a column of one pass):

| stage | w0 | w1 | w2 | w3 | w4 | w5 | w6 | w7 | heights after |
|---|---|---|---|---|---|---|---|---|---|
| 1 | p00 | HA h1(p01,p10) | FA f2(p02,p11,p20) | FA f3(p03,p12,p21), p30 passes | FA f4(p13,p22,p31) | HA h5(p23,p32) | p33 passes | | 1 1 2 3 2 2 2 |
| 2 | | | HA g2(f2s,h1c) | FA g3(f3s,p30,f2c) | HA g4(f4s,f3c) | HA g5(h5s,f4c) | HA g6(p33,h5c) | | 1 1 1 2 2 2 2 1 |
| final adder (ripple) | P0 | P1 = h1 sum | P2 = g2 sum | HA k3(g3s,g2c) | FA k4(g4s,g3c,k3c) | FA k5(g5s,g4c,k4c) | FA k6(g6s,g5c,k5c) | P7 = g6c ^ k6c | |

7 full adders, 7 half adders, one XOR; a sum that is a product bit keeps its true rail only.
Half adder: s = a^b (`dr_xor2`), c = a&b (`dr_and2`). Full adder: p = a^b, g = a&b, s = p^ci, co = g | p&ci
(`dr_carry`: `voltdom__srdao21_1` on p, ci, g and `voltdom__srdoa21_1` on p_n, ci_n, g_n). Why composed, not an XOR3/MAJ3
or full-adder cell: docs/multiplier.md.
Cells (style sr): 31 AND/OR rails, 31 XOR rails, 7 AO21 + 7 OA21, 16 voltdom__dfn_1: 126 instances.
Domino depth from the launch registers to the capture registers: AND, then per full adder two gates (p, then s or co),
per half adder one; the longest path (p30/f3 -> g3 -> k3 -> k4 -> k5 -> k6 carries -> P7) is 11 gates.

## Floorplan of the Tcl tiling (`wallace4.tcl`)
Instances in signal-flow order: the eight launch registers, then for each weight w = 0..7 its partial products, its
stage-1, stage-2 and final-adder gates, its capture register; snaking through rows of about 70 um (ROWW), odd rows
reversed and MX-flipped (tile::place: taps every tap_pitch, fill to the common length), so a gate sits near the
gates it feeds. A decap_8 starts every row; the power strap pair runs over them at x 1.0, the clock spine (met2)
at x 2.6. The clock first: one met3 trunk per row, inside that row, joined by the spine (tile::route -ys); then every
other net: met2 branches from its pins to one met3 trunk (tile::routeall).
Status: not routed (docs/multiplier.md, UNMET.md): tile::routeall gave up (rows of 70, 60, 30 um) or, with the clock
routed first, had placed 40 of 148 nets after 10 minutes.
