# Views and the showcase block (issue 5, LEF / Verilog / block parts)

## Views
- `views/voltdom.lef`: Magic's `lef write` of every library cell, assembled by `scripts/lef_assemble.sh`
  (`make lef-update`). Pins on their real shapes (li1 signal pins, met1+li1 rails), OBS on li1/met1,
  `SITE voltdom_site`, `SYMMETRY X Y`, VPWR/VPB `USE POWER`, VGND/VNB `USE GROUND`, `ANTENNAGATEAREA`
  on inputs and `ANTENNADIFFAREA` on outputs; the tap has only VPWR/VGND (its wells are joined inside).
- `views/voltdom.tlef`: our technology LEF, written for voltdom: `SITE voltdom_site` 0.46 x 2.38, the
  SKY130 layers nwell..met5 with rule values (rule names in comments), one-cut vias and via-array rules.
  One-cut vias in both orientations for mcon (`VD_L1M1_V`, `VD_L1M1_H`) and via1 (`VD_M1M2_V`, `VD_M1M2_H`): the
  router then needs no via of its own (its generated `via_FR` was misread by Magic's DEF reader).
- `views/voltdom.v`: every library cell's model (`cells/<cell>/<cell>.v`, variants excluded) in one file,
  `scripts/block_verilog.sh` (`make verilog-update`).

## Block `blocks/showcase`
`showcase.v` uses every library cell (xc NAND4/NOR4 _1/_2, SR AND4/OR4 _1/_2/_4 (the _2/_4 on a clock delayed by clkdly_1), the multiplier rails, XC AND2/MAJ3, two dfn, tie hi/lo, spare, diode, fill,
decap); `flow.tcl` is a plain OpenROAD script: 10 rows of 96 sites (7 of 80 before the SR drives, clkdly_1 and the XC AND2/MAJ3 joined, 7 of 66 before the xc _2 pair and the multiplier rails), taps (`tapcell`, taps at both row ends,
gaps measured against `tap_pitch` 25.76), met1 follow-pin rails + met4 straps, IO pins, global/detailed
placement, filler (decap_8, decap_4, fill_2, fill_1), global and detailed routing (signals met2..met4, met1
only for pin pads). `scripts/block_run.sh showcase` runs it into `build/block/showcase/`, merges the routed
DEF with the cells' `.mag` in Magic (`scripts/block_magic.tcl`: GDS, full DRC, flat extraction), runs the
KLayout deck on that GDS and netgen LVS against OpenROAD's `write_verilog -include_pwr_gnd` netlist plus
the cell schematics (`scripts/block_lvs.sh`). About 25 s on this machine (router 14 s).

Every cell output is connected (xcnand4 Y_N and xcnor4 Y drive the NOR4's dual-rail input, the NOR4's Y drives
the OR4, the spare's NY/OY are block outputs). The block's results also carry the sign-off stream: the routed
DEF merged by KLayout with each cell's own GDS (`scripts/def_merge.py`, as ORFS `def2stream`: every cell
emptied and refilled from its GDS, routing and vias on the sky130 GDS layers), through the kit deck
(`block-drc_merge`). It is clean once the cells carry their implants to their edges (branch `abut`, merged).

## Pin access judged by the router (issue 9, item 3)
`access-<cell>` (`Makefile`, `scripts/pin_access_drt.tcl`): the cell alone on a voltdom row in OpenROAD, every
signal and clock pin on a net of its own, signals met1-met5 as a standard flow routes; the router's own
`pin_access` (the FlexPA step `detailed_route` starts with) is run and the distinct access points it stores
per pin (`dbBlock getAccessPoints`: layer, x, y) are counted. A pin passes with at least 2; DRT-0073 fails the
cell. The counts per pin go to each cell's `cell.md` (`make access-update`). `access-damage`
(`tests/access_damage.sh`): a copy of srand4's LEF with a met1 OBS over its output Y (its li1 RECTs grown by
0.1) must fail, the real LEF must pass. The home-made `scripts/pin_access.tcl` (mcon pad clear of the cell's
met1, which passed the xc outputs the router could not reach) and its cases are gone.

What the router needed from the cells (xc4.tcl, both xc cells):
- ys (xcnand4 Y_N, xcnor4 Y): its li1 column sits where the F, XS and XP met1 tracks cross from the pFET strip
  to the pull-down; FlexPA found no mcon landing in the pocket. The pin is also offered on met1: an mcon and a
  0.29 x 0.57 met1 pad filling the pocket (Magic's LEF writer adds it to the pin). 4 access points.
- The eight inputs were li1 strips 0.44 apart (the shared-contact gate pitch) against the 0.46 met2/li1 track
  pitch: each off-track pin blocked two met2 tracks, and the random blocks left hundreds of met1/met2
  shorts over the xc cells. Each gate's poly now jogs above the diffusion to a contact on a track (offsets
  -0.07..+0.07, poly.2 kept at 0.22; contacts 0.05 higher so a pad keeps 0.21 from the jogs); every input
  pin spans both contact levels so neighbours can land at different heights (access points at y 1.19, 1.36,
  1.53 on met1 tracks).
