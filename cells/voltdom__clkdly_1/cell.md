# voltdom__clkdly_1 — clock-delay buffer

**Function:** `X = A`, delayed. The clock of stage k of a domino chain in the delayed-clock scheme (`CLOCK=delayed`,
docs/clocking.md: stage k >= 2 clocked by CK(k-1), the output of the (k-1)th of these cells), and the hold buffer in
front of each chain's capture register (both schemes).

**Size:** 7 sites, 3.22 x 2.38 um. Pins on li1: `A` (x 0.41..0.74, y 1.065..1.235, input, use clock), `X` (x 2.485..2.655,
y 0.49..1.89, output, use clock).

**Devices (W/L in um):**
| name | type | D | G | S | B | W | L |
|---|---|---|---|---|---|---|---|
| N1 | nfet_01v8 | XB | A | VGND | VNB | 0.42 | 1.0 |
| P1 | pfet_01v8 | XB | A | VPWR | VPB | 0.42 | 0.15 |
| N2 | nfet_01v8 | X | XB | VGND | VNB | 0.42 | 0.15 |
| P2 | pfet_01v8 | X | XB | VPWR | VPB | 0.66 | 0.15 |

**Why these sizes:** INV1 sets the delay: a long nFET (L 1.0) makes XB fall slowly; its pFET (L 0.15) lets XB
rise a little faster, and both edges of the clock come out about equally late (the precharge and the evaluation of a
stage both start one delay later). INV2 restores a sharp edge; its 0.66 pFET balances its 0.42 nFET. Tried at tt with
a 6 fF load (ideal 50 ps input): L 0.5 on both INV1 devices gave 106 / 216 ps (rise / fall), nFET L 1.0 with pFET L 0.15
142 / 117 ps (chosen), nFET 1.0 with pFET 0.2 143 / 140 ps (first drawn; its off pFET leaked more at ff -40 C than at
tt 25 C through its drain junction, against the library's leakage check, docs/liberty.md Notes, so L 0.15: the
subthreshold current the check expects dominates again, and the edges differ by 25 ps).

**Delay (stated), extracted netlist with parasitic caps** (`build/spice/voltdom__clkdly_1.pex.spice`), input from
another clkdly_1 (with 4 fF on that net), 6 fF load (a stage's CLK pin, its wire and the next clkdly_1), A to X at VDD/2:

| corner | X rising | X falling |
|---|---|---|
| tt 1.80 V 25 C | 231 ps | 187 ps |
| ss 1.60 V 100 C | 360 ps | 293 ps |
| ff 1.95 V -40 C | 157 ps | 132 ps |

**Layout:** INV1 at x 0.925 (nFET gate 0.425..1.425, pFET gate 0.825..1.025, one poly joining them), its A poly pad left of
the gate at (0.575, 1.15); INV1's drains (1.57 n, 1.17 p) joined through the HIGH band (y 1.36); from the n-drain column a
li branch at y 1.10 runs to INV2's gate pad over INV2's source column (2.13, 1.10: the contact keeps licon.9 + psdm.5a,
0.235 um, from the 0.66 pFET that starts at y 1.44); INV2's gate 2.35, drain X at 2.57.

**Checks:** Magic DRC (full) and the kit's KLayout deck between taps, LVS against `voltdom__clkdly_1.spice`, OpenROAD pin
access: all pass (2026-12-16). In the four chain macros (hold buffer, delay cells) their sign-off merges pass both decks
(abut-macro-*). The all-pairs abutment stage of make test includes it as every library cell (not run on this branch). Liberty: bench/liberty/char.py has no kind for a buffer yet (its
SPEC lists domino, dff, const and phys cells); see docs/clocking.md.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__clkdly_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| A | CLOCK | 3 | li1 0.460,1.190; li1 0.575,1.190; li1 0.690,1.190 |
| X | CLOCK | 4 | li1 2.530,1.530; li1 2.530,1.870; li1 2.530,0.510; li1 2.530,0.850 |
