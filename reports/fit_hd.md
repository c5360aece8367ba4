# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/hd.toml, commit 70b739e, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 135 | 22.42% | not held out | | | |  |  |
| sky130_fd_sc_hd__nand2_1 | 504 | 249 | 22.23% | not held out | | | |  |  |
| sky130_fd_sc_hd__buf_1 | 252 | 84 | 27.93% | not held out | | | |  |  |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 135 | 26.28% | not held out | | | |  |  |
| sky130_fd_sc_hd__nand2_1 | 504 | 253 | 26.96% | not held out | | | |  |  |
| sky130_fd_sc_hd__buf_1 | 252 | 99 | 27.82% | not held out | | | |  |  |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 37 | 20.18% | 0 | 0 | none |  | A +0.000 fF | 0, 0% |
| sky130_fd_sc_hd__nand2_1 | 504 | 53 | 21.80% | 3820 | 84 | B->Y when A rise_transition at 0.3744 ns, 0.00091 pF | +7.48% and 5.78 ps | B +0.000 fF | 302, 444% |
| sky130_fd_sc_hd__buf_1 | 252 | 14 | 36.66% | 920 | 0 | A->X:positive_unate rise_transition at 4.5968 ns, 0.00271 pF | +4.39% and 6.84 ps | A -0.006 fF | 60, 668% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 0 |
| -3% to -2% | 0 |
| -2% to -1% | 17 |
| -1% to 0% | 742 |
| 0% to 1% | 1884 |
| 1% to 2% | 848 |
| 2% to 3% | 1061 |
| 3% to 4% | 58 |
| 4% to 5% | 44 |
| above +5% | 86 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 56 | 8.61% | 0 | 0 | none |  | A +0.002 fF | 0, 1% |
| sky130_fd_sc_hd__nand2_1 | 504 | 87 | 6.16% | 3820 | 169 | B->Y when A cell_fall at 4.5968 ns, 0.00266 pF | +85.26% and 25.19 ps | B +0.001 fF | 147, 1265% |
| sky130_fd_sc_hd__buf_1 | 252 | 23 | 8.53% | 920 | 51 | A->X:positive_unate cell_rise at 4.1937 ns, 0.00175 pF | +97.35% and 29.62 ps | A +0.003 fF | 49, 1742% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 3 |
| -4% to -3% | 14 |
| -3% to -2% | 122 |
| -2% to -1% | 438 |
| -1% to 0% | 1451 |
| 0% to 1% | 2045 |
| 1% to 2% | 246 |
| 2% to 3% | 100 |
| 3% to 4% | 54 |
| 4% to 5% | 47 |
| above +5% | 220 |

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
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 1890 | 36 |
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 3780 | 84 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 1890 | 84 |
| sky130_fd_sc_hd__inv_1 | tt held out | 2428 | 36 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 3828 | 132 |
| sky130_fd_sc_hd__buf_1 | tt held out | 924 | 46 |
| all | | 14740 | 418 |
