# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/full/hd.toml, commit 7211efb, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.113.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 1.77477 | 1848 | 1079 | 19.77% | 7524 | 50 | B1->Y when !A1&!A2 cell_fall at 1.6374 ns, 0.00198 pF | -12.00% and 3.27 ps | A2 -0.005 fF | 419, 1131% |
| sky130_fd_sc_hd__mux2_1 | 1.77477 | 3080 | 1012 | 23.59% | 4408 | 0 | A1->X when A0&S rise_transition at 1.6374 ns, 0.00071 pF | +3.11% and 1.71 ps | S -0.003 fF | 44, 173% |
| sky130_fd_sc_hd__nand3_4 | 1.77477 | 924 | 441 | 25.94% | 3996 | 14 | B->Y when A&C cell_fall at 1.6374 ns, 0.00103 pF | -11.74% and 4.39 ps | A -0.005 fF | 24, 220% |
| sky130_fd_sc_hd__xor2_1 | 1.77477 | 2464 | 1314 | 23.66% | 6672 | 0 | A->X when !B cell_rise at 1.6374 ns, 0.00154 pF | -3.82% and 5.02 ps | A -0.003 fF | 142, 685% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 100 | 27.61% | 1304 | 79 | A->X:positive_unate cell_rise at 4.8125 ns, 0.00141 pF | -25.77% and 10.40 ps | A -0.019 fF | 107, 423% |
| sky130_fd_sc_hd__inv_1 | 1.77477 | 308 | 173 | 23.87% | 1900 | 21 | A->Y:negative_unate cell_fall at 1.6374 ns, 0.00217 pF | -36.26% and 5.18 ps | A -0.001 fF | 71, 695% |
| sky130_fd_sc_hd__nand2_1 | 1.77477 | 616 | 308 | 24.26% | 2948 | 20 | B->Y when A cell_fall at 1.6374 ns, 0.00070 pF | -43.80% and 3.90 ps | B -0.001 fF | 52, 289% |
| sky130_fd_sc_hd__ebufn_2 | 1.77477 | 704 | 308 | 22.26% | 989 | 0 | TE_B->Z:three_state_disable_rise cell_rise at 0.2024 ns, 0.06572 pF | +4.75% and 3.12 ps | TE_B -0.006 fF | 35, 605% |
| sky130_fd_sc_hd__buf_1 | 1.77477 | 308 | 108 | 27.95% | 876 | 16 | A->X:positive_unate cell_rise at 1.3938 ns, 0.00150 pF | -7.11% and 6.25 ps | A -0.002 fF | 21, 421% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 309 |
| -5% to -4% | 93 |
| -4% to -3% | 161 |
| -3% to -2% | 346 |
| -2% to -1% | 1194 |
| -1% to 0% | 9283 |
| 0% to 1% | 17283 |
| 1% to 2% | 1650 |
| 2% to 3% | 255 |
| 3% to 4% | 24 |
| 4% to 5% | 6 |
| above +5% | 13 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 504 | 44 | A2->Y when A1&!B1 cell_fall at 5.0000 ns, 0.00318 pF | -27.8% and 11.01 ps |
| sky130_fd_sc_hd__mux2_1 | 840 | 60 | S->X when !A0&A1 cell_rise at 5.0000 ns, 0.00050 pF | -26.2% and 6.69 ps |
| sky130_fd_sc_hd__nand3_4 | 252 | 31 | B->Y when A&C cell_fall at 5.0000 ns, 0.00490 pF | -67.6% and 13.46 ps |
| sky130_fd_sc_hd__xor2_1 | 672 | 70 | A->X when B cell_fall at 5.0000 ns, 0.00268 pF | -105.4% and 10.05 ps |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 84 | 6 | A->Y:negative_unate cell_fall at 3.5000 ns, 0.00357 pF | -20.9% and 6.24 ps |
| sky130_fd_sc_hd__nand2_1 | 168 | 15 | B->Y when A cell_fall at 5.0000 ns, 0.00347 pF | -80.5% and 11.67 ps |
| sky130_fd_sc_hd__ebufn_2 | 180 | 13 | TE_B->Z:three_state_disable_rise cell_rise at 3.5000 ns, 0.00325 pF | -25.0% and 4.95 ps |
| sky130_fd_sc_hd__buf_1 | 84 | 14 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00319 pF | -34.4% and 8.94 ps |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&!A2 | cell_fall | 1.6374 | 0.00198 | -56.1% and 4.20 ps | 1.7 V, 100 C | -0.0% and 0.00 ps | 1.8 V, 125 C | -5.4% and 0.74 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&A2 | cell_fall | 1.6374 | 0.00198 | -154.4% and 4.02 ps | 1.7 V, 100 C | -0.3% and 0.09 ps | 1.8 V, 125 C | -10.0% and 0.71 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when A1&!A2 | cell_fall | 1.6374 | 0.00198 | -36.0% and 3.55 ps | 1.7 V, 100 C | +3.7% and 0.65 ps | 1.8 V, 125 C | -1.9% and 0.29 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y:negative_unate | cell_fall | 1.6374 | 0.00198 | -36.0% and 3.55 ps | 1.7 V, 100 C | +3.7% and 0.64 ps | 1.8 V, 125 C | -1.9% and 0.29 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand3_4 | A->Y when B&C | cell_fall | 1.6374 | 0.00103 | -8.5% and 4.61 ps | 1.7 V, 100 C | +0.5% and 0.29 ps | 1.8 V, 125 C | -0.4% and 0.32 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand3_4 | B->Y when A&C | cell_fall | 1.6374 | 0.00103 | -5.9% and 3.87 ps | 1.7 V, 100 C | +1.0% and 0.52 ps | 1.8 V, 125 C | -0.4% and 0.32 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand3_4 | C->Y when A&B | cell_fall | 1.6374 | 0.00103 | -1.6% and 0.87 ps | 1.7 V, 100 C | -0.2% and 0.04 ps | 1.8 V, 125 C | -0.3% and 0.16 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__buf_8 | A->X:positive_unate | cell_rise | 4.8125 | 0.00141 | -9.0% and 11.89 ps | 1.7 V, 100 C | +3.2% and 2.22 ps | 1.8 V, 125 C | -0.1% and 0.09 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__inv_1 | A->Y:negative_unate | cell_fall | 1.6374 | 0.00217 | -10.8% and 5.32 ps | 1.7 V, 100 C | -8.1% and 1.86 ps | 1.8 V, 125 C | -4.4% and 2.50 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand2_1 | A->Y when B | cell_fall | 1.6374 | 0.00070 | -11.7% and 4.18 ps | 1.7 V, 100 C | +2.2% and 0.62 ps | 1.8 V, 125 C | -0.2% and 0.09 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand2_1 | B->Y when A | cell_fall | 1.6374 | 0.00070 | -8.7% and 3.69 ps | 1.7 V, 100 C | +3.1% and 0.59 ps | 1.8 V, 125 C | -0.6% and 0.30 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__buf_1 | A->X:positive_unate | cell_rise | 1.3938 | 0.00150 | -0.4% and 0.44 ps | 1.7 V, 100 C | -3.3% and 3.03 ps | 1.8 V, 125 C | -0.2% and 0.30 ps | 1.7 V, 125 C |

