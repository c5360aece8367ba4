# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/hdll.toml, commit 512b6da, 2026-12-22). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, at the edge points of the written tables (every load at the last slew inside the range, and every slew at the loads up to the kit grid's second), and at the capacitance point. Every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Every entry is fitted in ln y (in y where it is not positive at every node, or where y predicts the inner supply nodes better) by a natural cubic spline across the temperature nodes at each supply node, then a cubic spline through the supply nodes, not-a-knot at the lowest and natural at the highest. The alpha-power form across supply is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.123.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1.77477 | 1540 | 443 | 10.47% | 5602 | 0 | 1330, 0 | B1->Y when A1&!A2 cell_fall at 1.7748 ns, 0.00050 pF | +172.57% and 1.40 ps | B1 -0.005 fF | 233, 1173% |
| sky130_fd_sc_hdll__inv_1 | 1.77477 | 308 | 87 | 8.54% | 1922 | 0 | 478, 0 | A->Y:negative_unate cell_fall at 1.7748 ns, 0.00088 pF | +5.51% and 1.27 ps | A -0.001 fF | 24, 175% |
| sky130_fd_sc_hdll__nand2_1 | 1.77477 | 616 | 138 | 11.50% | 2700 | 0 | 652, 0 | A->Y when B cell_fall at 1.7748 ns, 0.00050 pF | +2.03% and 1.04 ps | B -0.001 fF | 12, 461% |
| sky130_fd_sc_hdll__buf_8 | 1.77477 | 308 | 59 | 8.48% | 630 | 0 | 164, 0 | A->X:positive_unate rise_transition at 0.8631 ns, 0.00358 pF | -1.42% and 0.60 ps | A -0.008 fF | 0, 59% |
| sky130_fd_sc_hdll__ebufn_2 | 1.77477 | 704 | 170 | 8.07% | 1045 | 0 | 284, 0 | TE_B->Z:three_state_enable cell_rise at 1.7748 ns, 0.00346 pF | +2.48% and 1.28 ps | Z -0.001 fF | 13, 407% |

