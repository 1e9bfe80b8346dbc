# voltdom__srdxor2_1

**Work in progress, not a library cell** (`wip/README.md`): every check of wip/check.sh passes, but the showcase block does not route clean with it yet.

Dual-rail SR-Domino XOR2/XNOR2 (two single-rail domino gates): `Y = A&B_N | A_N&B` (= `A^B`) and
`Y_N = A&B | A_N&B_N` (= `!(A^B)`) during evaluation, for dual-rail inputs. The half adder's sum (issue 13).

- Clock: CLK=0 precharge (X, X_N at VPWR, Y=Y_N=0); CLK=1 evaluate: with dual-rail inputs (A_N = !A, B_N = !B, both
  rails low during precharge) exactly one of X / X_N falls; its output rises and stays high until the next precharge.
- Devices (18; sizes of `tech/domino.tcl`: keepers `sr_keeper_w`/`sr_keeper_l` = 0.42/0.60, all others W=0.42 L=0.15):
  per rail a precharge pFET, a keeper pFET (gate: its own output), a foot nFET, an output inverter and two series
  paths from the dynamic node to the foot node: rail Y A_N-B and A-B_N, rail Y_N A-B and A_N-B_N (the top device
  of each path next to the dynamic node).
- Size: 24 sites, 11.04 x 2.38 um.
- Layout: each rail is one nFET diffusion VGND | foot | F | g1 | n | g2 | X | g3 | n | g4 | F (the two paths meet at
  the X column; F columns joined on the low met1 track y=0.53, X on y=0.885 from the pFET X column, as
  voltdom__sror4_1); rail Y g1..g4 = B A_N A B_N on the left, rail Y_N g1..g4 = B A A_N B_N mirrored from the right
  edge, so that the pull-down rows meet in the middle. Each input has a gate pad in each rail, joined:
  B_N's two pads sit next to each other across the middle at the low pad level (li1); A (met2 track y=2.07 above the
  pad stacks), A_N (y=1.00), B (y=0.60) and the Y_N rail's clock (y=0.30) on met2, each track outside the ones it
  spans so that no met2 crosses another net. A pad joins met2 through a stack (`sr::stack`: mcon, 0.26 x 0.32 met1,
  via1, met2; on a high pad 0.225 lower, clear of the VPWR rail), `sr::link` in `lib/domino/sr.tcl`.
  Dynamic nodes labelled X and X_N. Drawn footed only (the layout stops on footed=0, naming it).
- Pins on li1 (the Y rail's pads; Magic's LEF adds the stacks and met2 of each net): A A_N B B_N, CLK (use clock),
  Y, Y_N (output). Hand schematic `voltdom__srdxor2_1.spice` (placeholders), model `voltdom__srdxor2_1.v`.
- Checks run: Magic full DRC between taps 0, KLayout deck 0, netgen LVS against the hand schematic: match uniquely,
  no property errors; abutment with every library cell (mk/abut.mk) in make test.
- Pin access: OpenROAD's router finds at least 4 access points on every pin (table below, `make access-update`).

## Bench results (build/results/domino-*.res, extracted netlist with parasitics, limits in bench/domino/limits.tcl)
- Function: all 4 words (16 samples) right at tt 1.80 V 25 C and ss 1.60 V 100 C.
- Charge sharing: the pull-down is not a plain stack (A and A_N on one level), so the bench searches the worst
  sequence (bench/domino/share_search.tcl: switch-level score of every 2- and 3-word sequence, then every pair of
  words simulated). Each inner node joins X alone; worst X: `A=1 B=1 -> A=0 B=0` at tt (droop 0.005 V), `A=0 B=1 ->
  A=0 B=0` at ss (0.006 V); worst X_N 0.006 V tt, 0.008 V ss (limits 0.45 / 0.40). Output glitch at most 0.017 V tt,
  0.023 V ss (clock feed-through; limits 0.18 / 0.16).
- Hold at ff 1.80 V 100 C and tt after the worst searched sequence: both nodes above 1.44 V for the whole 5 us run;
  lowest in the 500 ns phase 1.797 V (ff), 1.795 V (tt), back at 1.80 V at the end.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__srdxor2_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| Y | SIGNAL | 4 | li1 1.380,0.510; li1 1.840,0.510; li1 0.920,1.190; li1 0.920,0.510 |
| B | SIGNAL | 6 | li1 3.680,1.870; li1 7.360,1.870; met2 3.680,1.360; met2 3.680,0.680; met2 7.360,1.360; met2 7.360,0.680 |
| A_N | SIGNAL | 9 | li1 6.440,1.870; li1 6.500,1.870; met1 4.140,1.530; met2 4.100,1.360; met2 4.140,1.360; met2 4.830,1.020 ... |
| A | SIGNAL | 5 | met2 4.830,2.040; met2 5.290,2.040; met2 5.750,2.040; met2 6.210,2.040; met2 6.670,2.040 |
| B_N | SIGNAL | 7 | li1 4.980,1.530; li1 5.060,1.360; li1 5.060,1.530; li1 5.520,1.360; li1 5.980,1.360; li1 5.980,1.530 ... |
| CLK | CLOCK | 4 | met2 3.220,1.360; met2 3.220,0.680; met2 7.820,1.360; met2 7.820,0.680 |
| Y_N | SIGNAL | 4 | li1 10.120,1.190; li1 10.120,0.510; li1 9.200,0.510; li1 9.660,0.510 |
