# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/hdll.toml, commit 088b486, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 201 | 18.98% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 252 | 45 | 21.41% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 504 | 62 | 25.59% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 252 | 7 | 24.95% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 63 | 26.80% | not held out | | | |  |  |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 222 | 20.91% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 252 | 45 | 23.90% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 504 | 71 | 29.57% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 252 | 19 | 22.29% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 73 | 27.70% | not held out | | | |  |  |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 166 | 25.28% | 6820 | 0 | B1->Y when A1&!A2 rise_transition at 0.5586 ns, 0.00084 pF | +4.97% and 6.86 ps | A1 -0.003 fF | 344, 409% |
| sky130_fd_sc_hdll__inv_1 | 252 | 34 | 16.29% | 2168 | 2 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00069 pF | +5.25% and 2.71 ps | A -0.000 fF | 95, 174% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 50 | 30.52% | 3524 | 1 | A->Y when B rise_transition at 0.2424 ns, 0.00068 pF | +5.02% and 2.95 ps | B -0.000 fF | 151, 411% |
| sky130_fd_sc_hdll__buf_8 | 252 | 11 | 26.40% | 912 | 6 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00108 pF | +6.54% and 2.58 ps | A +0.002 fF | 18, 181% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 34 | 36.32% | 1564 | 1 | A->Z when !TE_B fall_transition at 1.6374 ns, 0.00380 pF | +5.58% and 3.63 ps | TE_B +0.001 fF | 24, 133% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 1 |
| -4% to -3% | 5 |
| -3% to -2% | 5 |
| -2% to -1% | 81 |
| -1% to 0% | 2721 |
| 0% to 1% | 5990 |
| 1% to 2% | 5420 |
| 2% to 3% | 502 |
| 3% to 4% | 189 |
| 4% to 5% | 60 |
| above +5% | 14 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 227 | 9.51% | 6820 | 193 | B1->Y when !A1&!A2 cell_fall at 4.1937 ns, 0.00371 pF | +68.99% and 11.41 ps | A2 +0.004 fF | 328, 2644% |
| sky130_fd_sc_hdll__inv_1 | 252 | 53 | 10.12% | 2168 | 69 | A->Y:negative_unate cell_fall at 4.5968 ns, 0.00078 pF | +41.70% and 11.10 ps | A +0.001 fF | 43, 546% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 79 | 7.13% | 3524 | 62 | B->Y when A cell_fall at 4.5968 ns, 0.00068 pF | +36.58% and 17.21 ps | B +0.002 fF | 46, 933% |
| sky130_fd_sc_hdll__buf_8 | 252 | 15 | 11.62% | 912 | 0 | A->X:positive_unate rise_transition at 2.9842 ns, 0.00108 pF | -3.40% and 2.12 ps | A -0.001 fF | 0, 55% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 62 | 13.13% | 1564 | 25 | TE_B->Z:three_state_enable cell_rise at 3.7905 ns, 0.00855 pF | -27.06% and 8.20 ps | TE_B -0.001 fF | 50, 1157% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 24 |
| -5% to -4% | 17 |
| -4% to -3% | 44 |
| -3% to -2% | 252 |
| -2% to -1% | 1311 |
| -1% to 0% | 7393 |
| 0% to 1% | 4717 |
| 1% to 2% | 516 |
| 2% to 3% | 191 |
| 3% to 4% | 115 |
| 4% to 5% | 70 |
| above +5% | 338 |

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
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 9450 | 221 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 1890 | 19 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 3780 | 63 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 1890 | 40 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 4320 | 169 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 6840 | 134 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 2172 | 22 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 3532 | 58 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 916 | 18 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 1640 | 91 |
| all | | 36430 | 834 |
