# Decap sized against the block's own supply (issue 12)

The evaluation edge of a domino row draws the charge of every dynamic node and output at once. This page states the
supply model the decap is sized against, the bench that sizes it, the figure (decap cells per clocked cell, in
`tech/decap.tcl`) and what it costs. `make droop-row` runs the bench (`make test`: the figure and no decap on one
row; `make`: the full sweep on every macro's row).

## Supply model (numbers from the kit and the block, `bench/droop/grid.tcl`)

| element | value | from |
|---|---|---|
| met1 rail | 0.125 ohm/sq / 0.48 um = **0.2604 ohm/um** per rail | kit sheet resistance (`libs.tech/magic/sky130A.tech`, `resist (allm1)/metal1 125` mohm/sq), rail width `tech/rules.tcl` `row rail_m1` |
| met4 straps | every **14.72 um** along a row | `scripts/block_power.tcl` (`add_pdn_stripe -layer met4 -width 1.2 -pitch 14.72`) |
| rail-to-strap via stack | via1 4.5/3 + via2 3.41/2 + via3 3.41/2 = **4.91 ohm** per rail and crossing | kit contact resistances (`contact m2c 4500`, `m3c 3410`, `via3 3410` mohm per cut); cut counts that fit the 0.48 x 1.2 um rail/strap overlap (via1 0.15 um at 0.17 spacing: 1 x 3; via2, via3 0.2 at 0.2: 1 x 2), `tech/decap.tcl` `via_cuts` |
| package | **1 nH, 0.1 ohm** per supply pin (VPWR and VGND each) | stated (`tech/decap.tcl` `pkg_l`, `pkg_r`): a bond wire and pad of a QFN package |
| rows per pin pair | **4** | stated (`tech/decap.tcl` `rows_per_pin`): the bench simulates one row; K rows evaluating together draw K times its current through the same pin, so the row sees K x the package R and L |

The met4 straps themselves (0.047 ohm/sq, 1.2 um wide) are taken as ideal: a strap carries few rows between pins.

## The bench (`bench/droop/row.tcl`)

- A row of N = 6 stages (`REL_ROW_N`): the dynamic cells of a macro (`macros/<m>/cells`, the dynamic ones found in
  their schematics: xcnand4_1/xcnor4_1 for `xc_chain`, srand4_1/sror4_1 for `sr_chain`, the multiplier's cells when it
  is merged) in turn, extracted netlists, each output loaded with 5 fF.
- Worst case: **every stage evaluates at the same clock edge** (all primaries high, complements low: every pull-down
  conducts), clock from an ideal source.
- Each stage's rail node sits at its centre on the met1 ladder; a via stack joins the rail to the strap node wherever a
  strap crosses the stage (and at the row's start); the strap node reaches the source through K x the package.
- After each stage, k decap cells (`voltdom__decap_8`, extracted); one instance of the row per k, each on its own copy
  of the supply network, and one on an ideal supply (delay and energy reference), all in one ngspice session.
- Droop = VDD minus the lowest VPWR - VGND at any stage during evaluation; limit 5 % of VDD; ss 1.60 V 100 C.
- Delay: clock edge to the evaluating output at 50 % (against the stage's own ground); energy: supply energy in the
  evaluation phase.
- The check (`bench/reliability/judge.tcl droop`): the row with `per_stage` decap cells is under the limit, the same
  row without decap is over it (so the check can fail), and each macro places at least `per_stage` decap cells per
  clocked voltdom cell (`lib/tile.tcl` writes `<macro>.decap` beside the macro: clocked cells, decap placed in units
  of decap_8 by width, decap asked for).

## Result (xc_chain row, ss 1.60 V 100 C, K = 4, measured 2026-12-16 by `tclsh bench/droop/row.tcl` as `make droop-row` calls it)

| decap_8 per stage | droop mV | droop % VDD | worst stage delay ps | on an ideal supply ps |
|---|---|---|---|---|
| 0 | 123.9 | 7.74 | 263.2 | 265.1 |
| 1 | 96.5 | 6.03 | 262.1 | 265.1 |
| 2 | 78.0 | **4.87** | 262.4 | 265.1 |
| 3 | 66.1 | 4.13 | 262.5 | 265.1 |
| 4 | 57.1 | 3.57 | 262.3 | 265.1 |

So **2 decap_8 per clocked cell** (`tech/decap.tcl` `per_stage 2`; 2 x 3.68 um = 7.36 um of row per stage, about as
wide again as a 7.82 um XC stage). The energy per evaluation of the six stages stays 110.5 fJ against 110.3 fJ on an
ideal supply (the decap's own charge returns each cycle); the droop's delay cost is small and of the opposite sign
(the stages evaluate 2 to 3 ps sooner: the precharged node starts from the drooped rail, closer to the inverter's
trip point). How the figure moves with the package assumption (same row, 0 / 2 / 8 / 16 decap_8 per stage):

| rows per pin pair K | droop % VDD with 0 | with 2 | with 8 | with 16 | decap_8 per stage for < 5 % |
|---|---|---|---|---|---|
| 3 | 4.75 | 3.31 | 2.10 | 1.38 | 0 |
| 4 | 7.74 | 4.87 | - | - | 2 |
| 8 | 18.46 | 9.75 | 4.03 | - | 8 |
| 16 | 28.96 | 14.10 | 5.54 | 3.07 | 16 |

The full runs of `make` (`make -j2 reliability`, 2026-12-16) for every macro's row (xc_chain: xcnand4_1/xcnor4_1; sr_chain:
srand4_1/sror4_1):

| row | decap cells per stage | droop mV | droop % VDD | worst stage delay ps | on an ideal supply ps | energy per evaluation fJ | ideal fJ |
|---|---|---|---|---|---|---|---|
| f-row-sr_chain | 0 | 91.9 | 5.75 | 304.1 | 306.9 | 127.5 | 127.1 |
| f-row-sr_chain | 1 | 60.2 | 3.76 | 303.4 | 306.9 | 127.0 | 127.1 |
| f-row-sr_chain | 2 | 47.5 | 2.97 | 302.8 | 306.9 | 126.7 | 127.1 |
| f-row-sr_chain | 3 | 46.4 | 2.90 | 302.4 | 306.9 | 126.7 | 127.1 |
| f-row-sr_chain | 4 | 43.8 | 2.74 | 302.5 | 306.9 | 126.7 | 127.1 |
| f-row-sr_chain | 6 | 37.7 | 2.36 | 302.7 | 306.9 | 126.8 | 127.1 |
| f-row-sr_chain | 8 | 32.5 | 2.03 | 302.9 | 306.9 | 126.9 | 127.1 |
| f-row-xc_chain | 0 | 124.0 | 7.75 | 263.2 | 265.1 | 110.5 | 110.3 |
| f-row-xc_chain | 1 | 96.6 | 6.03 | 262.1 | 265.1 | 110.4 | 110.3 |
| f-row-xc_chain | 2 | 78.1 | 4.88 | 262.4 | 265.1 | 110.4 | 110.3 |
| f-row-xc_chain | 3 | 66.1 | 4.13 | 262.5 | 265.1 | 110.4 | 110.3 |
| f-row-xc_chain | 4 | 57.1 | 3.57 | 262.3 | 265.1 | 110.4 | 110.3 |
| f-row-xc_chain | 6 | 44.8 | 2.80 | 262.2 | 265.1 | 110.5 | 110.3 |
| f-row-xc_chain | 8 | 37.2 | 2.32 | 262.5 | 265.1 | 110.5 | 110.3 |

voltdom__sr_chain: 8 clocked cells, 4.00 x voltdom__decap_8 placed, 16 needed (2 per clocked cell).

voltdom__xc_chain: 8 clocked cells, 4.00 x voltdom__decap_8 placed, 16 needed (2 per clocked cell).

```
PASS droop-row-f-row-sr_chain all stages evaluating at once, ss: with the stated 2 decap cells per stage 2.97 % of VDD < 5.0 %; the sweep needs 1 per stage
PASS droop-bite-f-row-sr_chain the same row without decap droops 5.75 % of VDD, over the limit (the check can fail)
PASS droop-row-f-row-xc_chain all stages evaluating at once, ss: with the stated 2 decap cells per stage 4.88 % of VDD < 5.0 %; the sweep needs 2 per stage
PASS droop-bite-f-row-xc_chain the same row without decap droops 7.75 % of VDD, over the limit (the check can fail)
PASS decap-voltdom__sr_chain places 16.00 x voltdom__decap_8 for 8 clocked cells; tech/decap.tcl asks 2 per clocked cell = 16
PASS decap-voltdom__xc_chain places 16.00 x voltdom__decap_8 for 8 clocked cells; tech/decap.tcl asks 2 per clocked cell = 16
```

## The macros

The macros are tiled by `lib/tile.tcl` from their own rows (`macros/<m>/macro.tcl`); `tile::decap_report` (a
separate proc at the end of tile.tcl, called by `tile::write`) counts each macro's clocked voltdom cells and decap and
writes `$(B)/macros/<macro>.decap`. `tile::decap` (called before `tile::place`) adds decap_8 cells to the shortest
rows until the macro holds `per_stage` x its clocked cells (tech/decap.tcl). Measured (2026-12-16, `make -j2 droop-row`):
the four chain macros 16.00 of 16 (twelve decap_8 added to eight decap_4), reg_pair 4.00 of 4; energy changed by at
most 0.2 fJ per operation, xc_chain's area grew from 350.3 to 402.9 um2 (reports/energy.md).
