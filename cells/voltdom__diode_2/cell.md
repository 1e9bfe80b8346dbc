# voltdom__diode_2

Antenna diode, 2 sites (0.92 x 2.38 um), LEF class `CORE ANTENNACELL` (as the kit's `sky130_fd_sc_hd__diode_2`).
A router or the antenna repair step connects pin `DIODE` to a long net; the diode discharges the net into the
substrate during plasma etch, so the gates on the net see less charge.

- Device: N+ diffusion in the p-substrate (Magic layer `ndiode`, contacts `ndic`), extracted as
  `sky130_fd_pr__diode_pw2nd_05v5` between VNB (anode) and DIODE (cathode). Drawn with `vd::rect`, no generator.
- Size: x 0.135..0.785 (0.135 from each cell edge, diff/tap.3 across abutment), y 0.28..0.79 (the row's ndiff window:
  top 0.34 below the nwell, diff/tap.9): 0.65 x 0.51 = 0.3315 um2, perimeter 2.32 um. Smaller than the kit's
  0.4347 um2 because the row is 2.38 um high instead of 2.72 um.
- Two `ndic` contacts (0.28, 0.535) and (0.64, 0.535) under one li1 strip that is the DIODE pin,
  x 0.195..0.725, y 0.37..2.125 (0.17 from the VPWR li1 rail, 0.285 above the VGND one).
- LEF: Magic's `lef write` emits `ANTENNADIFFAREA 0.331500` on DIODE (and `ANTENNAGATEAREA 0.331500`, as the
  kit's diode_2 LEF also lists both).
- Schematic area/perim use the kit netlist's units (area=3.315e+11, perim=2.32e+06), which is what Magic extracts
  and what netgen compares against.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__diode_2: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| DIODE | SIGNAL | 10 | li1 0.230,1.190; li1 0.230,1.530; li1 0.230,1.870; li1 0.230,0.510; li1 0.230,0.850; li1 0.690,1.190 ... |
