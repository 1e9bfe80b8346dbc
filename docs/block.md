# Views and the showcase block (issue 5, LEF / Verilog / block parts)

## Views
- `views/voltdom.lef`: Magic's `lef write` of every library cell, assembled by `scripts/lef_assemble.sh`
  (`make lef-update`). Pins on their real shapes (li1 signal pins, met1+li1 rails), OBS on li1/met1,
  `SITE voltdom_site`, `SYMMETRY X Y`, VPWR/VPB `USE POWER`, VGND/VNB `USE GROUND`, `ANTENNAGATEAREA`
  on inputs and `ANTENNADIFFAREA` on outputs; the tap has only VPWR/VGND (its wells are joined inside).
- `views/voltdom.tlef`: our technology LEF, written for voltdom: `SITE voltdom_site` 0.46 x 2.38, the
  SKY130 layers nwell..met5 with rule values (rule names in comments), one-cut vias and via-array rules.
  The via1 shapes keep met1 0.26 wide in x (the xc cells' li1 inputs are only 0.44 um apart).
- `views/voltdom.v`: every library cell's model (`cells/<cell>/<cell>.v`, variants excluded) in one file,
  `scripts/block_verilog.sh` (`make verilog-update`).

## Block `blocks/showcase`
`showcase.v` uses every library cell (xc NAND4/NOR4, SR AND4/OR4, two dfn, tie hi/lo, spare, diode, fill,
decap); `flow.tcl` is a plain OpenROAD script: 7 rows of 66 sites (5 before the dual-rail AND2/XOR2/MAJ3 joined), taps (`tapcell`, taps at both row ends,
gaps measured against `tap_pitch` 25.76), met1 follow-pin rails + met4 straps, IO pins, global/detailed
placement, filler (decap_8, decap_4, fill_2, fill_1), global and detailed routing (signals met2..met4, met1
only for pin pads). `scripts/block_run.sh showcase` runs it into `build/block/showcase/`, merges the routed
DEF with the cells' `.mag` in Magic (`scripts/block_magic.tcl`: GDS, full DRC, flat extraction), runs the
KLayout deck on that GDS and netgen LVS against OpenROAD's `write_verilog -include_pwr_gnd` netlist plus
the cell schematics (`scripts/block_lvs.sh`). About 25 s on this machine (router 14 s).

Known limit (cell issue, reported, not fixed here): the router finds no access point on `voltdom__xcnand4_1`
Y_N and `voltdom__xcnor4_1` Y (li1 pin in a met1 pocket closed on four sides by the cell's own met1), so
the block leaves those two outputs open. With met1 routing allowed or wide-met1 via1 shapes the router left
11..26 spacing violations at the xc cells' inputs (li1 pins 0.44 apart against the 0.46 met2 pitch).

## Checks (`make test`, `mk/block.mk`; `make block` runs only the block)
| result | passes when |
|---|---|
| `verilog-views` | views/voltdom.v equals the regenerated file and iverilog compiles it |
| `lef-pins` | `scripts/lef_pins.py` (KLayout): each LEF pin RECT lies on drawn shapes of its layer in the cell's GDS, those shapes carry that pin's label and no other pin's, every layout pin label is covered by its LEF pin |
| `lef-pins-damage` | copies with xcnand4 pin A moved 0.6 um off its shape and onto pin B's shape both fail, the real LEF passes |
| `lef-tlef` | the tech LEF's site equals `vd::row` (name, width, height) |
| `block-routed` | the flow finished with 0 detailed-route violations |
| `block-taps`, `block-cells` | every row's tap gaps <= tap_pitch; every library cell is in the routed netlist |
| `block-drc_magic`, `block-drc_klayout`, `block-lvs` | 0 Magic drc(full) errors, 0 KLayout items, netgen "match uniquely" without property errors |
| `block-damage` | u_nand moved 0.23 um in the DEF fails both DRC decks; u_and A/B swapped in the netlist fails LVS |
| `block-sta-<corner>`, `block-sta-damage` | `scripts/block_sta.sh` (OpenSTA, `blocks/showcase/sta.tcl`) on the routed netlist with each Liberty view and `blocks/showcase/showcase.sdc` (clk 10 ns; inputs 1 ns after the falling edge, outputs 1 ns before the rising edge): no read/link error or warning, `check_setup` lists no signal endpoint (VPWR/VGND ports excepted), worst setup and hold slack >= 0; the PASS line gives the setup slack and critical path. Damage: the SDC at 0.4 ns must give negative slack |

Timed (block-sta): pin capacitances only (no parasitics), ideal clock; domino->domino paths are timed as the Liberty models them (CLK-edge arcs, next-cycle setup), the real one-phase wave is not; the open xc outputs (u_nand Y_N, u_nor Y) drive nothing and are no endpoints, output `s` is a spare-cell constant.
Open finding: `u_or/A` is unconstrained at every corner, so block-sta-<corner> FAILs: the only u_nor CLK->Y_N arc has `when : "A&!A_N&!B&!B_N.."`, false under the block's tie-hi on B_N/C_N/D_N, and OpenSTA disables it (fix belongs in bench/liberty/char.py; not waived here).