Figures named in the configuration, at the edge points of the written tables (every load at the last slew inside the range, and every slew at the loads up to the kit grid's second):

| cell | arc | figure | edge points | outside | worst point | its error | share of the bound | in the file |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | A->Y:negative_unate | cell_fall | 84 | 0 | 1.7748 ns, 0.00088 pF | +5.51% and 1.27 ps | 64% | yes |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 1 |
| -3% to -2% | 7 |
| -2% to -1% | 140 |
| -1% to 0% | 3965 |
| 0% to 1% | 7376 |
| 1% to 2% | 306 |
| 2% to 3% | 57 |
| 3% to 4% | 20 |
| 4% to 5% | 8 |
| above +5% | 19 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 420 | 7 | B1->Y when A1&!A2 cell_fall at 5.0000 ns, 0.00653 pF | +9.2% and 2.84 ps |
| sky130_fd_sc_hdll__inv_1 | 84 | 2 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00316 pF | +6.0% and 2.68 ps |
| sky130_fd_sc_hdll__nand2_1 | 168 | 5 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | +50.5% and 3.55 ps |
| sky130_fd_sc_hdll__buf_8 | 84 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | +1.5% and 2.83 ps |
| sky130_fd_sc_hdll__ebufn_2 | 180 | 2 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00346 pF | +9.4% and 2.96 ps |

## tt_085C_1v60

Slowdown 1.269.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 2.5 | 1540 | 429 | 14.24% | 6206 | 0 | 1436, 0 | B1->Y when !A1&A2 rise_transition at 0.1624 ns, 0.00050 pF | -4.26% and 2.83 ps | B1 +0.001 fF | 623, 1481% |
| sky130_fd_sc_hdll__inv_1 | 2.5 | 308 | 86 | 11.57% | 2110 | 0 | 510, 0 | A->Y:negative_unate rise_transition at 0.0878 ns, 0.00088 pF | +3.04% and 0.99 ps | A +0.000 fF | 193, 637% |
| sky130_fd_sc_hdll__nand2_1 | 2.5 | 616 | 136 | 12.78% | 3018 | 0 | 720, 0 | A->Y when B fall_transition at 0.0705 ns, 0.00169 pF | +2.69% and 1.03 ps | A +0.000 fF | 161, 709% |
| sky130_fd_sc_hdll__buf_8 | 2.5 | 308 | 54 | 9.65% | 718 | 0 | 184, 0 | A->X:positive_unate fall_transition at 0.2024 ns, 0.00358 pF | -3.19% and 0.78 ps | A +0.003 fF | 32, 160% |
| sky130_fd_sc_hdll__ebufn_2 | 2.5 | 704 | 154 | 9.50% | 1135 | 0 | 301, 0 | TE_B->Z:three_state_disable_rise cell_rise at 0.2024 ns, 0.04579 pF | -2.86% and 2.39 ps | TE_B -0.001 fF | 53, 483% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 2 |
| -4% to -3% | 10 |
| -3% to -2% | 14 |
| -2% to -1% | 270 |
| -1% to 0% | 9209 |
| 0% to 1% | 3345 |
| 1% to 2% | 267 |
| 2% to 3% | 46 |
| 3% to 4% | 14 |
| 4% to 5% | 9 |
| above +5% | 1 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 280 | 0 | B1->Y when A1&!A2 cell_fall at 5.0000 ns, 0.00050 pF | -5.0% and 0.94 ps |
| sky130_fd_sc_hdll__inv_1 | 56 | 0 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00050 pF | -1.5% and 0.43 ps |
| sky130_fd_sc_hdll__nand2_1 | 112 | 0 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | -1.4% and 1.93 ps |
| sky130_fd_sc_hdll__buf_8 | 56 | 0 | A->X:positive_unate rise_transition at 5.0000 ns, 0.00050 pF | +0.3% and 0.29 ps |
| sky130_fd_sc_hdll__ebufn_2 | 120 | 0 | TE_B->Z:three_state_enable cell_rise at 5.0000 ns, 0.00346 pF | -0.5% and 0.61 ps |

## tt_n20C_1v30

Slowdown 2.832.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 5 | 1540 | 369 | 18.52% | 7566 | 0 | 1700, 0 | B1->Y when !A1&A2 rise_transition at 0.4665 ns, 0.00118 pF | +4.32% and 5.51 ps | A1 -0.004 fF | 348, 410% |
| sky130_fd_sc_hdll__inv_1 | 5 | 308 | 77 | 13.57% | 2534 | 1 | 598, 1 | A->Y:negative_unate rise_transition at 0.2024 ns, 0.00050 pF | +5.61% and 2.37 ps | A +0.000 fF | 134, 206% |
| sky130_fd_sc_hdll__nand2_1 | 5 | 616 | 118 | 20.44% | 3638 | 0 | 848, 0 | B->Y when A rise_transition at 0.4665 ns, 0.00124 pF | +4.17% and 4.12 ps | A +0.000 fF | 212, 396% |
| sky130_fd_sc_hdll__buf_8 | 5 | 308 | 30 | 18.58% | 866 | 4 | 210, 2 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00050 pF | +6.39% and 2.46 ps | A +0.005 fF | 33, 198% |
| sky130_fd_sc_hdll__ebufn_2 | 5 | 704 | 98 | 20.72% | 1374 | 0 | 364, 0 | TE_B->Z:three_state_disable_rise cell_rise at 0.2024 ns, 0.04579 pF | -3.53% and 4.35 ps | TE_B -0.003 fF | 36, 159% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 4 |
| -3% to -2% | 16 |
| -2% to -1% | 111 |
| -1% to 0% | 6706 |
| 0% to 1% | 8192 |
| 1% to 2% | 583 |
| 2% to 3% | 280 |
| 3% to 4% | 69 |
| 4% to 5% | 12 |
| above +5% | 5 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__inv_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__nand2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__buf_8 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hdll__ebufn_2 | 0 | 0 | none (the range ends at the last slew) |  |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | A->Y:negative_unate | rise_transition | 0.2024 | 0.00050 | +2.6% and 1.09 ps | 1.35 V, -20 C | +5.1% and 2.19 ps | 1.3 V, -40 C | +3.3% and 1.33 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__buf_8 | A->X:positive_unate | fall_transition | 1.0754 | 0.00050 | +1.8% and 0.67 ps | 1.35 V, -20 C | +4.3% and 1.70 ps | 1.3 V, -40 C | +4.0% and 1.43 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.194.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 2.5 | 1540 | 553 | 9.03% | 6206 | 0 | 1436, 0 | B1->Y when !A1&!A2 rise_transition at 0.1051 ns, 0.00084 pF | -3.54% and 1.70 ps | B1 -0.004 fF | 267, 918% |
| sky130_fd_sc_hdll__inv_1 | 2.5 | 308 | 102 | 5.81% | 2110 | 0 | 510, 0 | A->Y:negative_unate rise_transition at 0.0705 ns, 0.00069 pF | -3.53% and 1.03 ps | A -0.000 fF | 34, 228% |
| sky130_fd_sc_hdll__nand2_1 | 2.5 | 616 | 175 | 7.68% | 3018 | 0 | 720, 0 | A->Y when B fall_transition at 0.0705 ns, 0.00192 pF | +2.52% and 1.02 ps | B +0.001 fF | 29, 279% |
| sky130_fd_sc_hdll__buf_8 | 2.5 | 308 | 74 | 4.48% | 718 | 0 | 184, 0 | A->X:positive_unate cell_rise at 2.1374 ns, 0.02882 pF | -1.62% and 4.16 ps | A -0.004 fF | 0, 54% |
| sky130_fd_sc_hdll__ebufn_2 | 2.5 | 704 | 221 | 6.74% | 1135 | 2 | 301, 0 | TE_B->Z:three_state_enable cell_rise at 2.1374 ns, 0.00667 pF | -5.71% and 3.20 ps | TE_B -0.002 fF | 21, 393% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 17 |
| -5% to -4% | 3 |
| -4% to -3% | 9 |
| -3% to -2% | 34 |
| -2% to -1% | 349 |
| -1% to 0% | 6097 |
| 0% to 1% | 6246 |
| 1% to 2% | 361 |
| 2% to 3% | 43 |
| 3% to 4% | 19 |
| 4% to 5% | 3 |
| above +5% | 6 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 280 | 0 | B1->Y when A1&!A2 cell_fall at 5.0000 ns, 0.00050 pF | -2.9% and 2.69 ps |
| sky130_fd_sc_hdll__inv_1 | 56 | 0 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00126 pF | -7.5% and 0.72 ps |
| sky130_fd_sc_hdll__nand2_1 | 112 | 0 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | -5.6% and 1.69 ps |
| sky130_fd_sc_hdll__buf_8 | 56 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.20080 pF | -0.5% and 2.52 ps |
| sky130_fd_sc_hdll__ebufn_2 | 120 | 0 | TE_B->Z:three_state_enable cell_rise at 3.5000 ns, 0.00949 pF | +5.1% and 1.98 ps |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__buf_8 | tt_n20C_1v30 | tt_100C_1v80 |
| sky130_fd_sc_hdll__ebufn_2 | tt_n20C_1v30 | tt_150C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 15410 | 200 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 7044 | 160 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 6164 | 65 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 3082 | 44 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 3082 | 22 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 13320 | 111 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 4444 | 16 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 6399 | 36 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 1572 | 11 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 2799 | 37 |
| sky130_fd_sc_hdll__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hdll__buf_8 | tt split | 3 | 0 |
| all | | 63322 | 703 |
