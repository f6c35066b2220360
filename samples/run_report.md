# Run report

Written by `togglecurrent report` from the build of `make check` at commit 0f07c9e80821 on 2 cores. The figures below are that run's.

## Supplies

| Corner | VDD (V) | Temperature (C) | Inside -40 to 125 C |
|---|---|---|---|
| typ_1p20V_25C | 1.20 | 25 | yes |
| typ_1p00V_25C | 1.00 | 25 | yes |
| typ_0p90V_25C | 0.90 | 25 | yes |
| typ_0p80V_25C | 0.80 | 25 | yes |

## State nodes and device groups

The C check column is the worst error of the summed group capacitances against `.ac` on the whole cell at two bias points, as a share of the larger diagonal entry of its row and column.

| Corner | Cell | Arc | Sense | State nodes | Fixed | Cut off | Groups (terminals: devices) | C check (%) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | (A, Y): XN0 XP0 | 0.103 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | (A, Y): XP1 XP0 XN1 XN0 | 0.105 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | (B, Y): XP1 XP0; (B, net1): XN1; (Y, net1): XN0 | 0.292 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | negative_unate | Y, net1, net14 | none | none | (A1, net1): XN0 XN2; (A1, net14): XP0; (Y, net1): XP2 XN1; (Y, net14): XP1 | 0.296 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | negative_unate | Y, net1 | net14=1 | none | (A2, Y): XP0 XP1 XP2; (A2, net1): XN0 XN2; (Y, net1): XN1 | 0.214 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | negative_unate | Y | net14=1, net1=0 | none | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.137 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | negative_unate | Y, net14 | net1=0 | none | (B1, Y): XP2 XN0 XN2 XN1; (Y, net14): XP0 XP1 | 0.180 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | negative_unate | Y | net1=0 | net14 | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 1.140 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | negative_unate | Y, net2 | net1=0 | none | (A1, Y): XN0 XN2 XN1; (A1, net2): XP1 XP0; (Y, net2): XP2 | 0.192 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | negative_unate | Y, net1, net2 | none | none | (A2, net1): XN2; (A2, net2): XP1 XP0; (Y, net1): XN0 XN1; (Y, net2): XP2 | 0.275 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | negative_unate | Y | net2=1 | net1 | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 1.671 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | negative_unate | Y | net1=0, net2=1 | none | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 0.083 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | negative_unate | Y, net1 | net2=1 | none | (B1, Y): XN0 XP2 XP1 XP0; (Y, net1): XN2 XN1 | 0.249 |
| typ_1p00V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | (A, Y): XN0 XP0 | 0.056 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | (A, Y): XP1 XP0 XN1 XN0 | 0.067 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | (B, Y): XP1 XP0; (B, net1): XN1; (Y, net1): XN0 | 0.301 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | negative_unate | Y, net1, net14 | none | none | (A1, net1): XN0 XN2; (A1, net14): XP0; (Y, net1): XP2 XN1; (Y, net14): XP1 | 0.189 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | negative_unate | Y, net1 | net14=1 | none | (A2, Y): XP0 XP1 XP2; (A2, net1): XN0 XN2; (Y, net1): XN1 | 0.193 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | negative_unate | Y | net14=1, net1=0 | none | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.094 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | negative_unate | Y, net14 | net1=0 | none | (B1, Y): XP2 XN0 XN2 XN1; (Y, net14): XP0 XP1 | 0.185 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | negative_unate | Y | net1=0 | net14 | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.070 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | negative_unate | Y, net2 | net1=0 | none | (A1, Y): XN0 XN2 XN1; (A1, net2): XP1 XP0; (Y, net2): XP2 | 0.154 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | negative_unate | Y, net1, net2 | none | none | (A2, net1): XN2; (A2, net2): XP1 XP0; (Y, net1): XN0 XN1; (Y, net2): XP2 | 0.227 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | negative_unate | Y | net2=1 | net1 | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 1.577 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | negative_unate | Y | net1=0, net2=1 | none | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 0.083 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | negative_unate | Y, net1 | net2=1 | none | (B1, Y): XN0 XP2 XP1 XP0; (Y, net1): XN2 XN1 | 0.255 |
| typ_0p90V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | (A, Y): XN0 XP0 | 0.071 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | (A, Y): XP1 XP0 XN1 XN0 | 0.068 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | (B, Y): XP1 XP0; (B, net1): XN1; (Y, net1): XN0 | 0.313 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | negative_unate | Y, net1, net14 | none | none | (A1, net1): XN0 XN2; (A1, net14): XP0; (Y, net1): XP2 XN1; (Y, net14): XP1 | 0.203 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | negative_unate | Y, net1 | net14=1 | none | (A2, Y): XP0 XP1 XP2; (A2, net1): XN0 XN2; (Y, net1): XN1 | 0.206 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | negative_unate | Y | net14=1, net1=0 | none | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.092 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | negative_unate | Y, net14 | net1=0 | none | (B1, Y): XP2 XN0 XN2 XN1; (Y, net14): XP0 XP1 | 0.192 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | negative_unate | Y | net1=0 | net14 | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.071 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | negative_unate | Y, net2 | net1=0 | none | (A1, Y): XN0 XN2 XN1; (A1, net2): XP1 XP0; (Y, net2): XP2 | 0.150 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | negative_unate | Y, net1, net2 | none | none | (A2, net1): XN2; (A2, net2): XP1 XP0; (Y, net1): XN0 XN1; (Y, net2): XP2 | 0.237 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | negative_unate | Y | net2=1 | net1 | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 1.445 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | negative_unate | Y | net1=0, net2=1 | none | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 0.089 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | negative_unate | Y, net1 | net2=1 | none | (B1, Y): XN0 XP2 XP1 XP0; (Y, net1): XN2 XN1 | 0.258 |
| typ_0p80V_25C | sg13g2_inv_1 | A | negative_unate | Y | none | none | (A, Y): XN0 XP0 | 0.083 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | negative_unate | Y | net1=0 | none | (A, Y): XP1 XP0 XN1 XN0 | 0.091 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | negative_unate | Y, net1 | none | none | (B, Y): XP1 XP0; (B, net1): XN1; (Y, net1): XN0 | 0.283 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | negative_unate | Y, net1, net14 | none | none | (A1, net1): XN0 XN2; (A1, net14): XP0; (Y, net1): XP2 XN1; (Y, net14): XP1 | 0.194 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | negative_unate | Y, net1 | net14=1 | none | (A2, Y): XP0 XP1 XP2; (A2, net1): XN0 XN2; (Y, net1): XN1 | 0.242 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | negative_unate | Y | net14=1, net1=0 | none | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.083 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | negative_unate | Y, net14 | net1=0 | none | (B1, Y): XP2 XN0 XN2 XN1; (Y, net14): XP0 XP1 | 0.182 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | negative_unate | Y | net1=0 | net14 | (B1, Y): XP0 XP1 XP2 XN0 XN2 XN1 | 0.096 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | negative_unate | Y, net2 | net1=0 | none | (A1, Y): XN0 XN2 XN1; (A1, net2): XP1 XP0; (Y, net2): XP2 | 0.140 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | negative_unate | Y, net1, net2 | none | none | (A2, net1): XN2; (A2, net2): XP1 XP0; (Y, net1): XN0 XN1; (Y, net2): XP2 | 0.215 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | negative_unate | Y | net2=1 | net1 | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 1.105 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | negative_unate | Y | net1=0, net2=1 | none | (B1, Y): XN0 XN2 XN1 XP2 XP1 XP0 | 0.177 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | negative_unate | Y, net1 | net2=1 | none | (B1, Y): XN0 XP2 XP1 XP0; (Y, net1): XN2 XN1 | 0.349 |

