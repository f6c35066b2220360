# Run report

Written by `togglecurrent report` from the build of `make check` at commit c1551d577847 on 2 cores. The figures below are that run's.

## Supplies

The highest supply of the kit's shipped libraries is 1.65 V, the largest nom_voltage of its sg13g2_stdcell Liberty files. A corner above it, or outside the specification's temperature range, is characterised all the same and marked on the console and in this table.

| Corner | VDD (V) | Temperature (C) | Inside -40 to 125 C | At most 1.65 V |
|---|---|---|---|---|
| typ_1p20V_25C | 1.20 | 25 | yes | yes |
| typ_1p00V_25C | 1.00 | 25 | yes | yes |
| typ_0p90V_25C | 0.90 | 25 | yes | yes |
| typ_0p80V_25C | 0.80 | 25 | yes | yes |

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

## DC transfer

The model's DC output along a `.dc` sweep of the input from 0 to VDD, against the same sweep of the kit's subcircuit with the side inputs at their rails. The threshold error is the largest difference of the input at which the output crosses 10 %, 50 % and 90 % of the supply. The level error is the largest difference of the output wherever the cell's transfer has a slope of at most one. Both are shares of the supply, and the bound is 0.2 %. The switching input is the cell's input at 50 % of the supply.

| Corner | Cell | Arc | Switching input (V) | Threshold error (%) | Level error (%) |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 0.6059 | 0.0103 | 0.0353 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 0.6152 | 0.0108 | 0.0514 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 0.6112 | 0.0117 | 0.0346 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 0.5856 | 0.0262 | 0.0361 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 0.5749 | 0.0169 | 0.0366 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.5941 | 0.0131 | 0.0476 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.5941 | 0.0131 | 0.0476 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.5900 | 0.0101 | 0.0517 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | 0.6097 | 0.0084 | 0.0410 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | 0.6059 | 0.0194 | 0.0366 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.5996 | 0.0191 | 0.0372 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.5939 | 0.0132 | 0.0342 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.5939 | 0.0132 | 0.0342 |
| typ_1p00V_25C | sg13g2_inv_1 | A | 0.5087 | 0.0079 | 0.0500 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 0.5127 | 0.0053 | 0.0440 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 0.5131 | 0.0136 | 0.0472 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | 0.4937 | 0.0160 | 0.0402 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | 0.4901 | 0.0169 | 0.0450 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.4962 | 0.0087 | 0.0428 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.4962 | 0.0087 | 0.0428 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.4945 | 0.0100 | 0.0461 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | 0.5090 | 0.0107 | 0.0448 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | 0.5097 | 0.0126 | 0.0492 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.5063 | 0.0141 | 0.0459 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.5041 | 0.0132 | 0.0482 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.5041 | 0.0132 | 0.0482 |
| typ_0p90V_25C | sg13g2_inv_1 | A | 0.4591 | 0.0069 | 0.0463 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 0.4615 | 0.0063 | 0.0432 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 0.4632 | 0.0128 | 0.0487 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | 0.4462 | 0.0179 | 0.0462 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | 0.4450 | 0.0110 | 0.0577 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.4470 | 0.0064 | 0.0551 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.4470 | 0.0064 | 0.0551 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.4461 | 0.0073 | 0.0481 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | 0.4587 | 0.0084 | 0.0463 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | 0.4601 | 0.0083 | 0.0477 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.4580 | 0.0090 | 0.0510 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.4568 | 0.0146 | 0.0498 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.4568 | 0.0146 | 0.0498 |
| typ_0p80V_25C | sg13g2_inv_1 | A | 0.4099 | 0.0107 | 0.0530 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 0.4114 | 0.0106 | 0.0518 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 0.4136 | 0.0086 | 0.0529 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 0.3987 | 0.0082 | 0.0510 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 0.3986 | 0.0094 | 0.0508 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 0.3982 | 0.0085 | 0.0519 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 0.3982 | 0.0085 | 0.0519 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 0.3978 | 0.0104 | 0.0517 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 0.4092 | 0.0105 | 0.0518 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 0.4116 | 0.0065 | 0.0532 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 0.4095 | 0.0078 | 0.0527 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 0.4090 | 0.0096 | 0.0524 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 0.4090 | 0.0096 | 0.0524 |

## Liberty tables

