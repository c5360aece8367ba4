# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/full/hdll.toml, commit 7211efb, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.138.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1.77477 | 1540 | 324 | 19.67% | 4804 | 0 | B1->Y when !A1&A2 cell_fall at 1.6374 ns, 0.00158 pF | -7.09% and 1.53 ps | B1 -0.005 fF | 196, 1175% |
| sky130_fd_sc_hdll__mux2_1 | 1.77477 | 1848 | 46 | 26.88% | 2476 | 0 | A0->X when !A1&!S fall_transition at 0.3744 ns, 0.00087 pF | +2.26% and 1.05 ps | S +0.001 fF | 0, 64% |
| sky130_fd_sc_hdll__nand3_4 | 1.77477 | 924 | 140 | 32.52% | 3344 | 0 | C->Y when A&B cell_fall at 1.6374 ns, 0.00221 pF | -3.52% and 3.02 ps | C -0.007 fF | 5, 239% |
| sky130_fd_sc_hdll__xor2_1 | 1.77477 | 1232 | 123 | 24.04% | 1896 | 0 | B->X when A fall_transition at 0.4665 ns, 0.00169 pF | +2.70% and 2.93 ps | A -0.003 fF | 1, 111% |
| sky130_fd_sc_hdll__buf_8 | 1.77477 | 308 | 7 | 24.95% | 508 | 0 | A->X:positive_unate rise_transition at 1.6374 ns, 0.00108 pF | +1.89% and 0.89 ps | A -0.009 fF | 0, 53% |
| sky130_fd_sc_hdll__inv_1 | 1.77477 | 308 | 73 | 21.41% | 1660 | 0 | A->Y:negative_unate cell_fall at 1.6374 ns, 0.00197 pF | -4.79% and 2.98 ps | A -0.001 fF | 25, 198% |
| sky130_fd_sc_hdll__nand2_1 | 1.77477 | 616 | 100 | 25.59% | 2308 | 0 | B->Y when A cell_fall at 1.6374 ns, 0.00147 pF | -3.88% and 3.51 ps | B -0.001 fF | 6, 422% |
| sky130_fd_sc_hdll__ebufn_2 | 1.77477 | 704 | 100 | 26.80% | 805 | 3 | TE_B->Z:three_state_disable_rise cell_rise at 0.4665 ns, 0.04579 pF | -8.83% and 7.19 ps | Z -0.003 fF | 14, 395% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 13 |
| -5% to -4% | 13 |
| -4% to -3% | 53 |
| -3% to -2% | 130 |
| -2% to -1% | 505 |
| -1% to 0% | 5186 |
| 0% to 1% | 11166 |
| 1% to 2% | 678 |
| 2% to 3% | 49 |
| 3% to 4% | 5 |
| 4% to 5% | 1 |
| above +5% | 2 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 420 | 11 | B1->Y when !A1&!A2 cell_fall at 5.0000 ns, 0.00653 pF | -9.5% and 3.57 ps |
| sky130_fd_sc_hdll__mux2_1 | 504 | 3 | S->X when A0&!A1 cell_fall at 5.0000 ns, 0.01918 pF | -6.2% and 16.29 ps |
| sky130_fd_sc_hdll__nand3_4 | 252 | 13 | C->Y when A&B cell_fall at 5.0000 ns, 0.00050 pF | -92.6% and 9.47 ps |
| sky130_fd_sc_hdll__xor2_1 | 336 | 6 | B->X when A cell_rise at 5.0000 ns, 0.00050 pF | -5.6% and 19.28 ps |
| sky130_fd_sc_hdll__buf_8 | 84 | 1 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00550 pF | -5.4% and 11.48 ps |
| sky130_fd_sc_hdll__inv_1 | 84 | 5 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00316 pF | -8.9% and 3.94 ps |
| sky130_fd_sc_hdll__nand2_1 | 168 | 9 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | -90.6% and 6.37 ps |
| sky130_fd_sc_hdll__ebufn_2 | 180 | 7 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00346 pF | -13.6% and 4.29 ps |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z:three_state_disable_rise | cell_rise | 0.4665 | 0.04579 | -7.9% and 7.41 ps | 1.7 V, 100 C | -8.7% and 7.12 ps | 1.8 V, 125 C | -7.8% and 7.33 ps | 1.7 V, 125 C |

## tt_085C_1v60

