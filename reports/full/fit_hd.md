# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/full/hd.toml, commit 512b6da, 2026-12-22). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, at the edge points of the written tables (every load at the last slew inside the range, and every slew at the loads up to the kit grid's second), and at the capacitance point. Every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Every entry is fitted in ln y (in y where it is not positive at every node, or where y predicts the inner supply nodes better) by a natural cubic spline across the temperature nodes at each supply node, then a cubic spline through the supply nodes, not-a-knot at the lowest and natural at the highest. The alpha-power form across supply is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.116.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 1.77477 | 1848 | 605 | 12.99% | 8600 | 0 | 2064, 0 | B1->Y when !A1&A2 rise_transition at 0.0878 ns, 0.00050 pF | -4.14% and 1.63 ps | A2 -0.003 fF | 302, 866% |
| sky130_fd_sc_hd__mux2_1 | 1.77477 | 3080 | 631 | 10.85% | 5474 | 0 | 1326, 0 | A0->X when A1&!S rise_transition at 1.7748 ns, 0.00050 pF | +2.18% and 1.16 ps | S -0.003 fF | 90, 223% |
| sky130_fd_sc_hd__nand3_4 | 1.77477 | 924 | 277 | 23.81% | 4540 | 0 | 972, 0 | A->Y when B&C cell_fall at 1.7748 ns, 0.00050 pF | +5.89% and 1.32 ps | B +0.007 fF | 4, 131% |
| sky130_fd_sc_hd__xor2_1 | 1.77477 | 2464 | 618 | 11.60% | 7916 | 0 | 1864, 0 | B->X when A cell_fall at 1.7748 ns, 0.00050 pF | +2.10% and 1.27 ps | A -0.001 fF | 188, 873% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 65 | 10.63% | 1490 | 15 | 316, 9 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | +11.47% and 3.34 ps | A -0.012 fF | 83, 279% |
| sky130_fd_sc_hd__inv_1 | 1.77477 | 308 | 94 | 11.63% | 2184 | 0 | 570, 0 | A->Y:negative_unate cell_fall at 1.7748 ns, 0.00092 pF | +4.47% and 1.69 ps | A -0.001 fF | 36, 377% |
| sky130_fd_sc_hd__nand2_1 | 1.77477 | 616 | 159 | 14.47% | 3372 | 0 | 792, 0 | A->Y when B cell_fall at 1.7748 ns, 0.00091 pF | +12.64% and 1.89 ps | A -0.001 fF | 22, 200% |
| sky130_fd_sc_hd__ebufn_2 | 1.77477 | 704 | 215 | 9.96% | 1259 | 0 | 348, 0 | TE_B->Z:three_state_enable cell_rise at 1.7748 ns, 0.00325 pF | +9.46% and 1.91 ps | TE_B -0.003 fF | 40, 538% |
| sky130_fd_sc_hd__buf_1 | 1.77477 | 308 | 84 | 6.90% | 1038 | 0 | 236, 0 | A->X:positive_unate cell_rise at 1.7748 ns, 0.00050 pF | +2.51% and 1.45 ps | A -0.000 fF | 30, 389% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 1 |
| -4% to -3% | 2 |
| -3% to -2% | 25 |
| -2% to -1% | 413 |
| -1% to 0% | 10782 |
| 0% to 1% | 22907 |
| 1% to 2% | 1260 |
| 2% to 3% | 191 |
| 3% to 4% | 82 |
| 4% to 5% | 57 |
| above +5% | 153 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 504 | 14 | A2->Y when A1&!B1 cell_fall at 5.0000 ns, 0.00318 pF | +8.8% and 3.49 ps |
| sky130_fd_sc_hd__mux2_1 | 840 | 44 | S->X when A0&!A1 cell_fall at 5.0000 ns, 0.00351 pF | +13.4% and 3.93 ps |
| sky130_fd_sc_hd__nand3_4 | 252 | 13 | B->Y when A&C cell_fall at 5.0000 ns, 0.00490 pF | +23.2% and 4.62 ps |
| sky130_fd_sc_hd__xor2_1 | 672 | 32 | A->X when !B cell_rise at 5.0000 ns, 0.00116 pF | +17.4% and 3.44 ps |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 84 | 1 | A->Y:negative_unate cell_fall at 3.5000 ns, 0.00357 pF | +7.6% and 2.29 ps |
| sky130_fd_sc_hd__nand2_1 | 168 | 5 | B->Y when A cell_fall at 5.0000 ns, 0.00347 pF | +26.9% and 3.89 ps |
| sky130_fd_sc_hd__ebufn_2 | 180 | 3 | TE_B->Z:three_state_enable cell_rise at 3.5000 ns, 0.00591 pF | +8.4% and 3.23 ps |
| sky130_fd_sc_hd__buf_1 | 84 | 6 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00319 pF | +14.2% and 3.70 ps |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | A->X:positive_unate | cell_rise | 5.0000 | 0.00050 | +1.0% and 1.26 ps | 1.7 V, 100 C | +60.5% and 1.90 ps | 1.8 V, 75 C | +0.0% and 0.00 ps | 1.7 V, 75 C |

