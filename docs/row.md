# voltdom row template

Every voltdom cell is drawn on one row template. Its numbers live in `tech/rules.tcl` (`vd::row` for the template,
`vd::rules` for the design rules the drawing procedures use); `vd::finish` in `lib/voltdom.tcl` draws the shared
part (rails, nwell, body labels, LEF properties). This page explains each value and the SKY130 rule it serves.

![two voltdom rows](row.png)

`docs/row.png`, rendered from the built GDS by `scripts/render_row.py`
(`klayout -zz -r scripts/render_row.py` after building the cells): lower row, normal orientation:
tap_1, decap_4, fill_1, diode_2, fill_2, tap_1; upper row, MX-flipped so that both rows share the VPWR rail in
the middle: tap_1, fill_2, decap_8, fill_1, tap_1. The nwells of the two rows merge into one band around the
shared VPWR rail (0.19 um overhangs meet), VGND rails are at the bottom and the top.

## Cross-section of one row (y in um, cell origin at the lower left)

    2.62 ┬ VPWR met1 rail top (0.48 wide, centred on 2.38)   nwell top 2.57 (0.19 past the edge)
    2.57 ┤ psdm band top (0.19 past the edge)
    2.38 ┼ cell top edge = VPWR rail centre, li1 rail 2.295..2.465, one mcon per site
    2.10 ┤ pdiff top (pdiff_top)
         │   PMOS region (pdiff 1.44..2.10 at most: W <= 0.66)
    1.585┤ npc band top (npc_hi; only where a poly licon sits near a left/right edge)
    1.44 ┤ lowest pdiff bottom (nwell_y + 0.31)
    1.315┤ psdm band bottom (psdm_bot = 1.44 - 0.125)
    1.13 ┤ nwell bottom (nwell_y)                 gap: gate contacts, poly crossings
    0.915┤ nsdm band top (nsdm_top = 0.79 + 0.125)
    0.79 ┤ highest ndiff top (nwell_y - 0.34); npc band bottom (npc_lo)
         │   NMOS region (ndiff 0.28..0.79 at most: W <= 0.51)
    0.28 ┤ ndiff bottom (ndiff_y)
    0.00 ┼ cell bottom edge = VGND rail centre, li1 rail -0.085..0.085, one mcon per site
   -0.19 ┤ nsdm band bottom (0.19 past the edge)
   -0.24 ┴ VGND met1 rail bottom

## Row template values (`vd::row`)

| name | value | why / kit rule served |
|---|---|---|
| `site_name` | `voltdom_site` | LEF site every cell uses (`property LEFsite`); the tech LEF of a flow must define it as 0.46 x 2.38 |
| `site_width` | 0.46 | the kit's li1 and met2 vertical track pitch (unithd is 0.46 wide too), so cell edges and pins land on tracks |
| `pitch` | 0.34 | met1 horizontal routing pitch of the kit (tech LEF) |
| `height` | 2.38 | 7 met1 pitches (7 x 0.34), one pitch lower than the kit's 2.72 (unithd, 8 pitches) |
| `rail_m1` | 0.48 | met1 VPWR/VGND rails, centred on the cell edge (-0.24..0.24, 2.14..2.62), as the kit; half of each rail belongs to each of two rows that share it after an MX flip. Wide for IR drop and EM; well above m1.1 (0.14) |
| `rail_li` | 0.17 | li1 rail under the met1 rail, li.1 minimum width, centred on the edge; the kit does the same; joined to met1 by one mcon (ct.1, 0.17) per site at x = 0.23 + 0.46 k, the mcon inside met1 by m1.4/m1.5 |
| `nwell_y` | 1.13 | nwell lower edge: ndiff must stay 0.34 away (diff/tap.9, n+ diff to nwell), so ndiff top <= 0.79; the generated PFET wants its own well 0.18 beyond pdiff (diff/tap.8) and its poly end cap 0.13 beyond that, so pdiff bottom >= 1.13 + 0.31 = 1.44 keeps the generator's well inside the row's |
| `nwell_ext` | 0.19 | nwell overhang past left, right and top edges (as the kit, -0.19..w+0.19, up to h+0.19): abutting cells' wells overlap instead of leaving a notch, the two wells of MX-flipped rows meet at the shared VPWR rail (2.57 = 2.38 + 0.19, mirrored 2.19), and an n-tap near a cell edge keeps diff/tap.10 (0.18 well enclosure) |
| `ndiff_y` | 0.28 | ndiff lower edge: the li1 over an NMOS drain contact (which starts about at the diffusion edge) must clear the VGND li1 rail (top 0.085) by li.3 (0.17): 0.085 + 0.17 = 0.255, rounded up to 0.28 |
| `pdiff_top` | 2.10 | mirror of `ndiff_y` under the VPWR li1 rail (2.295 - 0.17 = 2.125, rounded to 2.10) |
| `tap_pitch` | 25.76 | 56 sites. LU.2 (n-diffusion to p-tap) and LU.3 (p-diffusion to n-tap) allow at most 15 um; Magic measures from the tap's licon centre. With a `voltdom__tap_1` (ptap and ntap in one site, licon at x = 0.23) every 25.76 um, the farthest diffusion is half a pitch, 12.88 um, from a tap: 2.1 um margin for the end of a row, where the last tap may sit short of the row end |

