# Figures not yet met

The one list of targets named by the open issues that are not yet measured as met. `.ci/run` prints it.
A row leaves only when the figure is measured as met (quote the command in the commit). No tag or release
is cut while a row remains. Measured values are from the command in the last column, on the date given.

| figure | target | measured | where / command |
|---|---|---|---|
| keeper loop, tt table after one knob change (issue 10) | <= 60 s on 2 cores | 84 s wall, 76 s CPU, at load 22 (14:38) and 94 s wall, 87 s CPU, at load 18 (15:42), with about ten other processes pinned to the same two cores (`taskset -c 0,1 make -j2 measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.5` after a full `make measure`, 2026-12-16; before the routing and periodic-word changes of that afternoon 2 min 22 s, 77 s CPU at the same load); CPU parts: cells 2 s, macro 8 s, sessions 48 s, so about 35 s on two free cores, not measured on free cores | issue 10; docs/energy.md "The keeper loop after issue 11's changes" |
| `.ci/run` on 2 cores (issue 10) | <= 20 min | not measured on 2 cores since the multiplier, reliability and SR drives joined; a fresh clone on 8 shared cores (load 15 to 20) took 63 min 24 s with 12 464 s of CPU (909 passed, 0 failed; `git clone /work/main /tmp/u2; cd /tmp/u2; .ci/run`, main at cd95140, 2026-12-16), so 2 cores need at least 104 min; by stage (CPU s): routing 3 989 (random_s1_u60 alone 1 938, 27 min of it one 'stubborn tiles' iteration of the detailed router on 11 violations), the multiplier 1 818, Liberty 1 747, reliability 1 236, abutment 850, energy 812 | issue 10; `reports/ci-times.md` |
| SR-Domino energy/op vs kit chain, random, tt (issue 11) | <= 1.0x | 1.38x (358.5 / 260.3 fJ, `make -j2 measure`, stacked floorplan, 2026-12-16; was 1.47x); best sweep point 1.34x (299.3 / 223.4 fJ, DUTY 0.4, common clock, 6 random words, `make -j2 sweep`); of the 299 fJ the two registers take 114.5 and the clock driver 84.5, the stages 100 | `make measure`, `make sweep`, reports/energy.md |
| XC-Domino energy/op vs kit chain, random, tt (issue 11) | <= 1.3x | 1.86x (484.9 / 260.3 fJ, `make -j2 measure`, 2026-12-16; was 2.05x); best sweep point 2.09x (468.0 / 223.4 fJ, DUTY 0.4, common; the sweep's 6 random words give the kit chain less); registers 114.5, clock driver 97.0, stages 256.5 fJ | `make measure`, `make sweep`, reports/energy.md |
| fastest style fmax vs kit chain (issue 11) | >= 2.0x | 1.85x (XC, delayed clocks, DUTY 0.4: 952 / 515 MHz, tt, `make -j2 sweep`, 2026-12-16; common clock 0.77x, 395 MHz); footless XC delayed also 952 MHz | `make sweep`, reports/energy.md |
| fastest style evaluation delay vs kit propagation (issue 11) | <= 0.5x | 0.77x (XC eval 1642 ps / kit 2143 ps, random, tt, `make sweep`; the delayed scheme's evaluation waits for the delayed clocks: 0.79x) | `make measure`, `make sweep`, reports/energy.md |
| footless chains in the delayed scheme (issue 11) | LVS clean, measured | measured on macros that fail LVS (the hand schematics keep the foot): tt, DUTY 0.5: SR delayed 522.8 fJ/op, 872 MHz; XC delayed 1818 fJ/op, 952 MHz; stage 1, fed by the static launch register, conducts through precharge (about 500 fJ a cycle of static current); a footed first stage is needed | docs/energy.md, `bench/energy/sweep.sh` on `make B=build/footless FOOTED=0` macros |
| XC drive _4: voltdom__xcnand4_4, voltdom__xcnor4_4 with every check (issue 11) | drawn, all checks pass | not drawn: pd_w x 4 = 1.68 needs two 0.84 fingers per input; in one 2.38 row the series stack's fingers cannot be joined (nested poly or li joins need 4 levels above the diffusion, 2 fit), a double-height cell breaks the single-height abutment, array, access and block flows (2026-12-16) | cells/voltdom__xcnand4_2/cell.md; xc4.tcl |
| `make route` on 2 cores (issue 11, item 3) | whole stage < 5 min, all route checks passing | all 42 route checks pass; CPU of the detailed router per random block 309, 327, 1 312 and 1 938 s (s1_u40, s2_u40, s2_u60, s1_u60; fresh-clone `.ci/run`, 8 shared cores, 2026-12-16), so the stage needs about 65 min of CPU; the SR _1 inputs moved onto the router's tracks took random_s1_u40 from 415 to 352 s (helper run, load 7 to 13) but the 60 % blocks still end in a long 'stubborn tiles' iteration | docs/block.md, mk/route.mk |
| multiplier area vs kit (issue 13) | <= 1.0x | 2.70x: 1 773.6 um2 of cells in the OpenROAD wallace4_sr (126 cells without taps, fill, decap; 473.0 of it the 16 registers) against 656.9 um2 in the kit's hand multiplier (47 cells); routed die 5 825 against 2 553 um2 (2.28x) (`make wallace4-bench`'s area files from the fresh-clone run's routed netlists, 2026-12-16) | issue 13; docs/multiplier.md |
| multiplier delay vs kit (issue 13) | <= 0.5x | not measured by the bench yet (`make wallace4-bench`'s first tt session stopped at 38.8 ns, timestep too small, data edges on the clock's rising edge; fixed, rerun not finished this session); bound from the product checks: wallace4_sr gets 6 of 48 words wrong with a 5 ns clock at tt and all right at 10 ns, while the kit's hand multiplier runs at 325 MHz (3.1 ns, reports/multiplier.md), so its delay is above 1x | issue 13; docs/multiplier.md |
| multiplier energy/multiplication vs kit (issue 13) | <= 1.2x | not measured yet (same bench session as the delay row); the kit's hand multiplier at the domino's 10 ns clock: 1 787 fJ random, 2 531 fJ worst (`make wallace4-bench` kit session, tt, 2026-12-16) | issue 13; docs/multiplier.md |
| CI cost of the SR drive cells srand4/sror4 _2/_4 (issue 11, helper budget) | < 3 min added to `make test` on 2 cores | about 9 min: Liberty units +295 s, domino benches +104 s, abutment pairs +50 s, arrays +54 s, cell checks +35 s, kit-xor +3 s (`taskset -c 0,1 make -j2`, with and without the four cells, shared machine, 2026-12-16) | srdrive report; mk/liberty.mk, bench/domino |
| issue 13 additions to `make test` (mk/wallace4.mk) | < 4 min on 2 cores, 256 products at tt and ss included | 1 818 s of CPU (fresh-clone `.ci/run`, 2026-12-16): OpenROAD route of wallace4_sr 390 s CPU (1 451 s before the SR inputs moved onto the tracks), 16-word product sessions 491 s (tt, 10 ns) and 672 s (ss, 20 ns), the damaged copy 265 s; the 256-word sessions (about 45 and 90 min of CPU) run only in `make` | issue 13; mk/wallace4.mk, docs/multiplier.md |
| Tcl-tiled multiplier (issue 13) | macros/wallace4 tiled by Tcl, all checks | not built: lib/tile.tcl's router (one met3 trunk per net, met2 branches) gives up after 40 orderings on the 126-cell netlist (snaking rows of 70, 60 and 30 um, nets b_n_0, b_0, CLK; 45 um stopped at 900 s; each try 15-25 min of Tcl on this loaded machine); `make mult` reports mult-tile-sr FAIL | issue 13; macros/wallace4/wallace4.tcl |
| multiplier in the XC style (issue 13) | built and measured like the SR one | not built: macros/wallace4/xc.v and the cross-coupled cells (branch xcmult) not here yet; the generator takes the style | issue 13 |
| wallace4_sr works at the measuring clock (issue 13) | all 256 products right at tt and ss at the measuring clock | at 10 ns (tt) and 20 ns (ss), the multiplier's measuring clock now (W4_T, mk/wallace4.mk): 16 of 16 words right at both corners in `make test` (fresh clone, 2026-12-16); the 256-word sessions of `make` not run this session; at 5 ns (tt) 6 of 48 words were wrong (the carry chain, docs/multiplier.md) | issue 13; docs/multiplier.md |