- XP dropped to the pull-down drains through a met1 vertical at the right end that closed the pins' only met1
  band at the cell edge (the router shorted the last pin's exits into it); the drop is li1 now, and the XP
  track runs 0.14 under the VPWR rail. XS comes down as far left as the ys pad allows.
- The cell grew from 16 to 17 sites (7.82 um). Magic DRC, KLayout and LVS unchanged (same devices).
- Issue 11, item 3 (branch xcdrive): the input band over the pull-down is free of cell met1. The pull-down drains
  met the cell's nets on a met1 level at y 0.81..0.95 (XS from the left, XP from the right end), leaving the router
  one or two met1 tracks below the XP track (y 1.86..2.00) for eight pins. They now join in li1 on a bus 0.17 above
  their contacts' li1 (y 0.89..1.06): XP to the li1 drop at the right end, XS to a li1 drop under the XS track's
  last mcon. Over the pull-down only the F track (VGND rail edge, top 0.52) and the XP track (VPWR rail edge) remain.
  The contacts moved onto horizontal poly pads (two levels 0.48 apart instead of 0.54), the pins span y 1.24..1.89;
  OpenROAD's pin access finds 4 to 6 points per input (2 to 3 before). The drive-2 cells (voltdom__xcnand4_2,
  voltdom__xcnor4_2, 24 sites) keep the same band free above y 1.04 (their XP drains run on met1 over the
  0.84 diffusion, below the pins). `scripts/block_flow.tcl` pads every voltdom__xc* master (all drives).
- Tech LEF: `VD_L1M1_H` (mcon with met1 along met1's direction, as the kit's L1M1_PR) and `VD_M1M2_H`: without
  a via1 along met1 the router generated its own `via_FR`, written into the DEF as `+ RECT` vias that Magic's
  DEF reader merged into shorts (LVS failed on the routed chain).

## Routing tests (issue 9, item 4; `mk/route.mk`, `make route`)
`scripts/block_flow.tcl`: the showcase's flow with a floorplan from a utilization (square core, a row and six
sites of margin), signals on met1-met5 as the standard flow routes, global-route layer adjustment 0.2 (ORFS
sky130hd), placement density target utilization + 0.05 and one free site beside each xc cell (a denser target
packed the xc cells, eight inputs each, into clusters the router could not untangle). `scripts/block_stats.tcl`
writes the utilization (netlist cells without taps and fillers over the core), the multi-pin nets without a
wire, and stage times. `scripts/block_run.sh <name>` runs it and the same checks as the showcase into
`build/results/route-<name>-*.res`:

| check | passes when |
|---|---|
| `route-<b>-routed` | flow finished, 0 detailed-route violations, 0 DRT-0073 in the log, every net with two or more pins has a routed wire |
| `route-<b>-taps` | tap gaps <= tap_pitch in every row |
| `route-<b>-drc_magic`, `-drc_klayout`, `-lvs` | the Magic merge of the routed DEF: 0 drc(full) errors, 0 kit-deck items, netgen match against the routed netlist |
| `route-<b>-drc_merge` | the KLayout merge of the routed DEF with the cells' own GDS: 0 kit-deck items |