## Liberty tables

| Corner | Cell | Arc | Index points | Worst midpoint error (%) | Solver runs | Rise cap (fF) | Fall cap (fF) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 10 x 11 | 1.86 | 28 | 3.749 | 3.750 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 12 x 11 | 1.97 | 30 | 6.644 | 6.646 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 10 x 10 | 1.98 | 24 | 6.564 | 6.469 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 8 x 9 | 1.64 | 18 | 3.910 | 3.931 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 9 x 10 | 1.76 | 24 | 4.042 | 3.998 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 10 x 10 | 1.93 | 24 | 4.100 | 4.098 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 10 x 10 | 1.93 | 24 | 4.097 | 4.100 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 10 x 10 | 1.93 | 24 | 4.099 | 4.099 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | 9 x 10 | 1.73 | 22 | 3.622 | 3.677 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | 8 x 9 | 1.75 | 16 | 3.566 | 3.572 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 10 x 11 | 1.98 | 28 | 3.747 | 3.748 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 10 x 11 | 1.98 | 28 | 3.746 | 3.748 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 10 x 11 | 1.98 | 28 | 3.749 | 3.750 |
| typ_1p00V_25C | sg13g2_inv_1 | A | 10 x 11 | 1.90 | 28 | 3.676 | 3.674 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 11 x 11 | 1.92 | 30 | 6.496 | 6.495 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 9 x 10 | 1.99 | 24 | 6.392 | 6.288 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | 7 x 9 | 1.82 | 18 | 3.781 | 3.798 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | 8 x 10 | 1.96 | 24 | 3.925 | 3.872 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 9 x 10 | 1.97 | 22 | 3.998 | 3.996 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 9 x 10 | 1.97 | 22 | 3.998 | 3.995 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 9 x 10 | 1.97 | 22 | 3.997 | 3.995 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | 10 x 10 | 1.88 | 22 | 3.532 | 3.590 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | 8 x 9 | 1.89 | 18 | 3.469 | 3.468 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 10 x 10 | 1.98 | 26 | 3.677 | 3.675 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 10 x 10 | 1.98 | 30 | 3.678 | 3.674 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 10 x 10 | 1.98 | 26 | 3.677 | 3.674 |
| typ_0p90V_25C | sg13g2_inv_1 | A | 13 x 11 | 1.95 | 28 | 3.622 | 3.619 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 10 x 11 | 1.92 | 28 | 6.393 | 6.389 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 11 x 10 | 1.99 | 24 | 6.289 | 6.178 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | 7 x 9 | 1.90 | 16 | 3.694 | 3.713 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | 10 x 10 | 1.85 | 26 | 3.853 | 3.787 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 12 x 11 | 1.90 | 36 | 3.925 | 3.920 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 12 x 11 | 1.90 | 36 | 3.923 | 3.921 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 12 x 11 | 1.90 | 30 | 3.924 | 3.921 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | 10 x 10 | 1.99 | 26 | 3.463 | 3.534 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | 8 x 9 | 1.98 | 18 | 3.401 | 3.400 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 14 x 10 | 1.98 | 34 | 3.621 | 3.620 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 14 x 10 | 1.98 | 28 | 3.621 | 3.620 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 14 x 10 | 1.98 | 28 | 3.621 | 3.621 |
| typ_0p80V_25C | sg13g2_inv_1 | A | 14 x 11 | 1.72 | 34 | 3.558 | 3.558 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 13 x 11 | 1.81 | 30 | 6.266 | 6.268 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 13 x 10 | 1.98 | 26 | 6.161 | 6.030 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 9 x 10 | 1.70 | 22 | 3.588 | 3.621 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 9 x 10 | 1.98 | 24 | 3.762 | 3.696 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 11 x 10 | 1.96 | 24 | 3.834 | 3.835 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 11 x 10 | 1.96 | 24 | 3.834 | 3.837 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 11 x 10 | 1.96 | 24 | 3.836 | 3.835 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 10 x 10 | 1.89 | 26 | 3.383 | 3.468 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 8 x 10 | 1.97 | 24 | 3.318 | 3.330 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 14 x 10 | 1.84 | 26 | 3.558 | 3.558 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 14 x 10 | 1.84 | 26 | 3.559 | 3.559 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 14 x 10 | 1.84 | 26 | 3.559 | 3.557 |

