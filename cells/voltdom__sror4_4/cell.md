# voltdom__sror4_4

Single-Rail Domino OR4, drive 4 (SR-Domino, reference paper section 2, fig. 1 b): `Y = A|B|C|D` during evaluation;
the same circuit as voltdom__sror4_1 with every device 4 times as wide (the paper's rule: evaluation devices scaled,
clock devices matched to the pull-down, keeper ratio kept).

- Clock: CLK=0 precharge (X pulled to VPWR, Y=0); CLK=1 evaluate (X falls when the function is true, Y rises once and
  stays high until the next precharge). Inputs must be stable (or only rise) during evaluation.
- Devices: precharge pFET (gate CLK), keeper pFET (gate Y), pull-down A, B, C, D in parallel from X to the foot node F, foot nFET (gate CLK; left out when `footed` is 0), output inverter X -> Y. Sizes `vd::dsize <key> 4` of `tech/domino.tcl`: the _1 widths times 4 (default keeper 1.68/0.60,
  all others W=1.68 L=0.15), lengths and `footed` unchanged. Each device is drawn as 4 fingers of the _1 width
  (`lib/domino/sr_fold.tcl`), so the _1 guards apply (nFET fingers up to 0.51, pFET up to 0.66) and every size the _1 cell takes is drawn.
- Size: 41 sites, 18.86 x 2.38 um (footless 38 sites, 17.48 um).
- Layout (left to right): output inverter (4 fingers, gates on a poly bar at y=1.19 from the X pad at the left, Y columns joined on li),
  keeper fingers (gates on a poly bar fed from the Y join), precharge fingers (gates on a poly bar at Lmid, the CLK pin on the first one),
  then the nFET row: one diffusion F|foot|G|foot|F then A, B, C, D groups F|g|X|g|F... (4 fingers each), G columns down to the VGND rail on li, F on the met1 low track (y=0.53), X on the met1 high track (y=0.89) from the front (footless: F is VGND, no foot group). Every group's fingers share one poly bar and one pad (the pin), so no metal joins gates; no met2.
  X runs on met1 at y=1.80 over every X column of the front (labelled `X`), down at the last keeper X column to the high track.
- Well tap of its own (`vd::welltap`, the tap cell's taps and implant pattern in one site between two pull-down groups): the cell is wider than half a tap stretch (12.65 um of 25.30), so beside another such cell between two row taps its far diffusions would be out of LU.2/LU.3 reach (15 um); with it, any neighbour is fine. The tap joins VPB to VPWR and VNB to VGND: the schematic draws the 0-ohm shorts as voltdom__tap_1 does, the extraction names the joined supplies VPB/VNB (the schematic's devices tie there).
- Schematic: `voltdom__sror4_4.spice` (footed) and `voltdom__sror4_4.footless.spice` (FOOTED=0) write one device per function with `w={pd_w*4}` etc.;
  netgen adds the parallel fingers of the layout (sky130A setup: parallel w add).
- Pins on li1: A B C D (input; pad at y=1.385 or above the combs, li carried 0.20 up), CLK (input, clock), Y (output, the first Y column).
- Checks run: Magic drc(full) between taps 0, KLayout deck 0, LVS match with no property errors, footed and FOOTED=0 (against the
  footless schematic), alone and in the abutment arrays. Also clean (scratch builds) for sr_keeper_w/l 0.66/1.0 (split), 0.42/0.15,
  pd_w=foot_w=inv_n_w 0.51 with inv_p_w 0.53, pre_w=sr_keeper_w 0.58; pd_w 0.43 with pre_w=sr_keeper_w 0.66, keeper_l 0.8;
  pd_w 0.51, pre_w=keeper 0.5 footless.

## Bench results (build/results/domino-*.res, extracted netlist with parasitics)
Thresholds from bench/domino/limits.tcl (load 5 fF, settle 1 ns, glitch 0.1 VDD, droop 0.25 VDD, hold 0.8 / 0.95 VDD).
- Function: all 16 words right at tt 1.80 V 25 C and ss 1.60 V 100 C. CLK->Y, word 15 (every pull-down path on), 5 fF / 20 fF:
  157 / 212 ps at tt, 260 / 340 ps at ss (_1: 225 / 362 ps at tt / ss with 5 fF). The keeper, 4 times
  wider as the pull-down is, does not hold evaluation back at ss.
- Charge sharing: droop 0.000 V at tt (limit 0.45), 0.000 V at ss (limit 0.40); Y glitch 0.008 / 0.011 V (limits 0.18 / 0.16).
- Hold: X stays above 1.44 V for the whole 5 us run at ff 1.80 V 100 C and at tt; in the 500 ns phase opened by the worst
  charge-sharing hit the lowest X is 1.80 V (ff) / 1.80 V (tt), back at 1.80 V at its end (limit 1.71); Y at or below 0.001 V.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__sror4_4: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| A | SIGNAL | 4 | li1 11.270,1.360; li1 11.270,1.530; li1 11.270,1.700; li1 11.310,1.530 |
| B | SIGNAL | 4 | li1 13.070,1.530; li1 13.110,1.360; li1 13.110,1.530; li1 13.110,1.700 |
| C | SIGNAL | 3 | li1 14.830,1.360; li1 14.830,1.530; li1 14.830,1.700 |
| D | SIGNAL | 4 | li1 16.560,1.360; li1 16.560,1.530; li1 16.560,1.700; li1 16.590,1.530 |
| Y | SIGNAL | 5 | li1 1.840,0.510; li1 1.840,0.850; li1 3.220,0.850; li1 0.920,0.510; li1 0.920,0.850 |
| CLK | CLOCK | 2 | li1 8.530,1.360; li1 8.530,1.415 |
