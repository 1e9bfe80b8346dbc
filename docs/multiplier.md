# The 4x4 Wallace multiplier (issue 13, phase 2)

The macro, its stages and floorplan: macros/wallace4/README.md. Checks: mk/mult.mk (`make mult`, in `make` and `make test`).

## SR-Domino cells: one rail per cell
A dual-rail signal x is two single-rail SR-Domino gates: x rises in evaluation when the function is true, x_n when it
is false (reference paper: dual-rail domino is two single-rail gates per rail pair). The library draws each rail as a
cell of its own, `voltdom__srd*` (lib/domino/srd.tcl: the SR front of lib/domino/sr.tcl and one pull-down strip):

| cell | rail | sites | used for |
|---|---|---|---|
| voltdom__srdand2_1 | Y = A&B | 10 | true rail of a partial product, a half-adder carry, a full-adder generate |
| voltdom__srdor2_1 | Y = A\|B | 10 | their complement rail (on A_N, B_N) |
| voltdom__srdxor2_1 | Y = A_N&B \| A&B_N | 12 | both rails of an XOR2: XOR on (A, A_N, B, B_N), XNOR with A and A_N swapped |
| voltdom__srdao21_1 | Y = (A&B)\|C | 11 | full-adder carry: A = p, B = carry in, C = g |
| voltdom__srdoa21_1 | Y = (A\|B)&C | 11 | its complement: A = p_n, B = carry-in_n, C = g_n |

Why not the two rails in one cell (the first drawings, wip/ of the previous session: srdand2, srdxor2, srdmaj3 pairs):
every input of an XOR2 or MAJ3 pair has gate pads in both rails (and MAJ3 repeats B and C within a rail), and the
pair cells joined those pads and the two rails' clocks on met2 inside the cell. In the showcase block OpenROAD left 24
met2 shorts: a horizontal met2 join across a cell closes the vertical met2 tracks over it and boxes in the pins
below; with the AND2's clock link moved to met1, 2 met1 spacing violations stayed. A single-rail cell whose strip uses
every input once needs no join at all: no met2, no met1 in the pad band, the same pin shapes as voltdom__srand4_1,
which routes. The showcase (blocks/showcase) now holds one of each, as the carry of a full adder, and routes clean.
The cost is area: the two rails' fronts (inverter, keeper, precharge: about 3 um) are not shared anyway, so a pair
cell saves only the gap between the rails (0.27 um) and one clock pin.

MAJ3 needs B and C twice in one pull-down (no series-parallel network with each input once gives majority). The full
adder's carry is therefore g | p&ci (AO21, each input once) and its complement g_n & (p_n | ci_n) (OA21, each input
once), from the p = a^b and g = a&b the adder computes anyway.

## Half and full adders: composed, not cells
- Half adder: `dr_xor2` (two srdxor2) and `dr_and2` (srdand2 + srdor2): 4 cells, 20.24 um of row (48.2 um²). A
  half-adder cell would hold the same four pull-downs and fronts (no node is shared between the sum and the carry),
  so it would save only cell-edge gaps.
- Full adder: p = a^b, g = a&b (as a half adder), s = p^ci (two srdxor2), co (srdao21 + srdoa21): 8 cells, 41.4 um
  of row, 98.5 um², two domino levels (p and g, then s and co).
