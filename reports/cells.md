# voltdom cells (made by `make test` or `make report`, scripts/report_cells.tcl; the check columns come from the results of the last `make test` in the same build folder; `make reports-update` copies it to reports/)

| cell | size (um) | devices | checks passed | checks failed | hold time (shortest, hot corners 1.8 V 100 C) | lowest clock (nominal) | lowest clock (3 sigma mismatch, sf_mm 1.8 V 100 C) | worst charge-sharing droop | mismatch-worst droop (ss 1.6 V 100 C) |
|---|---|---|---|---|---|---|---|---|---|
| voltdom__clkdly_1 | 3.220 x 2.380 | 4 | damage, drc_klayout, drc_magic, kit, liberty, lvs | - | - | - | - | - | - |
| voltdom__decap_4 | 1.840 x 2.380 | 2 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__decap_8 | 3.680 x 2.380 | 4 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__dfn_1 | 12.420 x 2.380 | 24 | damage, drc_klayout, drc_magic, func, kit, liberty, lvs | - | - | - | - | - | - |
| voltdom__diode_2 | 0.920 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__fill_1 | 0.460 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__fill_2 | 0.920 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__spare_1 | 5.520 x 2.380 | 12 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__srand4_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.121 V | 0.1241 V (10 samples) |
| voltdom__srand4_2 | 11.500 x 2.380 | 18 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.203 V | 0.1861 V (10 samples) |
| voltdom__srand4_4 | 19.780 x 2.380 | 36 | drc_klayout, drc_magic, footless, func, glitch, kit, liberty, lvs, share | - | - | - | - | 0.186 V | - |
| voltdom__srdand2_1 | 4.600 x 2.380 | 7 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.025 V | 0.0288 V (10 samples) |
| voltdom__srdao21_1 | 5.060 x 2.380 | 8 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.020 V | 0.0218 V (50 samples) |
| voltdom__srdoa21_1 | 5.060 x 2.380 | 8 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.062 V | 0.0704 V (10 samples) |
| voltdom__srdor2_1 | 4.600 x 2.380 | 7 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.000 V | 0.0000 V (10 samples) |
| voltdom__srdxor2_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.019 V | 0.0207 V (40 samples) |
| voltdom__sror4_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.000 V | 0.0000 V (10 samples) |
| voltdom__sror4_2 | 9.660 x 2.380 | 18 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | >= 0.0001 s (sf) | < 5e+03 Hz | < 5e+04 Hz | 0.000 V | 0.0000 V (10 samples) |
| voltdom__sror4_4 | 18.860 x 2.380 | 36 | drc_klayout, drc_magic, footless, func, glitch, kit, liberty, lvs, share | - | - | - | - | 0.000 V | - |
| voltdom__tap_1 | 0.460 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__tiehi_1 | 1.840 x 2.380 | 3 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__tielo_1 | 1.380 x 2.380 | 2 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - | - | - | - |
| voltdom__xcdand2_1 | 6.440 x 2.380 | 13 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | 6.38e-07 s (sf) | 7.84e+05 Hz | 2.5e+06 Hz | 0.127 V | 0.1177 V (10 samples) |
| voltdom__xcdmaj3_1 | 9.200 x 2.380 | 21 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | 2.97e-06 s (sf) | 1.68e+05 Hz | 5e+05 Hz | 0.162 V | 0.1631 V (40 samples) |
| voltdom__xcnand4_1 | 7.820 x 2.380 | 17 | damage, drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | 3.61e-07 s (sf) | 1.38e+06 Hz | 2.5e+06 Hz | 0.233 V | 0.2561 V (10 samples) |
| voltdom__xcnand4_2 | 11.040 x 2.380 | 26 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | 5.02e-07 s (sf) | 9.95e+05 Hz | 2.5e+06 Hz | 0.298 V | 0.2937 V (10 samples) |
| voltdom__xcnor4_1 | 7.820 x 2.380 | 17 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | 3.61e-07 s (sf) | 1.38e+06 Hz | 2.5e+06 Hz | 0.233 V | 0.2561 V (10 samples) |
| voltdom__xcnor4_2 | 11.040 x 2.380 | 26 | drc_klayout, drc_magic, footless, func, glitch, hold, kit, liberty, lvs, mc, noise, share | - | 5.02e-07 s (sf) | 9.95e+05 Hz | 2.5e+06 Hz | 0.298 V | 0.2937 V (10 samples) |
| voltdom__spare_1_untied | 5.520 x 2.380 | 12 | drc_klayout, drc_magic, lvs, sim | - | - | - | - | - | - |
| voltdom__xcnand4_1_cutkeeper | 8.280 x 2.380 | 17 | damage, drc_klayout, drc_magic, lvs | - | - | - | - | - | - |

Limits (bench/domino/limits.tcl, with their reasons there): a dynamic node holds when it stays above
80 % of VDD with its output below 10 % of VDD. Hold time: bench/reliability/hold.tcl, run to failure
(up to 10 ms in `make`, 100 us in `make test`; ">=" = never failed) in the rail case and, for XC, the case with both rails
floating; lowest clock = 1 / (2 x hold time). The project's minimum clock is 10 MHz (50 ns evaluation
phase), held with a 2x margin at every nominal corner and at 3 sigma of the kit's mismatch models (docs/reliability.md).
Charge-sharing droop must stay below 25 % of VDD and the output glitch below 10 % of VDD (worst stack sequence,
tt 1.80 V and ss 1.60 V 100 C; mismatch: mean + 3 sigma, 200 samples in `make`).
