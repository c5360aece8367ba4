# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/hdll.toml, commit 70b739e, 2026-12-21). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 201 | 18.98% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 252 | 47 | 21.40% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 504 | 62 | 25.60% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 252 | 7 | 24.95% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 61 | 26.80% | not held out | | | |  |  |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 222 | 20.91% | not held out | | | |  |  |
| sky130_fd_sc_hdll__inv_1 | 252 | 49 | 23.90% | not held out | | | |  |  |
| sky130_fd_sc_hdll__nand2_1 | 504 | 70 | 29.58% | not held out | | | |  |  |
| sky130_fd_sc_hdll__buf_8 | 252 | 20 | 22.30% | not held out | | | |  |  |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 71 | 27.70% | not held out | | | |  |  |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 166 | 25.28% | 6820 | 0 | B1->Y when A1&!A2 rise_transition at 0.5586 ns, 0.00084 pF | +4.97% and 6.86 ps | A1 -0.003 fF | 344, 409% |
| sky130_fd_sc_hdll__inv_1 | 252 | 30 | 23.51% | 2056 | 1 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00088 pF | +5.11% and 2.88 ps | A -0.000 fF | 89, 165% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 48 | 30.46% | 3428 | 0 | A->Y when B rise_transition at 0.2424 ns, 0.00087 pF | +4.94% and 3.14 ps | A +0.000 fF | 135, 411% |
| sky130_fd_sc_hdll__buf_8 | 252 | 11 | 26.40% | 912 | 6 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00108 pF | +6.58% and 2.60 ps | A +0.002 fF | 18, 179% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 36 | 36.32% | 1566 | 1 | A->Z when !TE_B fall_transition at 1.6374 ns, 0.00380 pF | +5.58% and 3.63 ps | TE_B -0.001 fF | 24, 133% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 1 |
| -4% to -3% | 4 |
| -3% to -2% | 5 |
| -2% to -1% | 89 |
| -1% to 0% | 2708 |
| 0% to 1% | 5935 |
| 1% to 2% | 5298 |
| 2% to 3% | 493 |
| 3% to 4% | 182 |
| 4% to 5% | 57 |
| above +5% | 10 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 227 | 9.51% | 6820 | 193 | B1->Y when !A1&!A2 cell_fall at 4.1937 ns, 0.00371 pF | +68.99% and 11.41 ps | A2 +0.004 fF | 328, 2644% |
| sky130_fd_sc_hdll__inv_1 | 252 | 53 | 8.35% | 2056 | 51 | A->Y:negative_unate cell_fall at 4.5968 ns, 0.00107 pF | +97.09% and 10.67 ps | A +0.000 fF | 35, 526% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 79 | 7.15% | 3428 | 67 | B->Y when A cell_fall at 4.5968 ns, 0.00068 pF | +36.75% and 17.29 ps | B +0.001 fF | 48, 942% |
| sky130_fd_sc_hdll__buf_8 | 252 | 15 | 11.63% | 912 | 0 | A->X:positive_unate rise_transition at 2.9842 ns, 0.00108 pF | -3.41% and 2.13 ps | A -0.002 fF | 0, 54% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 62 | 13.13% | 1566 | 26 | TE_B->Z:three_state_enable cell_rise at 3.7905 ns, 0.00855 pF | -27.06% and 8.20 ps | TE_B -0.001 fF | 50, 1157% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 24 |
| -5% to -4% | 17 |
| -4% to -3% | 43 |
| -3% to -2% | 223 |
| -2% to -1% | 1300 |
| -1% to 0% | 7195 |
| 0% to 1% | 4791 |
| 1% to 2% | 507 |
| 2% to 3% | 178 |
| 3% to 4% | 101 |
| 4% to 5% | 79 |
| above +5% | 324 |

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
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 9450 | 151 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 1890 | 13 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 3780 | 51 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 1890 | 31 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 4320 | 172 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 6840 | 99 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 2060 | 15 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 3436 | 52 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 916 | 15 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 1640 | 117 |
| all | | 36222 | 716 |
