# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/hd.toml, commit 9fb31de, 2026-12-20). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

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
| sky130_fd_sc_hd__inv_1 | 252 | 37 | 20.18% | 0 | 0 | none |  | A -0.001 fF | 0, 0% |
| sky130_fd_sc_hd__nand2_1 | 504 | 53 | 21.80% | 3912 | 78 | A->Y when B rise_transition at 0.2424 ns, 0.00070 pF | +7.21% and 4.04 ps | A +0.000 fF | 312, 445% |
| sky130_fd_sc_hd__buf_1 | 252 | 14 | 36.66% | 1012 | 0 | A->X:positive_unate rise_transition at 4.5968 ns, 0.00271 pF | +4.39% and 6.84 ps | A -0.006 fF | 66, 668% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 0 |
| -3% to -2% | 0 |
| -2% to -1% | 17 |
| -1% to 0% | 735 |
| 0% to 1% | 2053 |
| 1% to 2% | 916 |
| 2% to 3% | 1013 |
| 3% to 4% | 62 |
| 4% to 5% | 48 |
| above +5% | 80 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 252 | 56 | 8.61% | 0 | 0 | none |  | A +0.002 fF | 0, 1% |
| sky130_fd_sc_hd__nand2_1 | 504 | 87 | 6.16% | 3912 | 173 | B->Y when A cell_fall at 4.5968 ns, 0.00266 pF | +84.25% and 24.90 ps | B +0.002 fF | 146, 1250% |
| sky130_fd_sc_hd__buf_1 | 252 | 23 | 8.53% | 1012 | 58 | A->X:positive_unate cell_rise at 4.1937 ns, 0.00175 pF | +97.35% and 29.62 ps | A +0.003 fF | 56, 1742% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 3 |
| -4% to -3% | 21 |
| -3% to -2% | 144 |
| -2% to -1% | 464 |
| -1% to 0% | 1664 |
| 0% to 1% | 1940 |
| 1% to 2% | 250 |
| 2% to 3% | 101 |
| 3% to 4% | 56 |
| 4% to 5% | 50 |
| above +5% | 231 |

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
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 1890 | 75 |
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 1890 | 55 |
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 3780 | 121 |
| sky130_fd_sc_hd__inv_1 | tt held out | 2428 | 54 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 3920 | 135 |
| sky130_fd_sc_hd__buf_1 | tt held out | 1016 | 54 |
| all | | 14924 | 494 |
