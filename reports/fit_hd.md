# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/hd.toml, commit 088b486, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 137 | 22.55% | not held out | | | |  |  |
| sky130_fd_sc_hd__nand2_1 | 504 | 245 | 22.26% | not held out | | | |  |  |
| sky130_fd_sc_hd__buf_1 | 252 | 83 | 27.95% | not held out | | | |  |  |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 140 | 17.13% | not held out | | | |  |  |
| sky130_fd_sc_hd__nand2_1 | 504 | 250 | 26.98% | not held out | | | |  |  |
| sky130_fd_sc_hd__buf_1 | 252 | 99 | 27.83% | not held out | | | |  |  |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 39 | 18.03% | 0 | 0 | none |  | A -0.000 fF | 0, 0% |
| sky130_fd_sc_hd__nand2_1 | 504 | 53 | 21.81% | 3840 | 74 | B->Y when A rise_transition at 0.3744 ns, 0.00091 pF | +7.44% and 5.76 ps | B +0.000 fF | 288, 448% |
| sky130_fd_sc_hd__buf_1 | 252 | 14 | 36.65% | 1012 | 0 | A->X:positive_unate rise_transition at 4.5968 ns, 0.00271 pF | +4.44% and 6.92 ps | A -0.006 fF | 66, 668% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 0 |
| -3% to -2% | 0 |
| -2% to -1% | 11 |
| -1% to 0% | 737 |
| 0% to 1% | 2019 |
| 1% to 2% | 805 |
| 2% to 3% | 1090 |
| 3% to 4% | 66 |
| 4% to 5% | 48 |
| above +5% | 76 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 56 | 8.63% | 0 | 0 | none |  | A +0.002 fF | 0, 1% |
| sky130_fd_sc_hd__nand2_1 | 504 | 89 | 6.19% | 3840 | 169 | B->Y when A cell_fall at 4.5968 ns, 0.00266 pF | +84.33% and 24.89 ps | B +0.001 fF | 144, 1249% |
| sky130_fd_sc_hd__buf_1 | 252 | 22 | 8.45% | 1012 | 58 | A->X:positive_unate cell_rise at 4.1937 ns, 0.00175 pF | +97.04% and 29.53 ps | A +0.003 fF | 56, 1735% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 3 |
| -4% to -3% | 14 |
| -3% to -2% | 119 |
| -2% to -1% | 472 |
| -1% to 0% | 1387 |
| 0% to 1% | 2161 |
| 1% to 2% | 260 |
| 2% to 3% | 105 |
| 3% to 4% | 57 |
| 4% to 5% | 47 |
| above +5% | 227 |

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
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 1890 | 25 |
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 3780 | 86 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 1890 | 57 |
| sky130_fd_sc_hd__inv_1 | tt held out | 2384 | 35 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 3848 | 101 |
| sky130_fd_sc_hd__buf_1 | tt held out | 1016 | 29 |
| all | | 14808 | 333 |
