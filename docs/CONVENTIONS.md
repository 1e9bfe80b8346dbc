# voltdom conventions (for everyone writing cells, checks and benches)

- Tech: Magic 8.3 + sky130A. `export PDK_ROOT=/opt/pdk PDK=sky130A`. All generated files go to `build/` (git-ignored).
- Rules and row template: `tech/rules.tcl` (dict `vd::rules`, `vd::row`). Library: `lib/voltdom.tcl` (namespace `vd`).
  Row: height 2.38 um, site `voltdom_site` 0.46 x 2.38, met1 rails 0.48 centred on y=0 (VGND) and y=2.38 (VPWR),
  li1 rails 0.17 centred on the edges, one mcon per site on each rail, nwell from y=1.13 to 2.57 and 0.19 past left/right.
  ndiff lower edge at y>=0.28, pdiff upper edge at y<=2.10; ndiff top <= 0.79, pdiff bottom >= 1.44.
  Keep every diffusion >= 0.135 um from the left/right cell edge (diff/tap.3 across abutment).
- Transistors: only `vd::nmos xc ybottom w ?l?` / `vd::pmos xc ytop w ?l?` (kit generator, flattened).
  A generated device is 0.29 (contact column) + L + 0.29 wide; diffusion contact centres at xc +- (L/2 + 0.145).
  Two devices sharing a contact column sit `vd::gate_pitch` = 0.44 um apart (series stacks, parallel fingers), or one
  routing track (0.46) apart when their gates carry input pins that should sit on the li1/met2 tracks (x = 0.23 + 0.46 k;
  the SR _1 pull-down rows, `sr::pd_x`): their generated contact columns then merge into one 0.19 wide contact that Magic
  writes as one licon.
  The generator puts li1 (0.17 wide) over each diffusion contact column; wire to it with `vd::li`.
- Wiring: `vd::rect layer x1 y1 x2 y2`, `vd::li x y x y ...`, `vd::m1 ...`, `vd::polycon x y ?v|h?` (poly+licon+li pad),
  `vd::mcon x y`, `vd::tap n|p x y h`, `vd::pin NAME layer x1 y1 x2 y2 class use` (class input/output/inout, use signal/power/ground/clock),
  `vd::node NAME layer x y` (names an internal net, e.g. the dynamic nodes X / X_N, for netlists and benches).
  `vd::welltap x` draws a well tap (the tap cell's taps and implant pattern) in the site from x inside a cell wider than
  half a tap stretch; its schematic then draws the VPWR/VPB and VGND/VNB shorts as 0-ohm resistors, like voltdom__tap_1.
  `vd::transform ox sx` draws what follows shifted and/or mirrored (a dual-rail pair draws its second rail with the
  first rail's code, mirrored from the right edge); families of cells share their drawing code in `lib/domino/`
  (`sr.tcl`: every SR-Domino cell). Signal pins on li1 rectangles as the kit does. Finish with `vd::finish "CORE ..."` (draws rails, nwell, VPB/VNB, LEF props).
  Coordinates must be on the 0.005 grid. lib/voltdom.tcl and tech/rules.tcl serve every cell: a change there rebuilds all cells, so run
  `make test` after it.
- Cell folder `cells/<cell>/`: `layout.tcl` (purpose line first), `<cell>.spice` hand-written schematic (written from the
  circuit, never from the extraction; kit device names sky130_fd_pr__nfet_01v8 / pfet_01v8 with w= l= in um, ports
  VGND VNB VPB VPWR plus signals), `<cell>.v` Verilog model with power pins and `default_nettype none`, `cell.md` description.
  Cell names start with `voltdom__` and end in a drive/width suffix (`_1`, `_2`, ...).
- Build one cell: `CELL=<cell> BUILD=$PWD/build scripts/magic.sh scripts/build_cell.tcl` -> build/{mag,gds,lef,spice}/;
  `build/spice/<cell>.lvs.spice` (for LVS) and `<cell>.pex.spice` (with parasitic caps, for simulation).
  Magic DRC between two taps: `CELL=<cell> BUILD=$PWD/build scripts/magic.sh scripts/drc_magic.tcl` -> build/drc/<cell>.magic.rpt.
  KLayout deck: `scripts/drc_klayout.sh build/gds/<cell>.gds <cell> build/drc/<cell>.lyrdb` prints the violation count.
- Results of checks: each check writes lines `PASS <check> <detail>` or `FAIL <check> <detail>` into a file
  `build/results/<something>.res`; `make test` counts them and ends with `N passed, N failed`.
- ngspice: `.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt` (fast to load; use $PDK_ROOT in files).
  Load models once per session and run many analyses in it.
- Sizes in schematics: a hand-written schematic writes each size held in tech/domino.tcl as a placeholder,
  e.g. `w={keeper_w} l={keeper_l}`; the LVS check fills it in (scripts/schematic.tcl), so a size changed in
  tech/domino.tcl changes layout and schematic together. SPICE node names are case-insensitive: never name
  an internal node like a port in another case.
- Variants: `cells/<folder>/variants` lines `<cell> VAR=value ...` build extra cells from the same layout.tcl
  (they are gated but not library cells), e.g. the un-tied spare and damaged copies used by tests.
- KLayout script: pass absolute paths to scripts/drc_klayout.sh.