Slowdown 1.291.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 2.5 | 1540 | 356 | 21.56% | 5348 | 2 | B1->Y when !A1&A2 rise_transition at 0.2024 ns, 0.00084 pF | -5.55% and 4.37 ps | A2 -0.003 fF | 502, 1497% |
| sky130_fd_sc_hdll__mux2_1 | 2.5 | 1848 | 42 | 26.89% | 2744 | 0 | A0->X when A1&!S rise_transition at 2.1374 ns, 0.00087 pF | -1.89% and 1.84 ps | S -0.001 fF | 74, 240% |
| sky130_fd_sc_hdll__nand3_4 | 2.5 | 924 | 157 | 38.65% | 3768 | 0 | A->Y when B&C fall_transition at 0.1824 ns, 0.00546 pF | -3.14% and 2.25 ps | B -0.007 fF | 126, 574% |
| sky130_fd_sc_hdll__xor2_1 | 2.5 | 1232 | 128 | 27.00% | 2092 | 0 | B->X when A fall_transition at 0.4665 ns, 0.00169 pF | +3.73% and 4.10 ps | A -0.003 fF | 82, 363% |
| sky130_fd_sc_hdll__buf_8 | 2.5 | 308 | 20 | 22.29% | 584 | 0 | A->X:positive_unate rise_transition at 0.8631 ns, 0.00358 pF | -1.59% and 0.72 ps | A +0.001 fF | 25, 151% |
| sky130_fd_sc_hdll__inv_1 | 2.5 | 308 | 73 | 23.90% | 1828 | 0 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00059 pF | -3.69% and 2.68 ps | A -0.001 fF | 151, 635% |
| sky130_fd_sc_hdll__nand2_1 | 2.5 | 616 | 114 | 29.57% | 2592 | 0 | A->Y when B rise_transition at 0.1824 ns, 0.00169 pF | -2.89% and 1.90 ps | B -0.002 fF | 137, 707% |
| sky130_fd_sc_hdll__ebufn_2 | 2.5 | 704 | 114 | 27.70% | 878 | 1 | TE_B->Z:three_state_disable_rise cell_rise at 0.4665 ns, 0.04579 pF | -6.78% and 7.44 ps | Z -0.003 fF | 40, 429% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 3 |
| -5% to -4% | 6 |
| -4% to -3% | 23 |
| -3% to -2% | 72 |
| -2% to -1% | 600 |
| -1% to 0% | 7819 |
| 0% to 1% | 10409 |
| 1% to 2% | 768 |
| 2% to 3% | 113 |
| 3% to 4% | 20 |
| 4% to 5% | 1 |
| above +5% | 0 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 280 | 15 | B1->Y when A1&!A2 cell_fall at 5.0000 ns, 0.00050 pF | -57.2% and 10.81 ps |
| sky130_fd_sc_hdll__mux2_1 | 336 | 0 | A1->X when !A0&S fall_transition at 5.0000 ns, 0.00050 pF | +2.7% and 3.55 ps |
| sky130_fd_sc_hdll__nand3_4 | 168 | 2 | A->Y when B&C cell_fall at 5.0000 ns, 0.00050 pF | -8.4% and 10.46 ps |
| sky130_fd_sc_hdll__xor2_1 | 224 | 0 | B->X when A cell_rise at 3.5000 ns, 0.00050 pF | +2.6% and 9.56 ps |
| sky130_fd_sc_hdll__buf_8 | 56 | 0 | A->X:positive_unate rise_transition at 5.0000 ns, 0.00050 pF | +1.9% and 1.84 ps |
| sky130_fd_sc_hdll__inv_1 | 56 | 3 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00050 pF | -39.5% and 11.02 ps |
| sky130_fd_sc_hdll__nand2_1 | 112 | 2 | A->Y when B cell_fall at 5.0000 ns, 0.00050 pF | -10.1% and 9.98 ps |
| sky130_fd_sc_hdll__ebufn_2 | 120 | 0 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00346 pF | -3.3% and 6.09 ps |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | B1->Y when !A1&A2 | rise_transition | 0.2024 | 0.00084 | -1.9% and 1.44 ps | 1.7 V, 85 C | -4.2% and 3.46 ps | 1.6 V, 125 C | -0.7% and 0.53 ps | 1.7 V, 125 C |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z:three_state_disable_rise | cell_rise | 0.4665 | 0.04579 | -7.9% and 7.43 ps | 1.7 V, 85 C | -6.6% and 7.18 ps | 1.6 V, 125 C | -7.8% and 7.33 ps | 1.7 V, 125 C |

## tt_n20C_1v30

