# voltdom cells (made by `make test` or `make report`, scripts/report_cells.tcl; the check columns come from the results of the last `make test` in the same build folder; `make reports-update` copies it to reports/)

| cell | size (um) | devices | checks passed | checks failed | hold time (shortest, hot corners 1.8 V 100 C) | lowest clock (nominal) | lowest clock (3 sigma mismatch, sf_mm 1.8 V 100 C) | worst charge-sharing droop | mismatch-worst droop (ss 1.6 V 100 C) |
|---|---|---|---|---|---|---|---|---|---|
| voltdom__decap_4 | 1.840 x 2.380 | 2 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__decap_8 | 3.680 x 2.380 | 4 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__dfn_1 | 12.420 x 2.380 | 24 | damage, drc_klayout, drc_magic, func, kit, liberty, lvs | - | - | - | - | - | - |
| voltdom__diode_2 | 0.920 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__fill_1 | 0.460 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__fill_2 | 0.920 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__spare_1 | 5.520 x 2.380 | 12 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__srand4_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | >= 0.01 s (ff) | < 50 Hz | < 5e+03 Hz (held the 100 us run) | 0.114 V | 0.1219 V (200 samples) |
| voltdom__sror4_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | >= 0.01 s (ff) | < 50 Hz | < 5e+03 Hz (held the 100 us run) | 0.000 V | 0.0000 V (200 samples) |
| voltdom__tap_1 | 0.460 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__tiehi_1 | 1.840 x 2.380 | 3 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__tielo_1 | 1.380 x 2.380 | 2 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__xcnand4_1 | 7.820 x 2.380 | 17 | damage, drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | 3.63e-07 s (sf) | 1.38e+06 Hz | 5e+06 Hz | 0.239 V | 0.2612 V (200 samples) |
| voltdom__xcnor4_1 | 7.820 x 2.380 | 17 | drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | 3.63e-07 s (sf) | 1.38e+06 Hz | 1e+07 Hz | 0.239 V | 0.2773 V (200 samples) |
| voltdom__spare_1_untied | 5.520 x 2.380 | 12 | drc_klayout, drc_magic, lvs, sim | - | - | - | - | - | - |
| voltdom__xcnand4_1_cutkeeper | 7.820 x 2.380 | 17 | drc_klayout, drc_magic, lvs | - | - | - | - | - | - |

Limits (bench/domino/limits.tcl, with their reasons there): a dynamic node holds when it stays above
80 % of VDD with its output below 10 % of VDD. Hold time: bench/reliability/hold.tcl, run to failure
(up to 10 ms in `make`, 100 us in `make test`; ">=" = never failed) in the rail case and, for XC, the case with both rails
floating; lowest clock = 1 / (2 x hold time). The project's minimum clock is 10 MHz (50 ns evaluation
phase), held with a 2x margin at every nominal corner and at 3 sigma of the kit's mismatch models (docs/reliability.md).
Charge-sharing droop must stay below 25 % of VDD and the output glitch below 10 % of VDD (worst stack sequence,
tt 1.80 V and ss 1.60 V 100 C; mismatch: mean + 3 sigma, 200 samples in `make`).