| Corner | Cell | Arc | Index points | Worst midpoint error (%) | Solver runs | Rise cap (fF) | Fall cap (fF) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 10 x 11 | 1.86 | 28 | 3.741 | 3.737 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 12 x 11 | 1.97 | 30 | 6.617 | 6.623 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 10 x 10 | 1.98 | 24 | 6.549 | 6.325 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 8 x 9 | 1.64 | 22 | 3.823 | 3.863 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 9 x 10 | 1.76 | 28 | 4.033 | 3.919 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 10 x 10 | 1.93 | 24 | 4.083 | 4.083 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 10 x 10 | 1.93 | 24 | 4.081 | 4.085 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 10 x 10 | 1.93 | 24 | 4.084 | 4.085 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | 9 x 10 | 1.73 | 22 | 3.527 | 3.668 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | 8 x 9 | 1.75 | 16 | 3.478 | 3.501 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 10 x 11 | 1.98 | 28 | 3.738 | 3.732 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 10 x 11 | 1.98 | 28 | 3.737 | 3.731 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 10 x 11 | 1.98 | 28 | 3.738 | 3.732 |
| typ_1p00V_25C | sg13g2_inv_1 | A | 10 x 11 | 1.90 | 28 | 3.664 | 3.661 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 11 x 11 | 1.92 | 32 | 6.470 | 6.472 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 9 x 10 | 1.99 | 26 | 6.377 | 6.127 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | 7 x 9 | 1.82 | 18 | 3.677 | 3.723 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | 8 x 10 | 1.96 | 24 | 3.915 | 3.786 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 9 x 10 | 1.97 | 22 | 3.981 | 3.982 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 9 x 10 | 1.97 | 26 | 3.981 | 3.980 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 9 x 10 | 1.97 | 22 | 3.982 | 3.981 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | 10 x 10 | 1.88 | 26 | 3.420 | 3.580 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | 8 x 9 | 1.89 | 22 | 3.364 | 3.389 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 10 x 10 | 1.98 | 28 | 3.665 | 3.660 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 10 x 10 | 1.98 | 30 | 3.666 | 3.657 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 10 x 10 | 1.98 | 30 | 3.665 | 3.656 |
| typ_0p90V_25C | sg13g2_inv_1 | A | 13 x 11 | 1.95 | 28 | 3.610 | 3.606 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 10 x 11 | 1.92 | 32 | 6.366 | 6.365 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 11 x 10 | 1.99 | 28 | 6.274 | 5.996 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | 7 x 9 | 1.90 | 20 | 3.585 | 3.635 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | 10 x 10 | 1.85 | 26 | 3.844 | 3.698 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 12 x 11 | 1.90 | 34 | 3.908 | 3.906 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 12 x 11 | 1.90 | 34 | 3.907 | 3.906 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 12 x 11 | 1.90 | 32 | 3.909 | 3.906 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | 10 x 10 | 1.99 | 30 | 3.348 | 3.525 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | 8 x 9 | 1.98 | 22 | 3.293 | 3.317 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 14 x 10 | 1.98 | 32 | 3.609 | 3.604 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 14 x 10 | 1.98 | 32 | 3.610 | 3.603 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 14 x 10 | 1.98 | 32 | 3.609 | 3.603 |
| typ_0p80V_25C | sg13g2_inv_1 | A | 14 x 11 | 1.72 | 38 | 3.546 | 3.545 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 13 x 11 | 1.81 | 34 | 6.239 | 6.245 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 13 x 10 | 1.98 | 30 | 6.146 | 5.840 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 9 x 10 | 1.70 | 26 | 3.476 | 3.529 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 9 x 10 | 1.98 | 26 | 3.753 | 3.594 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 11 x 10 | 1.96 | 28 | 3.818 | 3.821 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 11 x 10 | 1.96 | 28 | 3.817 | 3.822 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 11 x 10 | 1.96 | 28 | 3.821 | 3.820 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 10 x 10 | 1.89 | 26 | 3.265 | 3.458 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 8 x 10 | 1.97 | 24 | 3.208 | 3.232 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 14 x 10 | 1.84 | 30 | 3.546 | 3.542 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 14 x 10 | 1.84 | 30 | 3.547 | 3.541 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 14 x 10 | 1.84 | 26 | 3.547 | 3.540 |

## Output load limits

The slew limit is the shipped header's default_max_transition of 2.5074 ns. Each output's max_capacitance is the smaller of the last load index and the largest load at which the model's rise and fall transitions stay within the slew limit at every index slew.