- The alternative, a dual-rail XOR3 and a dual-rail MAJ3 (one level): the MAJ3 pair was drawn at 26 sites (11.96 um);
  the XOR3 was estimated at about 40 sites as one strip per rail without the parity tree's sharing (its tree has six
  odd-degree nodes and does not fit one strip; wip/voltdom__srdxor3_1 README, previous session). About 30.4 um of row
  (72 um²): 27 % less area than the composed adder. Both need in-cell joins (XOR3: every input in both rails, the
  tree's B/B_N twice; MAJ3: B and C twice), which is what kept the pair cells from routing.
- Energy (estimate from the circuit, not measured): per evaluation exactly one rail of every dual-rail pair discharges
  and is precharged again, and every rail's clock devices switch. The composed full adder has 4 pairs (p, g, s, co):
  4 dynamic nodes and 4 outputs switch, 8 rails load the clock; XOR3 + MAJ3 has 2 pairs: 2 and 2, 4 rails on the
  clock but with larger nodes (XOR3: 4 inner nodes per rail, 13-gate strips). The composed adder should take about
  1.5-2x the energy of an XOR3/MAJ3 adder per evaluation. It also adds one domino level per full adder.
- Decision: composed. Every cell it uses passes every library check and routes in a block; the XOR3 has no layout
  that fits the strip, and its worst charge sharing left a thin margin on estimated capacitances (0.404 V droop at tt,
  limit 0.45, sequence A=1 B=0 C=0 then A=1 B=0 C=1 on rail Y, found by the switch-level search of
  bench/domino/share_search.tcl over every 2- and 3-word sequence). An XOR3 cell that routes (its joins on met1
  between pad levels, or the rails' pads on the router's tracks) would be the next step for area and energy.

## Implementations and checks
- Tcl tiling (`macros/wallace4/wallace4.tcl`, lib/tile.tcl with lib/tile_mult.tcl): placement works (126 cells in
  snaking rows, taps, fill, strap, clock spine), routing does not: lib/tile.tcl routes every net as one met3 trunk
  with met2 branches, and `tile::routeall` gave up after 40 orderings with rows of 70, 60 and 30 um (the last net
  without a trunk: b_n_0, b_0, CLK). The partial-product operands (a_i, b_j on both rails) fan out to 4 cells each
  across the tree and the clock needs one trunk per row; a second trunk layer (met4 columns) or trunks split per
  row would be the next step (with each row's clock trunk routed first inside its row, 40 of 148 signal nets were
  placed after 10 minutes). `make mult` reports `mult-tile-sr` FAIL until then (UNMET.md).
- OpenROAD on our rows (scripts/block_flow.tcl through scripts/block_run.sh, UTIL 50): routed, Magic drc(full) 0, the
  kit deck 0 on Magic's GDS and on the KLayout merge of the cells' own GDS, LVS against the routed netlist (which is
  the flat netlist of the hand-written structure with taps and fill added), taps within tap_pitch.
- 256 products on each extraction with parasitics, tt 1.80 V 25 C and ss 1.60 V 100 C, at PERIOD (5 ns) and SS_PERIOD
  (default 2 x PERIOD, as `make measure`), operand words a fixed permutation of 0..255 (macros/wallace4/products.tcl).
- Damage: f2's sum rails exchanged at the gates they feed: LVS and the 256-product check must both fail.

Measured on the OpenROAD implementation's extraction (2026-12-16, shared machine, load 20-25 on 8 cores; runs of the
first 24 or 48 words of the permutation, PROD_N, because one full 256-word session takes 45 min of CPU and more here):

| run | corner | T | result |
|---|---|---|---|
| 48 words | tt 1.80 V 25 C | 5 ns | 6 of 48 wrong (12*11=4, 14*7=66, 15*13=131, 7*14=66, 11*6=2, 11*7=13: a high bit missing, the carry chain not settled in the 2.5 ns evaluation phase) |
| 24 words | tt 1.80 V 25 C | 10 ns | all 24 right (1s >= 1.799 V, 0s <= 0.000 V) |
| 48 words | ss 1.60 V 100 C | 5 ns | 40 of 48 wrong |
| 24 words | ss 1.60 V 100 C | 10 ns | 1 of 24 wrong (12*11=4) |
| 48 words, damaged copy (f2s/f2s_n swapped) | tt | 5 ns | 48 of 48 wrong (caught) |

LVS of the routed extraction against the routed netlist with the same swap: "netlists differ" (caught); the real one
matches uniquely (1880 devices). So the SR multiplier evaluates in more than 2.5 ns at tt (11 domino levels, the keeper
at L 0.60 slows every evaluation) and more than 5 ns at ss: it does not work at the 5 ns / 10 ns measuring clock
(UNMET.md). Shorter paths (a Dadda reduction, a faster final adder) or a shorter keeper are the levers.

## Against the kit (`make wallace4-bench`)
The OpenROAD implementation joins the multiplier bench (bench/mult, docs/multiplier_kit.md) beside the kit's hand
multiplier, both at the domino's measuring clock (10 ns at tt, 20 ns at ss; the kit tables of `make mult` use 4 and
8 ns, where the domino tree has not settled), random (32 LFSR pairs) and worst words, one ngspice session per corner
and implementation; area from the netlist's cells without taps, fill and decap, as the kit blocks'.

Area (2026-12-16, routed netlists of the fresh-clone `.ci/run` of cd95140): 126 cells, 1 773.6 um2 (473.0 of it the
16 dfn_1 registers) against the kit's 47 cells, 656.9 um2: **2.70x** (routed die 5 825 against 2 553 um2, 2.28x).
Each dual-rail signal is two SR cells with their own precharge, keeper and inverter, and a full adder is eight cells
(41.4 um of row), where the kit has one fa_1; the reference paper's "about equal area" came from DCVS pull-downs
shared between the rails, which this library's routable single-rail cells do not share.

## The style choice
The user asks for the least energy per operation, so the style is chosen on energy. Measured on the six-stage chains
(reports/energy.md, `make measure`, tt 1.80 V 25 C, random data, tiled macros with parasitics): SR-Domino 358.7 fJ/op,
XC-Domino 484.9 fJ/op, the kit chain 260.3 fJ/op; XC is faster (330 against 272 MHz) but pays 35 % more energy, as
the reference paper's Table I has it (SR 1.52x, XC 3.39x the static power). The multiplier is therefore built in
SR-Domino first. That SR is also the better multiplier is not yet a measured statement: the XC multiplier needs the
XC XOR2 (and XOR3) cells, which are not drawn (UNMET.md, "multiplier in the XC style"); the generator takes the style
(macros/wallace4/<style>.v), so the XC multiplier joins the same checks and bench once its cells exist.
