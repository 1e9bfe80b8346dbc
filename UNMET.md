# Figures not yet met

The one list of targets named by the open issues that are not yet measured as met. `.ci/run` prints it.
A row leaves only when the figure is measured as met (quote the command in the commit). No tag or release
is cut while a row remains. Measured values are from the command in the last column, on the date given.

| figure | target | measured | where / command |
|---|---|---|---|
| keeper loop, tt table after one knob change (issue 10) | <= 60 s on 2 cores | 45 s (load 6 to 7), 55 s (load 13), 74 s (load 11 to 14) on a shared machine (`taskset -c 0,1 make -j2 measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.5` after a full `make measure`, 2026-12-16); not met in every run | issue 10; docs/energy.md |
| `.ci/run` on 2 cores (issue 10) | <= 20 min | 39 min 49 s, 370 passed (fresh clone, `taskset -c 0,1 .ci/run`, 2026-12-16, cores shared with other jobs); the four random routing blocks took 401-904 s each, the stages before them 19.5 min | issue 10; `reports/ci-times.md` |
| SR-Domino energy/op vs kit chain, random, tt (issue 11) | <= 1.0x | 1.47x (383.7 / 260.3 fJ, `make -j8 measure`, 2026-12-16) | `make measure`, reports/energy.md |
| XC-Domino energy/op vs kit chain, random, tt (issue 11) | <= 1.3x | 2.05x (534.0 / 260.3 fJ, `make -j8 measure`, 2026-12-16) | `make measure`, reports/energy.md |
| fastest style fmax vs kit chain (issue 11) | >= 2.0x | 0.60x (XC 314 MHz / kit 523 MHz) | `make measure`, reports/energy.md |
| fastest style evaluation delay vs kit propagation (issue 11) | <= 0.5x | 0.82x (XC eval 1761 ps / kit 2143 ps, random, tt) | `make measure`, reports/energy.md |
| OpenSTA chain delay vs ngspice (issue 11) | within 15 % | no data arcs, not measured | issue 11 |
| keeper hold to failure, lowest clock as a number (issue 12) | a measured frequency per cell | "< 0.1 MHz" (5 us run) | reports/cells.md |
| cut-keeper copy fails hold clearly (issue 12) | hold time >= 10x shorter than the real cell | fails by 34 mV only | issue 12 |
| mismatch: droop and hold limits at 3 sigma, >= 200 samples (issue 12) | limits hold | not measured | issue 12 |
| decap keeps evaluation droop (issue 12) | < 5 % VDD at ss on the block's own grid model | no grid model (0.5 % behind 10 ohm) | issue 12 |
| multiplier area vs kit (issue 13) | <= 1.0x | no multiplier | issue 13 |
| multiplier delay vs kit (issue 13) | <= 0.5x | no multiplier | issue 13 |
| multiplier energy/multiplication vs kit (issue 13) | <= 1.2x | no multiplier | issue 13 |
| issue 13 additions to `make test` (mk/mult.mk) | < 4 min on 2 cores, 256 products at tt and ss included | OpenROAD place and route of wallace4_sr alone 1250 s wall (detailed route 1249 s, 22.8 min CPU; 126 cells, CLK on 127 pins; machine load ~20 on 8 cores); one 256-product ngspice session on its extraction about 45 min CPU (setup ~90 s of it; ~2 s CPU per simulated ns, tolerances relaxed to reltol 5e-3 only 10 % faster); five such sessions per style (tile and or at tt, ss; damage) (2026-12-16) | issue 13; mk/mult.mk, docs/multiplier.md |
| Tcl-tiled multiplier (issue 13) | macros/wallace4 tiled by Tcl, all checks | not built: lib/tile.tcl's router (one met3 trunk per net, met2 branches) gives up after 40 orderings on the 126-cell netlist (snaking rows of 70, 60 and 30 um, nets b_n_0, b_0, CLK; 45 um stopped at 900 s; each try 15-25 min of Tcl on this loaded machine); `make mult` reports mult-tile-sr FAIL | issue 13; macros/wallace4/wallace4.tcl |
| multiplier in the XC style (issue 13) | built and measured like the SR one | not built: macros/wallace4/xc.v and the cross-coupled cells (branch xcmult) not here yet; the generator takes the style | issue 13 |
| wallace4_sr works at the measuring clock (issue 13) | all 256 products right at tt (5 ns) and ss (10 ns) | OpenROAD implementation's extraction: tt 5 ns 6 of 48 words wrong, tt 10 ns 24 of 24 right, ss 10 ns 1 of 24 wrong (12*11), ss 5 ns 40 of 48 wrong (PROD_N runs of macros/wallace4/products.tcl, 2026-12-16); the full 256-word sessions not run (45+ min CPU each) | issue 13; docs/multiplier.md |
