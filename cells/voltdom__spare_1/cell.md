# voltdom__spare_1 (and voltdom__spare_1_untied)

Spare-gate cell for metal-only ECOs: one inverter (IA -> IY), one NAND2 (NA, NB -> NY) and one NOR2
(OA, OB -> OY), all devices W=0.42 L=0.15, plus an internal ESD-safe tie-low pair:
PMOS source VPWR, gate LO, drain HI; NMOS source VGND, gate HI, drain LO (no gate on a rail).
In `voltdom__spare_1` every input is strapped to LO, so IY = NY = OY = 1 and nothing floats.
A metal-only ECO cuts the straps it needs and routes to the input/output pins.

- Size: 12 sites, 5.52 x 2.38 um. CLASS CORE.
- Pins of `voltdom__spare_1` (tied): outputs IY NY OY (li1, class output, use signal) and power VPWR VGND
  (met1 rails), VPB (nwell). The inputs IA NA NB OA OB are **not pins**: they are the internal LO net,
  named by `vd::node` labels on their li1 pads (0.33 x 0.17 on the poly contact, with an mcon and a 0.29
  met1 pad on top), so the LEF, the schematic and the Verilog model carry only outputs and power.
- Pins of `voltdom__spare_1_untied` (after the ECO): inputs IA NA NB OA OB (class input, use signal, on
  those same pads) plus the outputs and power above.
- LO distribution: met1 bus at y = 1.79..1.93 over the whole cell (0.21 below the VPWR rail).
  **Tie straps** = met1 stubs 0.14 wide from each input's met1 pad up to the bus (x = 0.32 IA,
  1.36 NB, 2.24 NA, 2.84 OA, 3.72 OB). Cutting a stub frees that input; the pad stays as the router's
  landing point.
- Layout (left to right): INV, NAND2 (NB at the VGND side of the series stack), NOR2 (OA at the VPWR
  side of the series stack), tie pair (nmos and pmos on separate half-height poly columns). The tie
  pmos's drain (HI) diffusion is carried left under no poly to x 4.175 (0.31 from the NOR2's pdiff), so
  the p+ implant is one shape without a notch below the rail strip (a 0.50 notch there made Magic's
  hierarchical GDS output add a psdm sliver 0.375 from it in the abutment array: psdm.1).
- Variant: `voltdom__spare_1_untied` is the same layout without the five straps (tie pair and bus
  stay). Built from the same `layout.tcl` when `::vd_untied` is 1 or env `VD_UNTIED=1`.

## Files
- `layout.tcl` drawing (both variants), `voltdom__spare_1.spice` / `voltdom__spare_1_untied.spice`
  hand schematics (tied one: every input gate on LO, ports outputs and power only), `voltdom__spare_1.v` /
  `voltdom__spare_1_untied.v` models, `build_variant.tcl` stop-gap build of the untied variant.

## Build and checks
    CELL=voltdom__spare_1 BUILD=$PWD/build scripts/magic.sh scripts/build_cell.tcl
    BUILD=$PWD/build scripts/magic.sh cells/voltdom__spare_1/build_variant.tcl   # untied
    CELL=<cell> BUILD=$PWD/build scripts/magic.sh scripts/drc_magic.tcl
    scripts/drc_klayout.sh $PWD/build/gds/<cell>.gds <cell> $PWD/build/drc/<cell>.lyrdb   # absolute paths
Status: Magic full DRC between taps 0, KLayout 0, netgen LVS "match uniquely" without property errors
for both variants.

## Known limitations
- VNB is labelled (vd::finish, on pwell) but Magic's `lef write` emits no VNB pin for this or any
  other voltdom cell; LVS and the netlists do have VNB.
- An ECO that cuts straps must also swap the instance to the untied abstract (input pins appear).
- bench/sims.py reads the tied cell's inputs from its Verilog model, which now has none: the bench
  reports "could not read inputs/outputs" for the tied cell until it accepts a model without inputs.

## Pin access (OpenROAD)
Access points OpenROAD's router finds on each pin, the cell alone on a row, signals met1-met5
(scripts/pin_access_drt.tcl, check access-voltdom__spare_1: at least 2 per pin):

| pin | use | access points | first points (layer x,y, um) |
|---|---|---|---|
| IY | SIGNAL | 5 | li1 0.690,0.510; li1 0.760,1.190; li1 0.760,1.530; li1 0.760,0.510; li1 0.760,0.850 |
| NY | SIGNAL | 6 | li1 1.800,1.190; li1 1.800,1.530; li1 2.240,0.510; li1 2.240,0.850; li1 2.300,0.510; li1 2.300,0.850 |
| OY | SIGNAL | 4 | li1 3.220,0.510; li1 3.280,1.190; li1 3.280,0.510; li1 3.280,0.850 |