| Corner | Cell | Last load index (pF) | max_capacitance (pF) |
|---|---|---|---|
| typ_0p80V_25C | sg13g2_a21oi_1 | 0.3 | 0.114383 |
| typ_0p80V_25C | sg13g2_inv_1 | 0.3 | 0.244058 |
| typ_0p80V_25C | sg13g2_nand2_2 | 0.6 | 0.267563 |
| typ_0p80V_25C | sg13g2_o21ai_1 | 0.3 | 0.0984939 |
| typ_0p90V_25C | sg13g2_a21oi_1 | 0.3 | 0.162345 |
| typ_0p90V_25C | sg13g2_inv_1 | 0.3 | 0.3 |
| typ_0p90V_25C | sg13g2_nand2_2 | 0.6 | 0.412316 |
| typ_0p90V_25C | sg13g2_o21ai_1 | 0.3 | 0.138125 |
| typ_1p00V_25C | sg13g2_a21oi_1 | 0.3 | 0.210221 |
| typ_1p00V_25C | sg13g2_inv_1 | 0.3 | 0.3 |
| typ_1p00V_25C | sg13g2_nand2_2 | 0.6 | 0.568941 |
| typ_1p00V_25C | sg13g2_o21ai_1 | 0.3 | 0.177912 |
| typ_1p20V_25C | sg13g2_a21oi_1 | 0.3 | 0.3 |
| typ_1p20V_25C | sg13g2_inv_1 | 0.3 | 0.3 |
| typ_1p20V_25C | sg13g2_nand2_2 | 0.6 | 0.6 |
| typ_1p20V_25C | sg13g2_o21ai_1 | 0.3 | 0.252762 |

## Slowest state of each pin

The unconditional group of a pin with several sensitising states takes, entry by entry, the largest value of each table over the states, so its delay and transition at one entry can come from different states. For each such pin the table counts, for each state, the entries of the cell_rise and cell_fall tables at which its delay is the largest, and names the state with the most.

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

The first edge of every arc at typ_0p80V_25C. The model integrates every entry of the shipped index as one system, and then the entries at the first, middle and last index of each axis alone, each from a fresh load of its model. ngspice runs the three diagonal entries among them, each as a plain run of a thousand time steps to that entry's own settle time. Each repeat gives the mean cost of an entry, a waveform alone and an ngspice run, and each figure is the median of five interleaved repeats. Both sides are CPU seconds of one core with 1 BLAS thread, the model's including the loading of its file and the ngspice side including its start-up. The targets are 0.02 of an ngspice run for a table entry and 0.2 for one waveform alone.

| Corner | Cell | Arc | Entries | Waveforms alone | ngspice runs | Model per entry (ms) | Model per waveform alone (ms) | ngspice per run (ms) | Ratio per entry | Ratio per waveform alone | Entry | Waveform |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_0p80V_25C | sg13g2_inv_1 | A | 49 | 9 | 3 | 10.7 | 64.0 | 351 | 0.0305 | 0.182 | listed | pass |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 49 | 9 | 3 | 9.0 | 66.1 | 414 | 0.0217 | 0.159 | listed | pass |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 49 | 9 | 3 | 19.1 | 155.0 | 435 | 0.0438 | 0.356 | listed | listed |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 49 | 9 | 3 | 25.2 | 224.6 | 482 | 0.0523 | 0.466 | listed | listed |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 49 | 9 | 3 | 17.5 | 151.0 | 513 | 0.0341 | 0.294 | listed | listed |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 49 | 9 | 3 | 8.9 | 63.7 | 475 | 0.0187 | 0.134 | pass | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 49 | 9 | 3 | 10.8 | 94.4 | 529 | 0.0204 | 0.179 | listed | pass |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 49 | 9 | 3 | 9.1 | 64.5 | 522 | 0.0174 | 0.124 | pass | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 49 | 9 | 3 | 10.7 | 112.9 | 513 | 0.0210 | 0.220 | listed | listed |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 49 | 9 | 3 | 25.6 | 216.9 | 493 | 0.0520 | 0.440 | listed | listed |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 49 | 9 | 3 | 8.7 | 56.4 | 561 | 0.0156 | 0.101 | pass | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 49 | 9 | 3 | 9.0 | 57.4 | 508 | 0.0177 | 0.113 | pass | pass |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 49 | 9 | 3 | 22.1 | 111.6 | 465 | 0.0475 | 0.240 | listed | listed |

An arc passes a target, is listed under a `speed:` row of `signoff/pending`, or fails.

## Sign-off

`signoff run signoff/sg13g2_csm.toml` gave OPEN.

| Check | Status | Items passed |
|---|---|---|
| lock | n/a | no items |
| logic | pass | 16 of 16 |
| liberty | open | 64 of 76 |
| arcs | pass | 516 of 516 |
| reference | pass | 1 of 1 |
| spec | n/a | no items |
| rebuilt | n/a | no items |
| goals | n/a | no items |
| faults | pass | 4 of 4 |

The median error of the 1.20 V tables against the kit's typical tables is 4.26 %, against the limit of 25 %.

## Cost of each arc and supply

CPU seconds of the ngspice runs that made the group tables and the capacitance check, and of the Liberty evaluations, whichever run made them first (cached results keep their cost). A group shared by several arcs counts in each of them.

