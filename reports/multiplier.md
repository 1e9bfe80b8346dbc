# 4x4 multiplier: energy, delay, fmax and area (issue 13)

Written by `make mult` (bench/mult, docs/multiplier_kit.md): flat extractions with parasitic capacitances, one ngspice session per corner and implementation (own supply, clock through a kit clock buffer on its own supply; every session at the same clock and settings), then an fmax session each. Energy per multiplication = supply + clock driver over the measured cycles / multiplications; delay = buffered launch clock edge to the last capture D net settled (90 %/10 % VDD), slowest transition of all runs; fmax = bisection replaying the slowest transitions; area = the netlist's cells (kit blocks: no taps, no fillers; a tiled macro: its box).

## tt (1.80 V, 25 C), clock 4 ns; ratios to kit_hand

| implementation | products | energy random fJ | x | energy worst fJ | x | of which clock fJ | delay ps | x | slowest transition | fmax MHz | x | cells | cell area um2 | x | routed box um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit_hand | PASS 304 | 1787 | 1.00 | 2528 | 1.00 | 219 | 3155 | 1.00 | 13x9 -> 14x9 | 325 | 1.00 | 47 | 656.9 | 1.00 | 2553 |
| kit_synth | PASS 304 | 2019 | 1.13 | 2977 | 1.18 | 250 | 2649 | 0.84 | 12x15 -> 13x15 | 382 | 1.18 | 71 | 723.2 | 1.10 | 2758 |

ngspice sessions (one per implementation, in the order above): measurement [2055.4, 2232.6] s, fmax [634.3, 509.5] s

## ss (1.60 V, 100 C), clock 8 ns; ratios to kit_hand

| implementation | products | energy random fJ | x | energy worst fJ | x | of which clock fJ | delay ps | x | slowest transition | fmax MHz | x | cells | cell area um2 | x | routed box um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kit_hand | PASS 304 | 1407 | 1.00 | 1987 | 1.00 | 171 | 5310 | 1.00 | 13x9 -> 14x9 | 188 | 1.00 | 47 | 656.9 | 1.00 | 2553 |
| kit_synth | PASS 304 | 1594 | 1.13 | 2363 | 1.19 | 196 | 4325 | 0.81 | 12x15 -> 13x15 | 231 | 1.23 | 71 | 723.2 | 1.10 | 2758 |

ngspice sessions (one per implementation, in the order above): measurement [1481.4, 1602.4] s, fmax [422.7, 509.1] s

