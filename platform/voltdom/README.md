# platform/voltdom: the voltdom cells in OpenROAD-flow-scripts

A platform folder for [OpenROAD-flow-scripts](https://github.com/The-OpenROAD-Project/OpenROAD-flow-scripts)
(ORFS): the voltdom dynamic-logic cells on their own 0.46 x 2.38 um row (`voltdom_site`) in SKY130.
Laid out as ORFS's own platforms (`config.mk` by flow stage, one Tcl file per concern), with voltdom's values.

| file | what |
|---|---|
| `config.mk` | views (`views/voltdom.lef`, `views/voltdom__tt_025C_1v80.lib`, the cells' GDS from `build/gds/`), site, tap cell, fillers, tie cells, routing layers met2..met4, pin access li1..met1 |
| `lef/voltdom_tech.tlef` | link to `views/voltdom.tlef` (OpenROAD names a LEF library after its file: tech and cell LEF both named `voltdom` collide) |
| `tapcell.tcl` | taps at both row ends and between, at `tap_pitch` of `tech/rules.tcl` |
| `pdn.tcl` | VPWR/VGND: met1 follow-pin rails, met4 straps, block supply pins on met4 |
| `make_tracks.tcl` | the track pitches and offsets of the tech LEF |
| `fastroute.tcl`, `setRC.tcl` | global-routing layers; wire RC from the tech LEF's layer values |
| `platform.tcl` | the library has no buffer: ORFS's buffer-inserting repair and clock-tree synthesis are replaced by a log line (the clock stays one routed net) |
| `voltdom.lyt` | KLayout LEF/DEF-to-GDS layer map (SKY130 GDS numbers) for ORFS's GDS merge |

## Use
Build the cells' GDS first (`make gds` in the voltdom folder; they go to `build/gds/`, never committed). Then,
with a gate-level netlist of voltdom cells (Yosys cannot map logic onto clocked dynamic gates, so a design
sets `SYNTH_NETLIST_FILES`; see `blocks/showcase/config.mk`):

```sh
mkdir -p build/orfs && cd build/orfs
make -f $FLOW_HOME/Makefile PLATFORM_DIR=$VOLTDOM/platform/voltdom DESIGN_CONFIG=$VOLTDOM/blocks/showcase/config.mk \
     WORK_HOME=$PWD gds
```

`VOLTDOM_BUILD` names voltdom's build folder if it is not `<voltdom>/build`. The flow times at the tt corner;
`VOLTDOM_LIB_SS`/`VOLTDOM_LIB_FF` name the other two views for sign-off. ORFS's own `make drc`/`make lvs` are not
set up: run the kit deck and netgen as `scripts/orfs_run.sh` does (checked in `make test`, see docs/orfs.md).
