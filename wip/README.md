# wip: dual-rail SR-Domino cells of issue 13 (work in progress, not library cells)

Nothing here is picked up by `make` or `make test` (cells are found from `cells/*/layout.tcl`). Each folder has a
layout (except the XOR3), a hand-written schematic with tech/domino.tcl placeholders, a Verilog model and a
description. `wip/check.sh <cell>` runs the project's checks on one of them into build/wip/ (Magic drc(full) and
the KLayout deck between taps, netgen LVS, OpenROAD pin access, the domino benches at tt/ss/ff on its extraction).

| cell | function | size | DRC both decks, LVS, pin access, benches (wip/check.sh) | why not in cells/ |
|---|---|---|---|---|
| `voltdom__srdand2_1` | Y = A&B, Y_N = A_N\|B_N (partial products) | 20 sites, 9.20 um | all pass (2026-12-16) | showcase block routing: 2 met1 spacing violations left after 36 router iterations, see below |
| `voltdom__srdxor2_1` | Y = A^B, Y_N = !(A^B) | 24 sites, 11.04 um | all pass | its met2 joins wall in pins: the block router left 24 met2 shorts |
| `voltdom__srdmaj3_1` | Y = MAJ, Y_N = !MAJ (carry) | 26 sites, 11.96 um | all pass | met2 joins, as the XOR2 |
| `voltdom__srdxor3_1` | Y = A^B^C, Y_N = its complement | - | schematic only: worst charge-sharing sequence found (its README) | no layout |

## What was measured in the showcase block (OpenROAD flow of blocks/showcase, on this branch, before moving them here)
- With all three drawn cells (a partial product, its sum and carry), 7 rows: after 60 router iterations 24 met2
  shorts remain, all on nets whose pins sit inside a cell's own met2 joins (the clock link at y 0.30 / 1.40 and
  the input joins of the XOR2/MAJ3): a horizontal met2 line across a cell closes the vertical met2 tracks over it
  and boxes in the pins below it. Library cells must keep off met2 (as the kit's do).
- The AND2 with its clock link moved to met1 (y 1.30, across the two rails) and its low input pins reaching up
  0.35 um in li1 past it: 2 met1 spacing violations remain (iteration 36, not converging): the router lands the
  low pin A (and B_N) and the neighbouring high pin B (and A_N) at the same height, 0.44 um apart.
- What to try next: inputs joined and the clock linked without crossing the pad rows, then the block again. For the
  AND2: the clock on a met1 track at y 1.09, under the pads (the low pins keep landings from 1.30 up, staggered
  from the high pins); that needs the OR rail's 0.885 met1 (X_N) gone: a second foot at the far F column
  (VGND | foot | F | A_N | X_N | B_N | F | foot | VGND, no F join) lets X_N take the low track, the second foot's
  pad at the high level joined to the clock track in li1. For the XOR2/MAJ3 the input joins too (both rails'
  pads on the router's vertical tracks as the xc cells now do, or met1 tracks between pad levels).
- Footless (FOOTED=0): the drawings here do not all support it yet (the XOR2/MAJ3 stop on footed=0, naming it);
  a version with footless rails was drawn and passed both DRC decks and the tt function/charge-sharing bench
  before the move (not kept: it used the met2 clock link).

## Charge-sharing search (in make test, bench/domino/share_search.tcl)
A pull-down that is not a plain stack (one input at two levels, both rails of an input on one level) gets its
worst sequence searched: every 2- and 3-word sequence scored at switch level (diffusion terminals of inner nodes
discharged and joined to the dynamic node in a word that leaves it high), every sequence of the best score and
every pair of words simulated, the worst reported (func) and used for the hold test. Damage: the hand-made MAJ3
rail `tests/cases/voltdom__case_maj3_sharing.spice` (15 fF on its inner node) fails the check.
