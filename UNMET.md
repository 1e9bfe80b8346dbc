# Figures not yet met

The one list of targets named by the open issues that are not yet measured as met. `.ci/run` prints it.
A row leaves only when the figure is measured as met (quote the command in the commit). No tag or release
is cut while a row remains. Measured values are from the command in the last column, on the date given.

| figure | target | measured | where / command |
|---|---|---|---|
| keeper loop, tt table after one knob change (issue 10) | <= 60 s on 2 cores | 45 s (load 6 to 7), 55 s (load 13), 74 s (load 11 to 14) on a shared machine (`taskset -c 0,1 make -j2 measure CORNERS=tt FMAX=0 XC_KEEPER_W=0.5` after a full `make measure`, 2026-12-16); not met in every run | issue 10; docs/energy.md |
| `.ci/run` on 2 cores (issue 10) | <= 20 min | 39 min 49 s, 370 passed (fresh clone, `taskset -c 0,1 .ci/run`, 2026-12-16, cores shared with other jobs); the four random routing blocks took 401-904 s each, the stages before them 19.5 min | issue 10; `reports/ci-times.md` |
| XC drive _4: voltdom__xcnand4_4, voltdom__xcnor4_4 with every check (issue 11) | drawn, all checks pass | not drawn: pd_w x 4 = 1.68 needs two 0.84 fingers per input; in one 2.38 row the series stack's fingers cannot be joined (nested poly or li joins need 4 levels above the diffusion, 2 fit), a double-height cell breaks the single-height abutment, array, access and block flows (2026-12-16) | cells/voltdom__xcnand4_2/cell.md; xc4.tcl |
| `make route` on 2 cores (issue 11, item 3) | whole stage < 5 min, all route checks passing | 2629 s wall (router CPU 2320 s) for the four random blocks with the xc input band free, against 4850 s (3163 s) before; all 36 checks pass; machine at load 19..25 (`taskset -c 2,3 make -j2 route`, 2026-12-16); with the xc _2 drives in the random netlists two blocks had not finished after 87 min | docs/block.md, mk/route.mk |
| SR-Domino energy/op vs kit chain, random, tt (issue 11) | <= 1.0x | 1.47x (383.7 / 260.3 fJ, `make -j8 measure`, 2026-12-16) | `make measure`, reports/energy.md |
| XC-Domino energy/op vs kit chain, random, tt (issue 11) | <= 1.3x | 2.05x (534.0 / 260.3 fJ, `make -j8 measure`, 2026-12-16) | `make measure`, reports/energy.md |
| fastest style fmax vs kit chain (issue 11) | >= 2.0x | 0.60x (XC 314 MHz / kit 523 MHz) | `make measure`, reports/energy.md |
| fastest style evaluation delay vs kit propagation (issue 11) | <= 0.5x | 0.82x (XC eval 1761 ps / kit 2143 ps, random, tt) | `make measure`, reports/energy.md |
| OpenSTA chain delay vs ngspice (issue 11) | within 15 % | no data arcs, not measured | issue 11 |
| keeper hold to failure, lowest clock as a number (issue 12) | a measured frequency per cell | "< 0.1 MHz" (5 us run) | reports/cells.md |
| mismatch: droop and hold limits at 3 sigma, >= 200 samples (issue 12) | limits hold | not measured | issue 12 |
| decap keeps evaluation droop (issue 12) | < 5 % VDD at ss on the block's own grid model | no grid model (0.5 % behind 10 ohm) | issue 12 |
| multiplier area vs kit (issue 13) | <= 1.0x | no multiplier | issue 13 |
| multiplier delay vs kit (issue 13) | <= 0.5x | no multiplier | issue 13 |
| multiplier energy/multiplication vs kit (issue 13) | <= 1.2x | no multiplier | issue 13 |
