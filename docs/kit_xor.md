# kit-xor: no library cell equals a kit cell (issue 5)

`make kit-xor` (also part of `make gate`/`make test` through `mk/kit_xor.mk`) runs `scripts/kit_xor.py`
(KLayout Python, `klayout.db`) and writes two result files:

- `build/results/kit-xor.res`: one line for each library cell (`FOLDERS`). `PASS kit-xor-<cell>` when no kit
  cell is equal to it, with the closest kit cell and its XOR area; `FAIL kit-xor-<cell> equal to <kit cell>
  (<alignment>)` otherwise. A kit library that cannot be found is a FAIL, never a pass.
- `build/results/kit-xor-bite.res`: the check's own tests (below).

## What is compared
- Kit: every cell of `sky130_fd_sc_hd` (446, including `sky130_ef_sc_hd__*`) and `sky130_fd_sc_hdll` (334),
  read from `$PDK_ROOT/$PDK/libs.ref/<lib>/gds/*.gds`, else `$PDK_ROOT/<lib>/gds/*.gds`: this PDK install
  has no `libs.ref/sky130_fd_sc_hdll` and keeps the hdll GDS at `/opt/pdk/sky130_fd_sc_hdll/gds/`.
  Hierarchical kit cells are flattened.
- Layers: diff 65/20, tap 65/44, poly 66/20, li1 67/20, met1 68/20 ("first metal" is taken as li1 and met1).
- Our cell's area W: its prBoundary (235/4). Equal means: for each layer, `(kit moved & W) XOR (ours & W)`
  is empty (merged regions, so how shapes are cut into polygons does not matter). Kit shapes outside W
  (e.g. its VPWR rail at 2.72, above our 2.38 row) are ignored.
- No prefilter: every kit cell at every alignment is XORed on all five layers (~9 s for 14 cells, one core).

## Alignments
- Cell boundary: 235/4 (ours), else the kit's 236/0, else its areaid.standardc 81/4 (the 13 tap/fill cells
  without 236/0), else the kit LEF ORIGIN/SIZE.
- VGND rail centre line: y centre of the met1 rail under each `VGND` met1 label, at the label's x.
- `ll`: kit boundary lower-left onto ours. `vgnd`: left edges together, kit VGND rail centre line onto ours;
  every VGND rail of the kit cell is tried (double-height hdll/lpflow cells have one at 0 and one at 5.44).
- Both libraries and our cells have their boundary at (0,0) with VGND centred on y=0, so for every
  single-height kit cell the two alignments are the same translation and it is XORed once (reported as
  `ll+vgnd@0`); 780 kit cells give 792 translations per cell. The alignments part for a cell whose VGND
  rail is not on its lower edge, e.g. a kit cell's 2.72 row centred in our 2.38 boundary (test `recentred`).

## Bite tests (`kit-xor-bite-*`, copies generated into `build/kit_xor/`, never committed)
| test | expects |
|---|---|
| `self-hd`, `self-hdll` | `sky130_fd_sc_hd__nand4_1` / `sky130_fd_sc_hdll__a21oi_1` taken from the PDK: equal to itself |
| `shifted`, `shifted-hdll` | renamed flattened copy moved onto our grid (e.g. +2.30, +4.76), 235/4 boundary 2.38 high, 236/0 dropped: equal to its source |
| `recentred` | the same with the geometry 0.17 below the boundary (kit row centred in ours): equal at `vgnd` |
| `recentred-ll` | the same copy with lower-left alignment only: not found (so `vgnd` is what catches it) |
| `ours-self`, `outside` | our xcnand4_1 against itself, and with met1 added outside its area: equal |
| `changed-<layer>` | one shape of diff/tap/poly/li1/met1 moved 5 nm (xcnand4_1; tap_1 for tap): not equal |

Seen failing on damaged inputs (a damaged copy of the script in /tmp, 2026-12-16): VGND alignment removed
-> `recentred` FAIL; translation ignored -> `shifted*`, `recentred` FAIL; no clipping to W -> `self-*`,
`shifted*`, `recentred`, `ours-self`, `outside` FAIL; each layer dropped from the compared list ->
its `changed-<layer>` FAIL; hdll library not found -> every kit test FAIL and `kit-xor-<cell>` FAIL.
A kit copy given as one of our cells gives `FAIL kit-xor-<cell> equal to ...` (the `shifted` tests run exactly that).

Run by hand: `scripts/kit_xor.py check [--align ll|vgnd|both] [--kit-gds G[:CELL]] [--no-pdk] X.gds[:CELL] ...`.
