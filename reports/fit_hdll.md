# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/hdll.toml, commit 9fb31de, 2026-12-20). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 203 | 21.13% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 252 | 47 | 21.40% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 504 | 62 | 25.60% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 252 | 7 | 24.95% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 59 | 26.77% | not held out | | | |  |  |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 220 | 20.82% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 252 | 49 | 23.90% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 504 | 70 | 29.58% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 252 | 20 | 22.30% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 70 | 27.67% | not held out | | | |  |  |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 167 | 25.26% | 6676 | 1 | B1->Y when A1&!A2 rise_transition at 0.5586 ns, 0.00084 pF | +5.08% and 6.99 ps | A1 -0.002 fF | 356, 409% |
| sky130_fd_sc_hdll__inv_1 | 252 | 30 | 23.51% | 2160 | 1 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00069 pF | +5.04% and 2.60 ps | A -0.001 fF | 88, 164% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 48 | 30.46% | 3376 | 0 | B->Y when A rise_transition at 4.5968 ns, 0.02909 pF | +4.47% and 58.11 ps | A -0.000 fF | 144, 412% |
| sky130_fd_sc_hdll__buf_8 | 252 | 11 | 26.40% | 912 | 6 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00108 pF | +6.56% and 2.59 ps | A +0.002 fF | 16, 179% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 36 | 36.31% | 1564 | 1 | A->Z when !TE_B fall_transition at 1.6374 ns, 0.00380 pF | +5.53% and 3.60 ps | TE_B +0.001 fF | 24, 135% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 1 |
| -4% to -3% | 5 |
| -3% to -2% | 7 |
| -2% to -1% | 102 |
| -1% to 0% | 2887 |
| 0% to 1% | 5805 |
| 1% to 2% | 5161 |
| 2% to 3% | 484 |
| 3% to 4% | 178 |
| 4% to 5% | 45 |
| above +5% | 13 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 230 | 9.45% | 6676 | 198 | B1->Y when !A1&!A2 cell_fall at 4.1937 ns, 0.00371 pF | +66.60% and 11.07 ps | A2 +0.004 fF | 324, 2610% |
| sky130_fd_sc_hdll__inv_1 | 252 | 53 | 8.35% | 2160 | 61 | A->Y:negative_unate cell_fall at 4.5968 ns, 0.00078 pF | +41.68% and 11.10 ps | A +0.001 fF | 43, 544% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 79 | 7.15% | 3376 | 67 | B->Y when A cell_fall at 4.5968 ns, 0.00068 pF | +36.62% and 17.23 ps | B +0.002 fF | 48, 939% |
| sky130_fd_sc_hdll__buf_8 | 252 | 15 | 11.63% | 912 | 0 | A->X:positive_unate cell_rise at 4.5968 ns, 0.00108 pF | +3.34% and 7.36 ps | A -0.002 fF | 0, 54% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 61 | 13.14% | 1564 | 26 | TE_B->Z:three_state_enable cell_rise at 3.7905 ns, 0.00855 pF | -27.51% and 8.33 ps | TE_B -0.001 fF | 50, 1151% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 24 |
| -5% to -4% | 14 |
| -4% to -3% | 44 |
| -3% to -2% | 264 |
| -2% to -1% | 1367 |
| -1% to 0% | 7469 |
| 0% to 1% | 4317 |
| 1% to 2% | 483 |
| 2% to 3% | 195 |
| 3% to 4% | 99 |
| 4% to 5% | 72 |
| above +5% | 340 |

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
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 9450 | 201 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 1890 | 28 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 4320 | 131 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 1890 | 16 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 3780 | 39 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 6696 | 136 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 2164 | 30 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 3384 | 51 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 916 | 20 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 1636 | 78 |
| all | | 36126 | 730 |
