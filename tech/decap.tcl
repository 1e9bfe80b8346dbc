# Decap per clocked stage and the supply it is sized against (issue 12, docs/droop.md): read by lib/tile.tcl (each
# macro reports its decap against it) and by bench/droop (the row bench that finds the figure). Units: SI.
namespace eval vd {
    variable decap [dict create]
    # the package: each VPWR and VGND pin of a block through a bond wire and pad (stated, a common QFN figure)
    dict set decap pkg_l        1e-9  ;# H per supply pin
    dict set decap pkg_r        0.1   ;# ohm per supply pin
    dict set decap rows_per_pin 4     ;# rows of evaluating stages behind one VPWR/VGND pin pair (a 4-row block)
    # via stack from a met1 rail to a met4 strap (block_power.tcl): cuts per via layer that fit the 0.48 x 1.2 um
    # overlap (via1 0.15 at 0.17 spacing: 1 x 3; via2 and via3 0.2 at 0.2: 1 x 2)
    dict set decap via_cuts     {via1 3 via2 2 via3 2}
    # the figure: decap cells per clocked cell (a cell with a CLK pin) that keep the evaluation droop of a row of
    # stages all evaluating at once under 5 % of VDD at ss (bench/droop/row.tcl measures it; `make droop-row`)
    dict set decap cell         voltdom__decap_8
    dict set decap per_stage    2
    dict set decap limit        0.05
}
