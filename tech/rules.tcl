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
    # implant bands (docs/row.md): every cell carries nsdm and psdm across its full width up to its left/right
    # edges and 0.19 past each rail, so any two cells abut and MX rows overlap, with no shape from a parent
    dict set row implant_ext   0.19  ;# bands run 0.19 past the rail (cell) edge: the tap's rail strip -0.19..0.19 is 0.38 (nsdm.2/psdm.2 width)
    dict set row nsdm_top      0.915 ;# nsdm band -0.19..0.915: highest ndiff top (nwell_y - diff_nwell = 0.79) + 0.125 (nsd.5a/psd.5a diff enclosure)
    dict set row psdm_bot      1.315 ;# psdm band 1.315..2.57: lowest pdiff bottom (1.44) - 0.125 (psd.5a)
    dict set row sdm_encl      0.125 ;# nsd.5a/psd.5a: nsdm/psdm enclosure of diff and tap (Magic's output grows diff by it)
    dict set row sdm_space     0.38  ;# nsdm.1/psdm.1 spacing (kit deck names): the tap's opposite implants keep it to the bands
    # the tap's taps: ptap 0.125 above its 0.19 nsdm rail strip, its psdm 0.19..0.85 keeps 0.465 (>= 0.38, psdm.1)
    # to the other cells' psdm band at 1.315; the ntap mirrors it (nsdm 1.53..2.19, 0.615 from the nsdm band)
    dict set row tap_y       0.52  ;# tap centres 0.52 from their rail: the 0.41 tap starts 0.315 = implant_ext + sdm_encl
    dict set row tap_h       0.41  ;# tap height: licon 0.17 + 2 x 0.12 (licon.7 tap enclosure of licon), as drawn before
    # npc: Magic's output draws npc 0.10 around a poly licon (licon.6 asks 0.045). A poly licon whose npc comes
    # within npc_space of a left/right edge gets a stub that covers the whole band npc_lo..npc_hi from that edge
    # to the far side of its npc: at an edge, npc is either exactly that band or at least npc_space away, so
    # two cells' npc merge into one rectangle or keep npc.2 (the deck flags the notch two unequal stubs leave).
    dict set row npc_licon   0.10  ;# npc around a poly licon in Magic's GDS output
    dict set row npc_space   0.27  ;# npc.2 npc spacing (npc.1 width is also 0.27)
    dict set row npc_lo      0.79  ;# npc band at the edges 0.79..1.585: it holds the npc of every poly licon near an edge (lowest:
    dict set row npc_hi      1.585 ;#   tielo's HI contact at 0.975, highest: the tie cells' LO contact at 1.40). A cell with a stub keeps
    dict set row npc_gate    0.09  ;#   its gates npc_gate from it (npc.4: nFETs there end at 0.70, pFETs start at 1.68); abut-npc4 measures it
    dict set row tap_pitch   25.76 ;# 56 sites: a tap every 25.76 um keeps each diffusion within 12.9 um of a tap (LU.2/LU.3: 15)
}
