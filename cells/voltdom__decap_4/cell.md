# voltdom__decap_4

Decoupling capacitor between VPWR and VGND, 4 sites (1.84 x 2.38 um). LEF class `CORE SPACER`, the class the
kit gives its own decaps (`sky130_fd_sc_hd__decap_3`..`_12` are `CLASS CORE SPACER`), so placers may use it as filler.

## Circuit: cross-coupled (tie-style), not plain gate-to-rail
    XMN nb na VGND VNB nfet_01v8 w=0.51 l=0.99     (s = VGND, d = nb, g = na)
    XMP na nb VPWR VPB pfet_01v8 w=0.51 l=0.99     (s = VPWR, d = na, g = nb)
The PMOS pulls `na` to VPWR, the NMOS pulls `nb` to VGND, so at DC both gates sit at full gate drive and the two
oxides are the capacitor, as in a plain decap. No gate touches a rail: a gate is only reached through the other
device's drain junction and channel: the classic cross-coupled tie-cell arrangement (the kit's conb_1 isolates
its outputs with poly resistors instead), which keeps gate oxide off a direct rail connection that an ESD event
or a rail glitch would stress.
Chosen over plain gate-to-rail (the kit decap's netlist) because it costs no area here: either way two poly
contacts must sit in the gap between the devices, and the widths below are set by that gap, not by the wiring.
Price: each gate charges through the other device's channel (long L), so the capacitance falls off at high
frequency (see below). Simulation confirms the operating point (na = 1.8 V, nb = 0 V).

## Layout (shared generator `decap.tcl`, `vd_decap NAME SITES`)
One unit per <= 1.85 um of width, here one unit with L = 0.99 um: ndiff 0.28..0.79 and pdiff 1.59..2.10
(W = 0.51 each), contacts on both sides of each gate. Between the devices: NMOS gate contact (licon 0.98..1.15,
licon.14 0.19 from ndiff) lower left, PMOS gate contact (licon 1.18..1.35, licon.9 + psdm.5a 0.235 from pdiff)
upper right; each pad keeps poly.2 (0.21) to the other device's gate end cap. That chain fixes the gap at
0.80 um, so the PMOS is narrower than the row allows (pdiff bottom 1.59 instead of 1.44).
`decap.tcl` takes any width from 3 sites (L = 0.53) up; wider cells get several units (8 sites: two units).

## Capacitance (bench/decap_cap.sh on build/spice/voltdom__decap_4.pex.spice, tt, 1.8 V, 27 C)
| f | C | per site |
|---|---|---|
| 10 MHz | 9.39 fF | 2.35 fF |
| 100 MHz | 9.24 fF | |
| 1 GHz | 4.43 fF (ESR 17.5 kOhm) | |
Accepted range: 2.0 .. 3.0 fF per site at 10 MHz (the bench reports PASS/FAIL on it).
For scale, the kit's decap_4 (plain gate-to-rail, W 0.55 + 0.87, L 1.05, 2.72 um row, PMOS hvt) has 1.49 um2 of
gate over 4 sites; this cell has 1.01 um2 over 4 sites of the lower 2.38 um row (gate-contact gap, see above).

## Pin access (OpenROAD)
No signal pins (no access check needed).
