# voltdom__spare_1 (and voltdom__spare_1_untied)

Spare-gate cell for metal-only ECOs: one inverter (IA -> IY), one NAND2 (NA, NB -> NY) and one NOR2
(OA, OB -> OY), all devices W=0.42 L=0.15, plus an internal ESD-safe tie-low pair:
PMOS source VPWR, gate LO, drain HI; NMOS source VGND, gate HI, drain LO (no gate on a rail).
In `voltdom__spare_1` every input is strapped to LO, so IY = NY = OY = 1 and nothing floats.
A metal-only ECO cuts the straps it needs and routes to the input/output pins.

- Size: 12 sites, 5.52 x 2.38 um. CLASS CORE.
- Pins (li1): inputs IA NA NB OA OB (class input, use signal; each a 0.33 x 0.17 li1 pad on the poly
  contact, with an mcon and a 0.29 met1 pad on top), outputs IY NY OY (class output, use signal).
  Power: VPWR VGND (met1 rails), VPB (nwell), VNB (pwell).
- LO distribution: met1 bus at y = 1.79..1.93 over the whole cell (0.21 below the VPWR rail).
  **Tie straps** = met1 stubs 0.14 wide from each input's met1 pad up to the bus (x = 0.32 IA,
  1.36 NB, 2.24 NA, 2.84 OA, 3.72 OB). Cutting a stub frees that input; the pad stays as the router's
  landing point.
- Layout (left to right): INV, NAND2 (NB at the VGND side of the series stack), NOR2 (OA at the VPWR
  side of the series stack), tie pair (nmos and pmos on separate half-height poly columns).
- Variant: `voltdom__spare_1_untied` is the same layout without the five straps (tie pair and bus
  stay). Built from the same `layout.tcl` when `::vd_untied` is 1 or env `VD_UNTIED=1`.

## Files
- `layout.tcl` drawing (both variants), `voltdom__spare_1.spice` / `voltdom__spare_1_untied.spice`
  hand schematics (tied one: zero-ohm straps LO-to-input, which netgen removes), `voltdom__spare_1.v` /
  `voltdom__spare_1_untied.v` models, `build_variant.tcl` stop-gap build of the untied variant.

## Build and checks
    CELL=voltdom__spare_1 BUILD=$PWD/build scripts/magic.sh scripts/build_cell.tcl
    BUILD=$PWD/build scripts/magic.sh cells/voltdom__spare_1/build_variant.tcl   # untied
    CELL=<cell> BUILD=$PWD/build scripts/magic.sh scripts/drc_magic.tcl
    scripts/drc_klayout.sh $PWD/build/gds/<cell>.gds <cell> $PWD/build/drc/<cell>.lyrdb   # absolute paths
Status: Magic full DRC between taps 0, KLayout 0, netgen LVS "match uniquely" without property errors
for both variants.

## Known limitations
- The tied cell has five port labels on one net. Magic's `lef write` then emits only IA (carrying all
  LO geometry) and drops NA NB OA OB **and VNB**; `ext2spice` without `lvs` (the .pex.spice) keeps
  only `IY NY OB OY VGND VPWR VPB VNB` as ports. Use the untied LEF as the abstract for both
  (same footprint and pins) and instantiate the tied .pex by its own port order.
- Tied cell inputs must stay unconnected until their strap is cut (they are driven low internally).
