# Sizes of every dynamic cell, held in one place: change a keeper or clock device here and `make` rebuilds
# the cells, their checks and their numbers. Microns. Read by the dynamic cells' layout.tcl and by the benches.
namespace eval vd {
    variable domino [dict create]
    dict set domino keeper_w    0.42 ;# keeper pFET width: smallest kit width, weakest keeper = least contention
    dict set domino keeper_l    0.15 ;# keeper length; longer weakens it further (hold test shows the floor)
    dict set domino xc_keeper_w 0.42 ;# XC keeper pFET width (gated by the opposite node: on only after evaluation, no contention);
    #   xc_keeper_w: xc4.tcl draws 0.42..0.66 as one finger, 0.84..1.32 as two; wider holds better but loads the opposite node
    dict set domino xc_keeper_l 0.15 ;# XC keeper length, 0.15..0.5
    dict set domino pre_w       0.42 ;# precharge pFET (clock) width
    dict set domino foot_w      0.42 ;# evaluation foot nFET (clock) width
    dict set domino pd_w        0.42 ;# pull-down network nFET width
    dict set domino inv_n_w     0.42 ;# output inverter nFET
    dict set domino inv_p_w     0.42 ;# output inverter pFET
    dict set domino footed      1    ;# 1: clocked foot nFET under the pull-down network; 0: footless
    dict set domino sr_keeper_w 0.42 ;# SR cells (srand4/sror4) keeper pFET width: TBD
    dict set domino sr_keeper_l 0.15 ;# SR cells keeper length: TBD
    proc dsize {name} { variable domino; return [dict get $domino $name] }
}
