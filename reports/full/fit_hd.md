# kiln_sky130_fd_sc_hd at its fitted corners

Made by `kiln fit-check` (configuration configs/full/hd.toml, commit 9fb31de, 2026-12-20). Each fitted corner is written from the fit nodes and the header corner with no simulation. A held-out corner is simulated directly at the refinement centres of the header corner's grid, which are off the node grid, and at the capacitance point; every delay and transition is held to 5% or 2 ps, whichever is larger, and pin capacitance to 0.2 fF.

Across supply every entry is written from a natural cubic spline in ln y (in y where it is not positive at every node) through the five supply nodes. The alpha-power form is fitted beside it: its largest residual at the nodes is given, and at held-out corners its own held-out error, which is not written.

## tt_100C_1v80

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 1512 | 848 | 19.77% | 9932 | 277 | A2->Y when A1&!B1 cell_fall at 4.5968 ns, 0.00438 pF | -142.98% and 9.80 ps | A2 -0.005 fF | 778, 4213% |
| sky130_fd_sc_hd__mux2_1 | 2520 | 810 | 20.69% | 6432 | 198 | A0->X when A1&!S cell_rise at 4.1937 ns, 0.00187 pF | -27.21% and 9.38 ps | S -0.003 fF | 456, 909% |
| sky130_fd_sc_hd__nand3_4 | 756 | 350 | 26.01% | 5256 | 138 | B->Y when A&C cell_fall at 3.7905 ns, 0.00620 pF | -38.23% and 16.07 ps | A +0.006 fF | 156, 1001% |
| sky130_fd_sc_hd__xor2_1 | 2016 | 1082 | 23.65% | 7360 | 204 | A->X when !B cell_rise at 4.1937 ns, 0.00192 pF | -33.30% and 12.85 ps | A -0.003 fF | 368, 4052% |
| sky130_fd_sc_hd__buf_8 | 196 | 82 | 15.07% | 1008 | 20 | A->X:positive_unate cell_rise at 4.5968 ns, 0.00141 pF | -21.22% and 10.44 ps | A -0.019 fF | 37, 469% |
| sky130_fd_sc_hd__inv_1 | 252 | 135 | 22.42% | 0 | 0 | none |  | A -0.001 fF | 0, 0% |
| sky130_fd_sc_hd__nand2_1 | 504 | 249 | 22.23% | 3912 | 93 | A->Y when B cell_fall at 4.5968 ns, 0.00266 pF | -71.60% and 10.48 ps | B -0.001 fF | 146, 1167% |
| sky130_fd_sc_hd__ebufn_2 | 576 | 251 | 22.24% | 1764 | 15 | TE_B->Z:three_state_enable cell_rise at 4.1937 ns, 0.00710 pF | +11.26% and 4.32 ps | TE_B -0.006 fF | 119, 1367% |
| sky130_fd_sc_hd__buf_1 | 252 | 84 | 27.93% | 1012 | 44 | A->X:positive_unate cell_rise at 4.1937 ns, 0.00441 pF | -53.13% and 15.94 ps | A -0.002 fF | 68, 2785% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 1066 |
| -5% to -4% | 272 |
| -4% to -3% | 342 |
| -3% to -2% | 608 |
| -2% to -1% | 1426 |
| -1% to 0% | 11449 |
| 0% to 1% | 18981 |
| 1% to 2% | 2080 |
| 2% to 3% | 342 |
| 3% to 4% | 60 |
| 4% to 5% | 20 |
| above +5% | 30 |

