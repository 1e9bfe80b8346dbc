# voltdom__reg_pair: the tiling/wiring demonstrator: two voltdom__dfn_1 in series (D -> launch -> Q -> capture
# -> Q), one per row, the second row MX-flipped (shared VPWR), CLK to both, VGND rails joined by a strap.
set cellname voltdom__reg_pair
# decap per clocked cell from tech/decap.tcl (docs/droop.md), at the row ends
tile::place [tile::decap {{{launch voltdom__dfn_1}} {{capture voltdom__dfn_1}}}]
tile::connect CLK {launch CLK} {capture CLK} -trunk 1.19
tile::connect D {launch D 0.6}
tile::connect N1 {launch Q 0.6} {capture D 2.9} -trunk 2.9
tile::connect Q {capture Q 4.2}
tile::strap 12.3
tile::port CLK input clock
tile::port D input signal
tile::port Q output signal
tile::powerports
