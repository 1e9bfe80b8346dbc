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
    2.38 ┼ cell top edge = VPWR rail centre, li1 rail 2.295..2.465, one mcon per site
    2.10 ┤ pdiff top (pdiff_top)
         │   PMOS region (pdiff 1.44..2.10 at most: W <= 0.66)
    1.44 ┤ lowest pdiff bottom (nwell_y + 0.31)
    1.13 ┤ nwell bottom (nwell_y)                 gap: gate contacts, poly crossings
    0.79 ┤ highest ndiff top (nwell_y - 0.34)
         │   NMOS region (ndiff 0.28..0.79 at most: W <= 0.51)
    0.28 ┤ ndiff bottom (ndiff_y)
    0.00 ┼ cell bottom edge = VGND rail centre, li1 rail -0.085..0.085, one mcon per site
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

## Implant strips along the rails
Magic draws nsdm/psdm 0.125 around each diffusion, so the implants of two rows facing each other across a
shared rail would be 0.31 apart (nsdm.2/psdm.2 want 0.38), as the first abutment array showed. `vd::finish`
therefore adds mask hints (`MASKHINTS_NSDM`, `MASKHINTS_PSDM`) on every cell, the tap included: an nsdm strip
from y = -0.19 to 0.405 (`implant_ext`, `implant_strip` = ndiff_y + 0.125) and a psdm strip from 1.975 to
2.57, across the full width. Facing strips of flipped rows overlap, so the implants merge, as the kit's cells
do. The tap's own taps sit above the strips (`tap_y` = 0.735: the 0.41 tap starts 0.125 above the strip).
Magic 8.3 saves these properties with empty values, so `vd::save` writes them back into the .mag file.