Derivation of the tap pitch: taps at x = 0 and x = P (both with licon centre 0.23 into their site) leave a
diffusion at most P/2 from the nearer licon centre; P/2 <= 15 gives P <= 30 um = 65 sites. 56 sites (25.76 um)
leaves room for the half-site of a tap's own width, a cell edge that does not line up with the midpoint, and
rows whose last tap is up to ~2 um short of the row end. The kit's flow is more conservative (taps at most
~13 um apart); a flow may place voltdom taps closer, never farther.

Lateral rule: every diffusion stays >= 0.135 from the left/right cell edge (half of diff/tap.3, 0.27), so any
two cells abut with legal diffusion spacing; poly, li1 and metal keep at least half their spacing rules to the edge
for the same reason.

## Design rules used by the drawing procedures (`vd::rules`)

| name | value | kit rule |
|---|---|---|
| `grid` | 0.005 | x.1 manufacturing grid; `vd::rect` refuses off-grid coordinates |
| `poly_width` | 0.15 | poly.1a minimum poly width |
| `poly_space` | 0.21 | poly.2 poly spacing |
| `poly_diff` | 0.075 | poly.4 spacing of field poly to diffusion |
| `licon_size` | 0.17 | licon.1 exact licon size |
| `licon_space` | 0.17 | licon.2 licon spacing |
| `poly_licon` | 0.05 | licon.8 poly enclosure of a poly licon |
| `poly_licon_1d` | 0.08 | licon.8a poly enclosure on two opposite sides |
| `licon_diff` | 0.19 | licon.14 poly licon to diffusion spacing (to P+ diffusion the deck wants 0.235, licon.9 + psdm.5a: not in the table, see below) |
| `li_width` | 0.17 | li.1 li1 width |
| `li_space` | 0.17 | li.3 li1 spacing |
| `li_licon_1d` | 0.08 | li.5 li1 enclosure of licon on two opposite sides |
| `mcon_size` | 0.17 | ct.1 exact mcon size |
| `m1_width` | 0.14 | m1.1 metal1 width |
| `m1_space` | 0.14 | m1.2 metal1 spacing |
| `m1_mcon` | 0.06 | m1.5 metal1 enclosure of mcon on two opposite sides |
| `via1_size` | 0.15 | via.1a exact via1 size |
| `m1_via1_1d` | 0.085 | via.5a metal1 enclosure of via1 on two opposite sides |
| `m2_via1_1d` | 0.085 | m2.5 metal2 enclosure of via1 on two opposite sides |
| `diff_nwell` | 0.34 | diff/tap.9 n+ diffusion to nwell spacing (sets the 0.79 ndiff top) |
| `nwell_pdiff` | 0.18 | diff/tap.8 nwell enclosure of p+ diffusion |
| `nwell_ntap` | 0.18 | diff/tap.10 nwell enclosure of n+ tap |
| `w_min` | 0.42 | diff/tap.2 allows 0.15; 0.42 is the kit's smallest 1.8 V transistor width, kept as the library floor |
| `l_min` | 0.15 | poly.1a, minimum 1.8 V channel length |
| `latchup_dist` | 15.0 | LU.2 / LU.3 (see `tap_pitch`) |