| Corner | Cell | Arc | Groups | DC points | Ramps | ngspice runs | ngspice (core-s) | Evaluation (core-s) | Total (core-s) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 5 | 2.0 | 11.0 | 13.0 |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 5 | 3.8 | 12.0 | 15.8 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 11 | 4.1 | 12.6 | 16.7 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 14 | 7.3 | 18.8 | 26.1 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 11 | 6.3 | 13.8 | 20.1 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 5.4 | 10.0 | 15.3 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 5.4 | 10.0 | 15.3 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 5 | 4.2 | 10.0 | 14.2 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 11 | 5.1 | 9.4 | 14.5 |
| typ_1p20V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 14 | 6.8 | 13.0 | 19.8 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 5 | 4.6 | 12.2 | 16.8 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 4.8 | 12.2 | 17.0 |
| typ_1p20V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 6.2 | 12.2 | 18.4 |
| typ_1p00V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 5 | 2.3 | 9.7 | 12.0 |
| typ_1p00V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 5 | 3.1 | 11.7 | 14.8 |
| typ_1p00V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 11 | 4.7 | 15.8 | 20.5 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 14 | 6.0 | 13.5 | 19.6 |
| typ_1p00V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 11 | 4.8 | 13.4 | 18.3 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 4.1 | 8.7 | 12.8 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 6.1 | 9.9 | 16.0 |
| typ_1p00V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 5 | 4.1 | 8.7 | 12.7 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 11 | 5.7 | 14.3 | 20.0 |
| typ_1p00V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 14 | 7.0 | 18.0 | 24.9 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 5 | 5.5 | 9.0 | 14.5 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 3.8 | 9.3 | 13.1 |
| typ_1p00V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 6.7 | 10.8 | 17.4 |
| typ_0p90V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 5 | 2.7 | 9.7 | 12.4 |
| typ_0p90V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 5 | 3.7 | 10.0 | 13.6 |
| typ_0p90V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 11 | 5.9 | 20.9 | 26.8 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 14 | 7.5 | 15.1 | 22.6 |
| typ_0p90V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 11 | 5.2 | 14.4 | 19.6 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 4.3 | 11.6 | 16.0 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 4.7 | 12.3 | 17.0 |
| typ_0p90V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 5 | 4.0 | 11.3 | 15.3 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 11 | 5.3 | 13.7 | 19.0 |
| typ_0p90V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 14 | 5.4 | 18.9 | 24.3 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 5 | 3.6 | 14.5 | 18.0 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 4.3 | 15.0 | 19.3 |
| typ_0p90V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 5.5 | 16.9 | 22.4 |
| typ_0p80V_25C | sg13g2_inv_1 | A | 1 | 14641 | 26 | 5 | 1.8 | 13.4 | 15.2 |
| typ_0p80V_25C | sg13g2_nand2_2 | A | 1 | 14641 | 26 | 5 | 2.7 | 11.8 | 14.5 |
| typ_0p80V_25C | sg13g2_nand2_2 | B | 3 | 43923 | 78 | 11 | 4.2 | 19.9 | 24.1 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A1 | 4 | 58564 | 104 | 14 | 5.2 | 20.8 | 26.0 |
| typ_0p80V_25C | sg13g2_o21ai_1 | A2 | 3 | 43923 | 78 | 11 | 5.4 | 14.2 | 19.6 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 4.4 | 10.3 | 14.7 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 5.5 | 11.2 | 16.7 |
| typ_0p80V_25C | sg13g2_o21ai_1 | B1_A11_A21 | 1 | 14641 | 26 | 5 | 3.4 | 10.4 | 13.8 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A1 | 3 | 43923 | 78 | 11 | 7.5 | 12.1 | 19.6 |
| typ_0p80V_25C | sg13g2_a21oi_1 | A2 | 4 | 58564 | 104 | 14 | 7.5 | 17.8 | 25.3 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A20 | 1 | 14641 | 26 | 5 | 4.5 | 12.0 | 16.5 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A10_A21 | 1 | 14641 | 26 | 5 | 4.5 | 11.8 | 16.3 |
| typ_0p80V_25C | sg13g2_a21oi_1 | B1_A11_A20 | 2 | 29282 | 52 | 8 | 5.5 | 11.7 | 17.2 |

Characterisation of these cells at these supplies took 15.4 core-minutes in all, against the 60 core-minutes that the budget gives the seven cells at four supplies.

## Memory

The largest resident size of one process of `togglecurrent library` was 195 MB for an ngspice run or evaluation worker and 205 MB for the main process.

## Run times

| Step | Wall time (s) | Workers | ngspice runs |
|---|---|---|---|
| characterise | 148.4 | 2 | 432 |
| library, characterisation included | 505.3 | 2 | |
| verify | 507.1 | 2 | 104 |
| benchmark | 108.3 | 2 | 195 |
| signoff liberty | 1.5 | | |
| signoff logic | 16.9 | | |
| signoff arcs | 19.2 | | |
| signoff reference | 1.5 | | |
| signoff faults | 1187.4 | | |
