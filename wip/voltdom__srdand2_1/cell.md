# voltdom__srdand2_1

**Work in progress, not a library cell** (`wip/README.md`): every check of wip/check.sh passes, but the showcase block does not route clean with it yet.

Dual-rail SR-Domino AND2 (two single-rail domino gates, reference paper section 2, fig. 1 b, in dual-rail form):
`Y = A&B` and `Y_N = A_N|B_N` (= `!(A&B)` for dual-rail inputs) during evaluation. The partial products of the 4x4
Wallace tree (issue 13).

- Why dual-rail and not a single-rail AND2: every partial product feeds a half or full adder, whose XOR2/XOR3 and
  MAJ3 (voltdom__srdxor2_1, voltdom__srdmaj3_1) take both polarities of each input (domino logic is non-inverting,
  so a complement cannot be made after the fact inside an evaluation phase). The complement of `A&B` is a second
  domino gate on the complement rails: `A_N|B_N`, a parallel (OR) pull-down. A single-rail AND2 would only serve a
  product that no adder reads in complement; in the Wallace tree every one is read by an adder.
- Clock: CLK=0 precharge (X and X_N pulled to VPWR, Y=Y_N=0); CLK=1 evaluate: with dual-rail inputs (A_N = !A,
  B_N = !B, both rails low during precharge) exactly one of X / X_N falls and one of Y / Y_N rises, and stays high
  until the next precharge. Inputs must be stable or only rise during evaluation.
- Devices (14; sizes of `tech/domino.tcl`: keepers `sr_keeper_w`/`sr_keeper_l` = 0.42/0.60, all others W=0.42 L=0.15):
  per rail a precharge pFET (CLK), a keeper pFET (gate: its own output), a foot nFET (CLK), an output inverter;
  rail Y: series A (next to X), B; rail Y_N: A_N and B_N in parallel from X_N to the foot node.
- Size: 20 sites, 9.20 x 2.38 um.
- Layout: the AND2 rail (as voltdom__srand4_1 with two inputs) on the left, the OR2 rail (as voltdom__sror4_1 with
  two inputs) drawn mirrored from the right edge (`sr::mirror`, `vd::transform`): both pull-down rows meet in the
  middle, 0.27 um apart (the pair is as wide as two single gates, no site lost). The two rails share no input. The
  Y_N rail's clock joins CLK on met2 (a stack over each foot's gate pad at y=1.40, met2 along y=1.40). Drawing code
  `lib/domino/sr.tcl` (shared by every SR cell), this cell's `layout.tcl`. Dynamic nodes labelled X and X_N.
  The footless variant (footed=0) is drawn but not checked (LVS schematic is the footed circuit).
- Pins on li1: A B (the Y rail's pads), A_N B_N (the Y_N rail's pads), CLK (input, use clock; the Y rail's precharge
  pad, with the met2 link), Y, Y_N (output). Hand schematic `voltdom__srdand2_1.spice` (placeholders), model
  `voltdom__srdand2_1.v`.
- Checks run: Magic full DRC between taps 0, KLayout deck 0, netgen LVS against the hand schematic: match uniquely,
  no property errors; abutment with every library cell (mk/abut.mk) in make test.
- Pin access: OpenROAD's router finds at least 4 access points on every pin (table below, `make access-update`).

## Bench results (build/results/domino-*.res, extracted netlist with parasitics, limits in bench/domino/limits.tcl)
- Function: all 4 words (16 samples: both outputs, precharge and evaluation) right at tt 1.80 V 25 C and ss 1.60 V 100 C.
- Charge sharing, X (A/B stack: A off, B on, then A on, B off): droop 0.015 V at tt (limit 0.45), 0.017 V at ss
  (limit 0.40); Y glitch 0.010 / 0.013 V (limits 0.18 / 0.16). X_N (parallel A_N B_N): droop 0.000 V; Y_N glitch 0.012 / 0.015 V.
- Hold at ff 1.80 V 100 C and tt: both nodes above 1.44 V for the whole 5 us run (lowest clock 100 kHz or less);
  lowest X in the 500 ns phase 1.794 V at ff (1.788 V at tt), X_N 1.80 V; both back at 1.80 V at the end (limit 1.71).

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__srdand2_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| B | SIGNAL | 7 | li1 3.660,1.645; li1 3.660,1.700; li1 3.660,1.825; li1 3.660,1.870; li1 3.680,1.700; li1 3.680,1.825 ... |
| A | SIGNAL | 7 | li1 4.100,1.305; li1 4.100,1.360; li1 4.100,1.385; li1 4.100,1.465; li1 4.100,1.530; li1 4.140,1.360 ... |
| Y | SIGNAL | 4 | li1 1.380,0.510; li1 1.840,0.510; li1 0.920,1.190; li1 0.920,0.510 |
| CLK | CLOCK | 6 | met2 3.450,1.360; met2 3.910,1.360; met2 4.370,1.360; met2 4.830,1.360; met2 5.290,1.360; met2 5.750,1.360 |
| A_N | SIGNAL | 7 | li1 5.520,1.700; li1 5.520,1.825; li1 5.520,1.870; li1 5.540,1.645; li1 5.540,1.700; li1 5.540,1.825 ... |
| B_N | SIGNAL | 7 | li1 5.060,1.360; li1 5.060,1.385; li1 5.100,1.305; li1 5.100,1.360; li1 5.100,1.385; li1 5.100,1.465 ... |
| Y_N | SIGNAL | 4 | li1 7.360,0.510; li1 7.820,0.510; li1 8.280,1.190; li1 8.280,0.510 |
