# voltdom cells (made by `make test` or `make report`, scripts/report_cells.tcl; the check columns come from the results of the last `make test` in the same build folder; `make reports-update` copies it to reports/)

| cell | size (um) | devices | checks passed | checks failed | lowest clock (hold, ff 1.8 V 100 C) | worst charge-sharing droop |
|---|---|---|---|---|---|---|
| voltdom__decap_4 | 1.840 x 2.380 | 2 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__decap_8 | 3.680 x 2.380 | 4 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__dfn_1 | 12.420 x 2.380 | 24 | damage, drc_klayout, drc_magic, func, kit, liberty, lvs | - | - | - |
| voltdom__diode_2 | 0.920 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__fill_1 | 0.460 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__fill_2 | 0.920 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__spare_1 | 5.520 x 2.380 | 12 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__srand4_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | < 0.1 MHz | 0.114 V |
| voltdom__sror4_1 | 5.520 x 2.380 | 9 | drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | < 0.1 MHz | 0.000 V |
| voltdom__tap_1 | 0.460 x 2.380 | 0 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__tiehi_1 | 1.840 x 2.380 | 3 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__tielo_1 | 1.380 x 2.380 | 2 | drc_klayout, drc_magic, kit, liberty, lvs, sim | - | - | - |
| voltdom__xcnand4_1 | 7.820 x 2.380 | 17 | damage, drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | < 0.1 MHz | 0.239 V |
| voltdom__xcnor4_1 | 7.820 x 2.380 | 17 | drc_klayout, drc_magic, func, glitch, hold, kit, liberty, lvs, share | - | < 0.1 MHz | 0.239 V |
| voltdom__spare_1_untied | 5.520 x 2.380 | 12 | drc_klayout, drc_magic, lvs, sim | - | - | - |
| voltdom__xcnand4_1_cutkeeper | 7.820 x 2.380 | 17 | drc_klayout, drc_magic, lvs | - | - | - |

Limits (bench/domino/limits.tcl, with their reasons there): a dynamic node holds when it stays above
80 % of VDD with its output below 10 % of VDD through the evaluation phase of the project's
minimum clock, 1 MHz (50 % duty, 500 ns); the hold run lasts 5 us, so a cell that never
falls is reported as holding below 0.1 MHz. Charge-sharing droop must stay below 25 % of VDD and
the output glitch below 10 % of VDD (worst stack sequence, tt 1.80 V and ss 1.60 V 100 C).
