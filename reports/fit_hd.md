# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/hd.toml, commit 7211efb, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. Each cell's tables end at its range, the header corner's last kit slew times the corner's slowdown, rounded up to the next slew of the extended grid and capped at 5 ns. A held-out corner is simulated directly at the refinement centres of the header corner's grid inside that range, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF. Runs at the node grid's slews past the range are compared too and given apart, as information: they are never judged.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

Slowdown 1.101.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.77477 | 308 | 173 | 23.87% | not held out | | | |  |  |
| sky130_fd_sc_hd__nand2_1 | 1.77477 | 616 | 308 | 24.26% | not held out | | | |  |  |
| sky130_fd_sc_hd__buf_1 | 1.77477 | 308 | 108 | 27.95% | not held out | | | |  |  |

## tt_085C_1v60

Slowdown 1.226.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2.5 | 308 | 176 | 17.13% | not held out | | | |  |  |
| sky130_fd_sc_hd__nand2_1 | 2.5 | 616 | 311 | 29.43% | not held out | | | |  |  |
| sky130_fd_sc_hd__buf_1 | 2.5 | 308 | 125 | 27.94% | not held out | | | |  |  |

## tt_n20C_1v30

Slowdown 2.959.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 5 | 308 | 53 | 18.03% | 2472 | 55 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00092 pF | +7.98% and 4.36 ps | A -0.000 fF | 231, 431% |
| sky130_fd_sc_hd__nand2_1 | 5 | 616 | 83 | 26.61% | 3972 | 88 | B->Y when A rise_transition at 0.3744 ns, 0.00091 pF | +7.51% and 5.81 ps | B +0.000 fF | 250, 229% |
| sky130_fd_sc_hd__buf_1 | 5 | 308 | 25 | 74.84% | 1344 | 0 | A->X:positive_unate rise_transition at 4.0625 ns, 0.00199 pF | +4.51% and 5.75 ps | A -0.006 fF | 113, 436% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 0 |
| -3% to -2% | 0 |
| -2% to -1% | 34 |
| -1% to 0% | 1381 |
| 0% to 1% | 3288 |
| 1% to 2% | 1170 |
| 2% to 3% | 1566 |
| 3% to 4% | 127 |
| 4% to 5% | 77 |
| above +5% | 145 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__nand2_1 | 0 | 0 | none (the range ends at the last slew) |  |
| sky130_fd_sc_hd__buf_1 | 0 | 0 | none (the range ends at the last slew) |  |

Each arc's worst miss inside the range, split by three direct runs at its point (fitted less direct, over direct). At the nearest supply node and this temperature the supply fit sits on a node, so the temperature fit errs, and at this supply and the nearest temperature node the supply fit does. Both also hold the refined grid's own error off the node grid, which the run at the nearest node gives alone, so the parts do not add up to the miss.

| cell | arc | figure | slew, ns | load, pF | temperature part | at | supply part | at | refined grid alone | at |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A->Y:negative_unate | rise_transition | 0.2424 | 0.00092 | +2.4% and 1.25 ps | 1.35 V, -20 C | +6.4% and 3.71 ps | 1.3 V, -40 C | +1.9% and 1.00 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | A->Y when B | rise_transition | 0.2424 | 0.00091 | +2.6% and 1.49 ps | 1.35 V, -20 C | +5.4% and 3.54 ps | 1.3 V, -40 C | +1.5% and 0.85 ps | 1.35 V, -40 C |
| sky130_fd_sc_hd__nand2_1 | B->Y when A | rise_transition | 0.3744 | 0.00091 | +2.4% and 1.79 ps | 1.35 V, -20 C | +5.7% and 4.64 ps | 1.3 V, -40 C | +1.5% and 1.12 ps | 1.35 V, -40 C |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

Slowdown 1.163.

| cell | range, ns | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.77477 | 308 | 85 | 8.63% | 1900 | 46 | A->Y:negative_unate cell_fall at 1.6374 ns, 0.00092 pF | +114.76% and 9.02 ps | A +0.002 fF | 59, 451% |
| sky130_fd_sc_hd__nand2_1 | 1.77477 | 616 | 142 | 6.46% | 2948 | 53 | B->Y when A cell_fall at 1.6374 ns, 0.00070 pF | +30.70% and 9.21 ps | B +0.001 fF | 56, 461% |
| sky130_fd_sc_hd__buf_1 | 1.77477 | 308 | 39 | 8.45% | 876 | 12 | A->X:positive_unate cell_rise at 1.6374 ns, 0.00088 pF | +10.53% and 8.79 ps | A +0.003 fF | 8, 199% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 1 |
| -5% to -4% | 6 |
| -4% to -3% | 25 |
| -3% to -2% | 127 |
| -2% to -1% | 544 |
| -1% to 0% | 1729 |
| 0% to 1% | 2692 |
| 1% to 2% | 297 |
| 2% to 3% | 99 |
| 3% to 4% | 46 |
| 4% to 5% | 38 |
| above +5% | 120 |

Past the range, as information (direct runs at the node grid's slews above each cell's range, every arc):

| cell | figures | outside 5% or 2 ps | worst figure | its error |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 84 | 18 | A->Y:negative_unate cell_fall at 5.0000 ns, 0.00357 pF | +52.2% and 22.37 ps |
| sky130_fd_sc_hd__nand2_1 | 168 | 35 | A->Y when B cell_fall at 5.0000 ns, 0.00132 pF | +257.7% and 21.29 ps |
| sky130_fd_sc_hd__buf_1 | 84 | 18 | A->X:positive_unate cell_rise at 5.0000 ns, 0.00050 pF | +78.8% and 21.72 ps |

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
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 4624 | 125 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 2312 | 77 |
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 2312 | 32 |
| sky130_fd_sc_hd__inv_1 | tt held out | 2232 | 38 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 3552 | 90 |
| sky130_fd_sc_hd__buf_1 | tt held out | 1156 | 37 |
| sky130_fd_sc_hd__inv_1 | tt split | 3 | 1 |
| sky130_fd_sc_hd__nand2_1 | tt split | 6 | 1 |
| all | | 16197 | 400 |
