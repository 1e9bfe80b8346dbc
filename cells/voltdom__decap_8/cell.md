# voltdom__decap_8

Decoupling capacitor between VPWR and VGND, 8 sites (3.68 x 2.38 um), LEF class `CORE SPACER` (as the kit's decaps).
Drawn by the shared generator `cells/voltdom__decap_4/decap.tcl` (`vd_decap voltdom__decap_8 8`): two
units of `voltdom__decap_4`'s cross-coupled NMOS/PMOS pair (W = 0.51, L = 0.99 each), each unit with its own
internal nodes na/nb. Circuit, layout rules and the choice of cross-coupled over gate-to-rail: see
`cells/voltdom__decap_4/cell.md`.

## Capacitance (bench/decap_cap.sh, extracted .pex.spice, tt, 1.8 V)
10 MHz: 18.61 fF (2.33 fF per site); 100 MHz: 18.31 fF; 1 GHz: 8.73 fF (ESR 8.9 kOhm).
Accepted range: 2.0 .. 3.0 fF per site at 10 MHz.

## Pin access (OpenROAD)
No signal pins (no access check needed).
