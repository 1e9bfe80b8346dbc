# voltdom design rules and row template: every number the cells are drawn to, with the kit rule it serves.
# Units are microns. Rule names follow the SKY130 periphery rules (sky130 PDK docs) and Magic's sky130A.tech.

namespace eval vd {
    variable rules [dict create]
    variable row   [dict create]

    # --- kit design rules used by the placement and wiring procedures ---
    dict set rules grid          0.005 ;# manufacturing grid (x.1)
    dict set rules poly_width    0.15  ;# poly.1a minimum poly width
    dict set rules poly_space    0.21  ;# poly.2 poly spacing
    dict set rules poly_diff     0.075 ;# poly.4 poly to diffusion spacing
    dict set rules licon_size    0.17  ;# licon.1 exact contact size
    dict set rules licon_space   0.17  ;# licon.2 contact spacing
    dict set rules poly_licon    0.05  ;# licon.8 poly enclosure of poly contact
    dict set rules poly_licon_1d 0.08  ;# licon.8a poly enclosure in one direction
    dict set rules licon_diff    0.19  ;# licon.14 poly contact to diffusion spacing
    dict set rules li_width      0.17  ;# li.1 li1 width
    dict set rules li_space      0.17  ;# li.3 li1 spacing
    dict set rules li_licon_1d   0.08  ;# li.5 li1 enclosure of licon on two opposite sides
    dict set rules mcon_size     0.17  ;# ct.1 mcon exact size
    dict set rules m1_width      0.14  ;# m1.1 metal1 width
    dict set rules m1_space      0.14  ;# m1.2 metal1 spacing
    dict set rules m1_mcon       0.06  ;# m1.5 metal1 enclosure of mcon on two opposite sides
    dict set rules via1_size     0.15  ;# via.1a via1 exact size
    dict set rules m1_via1_1d    0.085 ;# via.5a metal1 enclosure of via1 on two opposite sides
    dict set rules m2_via1_1d    0.085 ;# m2.5 metal2 enclosure of via1 on two opposite sides
    dict set rules diff_nwell    0.34  ;# diff/tap.9 n+ diffusion to nwell spacing
    dict set rules nwell_pdiff   0.18  ;# diff/tap.8 nwell enclosure of p+ diffusion
    dict set rules nwell_ntap    0.18  ;# diff/tap.10 nwell enclosure of n+ tap
    dict set rules w_min         0.42  ;# diff/tap.2 transistor width, kept at the kit's smallest 1.8 V width
    dict set rules l_min         0.15  ;# poly.1a / 1.8 V minimum channel length
    dict set rules latchup_dist  15.0  ;# LU.2/LU.3 diffusion to nearest tap of its well, at most

    # --- row template (docs/row.md) ---
    dict set row site_name   voltdom_site
    dict set row site_width  0.46  ;# = li1 and met2 vertical pitch of the kit's tracks, so pins land on tracks
    dict set row pitch       0.34  ;# met1 horizontal routing pitch
    dict set row height      2.38  ;# 7 met1 pitches, below the kit's 2.72 (8 pitches)
    dict set row rail_m1     0.48  ;# met1 VPWR/VGND rail width, centred on the cell edge, shared by flipped rows
    dict set row rail_li     0.17  ;# li1 rail width (li.1 minimum), centred on the cell edge
    dict set row nwell_y     1.13  ;# nwell lower edge: ndiff top <= 1.13-0.34 (diff/tap.9), pdiff bottom >= 1.13+0.31 (gencell well)
    dict set row nwell_ext   0.19  ;# nwell extends past the left, right and top edges (as the kit), so neighbours and MX rows merge wells and an end tap keeps diff/tap.10
    dict set row ndiff_y     0.28  ;# ndiff lower edge: its drain li must clear the li1 rail by li.3
    dict set row pdiff_top   2.10  ;# pdiff upper edge, mirror of ndiff_y
    dict set row implant_ext   0.19  ;# nsdm/psdm strips run 0.19 past the rail edge, so MX rows overlap them
    dict set row implant_strip 0.405 ;# strip height inside the cell: ndiff_y + 0.125 (nsdm.5a/psdm.5a overhang)
    dict set row tap_y       0.735 ;# tap centres 0.735 from their rail: the 0.41 tap starts 0.125 (its implant) above the strip
    dict set row tap_pitch   25.76 ;# 56 sites: a tap every 25.76 um keeps each diffusion within 12.9 um of a tap (LU.2/LU.3: 15)
}