## Output load limits

The slew limit is the shipped header's default_max_transition of 2.5074 ns. Each output's max_capacitance is the smaller of the last load index and the largest load at which the model's rise and fall transitions stay within the slew limit at every index slew.

| Corner | Cell | Last load index (pF) | max_capacitance (pF) |
|---|---|---|---|
| typ_0p80V_25C | sg13g2_a21oi_1 | 0.3 | 0.114682 |
| typ_0p80V_25C | sg13g2_inv_1 | 0.3 | 0.243461 |
| typ_0p80V_25C | sg13g2_nand2_2 | 0.6 | 0.267195 |
| typ_0p80V_25C | sg13g2_o21ai_1 | 0.3 | 0.0983482 |
| typ_0p90V_25C | sg13g2_a21oi_1 | 0.3 | 0.162135 |
| typ_0p90V_25C | sg13g2_inv_1 | 0.3 | 0.3 |
| typ_0p90V_25C | sg13g2_nand2_2 | 0.6 | 0.411837 |
| typ_0p90V_25C | sg13g2_o21ai_1 | 0.3 | 0.138063 |
| typ_1p00V_25C | sg13g2_a21oi_1 | 0.3 | 0.209727 |
| typ_1p00V_25C | sg13g2_inv_1 | 0.3 | 0.3 |
| typ_1p00V_25C | sg13g2_nand2_2 | 0.6 | 0.568883 |
| typ_1p00V_25C | sg13g2_o21ai_1 | 0.3 | 0.178406 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 0.3 | 0.3 |
| typ_1p20V_25C | sg13g2_inv_1 | 0.3 | 0.3 |
| typ_1p20V_25C | sg13g2_nand2_2 | 0.6 | 0.6 |
| typ_1p20V_25C | sg13g2_o21ai_1 | 0.3 | 0.252142 |