## tt_085C_1v60

Slowdown 1.249.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 2.5 | 1848 | 1089 | 22.39% | 8360 | 83 | B1->Y when !A1&A2 cell_fall at 2.3187 ns, 0.00088 pF | -37.58% and 6.90 ps | A2 -0.004 fF | 1019, 1435% |
| sky130_fd_sc_hd__mux2_1 | 2.5 | 3080 | 1058 | 24.91% | 5076 | 0 | A0->X when A1&!S fall_transition at 0.8631 ns, 0.00091 pF | -2.93% and 1.42 ps | A1 +0.001 fF | 502, 741% |
| sky130_fd_sc_hd__nand3_4 | 2.5 | 924 | 461 | 30.37% | 4476 | 5 | A->Y when B&C cell_fall at 2.3187 ns, 0.00103 pF | -9.76% and 5.75 ps | B -0.010 fF | 221, 701% |
| sky130_fd_sc_hd__xor2_1 | 2.5 | 2464 | 1382 | 27.24% | 7736 | 0 | B->X when A fall_transition at 0.2024 ns, 0.00083 pF | +4.58% and 2.29 ps | A -0.002 fF | 740, 1017% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 105 | 30.64% | 1304 | 0 | A->X:positive_unate rise_transition at 4.8125 ns, 0.00141 pF | +3.09% and 2.71 ps | A +0.007 fF | 142, 727% |
| sky130_fd_sc_hd__inv_1 | 2.5 | 308 | 176 | 17.13% | 2128 | 17 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00060 pF | -38.37% and 5.79 ps | A -0.001 fF | 225, 850% |
| sky130_fd_sc_hd__nand2_1 | 2.5 | 616 | 311 | 29.43% | 3324 | 3 | A->Y when B cell_fall at 2.3187 ns, 0.00070 pF | -11.66% and 5.16 ps | B -0.002 fF | 238, 509% |
| sky130_fd_sc_hd__ebufn_2 | 2.5 | 704 | 335 | 25.60% | 1108 | 0 | TE_B->Z:three_state_disable_rise cell_rise at 0.2024 ns, 0.06572 pF | +4.33% and 3.63 ps | Z -0.003 fF | 73, 639% |
| sky130_fd_sc_hd__buf_1 | 2.5 | 308 | 125 | 27.94% | 1032 | 0 | A->X:positive_unate fall_transition at 0.8631 ns, 0.00088 pF | -2.48% and 0.82 ps | A -0.001 fF | 105, 895% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 117 |
| -5% to -4% | 36 |
| -4% to -3% | 58 |
| -3% to -2% | 226 |
| -2% to -1% | 1635 |
| -1% to 0% | 18740 |
| 0% to 1% | 11714 |
| 1% to 2% | 1620 |
| 2% to 3% | 293 |
| 3% to 4% | 78 |
| 4% to 5% | 20 |
| above +5% | 7 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 336 | 34 | A1->Y when A2&!B1 cell_fall at 5.0000 ns, 0.00050 pF | -38.1% and 12.15 ps |
| sky130_fd_sc_hd__mux2_1 | 560 | 8 | A1->X:positive_unate rise_transition at 5.0000 ns, 0.00930 pF | -7.6% and 16.02 ps |
| sky130_fd_sc_hd__nand3_4 | 168 | 14 | B->Y when A&C cell_fall at 5.0000 ns, 0.00050 pF | -208.6% and 20.41 ps |
| sky130_fd_sc_hd__xor2_1 | 448 | 16 | B->X when A cell_fall at 5.0000 ns, 0.00050 pF | -21.2% and 11.39 ps |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 56 | 5 | A->Y:negative_unate cell_fall at 3.5000 ns, 0.00134 pF | -63.2% and 9.53 ps |
| sky130_fd_sc_hd__nand2_1 | 112 | 9 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | -42.9% and 20.02 ps |
| sky130_fd_sc_hd__ebufn_2 | 120 | 5 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00325 pF | -20.8% and 12.74 ps |
| sky130_fd_sc_hd__buf_1 | 56 | 5 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | -17.5% and 14.44 ps |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&!A2 | cell_fall | 2.3187 | 0.00069 | -9.8% and 6.98 ps | 1.7 V, 85 C | +4.2% and 0.23 ps | 1.6 V, 125 C | +0.3% and 0.14 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&A2 | cell_fall | 2.3187 | 0.00088 | -9.9% and 7.18 ps | 1.7 V, 85 C | -7.1% and 0.52 ps | 1.6 V, 125 C | -0.9% and 0.54 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when A1&!A2 | cell_fall | 2.3187 | 0.00088 | -11.5% and 6.93 ps | 1.7 V, 85 C | -4.4% and 0.18 ps | 1.6 V, 125 C | -0.5% and 0.22 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y:negative_unate | cell_fall | 2.3187 | 0.00088 | -11.5% and 6.93 ps | 1.7 V, 85 C | -4.4% and 0.18 ps | 1.6 V, 125 C | -0.5% and 0.22 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand3_4 | A->Y when B&C | cell_fall | 2.3187 | 0.00103 | -39.8% and 8.29 ps | 1.7 V, 85 C | -0.3% and 0.28 ps | 1.6 V, 125 C | -0.5% and 0.32 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__inv_1 | A->Y:negative_unate | cell_fall | 2.3187 | 0.00060 | -11.1% and 6.69 ps | 1.7 V, 85 C | +17.2% and 0.98 ps | 1.6 V, 125 C | +2.9% and 1.01 ps | 1.7 V, 125 C |
| sky130_fd_sc_hd__nand2_1 | A->Y when B | cell_fall | 2.3187 | 0.00070 | -22517.7% and 7.58 ps | 1.7 V, 85 C | +0.1% and 0.06 ps | 1.6 V, 125 C | +0.1% and 0.05 ps | 1.7 V, 125 C |

