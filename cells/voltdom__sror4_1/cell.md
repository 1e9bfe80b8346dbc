# voltdom__sror4_1

Single-Rail Domino OR4 (SR-Domino, reference paper section 2, fig. 1 b): `Y = A|B|C|D` during evaluation.

- Clock: CLK=0 precharge (dynamic node X pulled to VPWR by the precharge pFET, Y=0);
  CLK=1 evaluate (X falls through the pull-down network and the clocked foot when the function is true;
  Y rises once and stays high until the next precharge). Inputs must be stable (or only rise) during evaluation.
- Devices (9; sizes of `tech/domino.tcl`: keeper `sr_keeper_w`/`sr_keeper_l` = 0.42/0.60, all others W=0.42 L=0.15):
  precharge pFET (gate CLK), keeper pFET (gate Y, source VPWR, drain X), pull-down A, B, C, D in parallel from X to the foot node F, foot nFET (gate CLK; left out when `footed` is 0, 8 devices),
  output inverter X -> Y.
- Size: 12 sites, 5.52 x 2.38 um with the keeper 0.42/0.60 (keeper_l 0.15..0.2 fits 11 sites, up to 0.64 12, 0.8..1.0
  13; a keeper wider than pre_w splits the keeper and precharge diffusions: 13 sites at 0.64/0.15 and 0.5/0.3, 14 at
  0.55/0.6, 0.66/0.6 and 0.64/1.0; footless also 12, as its first input sits on the same track, 3.45).
- Sizes come from `vd::dsize` (sr_keeper_w, sr_keeper_l, pre_w, foot_w, pd_w, inv_n_w, inv_p_w, footed); the layout
  refuses, with a named parameter, nFETs above 0.51, pFETs above 0.66 and foot_w != pd_w (they share a contact column).
  When sr_keeper_w != pre_w the keeper and the precharge pFET get separate diffusions 0.27 apart, their X columns joined on li.
  The hand schematic voltdom__sror4_1.spice writes every size as a placeholder (`w={sr_keeper_w} l={sr_keeper_l}`, `w={pd_w}` ...),
  filled from tech/domino.tcl for LVS (it is the footed circuit).
  `voltdom__sror4_1.footless.spice` is the FOOTED=0 circuit (no foot: the pull-down ends on VGND); LVS clean against a FOOTED=0 build.
  Drives: voltdom__sror4_2 and _4 are this circuit folded into 2 and 4 fingers (lib/domino/sr_fold.tcl).
- Layout (left to right): the output inverter (gate pad left, Y column = Y pin), then keeper | X | precharge in one
  pFET diffusion with their gate pads underneath (no nFETs there), then the nFET row VGND | foot | F | A | X | B | F | C | X | D | F (F joined on a low met1 track, X columns by met1 stubs)
  with no pFETs above it. The input gates sit one routing track apart (0.46, `sr::pd_x`): A B C D at x 3.45, 3.91,
  4.37, 4.83, on the li1/met2 tracks x = 0.23 + 0.46 k, the foot 0.44 left of the first (its pad joined to the
  CLK pad in poly as well as li); two neighbouring inputs share one merged contact column (0.19 wide, one
  licon cut). The input pads alternate between two heights (1.385 / 1.925: 0.46 apart at one height their poly
  pads would break poly.2). The shared part is
  drawn by `lib/domino/sr.tcl` (shared by every SR cell). X runs on met1 from the inverter gate up to y=1.80 over the front section (labelled `X` there, `vd::node`, so netlists and benches name it), down the pFET X column and along y=0.885 to both X columns (footless: along the low track y=0.53): no met1 above y=1.03 in the pull-down row. The foot's gate pad li goes up to y 1.49 (`sr::footstub`: 0.17 below the precharge's VPWR column li, which the foot now sits beside) so CLK keeps router room above that track.
- Pins on li1: A B C D (input), CLK (input, use clock) on the precharge gate pad, Y (output).
  Every input pin is a li1 strip on its track from y 1.22 (0.17 above the li of the X columns' mcons at 0.885; every input
  has an X column beside it) to 2.09 whatever its pad's level
  (`sr::inpins`), so it covers the mcons of the met1 tracks at 1.53 and 1.87 and neighbouring pins can be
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
- Function: all 16 words right at tt 1.80 V 25 C and ss 1.60 V 100 C.
- Charge sharing (parallel A B C D): droop 0.000 V at tt and ss (limits 0.45 / 0.40); Y glitch 0.011 / 0.014 V (limits 0.18 / 0.16).
- Hold at ff 1.80 V 100 C: X stays above 1.44 V for the whole 5 us run, so the lowest clock is 100 kHz or less. The lowest X level in the 500 ns phase is 1.798 V (tt 1.798 V), and at the end of the phase it is 1.80 V (limit 1.71). Y stays at 0.001 V or below.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__sror4_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| A | SIGNAL | 4 | li1 3.450,1.360; li1 3.450,1.530; li1 3.450,1.700; li1 3.450,1.870 |
| B | SIGNAL | 4 | li1 3.910,1.360; li1 3.910,1.530; li1 3.910,1.700; li1 3.910,1.870 |
| C | SIGNAL | 4 | li1 4.370,1.360; li1 4.370,1.530; li1 4.370,1.700; li1 4.370,1.870 |
| D | SIGNAL | 4 | li1 4.830,1.360; li1 4.830,1.530; li1 4.830,1.700; li1 4.830,1.870 |
| Y | SIGNAL | 4 | li1 1.380,0.510; li1 1.840,0.510; li1 0.920,1.190; li1 0.920,0.510 |
| CLK | CLOCK | 2 | li1 3.010,1.360; li1 3.010,1.405 |
