# voltdom__srdmaj3_1

**Work in progress, not a library cell** (`wip/README.md`): every check of wip/check.sh passes, but the showcase block does not route clean with it yet.

Dual-rail SR-Domino MAJ3 (two single-rail domino gates): `Y = A&B | B&C | C&A` and `Y_N = A_N&B_N | B_N&C_N | C_N&A_N`
(= `!MAJ(A,B,C)` for dual-rail inputs: majority is self-dual, so the complement rail is the same network on the
complements). The full adder's carry (issue 13).

- Clock: CLK=0 precharge (X, X_N at VPWR, Y=Y_N=0); CLK=1 evaluate: with dual-rail inputs exactly one of X / X_N
  falls; its output rises and stays high until the next precharge.
- Devices (20; sizes of `tech/domino.tcl`: keepers `sr_keeper_w`/`sr_keeper_l` = 0.42/0.60, all others W=0.42 L=0.15):
  per rail a precharge pFET, a keeper pFET, a foot nFET, an output inverter and five pull-down nFETs:
  X-C-k-B-F (B&C), X-A-m, m-C-F, m-B-F (A&C, A&B: A shared).
- Size: 26 sites, 11.96 x 2.38 um.
- Layout: each rail one nFET diffusion VGND | foot | F | B | k | C | X | A | m | C | F | B | m: F columns on the low
  met1 track (y=0.53), X on y=0.885 from the pFET X column, the two m columns joined on y=0.885 right of it. Rail Y
  on the left, rail Y_N (the same on A_N B_N C_N) mirrored from the right edge; the rails share no input. Inside a
  rail, B's two pads (both at the high level, A's between them) are joined on met2 above the pad stacks (y=2.07),
  C's two (low level) on met2 at y=1.00; the Y_N rail's clock on met2 at y=0.30 (`sr::link`, `sr::stack`,
  `lib/domino/sr.tcl`). Dynamic nodes labelled X and X_N. Drawn footed only (the layout stops on footed=0).
- Pins on li1 (first pad of each net; Magic's LEF adds its stacks and met2): A B C (rail Y), A_N B_N C_N (rail Y_N),
  CLK (use clock), Y, Y_N. Hand schematic `voltdom__srdmaj3_1.spice` (placeholders), model `voltdom__srdmaj3_1.v`.
- Checks run: Magic full DRC between taps 0, KLayout deck 0, netgen LVS against the hand schematic: match uniquely,
  no property errors; abutment with every library cell (mk/abut.mk) in make test.
- Pin access: OpenROAD's router finds at least 4 access points on every pin (table below, `make access-update`).

## Bench results (build/results/domino-*.res, extracted netlist with parasitics, limits in bench/domino/limits.tcl)
- Function: all 8 words (32 samples) right at tt 1.80 V 25 C and ss 1.60 V 100 C.
- Charge sharing: not a plain stack (A and C at two levels), so the bench searches (share_search.tcl: every 2- and
  3-word sequence scored at switch level, every pair of words simulated). Worst X: `A=0 B=1 C=1` (X evaluates through
  B and C, leaving m at 0) then `A=1 B=0 C=0` (A joins m to X, B and C off): droop 0.140 V at tt (limit 0.45),
  0.128 V at ss (limit 0.40); X_N the mirror, the same droops. Six sequences share the search's best score (the
  inner node m, 3 diffusion terminals); the worst simulated pair is one of them. Output glitch 0.016 V tt, 0.022 V ss.
  Damage: `tests/cases/voltdom__case_maj3_sharing.spice` (this network with 15 fF on m) fails the check (droop 1.62 V).
- Hold at ff 1.80 V 100 C and tt after the worst sequence: above 1.44 V for the whole 5 us run; lowest in the 500 ns
  phase 1.701 V at ff, 1.679 V at tt, back at 1.80 V at the end (limit 1.71).

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__srdmaj3_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| Y | SIGNAL | 4 | li1 1.380,0.510; li1 1.840,0.510; li1 0.920,1.190; li1 0.920,0.510 |
| B | SIGNAL | 4 | met2 3.910,2.040; met2 4.370,2.040; met2 4.830,2.040; met2 5.290,2.040 |
| C | SIGNAL | 6 | li1 4.100,1.530; li1 4.980,1.530; met2 4.100,1.360; met2 4.140,1.360; met2 4.980,1.360; met2 5.060,1.360 |
| A | SIGNAL | 5 | li1 4.540,1.700; li1 4.540,1.825; li1 4.540,1.870; li1 4.600,1.825; li1 4.600,1.870 |
| CLK | CLOCK | 4 | met2 3.220,1.360; met2 3.220,0.680; met2 8.740,1.360; met2 8.740,0.680 |
| Y_N | SIGNAL | 4 | li1 10.120,0.510; li1 10.580,0.510; li1 11.040,1.190; li1 11.040,0.510 |
| B_N | SIGNAL | 4 | met2 6.670,2.040; met2 7.130,2.040; met2 7.590,2.040; met2 8.050,2.040 |
| C_N | SIGNAL | 6 | li1 6.980,1.530; li1 7.860,1.530; met2 6.900,1.360; met2 6.980,1.360; met2 7.820,1.360; met2 7.860,1.360 |
| A_N | SIGNAL | 5 | li1 7.360,1.825; li1 7.360,1.870; li1 7.420,1.700; li1 7.420,1.825; li1 7.420,1.870 |