## tt_085C_1v60

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 1512 | 851 | 22.39% | 9932 | 186 | B1->Y when A1&!A2 cell_fall at 4.5968 ns, 0.00378 pF | -88.89% and 12.93 ps | A2 -0.003 fF | 1491, 2604% |
| sky130_fd_sc_hd__mux2_1 | 2520 | 855 | 24.90% | 6432 | 0 | S->X when A0&!A1 cell_fall at 4.5968 ns, 0.00091 pF | -3.17% and 7.49 ps | A1 +0.001 fF | 704, 524% |
| sky130_fd_sc_hd__nand3_4 | 756 | 364 | 30.45% | 5256 | 37 | A->Y when B&C cell_fall at 4.5968 ns, 0.00103 pF | -74.41% and 17.59 ps | B -0.010 fF | 355, 892% |
| sky130_fd_sc_hd__xor2_1 | 2016 | 1114 | 27.24% | 7360 | 22 | B->X when A cell_fall at 4.5968 ns, 0.00083 pF | -10.04% and 9.45 ps | A -0.002 fF | 784, 2226% |
| sky130_fd_sc_hd__buf_8 | 196 | 86 | 18.60% | 1008 | 0 | A->X:positive_unate rise_transition at 4.5968 ns, 0.00141 pF | +2.90% and 2.48 ps | A +0.007 fF | 78, 299% |
| sky130_fd_sc_hd__inv_1 | 252 | 135 | 26.28% | 0 | 0 | none |  | A -0.001 fF | 0, 0% |
| sky130_fd_sc_hd__nand2_1 | 504 | 253 | 26.96% | 3912 | 34 | B->Y when A cell_fall at 4.5968 ns, 0.00070 pF | -193.99% and 15.49 ps | B -0.001 fF | 341, 832% |
| sky130_fd_sc_hd__ebufn_2 | 576 | 270 | 25.57% | 1764 | 3 | TE_B->Z:three_state_disable_rise cell_rise at 4.5968 ns, 0.06572 pF | -12.83% and 9.61 ps | Z -0.003 fF | 156, 1800% |
| sky130_fd_sc_hd__buf_1 | 252 | 99 | 27.82% | 1012 | 10 | A->X:positive_unate cell_rise at 4.5968 ns, 0.00069 pF | -12.62% and 13.09 ps | A -0.001 fF | 104, 1755% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 298 |
| -5% to -4% | 60 |
| -4% to -3% | 127 |
| -3% to -2% | 404 |
| -2% to -1% | 2051 |
| -1% to 0% | 19902 |
| 0% to 1% | 11613 |
| 1% to 2% | 1714 |
| 2% to 3% | 377 |
| 3% to 4% | 105 |
| 4% to 5% | 19 |
| above +5% | 6 |

## tt_n20C_1v30

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 1512 | 226 | 22.72% | 9932 | 156 | B1->Y when !A1&A2 rise_transition at 0.3744 ns, 0.00088 pF | +8.10% and 8.30 ps | B1 -0.003 fF | 989, 646% |
| sky130_fd_sc_hd__mux2_1 | 2520 | 48 | 63.70% | 6432 | 6 | A1->X when !A0&S fall_transition at 1.6374 ns, 0.00091 pF | +6.31% and 4.64 ps | S -0.003 fF | 154, 200% |
| sky130_fd_sc_hd__nand3_4 | 756 | 86 | 31.38% | 5256 | 116 | B->Y when A&C rise_transition at 0.3284 ns, 0.00103 pF | +7.22% and 4.56 ps | A +0.002 fF | 519, 820% |
| sky130_fd_sc_hd__xor2_1 | 2016 | 130 | 53.69% | 7360 | 68 | B->X when !A fall_transition at 0.8631 ns, 0.00083 pF | +8.27% and 3.54 ps | B -0.006 fF | 480, 1006% |
| sky130_fd_sc_hd__buf_8 | 196 | 10 | 45.76% | 1008 | 12 | A->X:positive_unate fall_transition at 0.9162 ns, 0.00443 pF | +7.29% and 2.82 ps | A -0.021 fF | 57, 167% |
| sky130_fd_sc_hd__inv_1 | 252 | 37 | 20.18% | 0 | 0 | none |  | A -0.001 fF | 0, 0% |
| sky130_fd_sc_hd__nand2_1 | 504 | 53 | 21.80% | 3912 | 78 | A->Y when B rise_transition at 0.2424 ns, 0.00070 pF | +7.21% and 4.04 ps | A +0.000 fF | 312, 445% |
| sky130_fd_sc_hd__ebufn_2 | 576 | 38 | 52.27% | 1764 | 33 | A->Z when !TE_B fall_transition at 0.8631 ns, 0.00363 pF | +6.68% and 3.00 ps | TE_B +0.004 fF | 96, 397% |
| sky130_fd_sc_hd__buf_1 | 252 | 14 | 36.66% | 1012 | 0 | A->X:positive_unate rise_transition at 4.5968 ns, 0.00271 pF | +4.39% and 6.84 ps | A -0.006 fF | 66, 668% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 0 |
| -5% to -4% | 0 |
| -4% to -3% | 8 |
| -3% to -2% | 40 |
| -2% to -1% | 186 |
| -1% to 0% | 5433 |
| 0% to 1% | 12867 |
| 1% to 2% | 6739 |
| 2% to 3% | 9784 |
| 3% to 4% | 734 |
| 4% to 5% | 414 |
| above +5% | 471 |

## tt_150C_1v80

corner tt_150C_1v80 (1.8 V, 150 C): model extrapolation: temperature 150 C is outside -40 to 125 C.

