# kiln_sky130_fd_sc_hdll at its fitted corners

Made by `kiln fit-check` (configuration configs/full/hdll.toml, commit 9fb31de, 2026-12-20). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 203 | 21.13% | 6676 | 31 | B1->Y when !A1&A2 cell_fall at 4.5968 ns, 0.00559 pF | -23.11% and 2.99 ps | B1 -0.005 fF | 389, 2942% |
| sky130_fd_sc_hdll__mux2_1 | 1512 | 28 | 26.56% | 3888 | 0 | S->X when A0&!A1 cell_fall at 4.1937 ns, 0.01344 pF | -3.99% and 10.58 ps | S +0.001 fF | 170, 802% |
| sky130_fd_sc_hdll__nand3_4 | 756 | 80 | 32.53% | 4616 | 32 | C->Y when A&B cell_fall at 4.5968 ns, 0.00221 pF | -22.36% and 10.52 ps | C -0.007 fF | 61, 897% |
| sky130_fd_sc_hdll__xor2_1 | 1008 | 75 | 24.03% | 2992 | 5 | B->X when !A cell_rise at 3.7905 ns, 0.00079 pF | -5.81% and 5.94 ps | A -0.003 fF | 87, 761% |
| sky130_fd_sc_hdll__buf_8 | 252 | 7 | 24.95% | 912 | 2 | A->X:positive_unate cell_rise at 4.5968 ns, 0.01028 pF | -5.89% and 13.54 ps | A -0.009 fF | 16, 226% |
| sky130_fd_sc_hdll__inv_1 | 252 | 47 | 21.40% | 2160 | 30 | A->Y:negative_unate cell_fall at 4.5968 ns, 0.00197 pF | -267.98% and 5.74 ps | A -0.001 fF | 84, 386% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 62 | 25.60% | 3376 | 49 | B->Y when A cell_fall at 4.5968 ns, 0.00105 pF | -18.73% and 6.95 ps | B -0.001 fF | 63, 1394% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 59 | 26.77% | 1564 | 9 | TE_B->Z:three_state_disable_rise cell_rise at 4.5968 ns, 0.04579 pF | -11.26% and 4.72 ps | Z -0.003 fF | 74, 1853% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 204 |
| -5% to -4% | 71 |
| -4% to -3% | 169 |
| -3% to -2% | 389 |
| -2% to -1% | 1072 |
| -1% to 0% | 7650 |
| 0% to 1% | 15355 |
| 1% to 2% | 1109 |
| 2% to 3% | 124 |
| 3% to 4% | 28 |
| 4% to 5% | 7 |
| above +5% | 6 |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 220 | 20.82% | 6676 | 34 | B1->Y when A1&!A2 cell_fall at 4.5968 ns, 0.00084 pF | -22.43% and 9.95 ps | A2 -0.002 fF | 783, 2160% |
| sky130_fd_sc_hdll__mux2_1 | 1512 | 26 | 26.86% | 3888 | 0 | A0->X when !A1&!S fall_transition at 3.7905 ns, 0.00425 pF | -2.73% and 5.11 ps | S -0.001 fF | 321, 862% |
| sky130_fd_sc_hdll__nand3_4 | 756 | 89 | 38.66% | 4616 | 3 | A->Y when B&C cell_fall at 4.5968 ns, 0.00099 pF | -6.32% and 8.90 ps | B -0.007 fF | 207, 724% |
| sky130_fd_sc_hdll__xor2_1 | 1008 | 75 | 26.99% | 2992 | 0 | B->X when A cell_rise at 3.3874 ns, 0.00079 pF | +3.53% and 13.67 ps | A -0.003 fF | 254, 871% |
| sky130_fd_sc_hdll__buf_8 | 252 | 20 | 22.30% | 912 | 0 | A->X:positive_unate fall_transition at 3.3874 ns, 0.00108 pF | +1.82% and 1.50 ps | A +0.003 fF | 82, 401% |
| sky130_fd_sc_hdll__inv_1 | 252 | 49 | 23.90% | 2160 | 10 | A->Y:negative_unate cell_fall at 4.5968 ns, 0.00059 pF | -20.15% and 8.98 ps | A -0.000 fF | 239, 480% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 70 | 29.58% | 3376 | 2 | A->Y when B cell_fall at 4.5968 ns, 0.00068 pF | -7.04% and 8.45 ps | B -0.001 fF | 209, 1031% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 70 | 27.67% | 1564 | 0 | TE_B->Z:three_state_disable_rise cell_rise at 0.2024 ns, 0.04579 pF | -2.68% and 2.25 ps | Z -0.003 fF | 133, 785% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 49 |
| -5% to -4% | 21 |
| -4% to -3% | 51 |
| -3% to -2% | 159 |
| -2% to -1% | 956 |
| -1% to 0% | 11113 |
| 0% to 1% | 12698 |
| 1% to 2% | 959 |
| 2% to 3% | 149 |
| 3% to 4% | 27 |
| 4% to 5% | 2 |
| above +5% | 0 |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 167 | 25.26% | 6676 | 0 | B1->Y when A1&!A2 rise_transition at 0.5586 ns, 0.00084 pF | +4.78% and 6.60 ps | A1 -0.002 fF | 354, 409% |
| sky130_fd_sc_hdll__mux2_1 | 1512 | 23 | 62.01% | 3888 | 0 | A1->X when !A0&S fall_transition at 4.1937 ns, 0.00087 pF | -4.09% and 5.25 ps | S +0.000 fF | 70, 174% |
| sky130_fd_sc_hdll__nand3_4 | 756 | 82 | 43.50% | 4616 | 0 | A->Y when B&C rise_transition at 0.2424 ns, 0.00099 pF | +4.67% and 2.53 ps | C -0.003 fF | 286, 273% |
| sky130_fd_sc_hdll__xor2_1 | 1008 | 46 | 44.33% | 2992 | 0 | B->X when !A fall_transition at 1.0754 ns, 0.00079 pF | +3.94% and 2.05 ps | A -0.002 fF | 45, 230% |
| sky130_fd_sc_hdll__buf_8 | 252 | 11 | 26.40% | 912 | 5 | A->X:positive_unate fall_transition at 1.0754 ns, 0.00108 pF | +6.48% and 2.56 ps | A +0.005 fF | 16, 181% |
| sky130_fd_sc_hdll__inv_1 | 252 | 30 | 23.51% | 2160 | 1 | A->Y:negative_unate rise_transition at 0.2424 ns, 0.00069 pF | +5.04% and 2.60 ps | A -0.001 fF | 88, 164% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 48 | 30.46% | 3376 | 0 | B->Y when A rise_transition at 4.5968 ns, 0.02909 pF | +4.47% and 58.11 ps | A -0.000 fF | 144, 412% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 36 | 36.31% | 1564 | 1 | A->Z when !TE_B fall_transition at 1.6374 ns, 0.00380 pF | +5.53% and 3.60 ps | TE_B +0.001 fF | 24, 135% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 3 |
| -4% to -3% | 10 |
| -3% to -2% | 15 |
| -2% to -1% | 142 |
| -1% to 0% | 4254 |
| 0% to 1% | 10933 |
| 1% to 2% | 9683 |
| 2% to 3% | 789 |
| 3% to 4% | 297 |
| 4% to 5% | 47 |
| above +5% | 11 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | 1260 | 230 | 9.45% | 6676 | 198 | B1->Y when !A1&!A2 cell_fall at 4.1937 ns, 0.00371 pF | +66.60% and 11.07 ps | A2 +0.005 fF | 325, 2610% |
| sky130_fd_sc_hdll__mux2_1 | 1512 | 54 | 25.99% | 3888 | 5 | A0->X when A1&!S cell_rise at 4.5968 ns, 0.00087 pF | +6.44% and 8.65 ps | S +0.002 fF | 164, 1014% |
| sky130_fd_sc_hdll__nand3_4 | 756 | 121 | 11.86% | 4616 | 89 | C->Y when A&B cell_fall at 4.5968 ns, 0.00099 pF | +30.75% and 19.11 ps | B +0.009 fF | 60, 628% |
| sky130_fd_sc_hdll__xor2_1 | 1008 | 75 | 30.33% | 2992 | 23 | A->X when B cell_fall at 4.5968 ns, 0.00079 pF | +10.30% and 13.69 ps | A +0.002 fF | 37, 543% |
| sky130_fd_sc_hdll__buf_8 | 252 | 15 | 11.63% | 912 | 0 | A->X:positive_unate cell_rise at 4.5968 ns, 0.00108 pF | +3.34% and 7.36 ps | A -0.002 fF | 0, 54% |
| sky130_fd_sc_hdll__inv_1 | 252 | 53 | 8.35% | 2160 | 61 | A->Y:negative_unate cell_fall at 4.5968 ns, 0.00078 pF | +41.68% and 11.10 ps | A +0.001 fF | 43, 544% |
| sky130_fd_sc_hdll__nand2_1 | 504 | 79 | 7.15% | 3376 | 67 | B->Y when A cell_fall at 4.5968 ns, 0.00068 pF | +36.62% and 17.23 ps | B +0.002 fF | 48, 939% |
| sky130_fd_sc_hdll__ebufn_2 | 576 | 61 | 13.14% | 1564 | 26 | TE_B->Z:three_state_enable cell_rise at 3.7905 ns, 0.00855 pF | -27.51% and 8.33 ps | TE_B -0.001 fF | 50, 1151% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 24 |
| -5% to -4% | 17 |
| -4% to -3% | 91 |
| -3% to -2% | 489 |
| -2% to -1% | 2459 |
| -1% to 0% | 13892 |
| 0% to 1% | 7379 |
| 1% to 2% | 763 |
| 2% to 3% | 306 |
| 3% to 4% | 186 |
| 4% to 5% | 121 |
| above +5% | 457 |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__mux2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__nand3_4 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__xor2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__buf_8 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hdll__ebufn_2 | tt_n20C_1v30 | tt_150C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt fit nodes | 9450 | 398 |
| sky130_fd_sc_hdll__buf_8 | tt fit nodes | 1890 | 133 |
| sky130_fd_sc_hdll__ebufn_2 | tt fit nodes | 4320 | 398 |
| sky130_fd_sc_hdll__inv_1 | tt fit nodes | 1890 | 44 |
| sky130_fd_sc_hdll__mux2_1 | tt fit nodes | 11340 | 2267 |
| sky130_fd_sc_hdll__nand2_1 | tt fit nodes | 3780 | 161 |
| sky130_fd_sc_hdll__nand3_4 | tt fit nodes | 5670 | 396 |
| sky130_fd_sc_hdll__xor2_1 | tt fit nodes | 7560 | 1339 |
| sky130_fd_sc_hdll__a21oi_2 | tt held out | 13392 | 306 |
| sky130_fd_sc_hdll__mux2_1 | tt held out | 7824 | 416 |
| sky130_fd_sc_hdll__nand3_4 | tt held out | 9256 | 204 |
| sky130_fd_sc_hdll__xor2_1 | tt held out | 6016 | 280 |
| sky130_fd_sc_hdll__buf_8 | tt held out | 1832 | 46 |
| sky130_fd_sc_hdll__inv_1 | tt held out | 4328 | 51 |
| sky130_fd_sc_hdll__nand2_1 | tt held out | 6768 | 117 |
| sky130_fd_sc_hdll__ebufn_2 | tt held out | 3272 | 161 |
| all | | 98588 | 6718 |