## tt_085C_1v60

Slowdown 1.250.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 2.5 | 1848 | 578 | 14.44% | 9510 | 0 | 2232, 0 | B1->Y when !A1&A2 rise_transition at 0.1624 ns, 0.00174 pF | -3.06% and 2.07 ps | B1 -0.003 fF | 1033, 1200% |
| sky130_fd_sc_hd__mux2_1 | 2.5 | 3080 | 608 | 13.39% | 6246 | 0 | 1478, 0 | A0->X when !A1&!S fall_transition at 0.3744 ns, 0.00091 pF | +2.64% and 1.03 ps | S +0.002 fF | 680, 877% |
| sky130_fd_sc_hd__nand3_4 | 2.5 | 924 | 272 | 21.56% | 5060 | 0 | 1050, 0 | A->Y when B&C fall_transition at 2.1374 ns, 0.30988 pF | +3.71% and 47.59 ps | B -0.003 fF | 220, 604% |
| sky130_fd_sc_hd__xor2_1 | 2.5 | 2464 | 608 | 13.92% | 9100 | 0 | 2092, 0 | B->X when A fall_transition at 0.0878 ns, 0.00192 pF | +2.45% and 1.01 ps | A +0.000 fF | 892, 889% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 65 | 14.95% | 1490 | 0 | 316, 0 | A->X:positive_unate cell_rise at 0.1154 ns, 0.00141 pF | -1.63% and 1.57 ps | A +0.010 fF | 155, 629% |
| sky130_fd_sc_hd__inv_1 | 2.5 | 308 | 89 | 13.32% | 2436 | 0 | 626, 0 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00161 pF | -2.58% and 1.30 ps | A -0.000 fF | 197, 655% |
| sky130_fd_sc_hd__nand2_1 | 2.5 | 616 | 155 | 16.97% | 3780 | 0 | 864, 0 | A->Y when B fall_transition at 2.5000 ns, 0.11496 pF | +2.87% and 39.09 ps | A +0.000 fF | 226, 503% |
| sky130_fd_sc_hd__ebufn_2 | 2.5 | 704 | 197 | 11.50% | 1402 | 0 | 376, 0 | TE_B->Z:three_state_disable_rise cell_rise at 0.2024 ns, 0.06572 pF | +2.28% and 1.91 ps | TE_B +0.003 fF | 95, 535% |
| sky130_fd_sc_hd__buf_1 | 2.5 | 308 | 77 | 7.83% | 1212 | 0 | 274, 0 | A->X:positive_unate fall_transition at 0.8631 ns, 0.00088 pF | -1.74% and 0.58 ps | A -0.000 fF | 124, 691% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 23 |
| -5% to -4% | 5 |
| -4% to -3% | 7 |
| -3% to -2% | 38 |
| -2% to -1% | 777 |
| -1% to 0% | 26380 |
| 0% to 1% | 12179 |
| 1% to 2% | 679 |
| 2% to 3% | 112 |
| 3% to 4% | 22 |
| 4% to 5% | 3 |
| above +5% | 11 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 336 | 1 | B1->Y:negative_unate fall_transition at 5.0000 ns, 0.00801 pF | -6.5% and 37.46 ps |
| sky130_fd_sc_hd__mux2_1 | 560 | 0 | A0->X:positive_unate rise_transition at 3.5000 ns, 0.00351 pF | -3.5% and 3.89 ps |
| sky130_fd_sc_hd__nand3_4 | 168 | 4 | C->Y when A&B cell_fall at 5.0000 ns, 0.00050 pF | -13.6% and 3.44 ps |
| sky130_fd_sc_hd__xor2_1 | 448 | 0 | B->X when A rise_transition at 5.0000 ns, 0.00050 pF | +1.5% and 6.72 ps |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 56 | 0 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00134 pF | -0.8% and 0.68 ps |
| sky130_fd_sc_hd__nand2_1 | 112 | 2 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | -6.2% and 2.90 ps |
| sky130_fd_sc_hd__ebufn_2 | 120 | 0 | TE_B->Z:three_state_enable cell_rise at 5.0000 ns, 0.00325 pF | -2.2% and 0.50 ps |
| sky130_fd_sc_hd__buf_1 | 56 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | -0.7% and 0.58 ps |

