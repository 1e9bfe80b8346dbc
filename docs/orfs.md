# OpenROAD-flow-scripts platform and its check (issue 10, "for users")

`platform/voltdom/` is a platform folder for ORFS (see its README.md); `blocks/showcase/config.mk` is the
design config of the showcase block (the netlist, SDC and floorplan of `blocks/showcase/flow.tcl`).

## The check (`make test`, `mk/orfs.mk`; `make orfs` runs only this)
`scripts/orfs_run.sh` runs `make -f $FLOW_HOME/Makefile ... gds` into `build/orfs/` from scratch (synthesis is
the netlist copy, then floorplan, taps, power grid, placement, the skipped clock tree, global and detailed route,
filler, ORFS's finish and its KLayout GDS merge of the cells' own GDS), `NUM_CORES` from `nproc`, then:

| result | passes when |
|---|---|
| `orfs-route` | the detailed router's last iteration reports 0 violations, `5_route_drc.rpt` lists none, no `DRT-0073` (no access point) in the route log, no unrouted net; the line gives the instance count and the ORFS wall time |
| `orfs-drc_klayout` | ORFS's `6_final.gds`: `sky130A_mr.drc` with feol, beol, offgrid: 0 items |
| `orfs-drc_magic` | the same GDS read into Magic (no .mag of ours): `drc(full)` 0 errors |
| `orfs-lvs` | Magic's flat extraction of that GDS against the routed netlist (`write_verilog -include_pwr_gnd` from `6_final.odb`) with the cell schematics: netgen "match uniquely", no property errors (`scripts/block_lvs.sh`; ORFS's `make lvs` fails as installed) |
| `orfs-damage` | the GDS with `voltdom__xcnand4_1` moved 0.23 um fails both decks; the netlist with u_and A/B swapped fails LVS; copies of the route log with a DRT-0073 line and with violations left fail the route check |

Measured here (2026-12-16): with `taskset -c 0,1` (NUM_CORES=2) ORFS took 65..77 s and `make orfs` 95..105 s
(the rest: both decks and Magic on the GDS and its damaged copy, LVS twice); ORFS's own stages take about 15 s of
that (its per-step elapsed table), the rest is start-up between steps (sub-make, Python, OpenROAD start; not profiled);
unpinned on the shared 8-core machine 45..54 s for ORFS. Result: 0 violations, 73 instances (the netlist's 14 with its
two tie cells replaced by ORFS's tie-fanout repair with one per load, 4 tiehi and 4 tielo; 17 taps; 36 decap/fill
fillers), kit deck 0, Magic 0, LVS 199 devices.

## Why the platform differs from sky130hd
- No buffer, inverter or clock buffer in the library: `platform.tcl` replaces `repair_design` and
  `clock_tree_synthesis` with a log line (OpenROAD stops with RSZ-0022 / RSZ-0110 otherwise);
  `REMOVE_ABC_BUFFERS=1`, `DONT_BUFFER_PORTS=1`, `GPL_TIMING_DRIVEN=0`, `SKIP_INCREMENTAL_REPAIR=1` keep the
  other steps from inserting buffers. Timing is checked by OpenSTA on the routed netlist (`block-sta-*`).
- Signals on met2..met4 and pin access li1..met1 (`VIA_IN_PIN_*`): what `blocks/showcase/flow.tcl` found to
  route the xc cells' dense li1 inputs without spacing violations.
- `OMP_WAIT_POLICY=PASSIVE`: with NUM_CORES=8 on a busy machine OpenMP threads spinning in global placement
  took 20..40 s per placement of the 14-cell block; passive waiting brings it under 1 s.
- The showcase leaves `u_nand/Y_N` and `u_nor/Y` unconnected (see docs/block.md, DRT-0073 on those pins); the
  netlist is taken as it is, so this check routes what the plain-Tcl block routes.
