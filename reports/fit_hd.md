# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/hd.toml, commit 512b6da, 2026-12-22). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, at the edge points of the written tables (every load at the last slew inside the range, and every slew at the loads up to the kit grid's second), and at the capacitance point. Every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Every entry is fitted in ln y (in y where it is not positive at every node, or where y predicts the inner supply nodes better) by a natural cubic spline across the temperature nodes at each supply node, then a cubic spline through the supply nodes, not-a-knot at the lowest and natural at the highest. The alpha-power form across supply is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.099.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.77477 | 308 | 94 | 11.63% | 2184 | 0 | 570, 0 | A->Y:negative_unate cell_fall at 1.7748 ns, 0.00092 pF | +4.47% and 1.69 ps | A -0.001 fF | 36, 377% |
| sky130_fd_sc_hd__nand2_1 | 1.77477 | 616 | 159 | 14.47% | 3372 | 0 | 792, 0 | A->Y when B cell_fall at 1.7748 ns, 0.00091 pF | +12.64% and 1.89 ps | A -0.001 fF | 22, 200% |
| sky130_fd_sc_hd__buf_1 | 1.77477 | 308 | 84 | 6.90% | 1038 | 0 | 236, 0 | A->X:positive_unate cell_rise at 1.7748 ns, 0.00050 pF | +2.51% and 1.45 ps | A -0.000 fF | 30, 389% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 0 |
| -3% to -2% | 4 |
| -2% to -1% | 71 |
| -1% to 0% | 1890 |
| 0% to 1% | 4301 |
| 1% to 2% | 227 |
| 2% to 3% | 33 |
| 3% to 4% | 14 |
| 4% to 5% | 13 |
| above +5% | 41 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 84 | 1 | A->Y:negative_unate cell_fall at 3.5000 ns, 0.00357 pF | +7.6% and 2.29 ps |
| sky130_fd_sc_hd__nand2_1 | 168 | 5 | B->Y when A cell_fall at 5.0000 ns, 0.00347 pF | +26.9% and 3.89 ps |
| sky130_fd_sc_hd__buf_1 | 84 | 6 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00319 pF | +14.2% and 3.70 ps |

## tt_085C_1v60

Slowdown 1.227.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2.5 | 308 | 89 | 13.32% | 2436 | 0 | 626, 0 | A->Y:negative_unate cell_fall at 2.3187 ns, 0.00161 pF | -2.58% and 1.30 ps | A -0.000 fF | 197, 655% |
| sky130_fd_sc_hd__nand2_1 | 2.5 | 616 | 155 | 16.97% | 3780 | 0 | 864, 0 | A->Y when B fall_transition at 2.5000 ns, 0.11496 pF | +2.87% and 39.09 ps | A +0.000 fF | 226, 503% |
| sky130_fd_sc_hd__buf_1 | 2.5 | 308 | 77 | 7.83% | 1212 | 0 | 274, 0 | A->X:positive_unate fall_transition at 0.8631 ns, 0.00088 pF | -1.74% and 0.58 ps | A -0.000 fF | 124, 691% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 1 |
| -5% to -4% | 1 |
| -4% to -3% | 0 |
| -3% to -2% | 5 |
| -2% to -1% | 138 |
| -1% to 0% | 4678 |
| 0% to 1% | 2396 |
| 1% to 2% | 171 |
| 2% to 3% | 28 |
| 3% to 4% | 1 |
| 4% to 5% | 2 |
| above +5% | 7 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 56 | 0 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00134 pF | -0.8% and 0.68 ps |
| sky130_fd_sc_hd__nand2_1 | 112 | 2 | B->Y when A cell_fall at 5.0000 ns, 0.00050 pF | -6.2% and 2.90 ps |
| sky130_fd_sc_hd__buf_1 | 56 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | -0.7% and 0.58 ps |

## tt_n20C_1v30

