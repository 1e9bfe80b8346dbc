# voltdom__srand4_1

Single-Rail Domino AND4 (SR-Domino, reference paper section 2, fig. 1 b): `Y = A&B&C&D` during evaluation.

- Clock: CLK=0 precharge (dynamic node X pulled to VPWR by the precharge pFET, Y=0);
  CLK=1 evaluate (X falls through the pull-down network and the clocked foot when the function is true;
  Y rises once and stays high until the next precharge). Inputs must be stable (or only rise) during evaluation.
- Devices (9; sizes of `tech/domino.tcl`: keeper `sr_keeper_w`/`sr_keeper_l` = 0.42/0.60, all others W=0.42 L=0.15):
  precharge pFET (gate CLK), keeper pFET (gate Y, source VPWR, drain X), pull-down series A-B-C-D from X down to the foot (A next to X, D next to the foot), foot nFET (gate CLK; left out when `footed` is 0, 8 devices),
  output inverter X -> Y.
- Size: 12 sites, 5.52 x 2.38 um with the keeper 0.42/0.60 (keeper_l 0.15..0.2 fits 11 sites, up to 0.64 12, 0.8..1.0
  13; a keeper wider than pre_w splits the keeper and precharge diffusions: 13 sites at 0.64/0.15 and 0.5/0.3, 14 at
  0.55/0.6, 0.66/0.6 and 0.64/1.0; footless also 12, as its first input sits on the same track, 3.45).
- Sizes come from `vd::dsize` (sr_keeper_w, sr_keeper_l, pre_w, foot_w, pd_w, inv_n_w, inv_p_w, footed); the layout
  refuses, with a named parameter, nFETs above 0.51, pFETs above 0.66 and foot_w != pd_w (they share a contact column).
  When sr_keeper_w != pre_w the keeper and the precharge pFET get separate diffusions 0.27 apart, their X columns joined on li.
  The hand schematic voltdom__srand4_1.spice writes every size as a placeholder (`w={sr_keeper_w} l={sr_keeper_l}`, `w={pd_w}` ...),
  filled from tech/domino.tcl for LVS (it is the footed circuit).
  `voltdom__srand4_1.footless.spice` is the FOOTED=0 circuit (no foot: the pull-down ends on VGND); LVS clean against a FOOTED=0 build.
  Drives: voltdom__srand4_2 and _4 are this circuit folded into 2 and 4 fingers (lib/domino/sr_fold.tcl).
- Layout (left to right): the output inverter (gate pad left, Y column = Y pin), then keeper | X | precharge in one
  pFET diffusion with their gate pads underneath (no nFETs there), then the nFET row VGND | foot | n4 | D | n3 | C | n2 | B | n1 | A | X
  with no pFETs above it. The input gates sit one routing track apart (0.46, `sr::pd_x`): D C B A at x 3.45, 3.91,
  4.37, 4.83, on the li1/met2 tracks x = 0.23 + 0.46 k, the foot 0.44 left of the first (its pad joined to the
  CLK pad in poly as well as li); two neighbouring inputs share one merged contact column (0.19 wide, one
  licon cut). The input pads alternate between two heights (1.385 / 1.925: 0.46 apart at one height their poly
  pads would break poly.2). The shared part is
  drawn by `lib/domino/sr.tcl` (shared by every SR cell). X runs on met1 from the inverter gate up to y=1.80 over the front section (labelled `X` there, `vd::node`, so netlists and benches name it), down the pFET X column and along the low track y=0.53 to the X column at the right end of the nFET row: no met1 above y=0.60 in the pull-down row.
- Pins on li1: A B C D (input), CLK (input, use clock) on the precharge gate pad, Y (output).
  Every input pin is a li1 strip on its track from y 1.105 to 2.09 whatever its pad's level
  (`sr::inpins`), so it covers the mcons of the met1 tracks at 1.19, 1.53 and 1.87 and neighbouring pins can be
  reached at different heights (before, at the 0.44 gate pitch, the pins sat off the met2 tracks and each covered
  one met1 track height).
- Checks run: Magic full DRC between taps 0, KLayout deck 0, netgen LVS against the hand schematic: match uniquely,
  no property errors. Magic DRC, KLayout DRC and LVS also pass (in a scratch copy) for sr_keeper_w/sr_keeper_l
  0.42/{0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.64 0.8 1.0}, 0.64/0.15, 0.64/1.0, 0.5/0.3, 0.55/0.6 (the last four split),
  and since the inputs moved onto the tracks also 0.66/0.6, pre_w 0.66 and footless, with OpenROAD pin access.

## Bench results (build/results/domino-*.res, extracted netlist with parasitics)
Thresholds from bench/domino/limits.tcl:
- Load: 5 fF.
- Settling: an output must be up within 1 ns of the clock edge.
- Logic levels: a 0 is below 0.1 VDD and a 1 is above 0.9 VDD.
- Glitch: at most 0.1 VDD.
- Charge-sharing droop: at most 0.25 VDD.
- Hold: the stated minimum clock is 10 MHz (bench/domino/limits.tcl); measured (reports/cells.md, bench/reliability/hold.tcl): X held >= 0.01 s at ff 1.80 V 100 C (lowest clock < 50 Hz), < 5 kHz under 3 sigma mismatch (held the 100 us run).
- Function: all 16 words right at tt 1.80 V 25 C and ss 1.60 V 100 C. CLK->Y for word 15 (5 fF load) is 0.37 ns at tt and 0.70 ns at ss; the limit is 1 ns.
  With keeper_l 0.15 the keeper out-drives the five-high stack (X stops at 1.27 V at tt, Y stays low). 0.30 still fails at ss, and 0.40 takes 0.91 ns at ss.
- Charge sharing (A/B/C/D stack): droop 0.121 V at tt (limit 0.45), 0.115 V at ss (limit 0.40); Y glitch 0.009 / 0.013 V (limits 0.18 / 0.16). (0.114 / 0.108 V before the inputs moved onto the routing tracks: the merged 0.19 contact columns between the inputs add diffusion to the inner nodes.)
- Hold at ff 1.80 V 100 C: X stays above 1.44 V for the whole 5 us run, so the lowest clock is 100 kHz or less (the project minimum is 10 MHz).
  The lowest X level in the 500 ns phase (which opens with the charge-sharing hit) is 1.731 V, and at the end of the phase it is 1.80 V (limit 1.71). Y stays at 0.001 V or below (limit 0.18).

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__srand4_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| D | SIGNAL | 3 | li1 3.450,1.190; li1 3.450,1.530; li1 3.450,1.870 |
| C | SIGNAL | 3 | li1 3.910,1.190; li1 3.910,1.530; li1 3.910,1.870 |
| B | SIGNAL | 3 | li1 4.370,1.190; li1 4.370,1.530; li1 4.370,1.870 |
| A | SIGNAL | 3 | li1 4.830,1.190; li1 4.830,1.530; li1 4.830,1.870 |
| Y | SIGNAL | 4 | li1 1.380,0.510; li1 1.840,0.510; li1 0.920,1.190; li1 0.920,0.510 |
| CLK | CLOCK | 6 | li1 2.760,1.065; li1 2.990,1.020; li1 2.990,1.065; li1 2.990,1.190; li1 3.010,1.020; li1 3.010,1.190 |