## Slowest state of each pin

For each pin with several sensitising states, the state whose delay is the largest at the most entries of the cell_rise and cell_fall tables, which the unconditional group takes entry by entry.

| Corner | Cell | Pin | Slowest state | Entries where slowest | Entries of each state |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | A1&!A2 | 200 of 200 | !A1&A2 0, A1&!A2 200, A1&A2 0 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1 | A1&!A2 | 215 of 220 | !A1&!A2 5, !A1&A2 0, A1&!A2 215 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1 | A1&!A2 | 180 of 180 | !A1&A2 0, A1&!A2 180, A1&A2 0 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1 | A1&!A2 | 200 of 200 | !A1&!A2 0, !A1&A2 0, A1&!A2 200 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1 | A1&!A2 | 264 of 264 | !A1&A2 0, A1&!A2 264, A1&A2 0 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1 | A1&!A2 | 280 of 280 | !A1&!A2 0, !A1&A2 0, A1&!A2 280 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1 | A1&!A2 | 220 of 220 | !A1&A2 0, A1&!A2 220, A1&A2 0 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1 | A1&!A2 | 280 of 280 | !A1&!A2 0, !A1&A2 0, A1&!A2 280 |

## Arc verification against direct transistor runs

Straight ramps at the 6 points of tests/cases/arc_points.toml, both edges. The bound is the larger of 5 % and 2 ps.

