# Gain step terms in the first cut

The ideal step of a 1:3 current split is 20 log 4 = 12.04 dB. At 2.44 GHz the split follows the admittances that the cascodes present at node x, and M1's own signal current moves between the ranges, so we measured each term at tt on the first cut. The runs were AC analyses of the whole IP with zero-volt probes in the drains of M1, M2 and M3 (scratch copies of the core, 2026-12-23). Each line changes one thing against the design.

| Case | Step (dB) | M1 current, high over low (dB) | Split at x, high over low (dB) |
|---|---|---|---|
| Design (Ld 4.2 nH, Co 26 um) | 11.89 | -1.57 | 13.46 |
| Cascode gates on ideal AC grounds | 11.78 | -1.30 | 13.07 |
| M2 drain AC-shorted to vdd, no tank | 11.10 | -0.95 | 12.05 |
| 100 fF more on node x | 11.86 | -1.61 | 13.46 |

Read one by one, the terms are:

- Gate termination. The NOR drivers and their `cap_cmim` decoupling, equal per unit, add 0.12 dB against ideal grounds.
- M2's output resistance into the tank. With the tank in place M2 takes 1.4 dB less than its quarter share in the low range, because its drain sees the load while M3's sees vdd. The tank also raises M1's current in the low range through the Miller path, so the net term on the step is +0.79 dB.
- Node x. Its capacitance is in quadrature with the cascodes' gm, so 100 fF moves the step by only -0.04 dB. The 40 fF wire estimate is worth about -0.015 dB.
- M1's current change. In the low range x sits 0.126 V higher (0.46 to 0.59 V at tt), so M1's DC current rises by 7 % (0.6 dB) and its signal current by 0.95 dB with the drain shorted. This term works against the tank term and brings the step back under 12 dB.

The step at the drain resistances we considered, over the four locked corners on the S-parameter bench with the real bias:

| Ld, Co | Drain resistance (ohm) | Step, least to greatest (dB) | High-range gain, worst (dB) |
|---|---|---|---|
| 3.6 nH, 30 um | 82 | 11.31 to 11.95 | 12.09 |
| 4.2 nH, 26 um (design) | 110 | 11.39 to 12.17 | 13.34 |
| 5.0 nH, 22 um | 165 | 11.55 to 12.57 | 14.71 |

The drain resistance is the parallel-equivalent resistance of Ld (Q of 10) and the L-match into 50 ohm at 2.44 GHz. We kept it under 120 ohm, as the plan asks, which narrows the spread of the step across the corners at the cost of 1.4 dB of gain. Longer cascodes (0.18 and 0.25 um) did not narrow it, so the cascodes stay at 0.13 um.
