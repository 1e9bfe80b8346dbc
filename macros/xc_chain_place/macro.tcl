# voltdom__xc_chain_place: placement-only copy of xc_chain (no wiring but CLK), to check the tiling. Was: (issue 4): launch voltdom__dfn_1 (Q/Q_N = dual-rail input), six XC stages alternating
# xcnand4_1 / xcnor4_1 used as inverters of the chain signal on input A/A_N (NAND4: B,C,D high, B_N..D_N low;
# NOR4: B,C,D low, complements high, from tiehi/tielo cells), capture voltdom__dfn_1 on the last stage's Y.
# Three rows (row 1 MX-flipped), CLK to every clocked pin, rails joined by a strap.
# State: placement works; wiring stops at the first input pin without met1 access (see README of the report).
set cellname voltdom__xc_chain_place
tile::place {
    {{launch voltdom__dfn_1} {s1 voltdom__xcnand4_1} {hi1 voltdom__tiehi_1} {lo1 voltdom__tielo_1}}
    {{s2 voltdom__xcnor4_1} {s3 voltdom__xcnand4_1} {s4 voltdom__xcnor4_1} {hi2 voltdom__tiehi_1} {lo2 voltdom__tielo_1}}
    {{s5 voltdom__xcnand4_1} {s6 voltdom__xcnor4_1} {capture voltdom__dfn_1}}
}
tile::connect CLK {launch CLK} {s1 CLK} {s2 CLK} {s3 CLK} {s4 CLK} {s5 CLK} {s6 CLK} {capture CLK}
tile::strap 25.0
tile::port CLK input clock
tile::powerports