| Corner | Cell | Arc | Worst error (ps) | (%) | Slew (ps) | Load (fF) | Edge | Result |
|---|---|---|---|---|---|---|---|---|
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 0.30 | 0.18 | 41.2 | 3.1 | input fall | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 0.29 | 0.17 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.32 | 0.44 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.30 | 0.42 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.39 | 0.53 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_inv_1 | A | 0.10 | 0.15 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 0.13 | 0.14 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 0.18 | 0.17 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 0.14 | 0.09 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 0.67 | 0.49 | 41.2 | 3.1 | input rise | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.21 | 0.23 | 41.2 | 3.1 | input fall | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.31 | 0.35 | 41.2 | 3.1 | input fall | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.12 | 0.14 | 41.2 | 3.1 | input fall | pass |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | 0.11 | 0.09 | 41.2 | 3.1 | input fall | pass |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | 0.11 | 0.10 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.15 | 0.28 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.13 | 0.24 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.18 | 0.33 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_inv_1 | A | 0.14 | 0.06 | 251.7 | 16.3 | input rise | pass |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 0.05 | 0.08 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 0.10 | 0.13 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | 0.09 | 0.07 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | 0.35 | 0.35 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.11 | 0.13 | 41.2 | 3.1 | input rise | pass |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.14 | 0.21 | 41.2 | 3.1 | input fall | pass |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.10 | 0.14 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | 0.05 | 0.06 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | 0.08 | 0.08 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.19 | 0.31 | 41.2 | 3.1 | input fall | pass |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.11 | 0.25 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.13 | 0.28 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_inv_1 | A | 0.04 | 0.09 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 0.05 | 0.10 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 0.07 | 0.11 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | 0.09 | 0.10 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | 0.23 | 0.29 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.09 | 0.14 | 41.2 | 3.1 | input rise | pass |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.07 | 0.13 | 41.2 | 3.1 | input fall | pass |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.13 | 0.06 | 251.7 | 16.3 | input rise | pass |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | 0.07 | 0.12 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | 0.06 | 0.09 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.18 | 0.39 | 41.2 | 3.1 | input fall | pass |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.15 | 0.27 | 41.2 | 3.1 | input fall | pass |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.13 | 0.21 | 41.2 | 3.1 | input fall | pass |
| typ_1p20V_25C | sg13g2_inv_1 | A | 0.04 | 0.11 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 0.07 | 0.19 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 0.05 | 0.11 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 0.12 | 0.06 | 251.7 | 16.3 | input rise | pass |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 0.11 | 0.19 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.12 | 0.25 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.09 | 0.17 | 41.2 | 3.1 | input rise | pass |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.21 | 0.52 | 41.2 | 3.1 | input rise | pass |

## Evaluator against ngspice

Every entry of the shipped index for the first edge of every arc at typ_0p80V_25C. The model integrates all entries as one system, and then each entry alone. ngspice runs each entry as a plain run of a thousand time steps to that entry's own settle time. Both sides are CPU seconds of one core with 1 BLAS thread, the model's including the loading of its file and the ngspice side including its start-up. The targets are 0.02 of an ngspice run for a table entry and 0.2 for one waveform alone.

| Corner | Cell | Arc | Entries | Model per entry (ms) | Model per waveform alone (ms) | ngspice per run (ms) | Ratio per entry | Ratio per waveform alone |
|---|---|---|---|---|---|---|---|---|
| typ_0p80V_25C | sg13g2_inv_1 | A | 49 | 9.8 | 49.8 | 369 | 0.0265 | 0.135 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 49 | 6.9 | 52.4 | 416 | 0.0165 | 0.126 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 49 | 15.4 | 112.4 | 431 | 0.0358 | 0.261 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 49 | 23.3 | 170.0 | 486 | 0.0480 | 0.350 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 49 | 16.2 | 116.7 | 501 | 0.0323 | 0.233 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 49 | 7.9 | 53.0 | 540 | 0.0147 | 0.098 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 49 | 10.5 | 83.7 | 495 | 0.0213 | 0.169 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 49 | 8.2 | 52.0 | 503 | 0.0162 | 0.103 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 49 | 11.8 | 97.2 | 527 | 0.0224 | 0.184 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 49 | 25.7 | 209.0 | 543 | 0.0474 | 0.385 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 49 | 9.3 | 48.9 | 508 | 0.0183 | 0.096 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 49 | 9.3 | 50.3 | 490 | 0.0191 | 0.102 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 49 | 21.5 | 99.8 | 500 | 0.0430 | 0.200 |

## Sign-off

`signoff run signoff/sg13g2_csm.toml` gave OPEN.

| Check | Status | Items passed |
|---|---|---|
| lock | n/a | 0 of 0 |
| logic | pass | 16 of 16 |
| liberty | open | 64 of 76 |
| arcs | pass | 516 of 516 |
| reference | pass | 1 of 1 |
| spec | n/a | 0 of 0 |
| rebuilt | n/a | 0 of 0 |
| goals | n/a | 0 of 0 |
| faults | pass | 4 of 4 |

