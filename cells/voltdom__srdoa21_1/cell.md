# voltdom__srdoa21_1

One SR-Domino rail, OA21: `Y = (A|B)&C` during evaluation; the complement carry rail of a full adder: A = !propagate, B = !carry in, C = !generate. A dual-rail signal of the multiplier is two such
single-rail cells (docs/multiplier.md: why the two rails are two cells and not one).

- Clock: CLK=0 precharge (dynamic node X high, Y=0); CLK=1 evaluate (X falls through the pull-down and the clocked foot
  when the function is true; Y rises once and stays high until the next precharge). Inputs must be low in precharge and
  only rise during evaluation (outputs of other domino gates or of static registers launched on the falling edge).
- Devices (8 with the foot): precharge pFET (CLK), keeper pFET (gate Y, `sr_keeper_w`/`sr_keeper_l`), pull-down: A, B in parallel from X to m, C from m to the foot node F;
  foot nFET (CLK; left out when `footed` is 0), output inverter X -> Y. Sizes from tech/domino.tcl (`vd::dsize`).
- Size: 11 sites, 5.06 x 2.38 um (footed, keeper 0.42/0.60).
- Layout: `lib/domino/srd.tcl` (`srd::rail`): the front of lib/domino/sr.tcl (inverter, keeper, precharge) and one
  pull-down strip VGND | foot | F | C | m | A | X | B | m (m on the low met1 track); X on met1 from the pFET X column along the low track (0.53) or, when that holds a joined node,
  along 0.885, as voltdom__sror4_1. No met1 above y 1.03 in the pull-down row and no met2: every input pad is the
  router's. The input gates sit one routing track (0.46) apart on the li1/met2 tracks x = 0.23 + 0.46 k from 3.45
  (`sr::pd_x`; two neighbouring inputs share one merged contact column), their pads alternate between 1.385 and
  1.925, and every input pin is a li1 strip on its track from y 1.105 (1.22 beside the X column when X is on 0.885)
  to 2.09 whatever its pad's level (`sr::inpins`), so it covers two or three met1 track heights (1.19, 1.53, 1.87).
- Pins on li1: inputs, CLK (clock) on the precharge gate pad, Y.
- Hand schematic `voltdom__srdoa21_1.spice` (footed, size placeholders), Verilog model `voltdom__srdoa21_1.v`.
- Checks (`make test`): Magic drc(full) and the kit deck between taps, LVS against the schematic, OpenROAD pin access, the
  domino benches (function and charge sharing at tt and ss, hold at ff and tt) on the extraction, abutment, Liberty.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__srdoa21_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| C | SIGNAL | 4 | li1 3.450,1.360; li1 3.450,1.530; li1 3.450,1.700; li1 3.450,1.870 |
| A | SIGNAL | 4 | li1 3.910,1.360; li1 3.910,1.530; li1 3.910,1.700; li1 3.910,1.870 |
| B | SIGNAL | 4 | li1 4.370,1.360; li1 4.370,1.530; li1 4.370,1.700; li1 4.370,1.870 |
| Y | SIGNAL | 4 | li1 1.380,0.510; li1 1.840,0.510; li1 0.920,1.190; li1 0.920,0.510 |
| CLK | CLOCK | 2 | li1 3.010,1.360; li1 3.010,1.405 |
