# voltdom__srdmaj3_1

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
- Pin access, OpenROAD's detailed router (pin_access, cell alone on a row, signals met1-met5,
  /work/wt-route/scripts/pin_access_drt.tcl): Y 4, B 4, C 6, A 5, CLK 4, Y_N 4, B_N 4, C_N 6, A_N 5 access points.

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
