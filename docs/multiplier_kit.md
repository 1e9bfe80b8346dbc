# The kit reference multipliers and the multiplier bench (issue 13)

The 4x4 multiplier of issue 13 is measured against the same multiplier in the kit's `sky130_fd_sc_hd` cells, in two
versions, each placed and routed by OpenROAD on the kit's rows, extracted by Magic with parasitic capacitances and
simulated by `bench/mult`. The domino multiplier (macros/wallace4, another branch) joins the bench with one line
(below). Results: `make mult` writes `build/mult/multiplier.{md,csv,svg}` (`make reports-update` copies them to
`reports/`).

Both have the ports `CLK A0..A3 B0..B3 P0..P7 VPWR VGND`: a[3:0] and b[3:0] into `dfxtp_1` launch registers,
p[7:0] from `dfxtp_1` capture registers (rising edge).

## (a) mult_kit_hand: the Wallace tree written by hand (`blocks/mult_kit/mult_kit_hand.v`)

Partial products `pp<i><j> = a<i> & b<j>` (16 `and2_1`) in column i+j: heights 1 2 3 4 3 2 1 (columns 0..6).
Reduction rule (greedy, Wallace's): in every stage and every column, each full group of three bits goes into a full
adder (`fa_1`, sum in the column, carry to the next), a pair left over into a half adder (`ha_1`), a single bit
passes; stages repeat until no column holds more than two bits.

| stage | column 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | adders |
|---|---|---|---|---|---|---|---|---|---|
| in | pp00 | pp01 pp10 | pp02 pp11 pp20 | pp03 pp12 pp21 pp30 | pp13 pp22 pp31 | pp23 pp32 | pp33 | | |
| 1 | pass | HA h11(pp01,pp10) | FA f12(pp02,pp11,pp20) | FA f13(pp03,pp12,pp21), pp30 passes | FA f14(pp13,pp22,pp31) | HA h15(pp23,pp32) | pass | | 3 FA, 2 HA |
| heights after 1 | 1 | 1 | 2 | 3 | 2 | 2 | 2 | 0 | |
| 2 | pass | pass | HA h22(s12,c11) | FA f23(s13,pp30,c12) | HA h24(s14,c13) | HA h25(s15,c14) | HA h26(pp33,c15) | | 1 FA, 4 HA |
| heights after 2 | 1 | 1 | 1 | 2 | 2 | 2 | 2 | 1 | |
| CPA (ripple) | P0 = pp00 | P1 = s11 | P2 = s22 | HA r3(s23,c22) | FA r4(s24,c23,k3) | FA r5(s25,c24,k4) | FA r6(s26,c25,k5) | XOR2 r7(c26,k6) | 3 FA, 1 HA, 1 XOR2 |

(`s`/`c` = sum/carry of the adder named; `k` = the ripple carry.) Column 7 takes an `xor2_1`: the product is below
256, so its carry out is never used. Totals: 16 `and2_1`, 7 `fa_1`, 7 `ha_1`, 1 `xor2_1`, 16 `dfxtp_1` = 47 cells,
656.9 um2 of cells (336.6 um2 without the registers). The domino macro should use the same stages so that the
comparison is of the circuit style, not of the tree.

## (b) mult_kit_synth: yosys `synth` of `p = a * b` (`blocks/mult_kit/mult_kit_rtl.v`)

`synth -top`, `dfflibmap` and `abc` on `sky130_fd_sc_hd__tt_025C_1v80.lib`, with the lpflow and probe cells kept out
(as ORFS's sky130hd `DONT_USE_CELLS`). Yosys 0.69 on this machine: 71 cells, 723.2 um2; without the 16 `dfxtp_1`:
**55 cells, 402.9 um2** (the public report quoted in the issue: about 60 cells and 532 um2). Cells: 15 nand2_1,
8 xnor2_1, 5 nor2_1, 4 maj3_1, 4 xor2_1, 3 nand3_1, 2 each of xnor3_1, xor3_1, and2_0, o21a_1, one each of
a211oi_1, a21oi_1, a22oi_1, clkinv_1, nor2b_1, nor3_1, nor4_1, or3_1 (`build/mult_kit/synth/synth.txt`).

## Place, route, extract, check (`blocks/mult_kit/run.sh hand|synth`, one `make` target each)

- **OpenROAD** (`blocks/mult_kit/flow.tcl`, a plain script on the ORFS `sky130hd` platform files in
  `$FLOW_HOME/platforms/sky130hd`): `unithd` rows at 40 % utilization, the platform's tracks, `tapvpwrvgnd_1` every
  14 um, the project's power grid (`scripts/block_power.tcl`), pins on met2/met3, global and detailed placement,
  kit decap/fill, global and detailed route on met1..met4. No clock tree (CLK drives the 16 registers; the bench
  drives CLK through one kit clock buffer, as for every implementation).
- **Magic** (`blocks/mult_kit/magic.tcl`): the DEF with the kit's own `.mag` layouts read from `PDK_ROOT` (never
  copied), GDS written, `drc(full)`, flat extraction (`.lvs.spice`) and the same with parasitic capacitances
  (`.pex.spice`, `ext2spice cthresh 0`), as `scripts/build_macro.tcl` extracts the kit chain.
- **Checks** (`build/results/mult_kit-<impl>.res`): detailed route 0 violations, no DRT-0073, every multi-pin net
  wired; Magic `drc(full)` 0; the kit's KLayout deck (`scripts/drc_klayout.sh`) 0; netgen LVS of the extraction
  against OpenROAD's routed netlist with the kit's spice (`scripts/block_lvs.sh` with `CELL_SPICE`).
  Measured 2026-12-16: both pass; hand 956 devices, core 40.0 x 38.1 um, block 2553 um2; synth 1035 devices, core
  42.3 x 40.8 um, block 2758 um2. (The launch registers' outputs are `qa<i>`/`qb<j>`, not `a<i>`: netgen took
  `a0` and the port `A0` for one net and LVS failed.)
- `bench/mult/netnames.py probes` writes `probes.txt`: for each product bit, the names the capture register's D net
  may carry in the flat extraction (Magic names a net after one of its pins, e.g. `rp4.D` or `r4.SUM`).

## The bench (`bench/mult/mult_bench.py`, `mk/mult_kit.mk`)

Every implementation is an instance of its flat extraction with parasitic capacitances on its own supply; its clock
comes from a PULSE source through a kit `clkbuf_8` on a supply of its own; 5 fF on every P output. Data changes half
a period after the active edge. Corners: tt 1.80 V 25 C (clock `MULT_PERIOD` = 4 ns), ss 1.60 V 100 C
(`MULT_SS_PERIOD` = 8 ns). Runs in the measurement session of a corner:

| run | operands | what it gives |
|---|---|---|
| check | all 256 pairs in counting order (a = j mod 16, b = j / 16; each input bit a PULSE source) | every product right; delay of 255 transitions |
| random | `NRAND` = 32 LFSR pairs | energy per multiplication, delay |
| worst | a = b = 0 and a = b = 15 alternately (every input, partial product and register toggles) | energy, delay |

- **Products**: P of the pair launched at edge k is read 0.1 T before edge k+2 and must be above 90 % / below 10 % VDD.
- **Energy per multiplication** = (supply + clock driver supply) charge x VDD over the cycles after two warm-up pairs
  / their number; the clock driver's part is given too.
- **Delay** = buffered launch clock edge to the last crossing, into its final value, of 90 % (rising) or 10 %
  (falling) VDD by any capture D net; the slowest transition of all runs.
- **fmax**: a second session per corner (`mult_bench.py fmax`): bisection (`FMAX_STEPS` = 7, geometric, between
  `FMAX_PMIN` = 0.3 ns and the corner's clock) replaying the 8 slowest transitions of the measurement session's runs (each as
  its word pair, slowest first; a transition found in two runs may come twice), every product of that sequence
  checked at each trial; data changes 0.4 p after the launch edge (at 0.5 p its PWL corner met the clock's falling
  edge within rounding and ngspice aborted with "timestep too small"). A trial that ngspice aborts makes no fmax
  (`FAIL mult-fmax-*`), rather than counting as a failing period. This is the fmax of the critical transitions found
  at the measuring clock, not a re-check of all 256 products at fmax.
- **Area**: the netlist's cells (kit blocks: taps and fillers excluded, `area.txt`); a tiled macro: its box
  (`size_um` of its `.magic.rpt`). The routed block's box is in the table too.
- **Settings**: the random, worst and fmax runs at the energy bench's checked settings (`ENERGY_FAST`: TSTEP=100p,
  trtol=1, reltol=3e-4); the 256-product check at ngspice's default tolerances (a function check; half the time);
  KLU solver (a third faster than Sparse on these netlists).
- **Sessions**: one per corner *and implementation*, each a make target (make's -j runs them side by side). One
  session holding every implementation was the plan, but ngspice's subcircuit expansion grows much faster than the
  netlist: one flat multiplier takes 13 s to expand, three in one deck 195 s of a 208 s session. Every session uses
  the same clock, sources and settings.
- **Clock of a domino implementation**: each implementation line gives its launch/capture edge (`rise`/`fall`) and
  its duty (the fraction of the period the clock is high), so a domino macro with falling-edge registers and
  precharge in the low phase is driven as it needs.

## Adding an implementation (one line in mk/mult_kit.mk)

```
MULT_IMPLS += wallace4_sr|$(B)/macros/voltdom__wallace4_sr.pex.spice|macros/wallace4/probes_sr.txt|$(B)/macros/voltdom__wallace4_sr.magic.rpt|fall|0.5
```
Fields: name | flat netlist with parasitics (`.subckt` ports exactly `CLK A0..A3 B0..B3 P0..P7 VPWR VGND`, any order)
| probe file (8 lines `P<k> alias ...`: the names the capture register D net of bit k may have in that netlist,
e.g. `P3 cap3.D s3.Y`) | area file (`cells_um2 X`, or a `size_um W H` line) | edge | duty. The first line is
the reference of the ratios (kit_hand). The netlist file becomes a prerequisite of its sessions; `make mult` and
`make test` (the short check) pick it up.

## make test (`build/results/mult-quick.res`)
`MULT_QUICK_N` = 4 LFSR pairs at the measuring clock, ngspice's default tolerances, every implementation at tt and
ss (one session each) and the damaged copy at tt: `kit_handbad` = the hand multiplier's extraction with the drain and
source terminals on r4's SUM and COUT nets exchanged (`netnames.py swap`: one sum output swapped; gates and
capacitances stay). It must fail the product check: it does (7 wrong bits in the 4 pairs). Measured cost below.

## Measured (2026-12-16, `make -j2 mult`; reports/multiplier.md)
Both kit multipliers compute all 256 products right at tt (4 ns clock) and ss (8 ns), and the random and worst
runs too. Per multiplication, random operands: hand 1787 fJ at tt (1407 at ss), synth 2019 fJ (1.13x; 1594 at ss);
worst case 2528 / 2977 fJ (1.18x). Delay (slowest transition, `13x9 -> 14x9` for hand: a long ripple): hand 3155 ps
at tt (5310 at ss), synth 2649 ps (0.84x; 4325 at ss). Cell area: hand 656.9 um2, synth 723.2 um2 (1.10x). So
the hand Wallace tree is the smaller and lower-energy reference, yosys/abc's netlist the faster one; the ratios of
the domino multiplier are given to kit_hand (the same tree), and the synth row shows how far a synthesized design
differs. fmax: hand 325 MHz at tt, 188 MHz at ss; synth 382 MHz at tt (1.18x), 231 MHz at ss (1.23x). The tt
figures come from trials with data at 0.5 p (before the 0.4 p change, which the ss trials needed).

Cost on this shared 8-core machine (load 20 to 23 from the other helpers): each measurement session 25 to 37 min
wall (about 15 to 20 min CPU; the 256-product run is about 9 min CPU of it at tt). `make test`'s part
(`taskset -c 0,1 make -j2 B=<empty> stage-mult_kit`, both builds and the five short sessions, 6 pairs then):
746 s wall, 376 s CPU; with 4 pairs a short session takes about 47 s CPU (of it about 20 s loading and expanding
the netlist), the hand block's route about 60 s CPU (pin access of fa_1/ha_1), the synth block's about 35 s.