## tt_n20C_1v30

Slowdown 3.550.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 5 | 1848 | 322 | 22.73% | 10276 | 173 | B1->Y when !A1&A2 rise_transition at 0.3744 ns, 0.00088 pF | +8.48% and 8.70 ps | B1 -0.003 fF | 907, 577% |
| sky130_fd_sc_hd__mux2_1 | 5 | 3080 | 100 | 63.64% | 7084 | 19 | A1->X when A0&S fall_transition at 2.1374 ns, 0.00091 pF | +7.03% and 5.29 ps | S -0.003 fF | 436, 198% |
| sky130_fd_sc_hd__nand3_4 | 5 | 924 | 138 | 31.40% | 5484 | 139 | A->Y when B&C rise_transition at 3.8750 ns, 0.08625 pF | +7.74% and 75.37 ps | A +0.001 fF | 574, 762% |
| sky130_fd_sc_hd__xor2_1 | 5 | 2464 | 224 | 82.66% | 10832 | 104 | B->X when !A fall_transition at 0.8631 ns, 0.00083 pF | +8.50% and 3.64 ps | B -0.006 fF | 798, 558% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 22 | 45.76% | 1304 | 12 | A->X:positive_unate fall_transition at 0.9162 ns, 0.00141 pF | +7.95% and 2.82 ps | A -0.021 fF | 159, 317% |
| sky130_fd_sc_hd__inv_1 | 5 | 308 | 53 | 18.03% | 2472 | 55 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00092 pF | +7.98% and 4.36 ps | A -0.000 fF | 231, 431% |
| sky130_fd_sc_hd__nand2_1 | 5 | 616 | 83 | 26.61% | 3972 | 88 | B->Y when A rise_transition at 0.3744 ns, 0.00091 pF | +7.51% and 5.81 ps | B +0.000 fF | 250, 229% |
| sky130_fd_sc_hd__ebufn_2 | 5 | 704 | 60 | 52.32% | 1424 | 36 | A->Z when !TE_B fall_transition at 0.8631 ns, 0.00363 pF | +6.67% and 3.00 ps | TE_B +0.003 fF | 86, 322% |
| sky130_fd_sc_hd__buf_1 | 5 | 308 | 25 | 74.84% | 1344 | 0 | A->X:positive_unate rise_transition at 4.0625 ns, 0.00199 pF | +4.51% and 5.75 ps | A -0.006 fF | 113, 436% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 2 |
| -4% to -3% | 8 |
| -3% to -2% | 7 |
| -2% to -1% | 155 |
| -1% to 0% | 6233 |
| 0% to 1% | 16975 |
| 1% to 2% | 7516 |
| 2% to 3% | 11032 |
| 3% to 4% | 1094 |
| 4% to 5% | 532 |
| above +5% | 638 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__mux2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__nand3_4 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__xor2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__nand2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__ebufn_2 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__buf_1 | 0 | 0 | none (the range ends at the last slew) |  |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1->Y when A2&!B1 | rise_transition | 0.5586 | 0.00088 | +1.3% and 1.13 ps | 1.35 V, -20 C | +4.7% and 5.28 ps | 1.3 V, -40 C | +1.2% and 1.13 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | A2->Y when A1&!B1 | rise_transition | 0.8631 | 0.00088 | +1.2% and 1.55 ps | 1.35 V, -20 C | +4.8% and 7.02 ps | 1.3 V, -40 C | +0.6% and 0.76 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&!A2 | rise_transition | 0.3744 | 0.00174 | +3.3% and 3.07 ps | 1.35 V, -20 C | +5.1% and 5.49 ps | 1.3 V, -40 C | +1.4% and 1.28 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&A2 | rise_transition | 0.3744 | 0.00088 | +3.9% and 3.65 ps | 1.35 V, -20 C | +5.1% and 5.77 ps | 1.3 V, -40 C | +1.8% and 1.75 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when A1&!A2 | rise_transition | 0.8631 | 0.00222 | +1.9% and 3.55 ps | 1.35 V, -20 C | +5.8% and 12.50 ps | 1.3 V, -40 C | +1.3% and 2.48 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y:negative_unate | rise_transition | 0.8631 | 0.00222 | +1.9% and 3.55 ps | 1.35 V, -20 C | +5.8% and 12.50 ps | 1.3 V, -40 C | +1.3% and 2.48 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__mux2_1 | A0->X when !A1&!S | fall_transition | 1.6374 | 0.00091 | +0.3% and 0.18 ps | 1.35 V, -20 C | +2.3% and 1.81 ps | 1.3 V, -40 C | +0.3% and 0.18 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__mux2_1 | A0->X when A1&!S | fall_transition | 2.1374 | 0.00091 | +0.3% and 0.24 ps | 1.35 V, -20 C | +5.1% and 3.95 ps | 1.3 V, -40 C | +0.3% and 0.21 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__mux2_1 | A1->X when !A0&S | fall_transition | 1.6374 | 0.00091 | +0.2% and 0.16 ps | 1.35 V, -20 C | +2.3% and 1.77 ps | 1.3 V, -40 C | +0.2% and 0.15 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__mux2_1 | A1->X when A0&S | fall_transition | 2.1374 | 0.00091 | +0.3% and 0.23 ps | 1.35 V, -20 C | +5.1% and 3.95 ps | 1.3 V, -40 C | +0.3% and 0.21 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand3_4 | A->Y when B&C | rise_transition | 3.8750 | 0.08625 | +2.4% and 22.97 ps | 1.35 V, -20 C | +7.6% and 75.44 ps | 1.3 V, -40 C | +3.0% and 27.70 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand3_4 | B->Y when A&C | rise_transition | 0.3284 | 0.00103 | +2.1% and 1.31 ps | 1.35 V, -20 C | +4.5% and 3.00 ps | 1.3 V, -40 C | +0.2% and 0.12 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand3_4 | C->Y when A&B | rise_transition | 4.2500 | 0.09902 | +2.4% and 25.00 ps | 1.35 V, -20 C | +6.8% and 76.44 ps | 1.3 V, -40 C | +2.4% and 25.00 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | A->X when !B | fall_transition | 1.0754 | 0.00083 | +0.9% and 0.35 ps | 1.35 V, -20 C | +3.8% and 1.75 ps | 1.3 V, -40 C | +2.5% and 0.97 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | A->X when B | rise_transition | 0.8631 | 0.00083 | +2.0% and 2.97 ps | 1.35 V, -20 C | +4.2% and 7.50 ps | 1.3 V, -40 C | +1.1% and 1.72 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | A->X:negative_unate | rise_transition | 0.8631 | 0.00083 | +2.0% and 2.97 ps | 1.35 V, -20 C | +4.2% and 7.50 ps | 1.3 V, -40 C | +1.1% and 1.72 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | A->X:positive_unate | fall_transition | 1.0754 | 0.00083 | +0.9% and 0.35 ps | 1.35 V, -20 C | +3.8% and 1.75 ps | 1.3 V, -40 C | +2.5% and 0.97 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | B->X when !A | fall_transition | 0.8631 | 0.00083 | +3.1% and 1.22 ps | 1.35 V, -20 C | +3.9% and 1.82 ps | 1.3 V, -40 C | +4.1% and 1.62 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | B->X when A | rise_transition | 0.8631 | 0.00083 | +0.9% and 1.16 ps | 1.35 V, -20 C | +5.3% and 8.08 ps | 1.3 V, -40 C | +0.2% and 0.26 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | B->X:negative_unate | rise_transition | 0.8631 | 0.00083 | +0.9% and 1.16 ps | 1.35 V, -20 C | +5.3% and 8.08 ps | 1.3 V, -40 C | +0.2% and 0.26 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | B->X:positive_unate | fall_transition | 0.8631 | 0.00083 | +3.1% and 1.22 ps | 1.35 V, -20 C | +3.9% and 1.82 ps | 1.3 V, -40 C | +4.1% and 1.62 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__buf_8 | A->X:positive_unate | fall_transition | 0.9162 | 0.00141 | -1.5% and 0.50 ps | 1.35 V, -20 C | +4.1% and 1.61 ps | 1.3 V, -40 C | +1.4% and 0.46 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__inv_1 | A->Y:negative_unate | rise_transition | 0.2424 | 0.00092 | +2.4% and 1.25 ps | 1.35 V, -20 C | +6.4% and 3.71 ps | 1.3 V, -40 C | +1.9% and 1.00 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | A->Y when B | rise_transition | 0.2424 | 0.00091 | +2.6% and 1.49 ps | 1.35 V, -20 C | +5.4% and 3.54 ps | 1.3 V, -40 C | +1.5% and 0.85 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | B->Y when A | rise_transition | 0.3744 | 0.00091 | +2.4% and 1.79 ps | 1.35 V, -20 C | +5.7% and 4.64 ps | 1.3 V, -40 C | +1.5% and 1.12 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__ebufn_2 | A->Z when !TE_B | fall_transition | 0.8631 | 0.00363 | +3.6% and 1.50 ps | 1.35 V, -20 C | +3.8% and 1.85 ps | 1.3 V, -40 C | +4.5% and 1.84 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z:three_state_enable | rise_transition | 0.8631 | 0.00543 | +1.3% and 2.16 ps | 1.35 V, -20 C | +4.7% and 9.48 ps | 1.3 V, -40 C | +0.7% and 1.14 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.185.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 2.5 | 1848 | 477 | 18.21% | 8360 | 403 | B1->Y when !A1&!A2 cell_fall at 2.3187 ns, 0.00378 pF | +76.46% and 9.07 ps | A1 +0.006 fF | 393, 456% |
| sky130_fd_sc_hd__mux2_1 | 2.5 | 3080 | 240 | 33.29% | 5076 | 8 | A1->X when A0&S cell_rise at 2.3187 ns, 0.00071 pF | +6.75% and 7.48 ps | A1 -0.003 fF | 190, 743% |
| sky130_fd_sc_hd__nand3_4 | 2.5 | 924 | 232 | 10.04% | 4476 | 133 | C->Y when A&B cell_fall at 2.3187 ns, 0.00103 pF | +61.44% and 13.88 ps | B +0.013 fF | 148, 694% |
| sky130_fd_sc_hd__xor2_1 | 2.5 | 2464 | 342 | 32.61% | 7736 | 178 | B->X when !A cell_rise at 2.3187 ns, 0.00066 pF | +17.67% and 8.79 ps | A +0.003 fF | 294, 1008% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 29 | 6.38% | 1304 | 94 | A->X:positive_unate cell_rise at 4.8125 ns, 0.00141 pF | +24.51% and 24.37 ps | A +0.017 fF | 77, 488% |
| sky130_fd_sc_hd__inv_1 | 2.5 | 308 | 85 | 8.63% | 2128 | 82 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00081 pF | +30.53% and 12.55 ps | A +0.002 fF | 88, 612% |
| sky130_fd_sc_hd__nand2_1 | 2.5 | 616 | 142 | 6.46% | 3324 | 102 | B->Y when A cell_fall at 2.3187 ns, 0.00070 pF | +141.57% and 14.90 ps | B +0.001 fF | 92, 746% |
| sky130_fd_sc_hd__ebufn_2 | 2.5 | 704 | 114 | 29.62% | 1108 | 16 | TE_B->Z:three_state_enable cell_rise at 2.1374 ns, 0.00710 pF | -16.57% and 6.49 ps | TE_B +0.008 fF | 27, 502% |
| sky130_fd_sc_hd__buf_1 | 2.5 | 308 | 39 | 8.45% | 1032 | 52 | A->X:positive_unate cell_rise at 2.0467 ns, 0.00150 pF | +17.90% and 15.51 ps | A +0.003 fF | 36, 399% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 25 |
| -5% to -4% | 68 |
| -4% to -3% | 232 |
| -3% to -2% | 792 |
| -2% to -1% | 3369 |
| -1% to 0% | 11405 |
| 0% to 1% | 14871 |
| 1% to 2% | 1556 |
| 2% to 3% | 555 |
| 3% to 4% | 330 |
| 4% to 5% | 253 |
| above +5% | 1088 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 336 | 73 | A2->Y when A1&!B1 cell_fall at 5.0000 ns, 0.00126 pF | +94.7% and 25.48 ps |
| sky130_fd_sc_hd__mux2_1 | 560 | 98 | S->X when !A0&A1 cell_rise at 5.0000 ns, 0.00050 pF | +52.3% and 19.39 ps |
| sky130_fd_sc_hd__nand3_4 | 168 | 46 | C->Y when A&B cell_fall at 5.0000 ns, 0.00490 pF | +476.9% and 33.90 ps |
| sky130_fd_sc_hd__xor2_1 | 448 | 94 | A->X when B cell_fall at 5.0000 ns, 0.00050 pF | +75.7% and 25.51 ps |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 56 | 13 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00357 pF | +52.2% and 22.37 ps |
| sky130_fd_sc_hd__nand2_1 | 112 | 26 | A->Y when B cell_fall at 5.0000 ns, 0.00132 pF | +257.7% and 21.29 ps |
| sky130_fd_sc_hd__ebufn_2 | 120 | 13 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00325 pF | +46.5% and 18.32 ps |
| sky130_fd_sc_hd__buf_1 | 56 | 14 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | +78.8% and 21.72 ps |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__mux2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__nand3_4 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__xor2_1 | tt_n20C_1v30 | tt_100C_1v80 |
| sky130_fd_sc_hd__buf_8 | tt_n20C_1v30 | tt_100C_1v80 |
| sky130_fd_sc_hd__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__ebufn_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__buf_1 | tt_n20C_1v30 | tt_100C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hd__mux2_1 | tt fit nodes | 13872 | 1320 |
| sky130_fd_sc_hd__nand3_4 | tt fit nodes | 6936 | 1069 |
| sky130_fd_sc_hd__a21oi_2 | tt fit nodes | 11560 | 865 |
| sky130_fd_sc_hd__xor2_1 | tt fit nodes | 9248 | 749 |
| sky130_fd_sc_hd__ebufn_2 | tt fit nodes | 5284 | 540 |
| sky130_fd_sc_hd__buf_8 | tt fit nodes | 1892 | 391 |
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 4624 | 125 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 2312 | 77 |
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 2312 | 32 |
| sky130_fd_sc_hd__a21oi_2 | tt held out | 15280 | 586 |
| sky130_fd_sc_hd__mux2_1 | tt held out | 10944 | 480 |
| sky130_fd_sc_hd__nand3_4 | tt held out | 9534 | 659 |
| sky130_fd_sc_hd__xor2_1 | tt held out | 8668 | 308 |
| sky130_fd_sc_hd__buf_8 | tt held out | 2616 | 230 |
| sky130_fd_sc_hd__inv_1 | tt held out | 4420 | 36 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 6996 | 106 |
| sky130_fd_sc_hd__ebufn_2 | tt held out | 2676 | 130 |
| sky130_fd_sc_hd__buf_1 | tt held out | 2248 | 47 |
| sky130_fd_sc_hd__a21oi_2 | tt split | 9 | 1 |
| sky130_fd_sc_hd__a21oi_2 | tt split | 12 | 1 |
| sky130_fd_sc_hd__a21oi_2 | tt split | 21 | 2 |
| sky130_fd_sc_hd__mux2_1 | tt split | 12 | 1 |
| sky130_fd_sc_hd__nand3_4 | tt split | 9 | 2 |
| sky130_fd_sc_hd__nand3_4 | tt split | 3 | 1 |
| sky130_fd_sc_hd__nand3_4 | tt split | 9 | 2 |
| sky130_fd_sc_hd__xor2_1 | tt split | 12 | 1 |
| sky130_fd_sc_hd__buf_8 | tt split | 3 | 1 |
| sky130_fd_sc_hd__buf_8 | tt split | 3 | 1 |
| sky130_fd_sc_hd__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hd__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hd__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hd__nand2_1 | tt split | 6 | 1 |
| sky130_fd_sc_hd__nand2_1 | tt split | 3 | 0 |
| sky130_fd_sc_hd__nand2_1 | tt split | 6 | 1 |
| sky130_fd_sc_hd__ebufn_2 | tt split | 6 | 1 |
| sky130_fd_sc_hd__buf_1 | tt split | 3 | 0 |
| all | | 121548 | 7769 |