## tt_n20C_1v30

Slowdown 3.519.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 5 | 1848 | 483 | 11.42% | 11602 | 20 | 2698, 5 | B1->Y when !A1&A2 rise_transition at 0.3744 ns, 0.00088 pF | +6.31% and 6.47 ps | B1 -0.006 fF | 976, 594% |
| sky130_fd_sc_hd__mux2_1 | 5 | 3080 | 284 | 27.13% | 8542 | 0 | 2000, 0 | A0->X when A1&!S fall_transition at 2.1374 ns, 0.00091 pF | +4.63% and 3.48 ps | A1 +0.001 fF | 609, 227% |
| sky130_fd_sc_hd__nand3_4 | 5 | 924 | 206 | 19.15% | 6152 | 42 | 1230, 7 | C->Y when A&B rise_transition at 0.4665 ns, 0.00050 pF | +6.20% and 4.65 ps | A +0.002 fF | 613, 790% |
| sky130_fd_sc_hd__xor2_1 | 5 | 2464 | 374 | 35.26% | 12540 | 16 | 2924, 6 | B->X when !A fall_transition at 0.8631 ns, 0.00083 pF | +6.67% and 2.86 ps | B -0.002 fF | 950, 633% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 38 | 16.88% | 1490 | 17 | 316, 7 | A->X:positive_unate fall_transition at 0.9162 ns, 0.00232 pF | +8.64% and 3.15 ps | A -0.007 fF | 187, 334% |
| sky130_fd_sc_hd__inv_1 | 5 | 308 | 81 | 9.61% | 2816 | 14 | 722, 5 | A->Y:negative_unate rise_transition at 0.2024 ns, 0.00050 pF | +6.55% and 2.65 ps | A +0.000 fF | 245, 447% |
| sky130_fd_sc_hd__nand2_1 | 5 | 616 | 131 | 12.42% | 4484 | 9 | 1000, 1 | B->Y when A rise_transition at 0.3744 ns, 0.00091 pF | +5.92% and 4.58 ps | A +0.000 fF | 268, 240% |
| sky130_fd_sc_hd__ebufn_2 | 5 | 704 | 133 | 53.29% | 1777 | 5 | 475, 2 | A->Z when !TE_B fall_transition at 1.0754 ns, 0.00325 pF | +6.06% and 2.75 ps | TE_B +0.005 fF | 114, 444% |
| sky130_fd_sc_hd__buf_1 | 5 | 308 | 56 | 25.38% | 1560 | 0 | 350, 0 | A->X:positive_unate fall_transition at 0.4665 ns, 0.00050 pF | +6.18% and 1.28 ps | A -0.003 fF | 148, 452% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 1 |
| -3% to -2% | 28 |
| -2% to -1% | 266 |
| -1% to 0% | 16175 |
| 0% to 1% | 17948 |
| 1% to 2% | 14152 |
| 2% to 3% | 1477 |
| 3% to 4% | 502 |
| 4% to 5% | 290 |
| above +5% | 124 |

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
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&!A2 | rise_transition | 0.3744 | 0.00174 | +3.6% and 3.34 ps | 1.35 V, -20 C | +2.8% and 3.03 ps | 1.3 V, -40 C | +2.5% and 2.31 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when !A1&A2 | rise_transition | 0.3744 | 0.00088 | +3.8% and 3.57 ps | 1.35 V, -20 C | +2.7% and 3.07 ps | 1.3 V, -40 C | +2.7% and 2.65 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y when A1&!A2 | rise_transition | 0.8631 | 0.00222 | +1.8% and 3.51 ps | 1.35 V, -20 C | +3.4% and 7.19 ps | 1.3 V, -40 C | +2.2% and 4.22 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__a21oi_2 | B1->Y:negative_unate | rise_transition | 0.8631 | 0.00222 | +1.8% and 3.51 ps | 1.35 V, -20 C | +3.4% and 7.19 ps | 1.3 V, -40 C | +2.2% and 4.22 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand3_4 | A->Y when B&C | rise_transition | 3.8750 | 0.08625 | +2.2% and 20.55 ps | 1.35 V, -20 C | +5.0% and 49.47 ps | 1.3 V, -40 C | +3.0% and 27.72 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand3_4 | B->Y when A&C | rise_transition | 0.3744 | 0.00156 | +1.7% and 1.21 ps | 1.35 V, -20 C | +3.0% and 2.18 ps | 1.3 V, -40 C | +1.6% and 1.12 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand3_4 | C->Y when A&B | rise_transition | 0.4665 | 0.00050 | +1.1% and 0.84 ps | 1.35 V, -20 C | +5.6% and 4.25 ps | 1.3 V, -40 C | +2.5% and 1.80 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | A->X when !B | fall_transition | 1.0754 | 0.00050 | +1.4% and 0.52 ps | 1.35 V, -20 C | +1.3% and 0.56 ps | 1.3 V, -40 C | +2.5% and 0.91 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | A->X:positive_unate | fall_transition | 1.0754 | 0.00050 | +1.4% and 0.52 ps | 1.35 V, -20 C | +1.3% and 0.56 ps | 1.3 V, -40 C | +2.5% and 0.91 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | B->X when !A | fall_transition | 0.8631 | 0.00083 | +3.5% and 1.38 ps | 1.35 V, -20 C | +1.3% and 0.59 ps | 1.3 V, -40 C | +4.7% and 1.83 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__xor2_1 | B->X:positive_unate | fall_transition | 0.8631 | 0.00083 | +3.5% and 1.38 ps | 1.35 V, -20 C | +1.3% and 0.59 ps | 1.3 V, -40 C | +4.7% and 1.83 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__buf_8 | A->X:positive_unate | fall_transition | 0.9162 | 0.00232 | +2.0% and 0.70 ps | 1.35 V, -20 C | +3.6% and 1.43 ps | 1.3 V, -40 C | +5.1% and 1.74 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__inv_1 | A->Y:negative_unate | rise_transition | 0.2024 | 0.00050 | +1.9% and 0.75 ps | 1.35 V, -20 C | +5.0% and 2.08 ps | 1.3 V, -40 C | +3.0% and 1.17 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | A->Y when B | rise_transition | 0.3744 | 0.00159 | +2.9% and 2.51 ps | 1.35 V, -20 C | +3.0% and 2.83 ps | 1.3 V, -40 C | +2.3% and 1.96 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | B->Y when A | rise_transition | 0.3744 | 0.00091 | +2.9% and 2.13 ps | 1.35 V, -20 C | +3.5% and 2.86 ps | 1.3 V, -40 C | +2.8% and 2.03 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__ebufn_2 | A->Z when !TE_B | fall_transition | 1.0754 | 0.00325 | +1.0% and 0.43 ps | 1.35 V, -20 C | +5.4% and 2.52 ps | 1.3 V, -40 C | +2.5% and 1.09 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.183.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 2.5 | 1848 | 1091 | 11.24% | 9510 | 51 | 2232, 13 | B1->Y:negative_unate fall_transition at 1.9561 ns, 0.00378 pF | +20.88% and 44.75 ps | B1 +0.001 fF | 405, 578% |
| sky130_fd_sc_hd__mux2_1 | 2.5 | 3080 | 1002 | 12.39% | 6246 | 0 | 1478, 0 | A1->X when A0&S fall_transition at 0.3744 ns, 0.00091 pF | -3.78% and 1.32 ps | A1 -0.002 fF | 352, 1021% |
| sky130_fd_sc_hd__nand3_4 | 2.5 | 924 | 484 | 12.06% | 5060 | 0 | 1050, 0 | C->Y when A&B cell_fall at 2.5000 ns, 0.00050 pF | +16.69% and 1.79 ps | B +0.007 fF | 9, 145% |
| sky130_fd_sc_hd__xor2_1 | 2.5 | 2464 | 1300 | 8.24% | 9100 | 0 | 2092, 0 | B->X when A cell_rise at 0.6507 ns, 0.00050 pF | -2.52% and 2.98 ps | B -0.001 fF | 308, 558% |
| sky130_fd_sc_hd__buf_8 | 5 | 252 | 90 | 4.54% | 1490 | 0 | 316, 0 | A->X:positive_unate rise_transition at 3.2500 ns, 0.11828 pF | +3.02% and 5.73 ps | A +0.006 fF | 9, 134% |
| sky130_fd_sc_hd__inv_1 | 2.5 | 308 | 154 | 5.07% | 2436 | 3 | 626, 1 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00217 pF | -21.12% and 2.27 ps | A +0.001 fF | 32, 245% |
| sky130_fd_sc_hd__nand2_1 | 2.5 | 616 | 303 | 7.60% | 3780 | 0 | 864, 0 | A->Y when B cell_fall at 2.3187 ns, 0.00185 pF | -3.38% and 2.85 ps | B +0.000 fF | 3, 111% |
| sky130_fd_sc_hd__ebufn_2 | 2.5 | 704 | 373 | 14.26% | 1402 | 9 | 376, 0 | TE_B->Z:three_state_enable cell_rise at 2.1374 ns, 0.00710 pF | -15.24% and 5.97 ps | TE_B +0.003 fF | 31, 973% |
| sky130_fd_sc_hd__buf_1 | 2.5 | 308 | 93 | 6.48% | 1212 | 0 | 274, 0 | A->X:positive_unate cell_fall at 0.0878 ns, 0.00088 pF | -1.90% and 1.39 ps | A +0.001 fF | 37, 225% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 115 |
| -5% to -4% | 35 |
| -4% to -3% | 89 |
| -3% to -2% | 179 |
| -2% to -1% | 2163 |
| -1% to 0% | 23222 |
| 0% to 1% | 13211 |
| 1% to 2% | 971 |
| 2% to 3% | 144 |
| 3% to 4% | 39 |
| 4% to 5% | 16 |
| above +5% | 52 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 336 | 4 | B1->Y:negative_unate fall_transition at 5.0000 ns, 0.00318 pF | -18.0% and 77.77 ps |
| sky130_fd_sc_hd__mux2_1 | 560 | 4 | A0->X:positive_unate rise_transition at 3.5000 ns, 0.00930 pF | -6.9% and 10.17 ps |
| sky130_fd_sc_hd__nand3_4 | 168 | 5 | B->Y when A&C cell_fall at 5.0000 ns, 0.00156 pF | -11.8% and 4.46 ps |
| sky130_fd_sc_hd__xor2_1 | 448 | 0 | B->X when A cell_fall at 5.0000 ns, 0.00050 pF | -7.5% and 1.85 ps |
| sky130_fd_sc_hd__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__inv_1 | 56 | 0 | A->Y:negative_unate cell_fall at 3.5000 ns, 0.00357 pF | -4.8% and 0.71 ps |
| sky130_fd_sc_hd__nand2_1 | 112 | 2 | A->Y when B cell_fall at 5.0000 ns, 0.00132 pF | -30.6% and 2.53 ps |
| sky130_fd_sc_hd__ebufn_2 | 120 | 0 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00325 pF | -3.2% and 1.27 ps |
| sky130_fd_sc_hd__buf_1 | 56 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00126 pF | -13.0% and 1.01 ps |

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
| sky130_fd_sc_hd__mux2_1 | tt fit nodes | 18492 | 899 |
| sky130_fd_sc_hd__nand3_4 | tt fit nodes | 9246 | 702 |
| sky130_fd_sc_hd__a21oi_2 | tt fit nodes | 15410 | 605 |
| sky130_fd_sc_hd__xor2_1 | tt fit nodes | 12328 | 492 |
| sky130_fd_sc_hd__ebufn_2 | tt fit nodes | 7044 | 372 |
| sky130_fd_sc_hd__buf_8 | tt fit nodes | 2522 | 289 |
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 6164 | 77 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 3082 | 31 |
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 3082 | 22 |
| sky130_fd_sc_hd__a21oi_2 | tt held out | 17255 | 326 |
| sky130_fd_sc_hd__mux2_1 | tt held out | 12920 | 291 |
| sky130_fd_sc_hd__nand3_4 | tt held out | 10724 | 359 |
| sky130_fd_sc_hd__xor2_1 | tt held out | 10088 | 193 |
| sky130_fd_sc_hd__buf_8 | tt held out | 2988 | 118 |
| sky130_fd_sc_hd__inv_1 | tt held out | 5042 | 26 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 7920 | 56 |
| sky130_fd_sc_hd__ebufn_2 | tt held out | 3367 | 77 |
| sky130_fd_sc_hd__buf_1 | tt held out | 2617 | 22 |
| sky130_fd_sc_hd__a21oi_2 | tt split | 15 | 1 |
| sky130_fd_sc_hd__nand3_4 | tt split | 9 | 1 |
| sky130_fd_sc_hd__xor2_1 | tt split | 6 | 0 |
| sky130_fd_sc_hd__buf_8 | tt split | 3 | 0 |
| sky130_fd_sc_hd__buf_8 | tt split | 3 | 0 |
| sky130_fd_sc_hd__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hd__nand2_1 | tt split | 6 | 0 |
| sky130_fd_sc_hd__ebufn_2 | tt split | 3 | 1 |
| all | | 150339 | 4962 |
