# voltdom__tap_1 — well tap

One site (0.46 x 2.38 um), LEF class CORE WELLTAP. An n+ tap (nsc contact) in the nwell under the VPWR rail
and a p+ tap (psc contact) in the substrate under the VGND rail, each tied by li1 to its rail.

- Purpose: keeps every diffusion within 15 um of a tap of its well (latch-up rules LU.2, LU.3).
- Spacing: one tap every `tap_pitch` = 25.76 um (56 sites) in a row, so no point is further than 12.9 um
  from a tap; the row ends start with a tap (tech/rules.tcl, docs/row.md).
- Devices: none. Test: continuity VPWR-VPB and VGND-VNB on the extracted netlist (bench/).

## Pin access (OpenROAD)
No signal pins (no access check needed).
