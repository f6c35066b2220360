# Run report

Written by `togglecurrent report` from the build of `make check` at commit b0dd1b3621d0 on 2 cores. The figures below are that run's.

## Supplies

| Corner | VDD (V) | Temperature (C) | Inside -40 to 125 C |
|---|---|---|---|
| typ_1p20V_25C | 1.20 | 25 | yes |
| typ_1p00V_25C | 1.00 | 25 | yes |
| typ_0p90V_25C | 0.90 | 25 | yes |
| typ_0p80V_25C | 0.80 | 25 | yes |

## State nodes and table axes

| Corner | Cell | Arc | Sense | State nodes | Fixed | Cut off | Current axes | C check (%) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | I_Y(A, Y) 121 | 0.06 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | I_Y(A, Y) 121 | 0.09 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | I_Y(B, Y, net1) 49; I_net1(B, Y, net1) 49 | 0.63 |
| typ_1p00V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | I_Y(A, Y) 121 | 0.05 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | I_Y(A, Y) 121 | 0.08 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | I_Y(B, Y, net1) 49; I_net1(B, Y, net1) 49 | 1.21 |
| typ_0p90V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | I_Y(A, Y) 121 | 0.05 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | I_Y(A, Y) 121 | 0.07 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | I_Y(B, Y, net1) 49; I_net1(B, Y, net1) 49 | 1.45 |
| typ_0p80V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | I_Y(A, Y) 121 | 0.05 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | I_Y(A, Y) 121 | 0.07 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | I_Y(B, Y, net1) 49; I_net1(B, Y, net1) 49 | 1.64 |

## Liberty tables

| Corner | Cell | Arc | Index points | Worst midpoint error (%) | Solver runs | Rise cap (fF) | Fall cap (fF) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 10 x 11 | 1.83 | 28 | 3.749 | 3.749 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 12 x 11 | 1.98 | 30 | 6.642 | 6.641 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 11 x 10 | 1.74 | 24 | 6.564 | 6.470 |
| typ_1p00V_25C | sg13g2_inv_1 | A | 10 x 11 | 1.90 | 28 | 3.675 | 3.672 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 11 x 11 | 1.90 | 28 | 6.496 | 6.497 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 10 x 10 | 1.91 | 22 | 6.392 | 6.287 |
| typ_0p90V_25C | sg13g2_inv_1 | A | 13 x 11 | 1.95 | 28 | 3.621 | 3.620 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 10 x 11 | 1.92 | 26 | 6.392 | 6.387 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 11 x 10 | 1.95 | 22 | 6.290 | 6.180 |
| typ_0p80V_25C | sg13g2_inv_1 | A | 14 x 11 | 1.72 | 32 | 3.558 | 3.558 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 13 x 11 | 1.81 | 28 | 6.263 | 6.268 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 12 x 10 | 1.99 | 24 | 6.162 | 6.029 |

## Arc verification against direct transistor runs

Straight ramps at the 6 points of tests/cases/arc_points.toml, both edges. The bound is the larger of 5 % and 2 ps.

| Corner | Cell | Arc | Worst error (ps) | (%) | Slew (ps) | Load (fF) | Edge | Result |
|---|---|---|---|---|---|---|---|---|
| typ_0p80V_25C | sg13g2_inv_1 | A | 0.07 | 0.11 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 0.08 | 0.14 | 41.2 | 3.1 | input fall | pass |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 0.27 | 0.12 | 251.7 | 16.3 | input fall | pass |
| typ_0p90V_25C | sg13g2_inv_1 | A | 0.05 | 0.09 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 0.17 | 0.07 | 251.7 | 16.3 | input rise | pass |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 1.74 | 0.20 | 912.5 | 89.2 | input rise | pass |
| typ_1p00V_25C | sg13g2_inv_1 | A | 0.02 | 0.05 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 0.04 | 0.08 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 0.26 | 0.16 | 251.7 | 16.3 | input fall | pass |
| typ_1p20V_25C | sg13g2_inv_1 | A | 0.02 | 0.07 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 0.06 | 0.17 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 0.22 | 0.18 | 251.7 | 16.3 | input fall | pass |

## Evaluator against ngspice

One table row of shipped slews and loads for the first edge of every arc, the model integrating all entries as one system, against plain ngspice runs of one entry each (a thousand time steps), both on one core in the same benchmark run. The target for a table entry is a tenth of an ngspice run.

| Corner | Cell | Arc | Entries | Model per entry (ms) | ngspice per run (ms) | Ratio per entry | Ratio of one waveform alone |
|---|---|---|---|---|---|---|---|
| typ_0p80V_25C | sg13g2_inv_1 | A | 49 | 30.2 | 316 | 0.096 | 0.55 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 49 | 27.3 | 352 | 0.078 | 0.49 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 49 | 125.4 | 356 | 0.353 | 1.26 |

## Sign-off

`signoff run signoff/sg13g2_csm.toml` gave OPEN.

| Check | Status | Items passed |
|---|---|---|
| lock | n/a | 0 of 0 |
| logic | pass | 8 of 8 |
| liberty | open | 40 of 60 |
| arcs | pass | 108 of 108 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | n/a | 0 of 0 |
| faults | pass | 3 of 3 |

The median error of the 1.20 V tables against the kit's typical tables is 5.32 %.

## Cost of each cell and supply

Core-seconds of the runs that made the tables and the Liberty evaluations, whichever run made them first (cached results keep their cost).

| Corner | Cell | ngspice runs | ngspice (core-s) | Evaluation (core-s) |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 4 | 2.7 | 26.2 |
| typ_1p20V_25C | sg13g2_nand2_2 | 15 | 45.4 | 153.9 |
| typ_1p00V_25C | sg13g2_inv_1 | 4 | 2.6 | 24.0 |
| typ_1p00V_25C | sg13g2_nand2_2 | 15 | 40.4 | 146.7 |
| typ_0p90V_25C | sg13g2_inv_1 | 4 | 1.8 | 31.7 |
| typ_0p90V_25C | sg13g2_nand2_2 | 15 | 44.3 | 204.6 |
| typ_0p80V_25C | sg13g2_inv_1 | 4 | 2.8 | 30.0 |
| typ_0p80V_25C | sg13g2_nand2_2 | 15 | 45.3 | 129.4 |

Characterisation of these cells at these supplies took 15.5 core-minutes in all, against the 120 core-minutes that the budget gives the seven cells at four supplies.

## Run times

| Step | Wall time (s) | Workers | ngspice runs |
|---|---|---|---|
| characterise | 100.4 | 2 | 84 |
| library, characterisation included | 483.0 | 2 | |
| verify | 100.6 | 2 | 24 |
| signoff liberty | 1.4 | | |
| signoff logic | 5.7 | | |
| signoff arcs | 5.2 | | |
| signoff reference | 0.9 | | |
| signoff faults | 122.4 | | |
