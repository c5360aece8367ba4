# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/hdll.toml, commit 7211efb, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.124.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1.77477 | 1540 | 324 | 19.67% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 1.77477 | 308 | 73 | 21.41% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 1.77477 | 616 | 100 | 25.59% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 1.77477 | 308 | 7 | 24.95% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 1.77477 | 704 | 100 | 26.80% | not held out | | | |  |  |

## tt_085C_1v60

Slowdown 1.273.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 2.5 | 1540 | 356 | 21.56% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 2.5 | 308 | 73 | 23.90% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 2.5 | 616 | 114 | 29.57% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 2.5 | 308 | 20 | 22.29% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 2.5 | 704 | 114 | 27.70% | not held out | | | |  |  |

## tt_n20C_1v30

Slowdown 2.854.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 5 | 1540 | 252 | 29.65% | 6572 | 0 | B1->Y when A1&!A2 rise_transition at 0.5586 ns, 0.00084 pF | +4.82% and 6.65 ps | A1 -0.003 fF | 297, 409% |
| sky130_fd_sc_hdll__inv_1 | 5 | 308 | 49 | 20.05% | 2208 | 2 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00069 pF | +5.16% and 2.66 ps | A -0.000 fF | 114, 200% |
| sky130_fd_sc_hdll__nand2_1 | 5 | 616 | 81 | 33.71% | 3148 | 0 | B->Y when A rise_transition at 4.2500 ns, 0.02564 pF | +4.91% and 57.54 ps | B -0.000 fF | 178, 289% |
| sky130_fd_sc_hdll__buf_8 | 5 | 308 | 21 | 31.63% | 712 | 5 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00108 pF | +6.45% and 2.55 ps | A +0.002 fF | 16, 176% |
| sky130_fd_sc_hdll__ebufn_2 | 5 | 704 | 50 | 36.32% | 1074 | 1 | A->Z when !TE_B fall_transition at 1.6374 ns, 0.00380 pF | +5.58% and 3.63 ps | TE_B +0.001 fF | 22, 134% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 1 |
| -4% to -3% | 4 |
| -3% to -2% | 6 |
| -2% to -1% | 81 |
| -1% to 0% | 2933 |
| 0% to 1% | 5771 |
| 1% to 2% | 4193 |
| 2% to 3% | 404 |
| 3% to 4% | 228 |
| 4% to 5% | 85 |
| above +5% | 8 |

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
| sky130_fd_sc_hdll__inv_1 | A->Y:negative_unate | rise_transition | 0.2424 | 0.00069 | +0.4% and 0.19 ps | 1.35 V, -20 C | +5.7% and 2.93 ps | 1.3 V, -40 C | +1.4% and 0.66 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__buf_8 | A->X:positive_unate | fall_transition | 1.0754 | 0.00108 | -0.5% and 0.20 ps | 1.35 V, -20 C | +6.0% and 2.45 ps | 1.3 V, -40 C | +2.8% and 1.04 ps | 1.35 V, -40 C |
| sky130_fd_sc_hdll__ebufn_2 | A->Z when !TE_B | fall_transition | 1.6374 | 0.00380 | -0.1% and 0.04 ps | 1.35 V, -20 C | +4.7% and 3.09 ps | 1.3 V, -40 C | -0.0% and 0.01 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.187.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 2.5 | 1540 | 356 | 16.11% | 5348 | 85 | B1->Y when A1&!A2 cell_fall at 2.3187 ns, 0.00084 pF | +430095.32% and 5.19 ps | A2 +0.004 fF | 220, 832% |
| sky130_fd_sc_hdll__inv_1 | 2.5 | 308 | 80 | 10.12% | 1828 | 33 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00078 pF | +33.24% and 6.96 ps | A +0.001 fF | 23, 355% |
| sky130_fd_sc_hdll__nand2_1 | 2.5 | 616 | 126 | 10.12% | 2592 | 20 | B->Y when A cell_fall at 2.3187 ns, 0.00068 pF | +13.57% and 9.27 ps | B +0.002 fF | 11, 269% |
| sky130_fd_sc_hdll__buf_8 | 2.5 | 308 | 28 | 11.62% | 584 | 0 | A->X:positive_unate fall_transition at 2.3187 ns, 0.00869 pF | -3.04% and 2.13 ps | A -0.001 fF | 0, 55% |
| sky130_fd_sc_hdll__ebufn_2 | 2.5 | 704 | 98 | 13.13% | 878 | 6 | TE_B->Z:three_state_disable_rise cell_rise at 0.4665 ns, 0.04579 pF | -8.33% and 6.93 ps | TE_B -0.001 fF | 21, 386% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 8 |
| -5% to -4% | 6 |
| -4% to -3% | 21 |
| -3% to -2% | 177 |
| -2% to -1% | 1084 |
| -1% to 0% | 5569 |
| 0% to 1% | 3617 |
| 1% to 2% | 347 |
| 2% to 3% | 143 |
| 3% to 4% | 73 |
| 4% to 5% | 39 |
| above +5% | 146 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 280 | 53 | B1->Y when !A1&A2 cell_fall at 5.0000 ns, 0.00653 pF | +33.7% and 10.12 ps |
| sky130_fd_sc_hdll__inv_1 | 56 | 8 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00126 pF | +109.9% and 10.57 ps |
| sky130_fd_sc_hdll__nand2_1 | 112 | 13 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | +49.0% and 14.76 ps |
| sky130_fd_sc_hdll__buf_8 | 56 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | +4.2% and 9.19 ps |
| sky130_fd_sc_hdll__ebufn_2 | 120 | 4 | TE_B->Z:three_state_disable_rise cell_rise at 5.0000 ns, 0.00346 pF | +21.0% and 13.21 ps |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__buf_8 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__ebufn_2 | tt_n20C_1v30 | tt_150C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 11560 | 458 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 5284 | 190 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 4624 | 112 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 2312 | 80 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 2312 | 37 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 6120 | 184 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 2050 | 16 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 2934 | 82 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 680 | 24 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 1114 | 33 |
| sky130_fd_sc_hdll__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hdll__buf_8 | tt split | 3 | 1 |
| sky130_fd_sc_hdll__ebufn_2 | tt split | 3 | 1 |
| all | | 38999 | 1218 |