Slowdown 2.878.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 5 | 1540 | 252 | 29.65% | 6572 | 0 | B1->Y when A1&!A2 rise_transition at 0.5586 ns, 0.00084 pF | +4.82% and 6.65 ps | A1 -0.003 fF | 297, 409% |
| sky130_fd_sc_hdll__mux2_1 | 5 | 1848 | 32 | 61.86% | 3448 | 4 | A1->X when !A0&S fall_transition at 2.1374 ns, 0.00087 pF | +5.72% and 5.25 ps | S +0.000 fF | 65, 170% |
| sky130_fd_sc_hdll__nand3_4 | 5 | 924 | 135 | 43.45% | 4576 | 3 | A->Y when B&C rise_transition at 3.0000 ns, 0.06673 pF | +5.16% and 41.60 ps | C -0.004 fF | 319, 408% |
| sky130_fd_sc_hdll__xor2_1 | 5 | 1232 | 77 | 44.29% | 2556 | 0 | B->X when !A fall_transition at 1.0754 ns, 0.00079 pF | +4.00% and 2.08 ps | B +0.001 fF | 47, 197% |
| sky130_fd_sc_hdll__buf_8 | 5 | 308 | 21 | 31.63% | 712 | 5 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00108 pF | +6.45% and 2.55 ps | A +0.002 fF | 16, 176% |
| sky130_fd_sc_hdll__inv_1 | 5 | 308 | 49 | 20.05% | 2208 | 2 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00069 pF | +5.16% and 2.66 ps | A -0.000 fF | 114, 200% |
| sky130_fd_sc_hdll__nand2_1 | 5 | 616 | 81 | 33.71% | 3148 | 0 | B->Y when A rise_transition at 4.2500 ns, 0.02564 pF | +4.91% and 57.54 ps | B -0.000 fF | 178, 289% |
| sky130_fd_sc_hdll__ebufn_2 | 5 | 704 | 50 | 36.32% | 1074 | 1 | A->Z when !TE_B fall_transition at 1.6374 ns, 0.00380 pF | +5.58% and 3.63 ps | TE_B +0.001 fF | 22, 134% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 1 |
| -4% to -3% | 5 |
| -3% to -2% | 8 |
| -2% to -1% | 100 |
| -1% to 0% | 4171 |
| 0% to 1% | 10494 |
| 1% to 2% | 8283 |
| 2% to 3% | 740 |
| 3% to 4% | 339 |
| 4% to 5% | 138 |
| above +5% | 15 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__mux2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__nand3_4 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__xor2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__inv_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__nand2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__ebufn_2 | 0 | 0 | none (the range ends at the last slew) |  |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__mux2_1 | A0->X when !A1&!S | fall_transition | 2.1374 | 0.00087 | +0.4% and 0.32 ps | 1.35 V, -20 C | +4.5% and 4.08 ps | 1.3 V, -40 C | +0.4% and 0.33 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__mux2_1 | A1->X when !A0&S | fall_transition | 2.1374 | 0.00087 | +0.4% and 0.33 ps | 1.35 V, -20 C | +4.5% and 4.08 ps | 1.3 V, -40 C | +0.4% and 0.33 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__nand3_4 | A->Y when B&C | rise_transition | 3.0000 | 0.06673 | +1.9% and 14.49 ps | 1.35 V, -20 C | +5.3% and 42.97 ps | 1.3 V, -40 C | +2.3% and 17.22 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__nand3_4 | C->Y when A&B | rise_transition | 3.0000 | 0.06673 | +1.8% and 13.77 ps | 1.35 V, -20 C | +5.0% and 40.42 ps | 1.3 V, -40 C | +1.9% and 14.44 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__buf_8 | A->X:positive_unate | fall_transition | 1.0754 | 0.00108 | -0.5% and 0.20 ps | 1.35 V, -20 C | +6.0% and 2.45 ps | 1.3 V, -40 C | +2.8% and 1.04 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__inv_1 | A->Y:negative_unate | rise_transition | 0.2424 | 0.00069 | +0.4% and 0.19 ps | 1.35 V, -20 C | +5.7% and 2.93 ps | 1.3 V, -40 C | +1.4% and 0.66 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__ebufn_2 | A->Z when !TE_B | fall_transition | 1.6374 | 0.00380 | -0.1% and 0.04 ps | 1.35 V, -20 C | +4.7% and 3.09 ps | 1.3 V, -40 C | -0.0% and 0.01 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.228.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 2.5 | 1540 | 356 | 16.11% | 5348 | 85 | B1->Y when A1&!A2 cell_fall at 2.3187 ns, 0.00084 pF | +430095.32% and 5.19 ps | A2 +0.004 fF | 220, 832% |
| sky130_fd_sc_hdll__mux2_1 | 2.5 | 1848 | 85 | 27.01% | 2744 | 0 | A0->X when !A1&!S fall_transition at 0.4665 ns, 0.00087 pF | -2.94% and 1.59 ps | S +0.002 fF | 1, 107% |
| sky130_fd_sc_hdll__nand3_4 | 2.5 | 924 | 198 | 11.84% | 3768 | 23 | B->Y when A&C cell_fall at 2.3187 ns, 0.00099 pF | +7.80% and 8.53 ps | B +0.008 fF | 13, 216% |
| sky130_fd_sc_hdll__xor2_1 | 2.5 | 1232 | 132 | 30.31% | 2092 | 0 | B->X when A cell_fall at 2.3187 ns, 0.00079 pF | +3.26% and 5.03 ps | A +0.002 fF | 5, 185% |
| sky130_fd_sc_hdll__buf_8 | 2.5 | 308 | 28 | 11.62% | 584 | 0 | A->X:positive_unate fall_transition at 2.3187 ns, 0.00869 pF | -3.04% and 2.13 ps | A -0.001 fF | 0, 55% |
| sky130_fd_sc_hdll__inv_1 | 2.5 | 308 | 80 | 10.12% | 1828 | 33 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00078 pF | +33.24% and 6.96 ps | A +0.001 fF | 23, 355% |
| sky130_fd_sc_hdll__nand2_1 | 2.5 | 616 | 126 | 10.12% | 2592 | 20 | B->Y when A cell_fall at 2.3187 ns, 0.00068 pF | +13.57% and 9.27 ps | B +0.002 fF | 11, 269% |
| sky130_fd_sc_hdll__ebufn_2 | 2.5 | 704 | 98 | 13.13% | 878 | 6 | TE_B->Z:three_state_disable_rise cell_rise at 0.4665 ns, 0.04579 pF | -8.33% and 6.93 ps | TE_B -0.001 fF | 21, 386% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 8 |
| -5% to -4% | 6 |
| -4% to -3% | 25 |
| -3% to -2% | 265 |
| -2% to -1% | 1736 |
| -1% to 0% | 10578 |
| 0% to 1% | 6229 |
| 1% to 2% | 494 |
| 2% to 3% | 182 |
| 3% to 4% | 90 |
| 4% to 5% | 52 |
| above +5% | 169 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 280 | 53 | B1->Y when !A1&A2 cell_fall at 5.0000 ns, 0.00653 pF | +33.7% and 10.12 ps |
| sky130_fd_sc_hdll__mux2_1 | 336 | 19 | A0->X when A1&!S cell_rise at 5.0000 ns, 0.00050 pF | +10.9% and 12.21 ps |
| sky130_fd_sc_hdll__nand3_4 | 168 | 29 | C->Y when A&B cell_fall at 5.0000 ns, 0.00050 pF | +45.2% and 22.50 ps |
| sky130_fd_sc_hdll__xor2_1 | 224 | 27 | B->X when !A cell_rise at 5.0000 ns, 0.00050 pF | +15.6% and 10.57 ps |
| sky130_fd_sc_hdll__buf_8 | 56 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | +4.2% and 9.19 ps |
| sky130_fd_sc_hdll__inv_1 | 56 | 8 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00126 pF | +109.9% and 10.57 ps |
| sky130_fd_sc_hdll__nand2_1 | 112 | 13 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | +49.0% and 14.76 ps |
| sky130_fd_sc_hdll__ebufn_2 | 120 | 4 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00346 pF | +21.0% and 13.21 ps |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__mux2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__nand3_4 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__xor2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__buf_8 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__ebufn_2 | tt_n20C_1v30 | tt_150C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hdll__mux2_1 | tt fit nodes | 13872 | 1398 |
| sky130_fd_sc_hdll__xor2_1 | tt fit nodes | 9248 | 714 |
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 11560 | 458 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 5284 | 190 |
| sky130_fd_sc_hdll__nand3_4 | tt fit nodes | 6936 | 322 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 4624 | 112 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 2312 | 80 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 2312 | 37 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 11566 | 429 |
| sky130_fd_sc_hdll__mux2_1 | tt held out | 6342 | 287 |
| sky130_fd_sc_hdll__nand3_4 | tt held out | 8046 | 159 |
| sky130_fd_sc_hdll__xor2_1 | tt held out | 4742 | 184 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 1300 | 23 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 3868 | 28 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 5532 | 80 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 2184 | 154 |
| sky130_fd_sc_hdll__a21oi_2 | tt split | 3 | 1 |
| sky130_fd_sc_hdll__mux2_1 | tt split | 6 | 1 |
| sky130_fd_sc_hdll__nand3_4 | tt split | 6 | 1 |
| sky130_fd_sc_hdll__buf_8 | tt split | 3 | 0 |
| sky130_fd_sc_hdll__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hdll__ebufn_2 | tt split | 3 | 1 |
| sky130_fd_sc_hdll__ebufn_2 | tt split | 3 | 1 |
| sky130_fd_sc_hdll__ebufn_2 | tt split | 3 | 1 |
| all | | 99758 | 4662 |