The median error of the 1.20 V tables against the kit's typical tables is 4.26 %, against the limit of 25 %.

## Cost of each arc and supply

CPU seconds of the ngspice runs that made the group tables and the capacitance check, and of the Liberty evaluations, whichever run made them first (cached results keep their cost). A group shared by several arcs counts in each of them.

| Corner | Cell | Arc | Groups | DC points | Ramps | ngspice runs | ngspice (core-s) | Evaluation (core-s) | Total (core-s) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 4 | 2.2 | 11.5 | 13.7 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 4 | 3.5 | 11.1 | 14.6 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 10 | 5.4 | 13.8 | 19.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 13 | 7.7 | 13.5 | 21.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 10 | 6.7 | 12.1 | 18.8 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 5.0 | 8.5 | 13.5 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 5.3 | 8.5 | 13.7 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 4 | 4.7 | 8.5 | 13.2 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 10 | 6.4 | 9.8 | 16.2 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 13 | 7.2 | 11.5 | 18.6 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 4 | 4.0 | 10.9 | 14.9 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 4.9 | 10.9 | 15.7 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 6.2 | 10.9 | 17.0 |
| typ_1p00V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 4 | 2.6 | 8.6 | 11.2 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 4 | 4.1 | 9.3 | 13.5 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 10 | 5.5 | 13.6 | 19.0 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 13 | 7.8 | 15.3 | 23.1 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 10 | 6.3 | 12.8 | 19.0 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 5.3 | 7.8 | 13.1 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 5.8 | 7.8 | 13.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 4 | 5.0 | 7.8 | 12.8 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 10 | 6.5 | 11.5 | 18.1 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 13 | 7.5 | 14.9 | 22.4 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 4 | 4.4 | 9.6 | 14.1 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 4.7 | 10.5 | 15.2 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 5.5 | 10.1 | 15.6 |
| typ_0p90V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 4 | 2.4 | 11.0 | 13.4 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 4 | 4.1 | 9.5 | 13.7 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 10 | 5.6 | 17.0 | 22.6 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 13 | 8.1 | 13.3 | 21.4 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 10 | 6.6 | 16.7 | 23.4 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 5.1 | 12.9 | 18.0 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 6.4 | 14.3 | 20.7 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 4 | 5.4 | 11.6 | 17.0 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 10 | 7.1 | 12.7 | 19.7 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 13 | 7.7 | 15.0 | 22.7 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 4 | 4.8 | 13.6 | 18.4 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 5.4 | 12.3 | 17.7 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 6.2 | 12.8 | 19.0 |
| typ_0p80V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 4 | 2.5 | 13.7 | 16.2 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 4 | 4.1 | 10.9 | 15.0 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 10 | 5.8 | 17.0 | 22.8 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 13 | 7.9 | 17.4 | 25.3 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 10 | 6.8 | 12.3 | 19.1 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 4.9 | 7.1 | 11.9 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 6.2 | 7.1 | 13.2 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 4 | 5.0 | 6.9 | 11.9 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 10 | 6.6 | 9.7 | 16.3 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 13 | 7.6 | 12.3 | 19.9 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 4 | 4.9 | 9.1 | 13.9 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 4 | 5.2 | 9.1 | 14.3 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 7 | 6.1 | 9.4 | 15.5 |

Characterisation of these cells at these supplies took 14.7 core-minutes in all, against the 60 core-minutes that the budget gives the seven cells at four supplies.

## Memory

The largest resident size of one process of `togglecurrent library` was 190 MB for an ngspice run or evaluation worker and 178 MB for the main process.

## Run times

| Step | Wall time (s) | Workers | ngspice runs |
|---|---|---|---|
| characterise | 152.5 | 2 | 380 |
| library, characterisation included | 467.1 | 2 | |
| verify | 556.5 | 2 | 104 |
| signoff liberty | 1.8 | | |
| signoff logic | 16.1 | | |
| signoff arcs | 20.0 | | |
| signoff reference | 2.0 | | |
| signoff faults | 1149.3 | | |
