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
| keeper hold to failure, lowest clock as a number (issue 12) | a measured frequency per cell | "< 0.1 MHz" (5 us run) | reports/cells.md |
| cut-keeper copy fails hold clearly (issue 12) | hold time >= 10x shorter than the real cell | fails by 34 mV only | issue 12 |
| mismatch: droop and hold limits at 3 sigma, >= 200 samples (issue 12) | limits hold | not measured | issue 12 |
| decap keeps evaluation droop (issue 12) | < 5 % VDD at ss on the block's own grid model | no grid model (0.5 % behind 10 ohm) | issue 12 |
| multiplier area vs kit (issue 13) | <= 1.0x | no multiplier | issue 13 |
| multiplier delay vs kit (issue 13) | <= 0.5x | no multiplier | issue 13 |
| multiplier energy/multiplication vs kit (issue 13) | <= 1.2x | no multiplier | issue 13 |
| CI cost of the SR drive cells srand4/sror4 _2/_4 (issue 11, helper budget) | < 3 min added to `make test` on 2 cores | about 9 min: Liberty units +295 s, domino benches +104 s, abutment pairs +50 s, arrays +54 s, cell checks +35 s, kit-xor +3 s (`taskset -c 0,1 make -j2`, with and without the four cells, shared machine, 2026-12-16) | srdrive report; mk/liberty.mk, bench/domino |