## What `vd::finish` adds to every cell
li1 rails (0.17) and met1 rails (0.48) across the full width on both edges, one mcon per site on each rail, the
VGND/VPWR met1 pins (`inout`, `ground`/`power`), the nwell rectangle (-0.19, 1.13) .. (w + 0.19, 2.57), the body
labels VPB (on nwell) and VNB (on pwell), and the abstract properties `FIXED_BBOX` (0 0 w 2.38), `LEFclass`,
`LEFsite voltdom_site`, `LEFsymmetry "X Y"`, from which `lef write` takes SIZE, CLASS, SITE and SYMMETRY.

## Implant bands to the cell edges (issue 9)
A sign-off flow (ORFS `def2stream`, any KLayout merge of a DEF with the library's GDS) places each cell's own GDS and
adds nothing. Magic's `gds write` of a parent, by contrast, adds nsdm/psdm/npc patches between its subcells, so an
array or macro written by Magic could be clean while the cells' own GDS, merged, had 1,180 violations (nsdm.1,
psdm.1, npc.2 at the junctions: Magic draws nsdm/psdm 0.125 around each diffusion, which stopped up to 0.25 short
of the cell edge). Now every cell's own GDS carries its implants to its left and right edges, as the kit's cells do,
and two cells abut in any orientation, in N and MX rows, with no shape from a parent. `vd::implants` (called by
`vd::finish`) draws them as mask hints (`MASKHINTS_NSDM`, `MASKHINTS_PSDM`, `MASKHINTS_NPC`), which Magic adds to
the implants it derives; Magic 8.3 saves these properties with empty values, so `vd::save` writes them back into the
.mag file, and `scripts/build_cell.tcl` writes the GDS from the saved cell (in the drawing session Magic dropped
one of the tap's mask-hint rectangles).

| value (`vd::row`) | um | kit rule served |
|---|---|---|
| `implant_ext` | 0.19 | bands run 0.19 past the rail (cell edge), so the bands of MX rows overlap across a shared rail; the tap's rail strips (-0.19..0.19) are then 0.38 wide: nsdm.2/psdm.2 width (kit deck names: nsdm.1/psdm.1 spacing, nsdm.2/psdm.2 width, both 0.38) |
| `nsdm_top` | 0.915 | nsdm band -0.19..0.915 across the full width: highest ndiff top 0.79 + 0.125 (nsd.5a diff enclosure), so it holds every n+ implant Magic derives |
| `psdm_bot` | 1.315 | psdm band 1.315..2.57: lowest pdiff bottom 1.44 - 0.125 (psd.5a) |
| `sdm_encl` | 0.125 | nsd.5a/psd.5a implant enclosure of diff and tap (Magic grows diffusion by it) |
| `sdm_space` | 0.38 | nsdm.1/psdm.1 spacing: the tap's opposite implants keep it to the other cells' bands |
| `tap_y` | 0.52 | the tap's ptap (and mirrored ntap) centre: the 0.41 tap starts 0.315 = 0.19 + 0.125 above its rail |
| `tap_h` | 0.41 | tap height, licon 0.17 + 2 x 0.12 (licon.7) |
| `npc_licon` | 0.10 | Magic's npc around a poly licon (licon.6 asks 0.045) |
| `npc_space` | 0.27 | npc.2 spacing (npc.1 width is also 0.27) |
| `npc_lo`, `npc_hi` | 0.79, 1.585 | the npc band at the edges; it holds the npc of every poly licon that sits near an edge today (the tie cells' HI contact at 0.975, their LO contact at 1.40) |
| `npc_gate` | 0.09 | npc.4 npc to gate spacing: the cells with stubs have nFET diffusion up to 0.70 and pFET diffusion from 1.68 under them (0.09 and 0.095) |

Cells other than the tap: nsdm from -0.19 to 0.915 and psdm from 1.315 to 2.57, both from x = 0 to the cell width.
Between 0.915 and 1.315 there is no implant band (nwell edge, gate contacts). Two cells meet with one band; facing
bands of flipped rows overlap by 0.38 across the shared rail.

The tap (class `WELLTAP`, like the kit's tapvpwrvgnd) has the opposite implant around its taps: nsdm -0.19..0.19 along
VGND, psdm 0.19..0.85 over the ptap (0.315..0.725), nsdm 1.53..2.19 over the ntap (1.655..2.065), psdm 2.19..2.57 along
VPWR, all across its full width. Its psdm over the ptap touches a neighbour's nsdm band edge to edge (allowed: only
overlap is not) and keeps 1.315 - 0.85 = 0.465 >= 0.38 (psdm.1) from the neighbour's psdm band; its ntap nsdm keeps
1.53 - 0.915 = 0.615 from the nsdm band; its rail strips merge with the neighbours' bands and with the bands of a
flipped row; two taps side by side merge into the same four bands. `vd::implants` stops with an error if the tap's
implant edges would move off these.

npc (nitride poly cut) exists only around poly licons. A poly licon whose npc (licon + 0.10) comes within 0.27 of a
left or right edge gets a stub covering the whole band `npc_lo`..`npc_hi` from that edge to the far side of its npc;
`vd::implants` stops if such an npc does not lie inside the band. So at an edge npc is either exactly that band or
at least 0.27 away: two cells' npc merge into one rectangle or keep npc.2, in any orientation (MX rows flip the band
with the row, and all cells of a row are flipped alike). Stubs today: dfn_1 (left), spare_1 (both), tiehi_1 (left),
tielo_1 (both). A stub keeps 0.09 from its own cell's gates (npc.4, a kit rule that neither deck checks): in these
cells the diffusion under the stubs ends at 0.70 and starts at 1.68; `abut-npc4` measures it (a first band from 0.72
came 0.02 from four cells' nFET gates; the tie cells' HI contact moved up 0.07 so that the band could start at 0.79).

## How abutment is checked (`mk/abut.mk`)
- `abut-klayout`, `abut-magic`: `scripts/abut_merge.py` (KLayout Python) places every library cell's own
  `build/gds/<cell>.gds` with no parent shape: nodes (cell, N or MY), an Euler circuit through every ordered pair of
  nodes (all four orientation combinations, each cell beside itself, tap|tap included), cut into stretches with a tap
  at least every `tap_pitch` (the cell before a cut repeated after the tap), rows of about 200 um alternately N and
  MX so that they share VPWR and VGND, and every row placed once as an N row and once as an MX row (42 rows, 2,250
  instances). The script counts the pairs it placed and stops if one is missing. Then the kit deck
  (`sky130A_mr.drc`, feol beol offgrid, `<item>`s counted) and Magic `drc(full)` on the same GDS read into Magic
  (`scripts/drc_gds_magic.tcl`) run side by side; both must be 0. `abut-npc4`: npc within 0.09 of a gate on the
  same GDS (`scripts/npc_gate.py`), 0.
- `abut-macro-<m>`, `abut-block`: the Magic-written GDS of each macro and of the showcase block with every library
  cell's contents replaced by its own GDS (kit cells of `kit_chain` by the kit's GDS) and the nsdm/psdm/npc shapes
  of parent cells removed (`scripts/signoff_merge.py`; parents draw no diffusion, so any implant there is a Magic
  patch). This keeps the placement exactly as built and gives the GDS a sign-off stream would give. Both decks 0.
  The Magic-written GDS themselves stay checked by `macro-<m>` and `block-drc_*`.
- `damage-abut-nsdm`: srand4_1 with its nsdm pulled 0.1 um back from its left edge: the kit deck finds nsdm.1 at
  its junctions (Magic rebuilds implants from the diffusion types and cannot see implants); `damage-abut-diff`:
  fill_1 with an n+ diffusion 0.05 from its left edge: both decks find diff/tap.3; `damage-abut-signoff`: the
  sign-off merge of sr_chain with that srand4_1 fails in the kit deck, while Magic's own GDS of it is clean.
  `damage-abut-npc4`: tielo_1 with its npc stub grown down to 0.72 fails `npc_gate.py`. Each passes only if the real
  cells pass.

Measured here (8 cores shared with two other sessions): the cells' own GDS merged gave 590 kit-deck items before
this change (361 nsdm.1, 196 psdm.1, 33 npc.2; the same script on the old cells) and 0 after; Magic drc(full) 0
before and after (it derives implants). xc_chain signed off: 14 before, 0 after; showcase block 32 before, 0 after.
`abut-klayout`/`abut-magic` take 13.5 s wall; pinned to 2 cores (`taskset -c 0,1`) with the machine's load
average at 15, 42 s (25 s CPU).