Slowdown 2.935.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 5 | 308 | 81 | 9.61% | 2816 | 14 | 722, 5 | A->Y:negative_unate rise_transition at 0.2024 ns, 0.00050 pF | +6.55% and 2.65 ps | A +0.000 fF | 245, 447% |
| sky130_fd_sc_hd__nand2_1 | 5 | 616 | 131 | 12.42% | 4484 | 9 | 1000, 1 | B->Y when A rise_transition at 0.3744 ns, 0.00091 pF | +5.92% and 4.58 ps | A +0.000 fF | 268, 240% |
| sky130_fd_sc_hd__buf_1 | 5 | 308 | 56 | 25.38% | 1560 | 0 | 350, 0 | A->X:positive_unate fall_transition at 0.4665 ns, 0.00050 pF | +6.18% and 1.28 ps | A -0.003 fF | 148, 452% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 0 |
| -3% to -2% | 2 |
| -2% to -1% | 55 |
| -1% to 0% | 3561 |
| 0% to 1% | 2803 |
| 1% to 2% | 2095 |
| 2% to 3% | 167 |
| 3% to 4% | 77 |
| 4% to 5% | 76 |
| above +5% | 24 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__nand2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__buf_1 | 0 | 0 | none (the range ends at the last slew) |  |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y:negative_unate | rise_transition | 0.2024 | 0.00050 | +1.9% and 0.75 ps | 1.35 V, -20 C | +5.0% and 2.08 ps | 1.3 V, -40 C | +3.0% and 1.17 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | A->Y when B | rise_transition | 0.3744 | 0.00159 | +2.9% and 2.51 ps | 1.35 V, -20 C | +3.0% and 2.83 ps | 1.3 V, -40 C | +2.3% and 1.96 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | B->Y when A | rise_transition | 0.3744 | 0.00091 | +2.9% and 2.13 ps | 1.35 V, -20 C | +3.5% and 2.86 ps | 1.3 V, -40 C | +2.8% and 2.03 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.167.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | of them on grid points: figures, outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.77477 | 308 | 154 | 5.07% | 2184 | 0 | 570, 0 | A->Y:negative_unate cell_fall at 1.6374 ns, 0.00217 pF | -5.30% and 1.76 ps | A +0.001 fF | 30, 245% |
| sky130_fd_sc_hd__nand2_1 | 1.77477 | 616 | 303 | 7.60% | 3372 | 0 | 792, 0 | A->Y when B cell_fall at 1.7748 ns, 0.00185 pF | -2.55% and 2.27 ps | B +0.000 fF | 4, 111% |
| sky130_fd_sc_hd__buf_1 | 1.77477 | 308 | 93 | 6.48% | 1038 | 0 | 236, 0 | A->X:positive_unate cell_fall at 0.0878 ns, 0.00088 pF | -1.90% and 1.39 ps | A +0.001 fF | 23, 215% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 9 |
| -5% to -4% | 6 |
| -4% to -3% | 6 |
| -3% to -2% | 24 |
| -2% to -1% | 420 |
| -1% to 0% | 3587 |
| 0% to 1% | 2293 |
| 1% to 2% | 213 |
| 2% to 3% | 20 |
| 3% to 4% | 7 |
| 4% to 5% | 1 |
| above +5% | 8 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 84 | 0 | A->Y:negative_unate cell_fall at 3.5000 ns, 0.00357 pF | -4.8% and 0.71 ps |
| sky130_fd_sc_hd__nand2_1 | 168 | 2 | A->Y when B cell_fall at 5.0000 ns, 0.00132 pF | -30.6% and 2.53 ps |
| sky130_fd_sc_hd__buf_1 | 84 | 0 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00126 pF | -13.0% and 1.01 ps |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__buf_1 | tt_n20C_1v30 | tt_100C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 6164 | 77 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 3082 | 44 |
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 3082 | 24 |
| sky130_fd_sc_hd__inv_1 | tt held out | 4930 | 21 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 7744 | 45 |
| sky130_fd_sc_hd__buf_1 | tt held out | 2544 | 25 |
| sky130_fd_sc_hd__inv_1 | tt split | 3 | 0 |
| sky130_fd_sc_hd__nand2_1 | tt split | 6 | 0 |
| all | | 27555 | 236 |