Blocks: `xc_chain` and `sr_chain` (the macros' hand netlists, `scripts/spice2v.py` writes them as Verilog with
the cells' port names, power by global connection) at 40 %; `random_s{1,2}_u{40,60}`: `scripts/gen_random_block.py`
(seeded; reads the library LEF: every cell with an output or input used `ROUTE_COPIES` = 2 times (5 while the
library had 9 logic cells: 45 instances), each output drives at least one input of another instance, every clock pin on
`clk`, remaining inputs from random outputs or block inputs, four outputs leave the block) at 40 % and 60 %. Netlists are generated into `build/route/`.
Blocks with a hand-written netlist of their own: every `blocks/<b>/voltdom_<b>.v` (`ROUTE_OWN` in mk/route.mk), at
40 %. `xcd_route`: a 2x2 multiplier slice of the XC gates of issue 13 (four `voltdom__xcdand2_1`, two
`voltdom__xcdmaj3_1` between eight `voltdom__dfn_1`); all six checks pass, 0 violations after the router's second
iteration, about 35 s for the whole check (2026-12-16, loaded machine).
The random blocks take every library cell five times, so with the two XC gates they grew from 45 to 55 netlist cells.
Measured on this branch (8-core machine at load 20..23, so times only rough): all four pass all six checks, routing
random_s1_u40 1621 s, random_s2_u60 471 s, random_s1_u60 2538 s, random_s2_u40 4593 s (it sat at 17 violations
from the 5th to the 8th iteration; 97 min CPU for the four, `make -j2`). random_s2_u40's violations after iteration 3 (51, from a separate run stopped there, `DRT_ITER=3`): clk
shorts with the cell obstructions of the xcdand2/xcdmaj3 and xcnand4/xcnor4 instances (4/4/3/3/3 each, the CLK pin
in the clock/keeper block sits inside that block's X/XN met1, the same block in both drawings), nine xcnor4 Y_N
against a dfn Q, the rest single.

Measured 2026-12-16 on this 8-core machine shared with two other sessions (load 8..12), `make -j3 route`
(each OpenROAD run with 2 threads), after `git merge abut` (cells with implants to their edges); every
check of every block PASS except where noted:

| block | instances (with taps, fill) | utilization | core um | detailed-route iterations to 0 | OpenROAD flow | detailed route |
|---|---|---|---|---|---|---|
| showcase (`make block`, met2-met4) | 66 | 44.8 % | 30.36 x 11.90 | - | 21 s | 20 s |
| xc_chain | 124 | 42.6 % | 24.84 x 23.80 | 4 | 6 s | 6.3 s |
| sr_chain | 96 | 41.4 % | 22.08 x 21.42 | 4 | 6 s | 5.7 s |
| random_s1_u40 | 238 | 40.4 % | 37.72 x 38.08 | 9 | 298 s | 297 s |
| random_s2_u40 | 249 | 40.4 % | 37.72 x 38.08 | 7 | 161 s | 160 s |
| random_s2_u60 | 170 | 60.8 % | 30.82 x 30.94 | 6 | 95 s | 95 s |
| random_s1_u60 | 171 | 60.8 % | 30.82 x 30.94 | 9 | 448 s | 447 s |

Pinned to two cores (`taskset -c 0,1 scripts/block_run.sh <b>`, whole check: flow, Magic merge, DRC, KLayout,
LVS, KLayout merge): xc_chain 37 s wall (flow 22 s), sr_chain 20 s. `make -j3 route` for the other five blocks:
5 min 16 s wall (14 min CPU) here; random_s1_u60 alone 7.5 min (it decides the stage's length).

Issue 11, item 3 (branch xcdrive, 2026-12-16): the same four random netlists (views without the _2 drives) before
and after the xc input band was freed, `taskset -c <2 cores> make -j2 route` on the 8-core machine at load 19..25
(eight sessions' jobs; before on cores 0,1, after on 2,3), every one of the 36 route checks PASS in both runs.
The wall times are inflated by the load; the detailed router's own CPU time (sum of its DRT-0267 lines) and its
iterations are the steadier figures:

| block | violations per iteration, before | after | DRT CPU s before | after | droute wall s before | after |
|---|---|---|---|---|---|---|
| random_s1_u40 | 259 263 286 68 57 19 11 11 0 | 188 270 272 66 21 0 | 941 | 197 | 2982 | 258 |
| random_s1_u60 | 289 244 368 57 39 34 3 3 0 | 279 225 233 99 28 22 9 4 4 0 | 1359 | 1094 | 3533 | 1470 |
| random_s2_u40 | 137 143 206 19 3 3 0 | 157 163 145 37 6 6 0 | 596 | 706 | 1400 | 947 |
| random_s2_u60 | 248 272 232 50 16 0 | 221 208 234 84 21 13 1 0 | 267 | 323 | 944 | 915 |
| route stage (wall) | | | 3163 | 2320 | 4850 | 2629 |

So the band alone takes about a quarter off the router's CPU, not the 5x the target needs: after the first
iteration of random_s1_u60 (225 violations left) the violations lie over sror4 (81), xcnand4 (54), xcnor4 (47),
srand4 (33) and spare (8) instances, mostly met1 spacing and shorts between two signal nets (no cell shape
involved), i.e. the landings and jogs of neighbouring pins 0.46 apart, and 55 of them on the clock net. The
stubborn last iterations (a few violations for several iterations) decide the time. With the _2 drives in the
views the random netlists grow by ten xc _2 instances (gen_random_block.py takes every library cell) and start
at 346 (s1_u40) and 430 (s1_u60) violations instead of 188 and 279; after 87 min (load 25) neither had finished
(57 violations left after 7 iterations, 936 s router CPU; 4 left after 13 iterations, 1566 s) and the run was
stopped. So the drives, once in the library LEF the random netlists are drawn from, make the route stage several
times longer (the SR drives will add more): the random blocks need a cell choice of their own (e.g. one drive per
function, the drives routed in a block of their own) before the stage can meet any budget.

Not reached: the random blocks are far from "well under a minute" of OpenROAD each; nearly all of it is the
detailed router working off shorts at the xc cells' inputs (eight li1 pins in 3.2 um, one or two free met1
tracks between the cell's F/XP met1). Before the cell changes the same netlists stopped on DRT-0073, and with
the xc outputs left out 402 violations remained after 9 iterations (met1-met5).
Flow settings tried on the same netlists (one run each, same shared machine, so only rough): without
routability-driven placement random_s1_u60 stalled at 26 violations after 8 iterations (with it: 0 after 9);
two free sites beside each xc cell instead of one: random_s1_u40 0 after 6 iterations (227 s) but random_s2_u60
249 s (95 s with one) and random_s1_u60 still 93 after 7; global-route adjustment 0.3 instead of 0.2: random_s1_u40
4 left after 7 iterations. The committed settings are one site, 0.2, routability-driven.

## Checks (`make test`, `mk/block.mk`; `make block` runs only the block)
| result | passes when |
|---|---|
| `verilog-views` | views/voltdom.v equals the regenerated file and iverilog compiles it |
| `lef-pins` | `scripts/lef_pins.py` (KLayout): each LEF pin RECT lies on drawn shapes of its layer in the cell's GDS, those shapes carry that pin's label and no other pin's, every layout pin label is covered by its LEF pin |
| `lef-pins-damage` | copies with xcnand4 pin A moved 0.6 um off its shape and onto pin B's shape both fail, the real LEF passes |
| `lef-tlef` | the tech LEF's site equals `vd::row` (name, width, height) |
| `block-routed` | the flow finished with 0 detailed-route violations, 0 DRT-0073, every multi-pin net wired |
| `block-drc_merge` | the routed DEF merged by KLayout with the cells' own GDS: 0 kit-deck items |
| `block-taps`, `block-cells` | every row's tap gaps <= tap_pitch; every library cell is in the routed netlist |
| `block-drc_magic`, `block-drc_klayout`, `block-lvs` | 0 Magic drc(full) errors, 0 KLayout items, netgen "match uniquely" without property errors |
| `block-damage` | u_nand moved 0.23 um in the DEF fails both DRC decks on Magic's merge and breaks a rule the real block's KLayout merge does not; u_and A/B swapped in the netlist fails LVS |
| `block-sta-<corner>`, `block-sta-damage` | `scripts/block_sta.sh` (OpenSTA, `blocks/showcase/sta.tcl`) on the routed netlist with each Liberty view and `blocks/showcase/showcase.sdc` (clk 10 ns; inputs 1 ns after the falling edge, outputs 1 ns before the rising edge): no read/link error or warning, `check_setup` lists no signal endpoint (VPWR/VGND ports excepted), worst setup and hold slack >= 0; the PASS line gives the setup slack and critical path. Damage: the SDC at 0.4 ns must give negative slack |

Timed (block-sta): pin capacitances only (no parasitics), ideal clock; domino->domino paths are timed as the Liberty models them (CLK-edge arcs, next-cycle setup), the real one-phase wave is not; output `s` is a spare-cell constant.
Earlier finding: `u_or/A` was unconstrained (the only u_nor CLK->Y_N arc has `when : "A&!A_N&!B&!B_N.."`, false
under the block's old tie-hi on B_N/C_N/D_N with A on `e`). With every output connected (u_nor now takes the
NAND4's dual-rail result) block-sta passes at the three corners on the committed Liberty views (2026-12-16);
the `when` condition in bench/liberty/char.py was not changed, so other tie patterns can still hide arcs.

## Router settings tried against the random blocks' run time (2026-12-16)
The four random blocks dominate `make test` on 2 cores (401..904 s each in a fresh-clone `taskset -c 0,1 .ci/run`).
Single-thread runs of `scripts/block_flow.tcl` (one core each, shared 8-core machine; seconds to 0 violations):

| block | default (1 free site beside xc, adjustment 0.2) | 2 free sites | met1 adjustment 0.5 | 2 sites + met1 0.5 | met1 0.8 |
|---|---|---|---|---|---|
| random_s1 40 % | 537 | 228 | 1248 | 155 | 283 |
| random_s1 60 % | 704 | > 1100 (stopped at 27 violations) | 240 | > 1100 (stopped at 36) | - |
| random_s2 40 % | 335 | - | - | 126 | - |
| random_s2 60 % | 144 | 286 | - | 217 | - |

No setting is faster on every block: the router's time goes to the first iterations' 150..370 shorts at the xc
cells' eight inputs (3.2 um, one or two free met1 tracks between the cell's own met1), and which block suffers moves
with the setting. The defaults stay; the fix belongs in the xc layout (less met1 over the input band).