| cell | entries fitted | fitted in y | largest alpha-power residual | held-out figures | outside | worst figure | its error | capacitance, worst | alpha-power form: outside, worst share of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | 1512 | 300 | 18.23% | 9932 | 656 | A2->Y when A1&!B1 cell_fall at 4.5968 ns, 0.00088 pF | +116.58% and 24.44 ps | A1 +0.006 fF | 560, 1083% |
| sky130_fd_sc_hd__mux2_1 | 2520 | 128 | 28.64% | 6432 | 230 | A0->X when A1&!S cell_rise at 4.1937 ns, 0.00091 pF | +163.79% and 21.22 ps | A1 -0.003 fF | 296, 513% |
| sky130_fd_sc_hd__nand3_4 | 756 | 150 | 10.05% | 5256 | 240 | C->Y when A&B cell_fall at 4.5968 ns, 0.00240 pF | +107.85% and 31.38 ps | B +0.014 fF | 249, 1571% |
| sky130_fd_sc_hd__xor2_1 | 2016 | 190 | 26.79% | 7360 | 302 | A->X when B cell_fall at 4.5968 ns, 0.00083 pF | +947.28% and 24.13 ps | A +0.003 fF | 352, 4278% |
| sky130_fd_sc_hd__buf_8 | 196 | 13 | 6.31% | 1008 | 33 | A->X:positive_unate cell_rise at 4.5968 ns, 0.00141 pF | +21.96% and 23.05 ps | A +0.017 fF | 26, 429% |
| sky130_fd_sc_hd__inv_1 | 252 | 56 | 8.61% | 0 | 0 | none |  | A +0.002 fF | 0, 1% |
| sky130_fd_sc_hd__nand2_1 | 504 | 87 | 6.16% | 3912 | 173 | B->Y when A cell_fall at 4.5968 ns, 0.00266 pF | +84.47% and 24.93 ps | B +0.002 fF | 147, 1252% |
| sky130_fd_sc_hd__ebufn_2 | 576 | 82 | 23.76% | 1764 | 59 | TE_B->Z:three_state_enable cell_rise at 2.9842 ns, 0.01217 pF | -70.66% and 25.83 ps | TE_B +0.008 fF | 62, 792% |
| sky130_fd_sc_hd__buf_1 | 252 | 23 | 8.53% | 1012 | 58 | A->X:positive_unate cell_rise at 4.1937 ns, 0.00175 pF | +97.35% and 29.62 ps | A +0.003 fF | 56, 1742% |

Histogram of the error of every held-out delay and transition (fitted less direct, over direct):

| error | figures |
|---|---|
| below -5% | 110 |
| -5% to -4% | 164 |
| -4% to -3% | 364 |
| -3% to -2% | 1192 |
| -2% to -1% | 3415 |
| -1% to 0% | 12044 |
| 0% to 1% | 14836 |
| 1% to 2% | 1628 |
| 2% to 3% | 596 |
| 3% to 4% | 364 |
| 4% to 5% | 274 |
| above +5% | 1689 |

## Slowest and fastest fitted corner

By the delay at the middle of each cell's first written delay table.

| cell | largest delay | smallest delay |
|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__mux2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__nand3_4 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__xor2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__buf_8 | tt_n20C_1v30 | tt_100C_1v80 |
| sky130_fd_sc_hd__inv_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__nand2_1 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__ebufn_2 | tt_n20C_1v30 | tt_150C_1v80 |
| sky130_fd_sc_hd__buf_1 | tt_n20C_1v30 | tt_100C_1v80 |

## Cost

ngspice seconds as recorded when each deck ran (a deck taken from the cache counts the run that made it).

| cell | runs | jobs | ngspice seconds |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt fit nodes | 9450 | 1804 |
| sky130_fd_sc_hd__buf_1 | tt fit nodes | 1890 | 129 |
| sky130_fd_sc_hd__buf_8 | tt fit nodes | 1470 | 322 |
| sky130_fd_sc_hd__ebufn_2 | tt fit nodes | 4320 | 908 |
| sky130_fd_sc_hd__inv_1 | tt fit nodes | 1890 | 107 |
| sky130_fd_sc_hd__mux2_1 | tt fit nodes | 11340 | 1633 |
| sky130_fd_sc_hd__nand2_1 | tt fit nodes | 3780 | 177 |
| sky130_fd_sc_hd__nand3_4 | tt fit nodes | 5670 | 1803 |
| sky130_fd_sc_hd__xor2_1 | tt fit nodes | 7560 | 1531 |
| sky130_fd_sc_hd__a21oi_2 | tt held out | 17040 | 525 |
| sky130_fd_sc_hd__mux2_1 | tt held out | 12320 | 477 |
| sky130_fd_sc_hd__nand3_4 | tt held out | 10536 | 562 |
| sky130_fd_sc_hd__xor2_1 | tt held out | 7392 | 248 |
| sky130_fd_sc_hd__buf_8 | tt held out | 2024 | 142 |
| sky130_fd_sc_hd__inv_1 | tt held out | 4856 | 44 |
| sky130_fd_sc_hd__nand2_1 | tt held out | 7840 | 102 |
| sky130_fd_sc_hd__ebufn_2 | tt held out | 3672 | 164 |
| sky130_fd_sc_hd__buf_1 | tt held out | 2032 | 37 |
| all | | 115082 | 10713 |
