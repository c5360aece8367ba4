# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd-ci` (configuration configs/hd.toml, commit 6c840fa, 2026-12-22).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1200 | 5.7% | -5.5% | -297.8% | -94.6 ps |
| cell_rise | 872 | 14.3% | +11.3% | -51.2% | +350.8 ps |
| fall_transition | 1200 | 4.6% | -3.0% | -42.4% | +72.6 ps |
| rise_transition | 872 | 10.1% | +5.0% | -32.1% | +439.8 ps |
| all | 4144 | 7.3% | -1.3% | -297.8% | +439.8 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 63 |
| -50% to -40% | 30 |
| -40% to -30% | 72 |
| -30% to -20% | 204 |
| -20% to -10% | 511 |
| -10% to 0% | 1361 |
| 0% to 10% | 1092 |
| 10% to 20% | 579 |
| 20% to 30% | 215 |
| 30% to 40% | 17 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 110 | 6.2% | -6.2% | -24.8% | -24.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 208 | 15.6% | -15.6% | -51.2% | +169.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 110 | 10.4% | -10.4% | -37.4% | -14.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 208 | 10.7% | +0.8% | -32.1% | +230.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 636 | 10.9% | -7.7% | -51.2% | +230.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 418 | 9.1% | -9.1% | -297.8% | -94.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 272 | 20.2% | +20.2% | +35.6% | +350.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 418 | 6.0% | -6.0% | -42.4% | -48.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 272 | 11.3% | +7.5% | +30.0% | +439.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1380 | 9.4% | -4.0% | -297.8% | +439.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.8% | -2.0% | -182.5% | +63.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 392 | 11.6% | +11.6% | +19.5% | +228.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.4% | +0.5% | -27.8% | +72.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 392 | 8.9% | +5.1% | -21.3% | +296.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2128 | 5.2% | +1.7% | -182.5% | +296.6 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 912 | 23.5% | -23.5% | -58.3% | -808.4 ps |
| cell_rise | 628 | 8.8% | +7.1% | -42.0% | +1307.2 ps |
| fall_transition | 912 | 23.2% | -23.2% | -56.2% | -684.0 ps |
| rise_transition | 628 | 10.0% | +0.2% | -41.4% | +1472.6 ps |
| all | 3080 | 18.5% | -15.8% | -58.3% | +1472.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 11 |
| -50% to -40% | 73 |
| -40% to -30% | 251 |
| -30% to -20% | 927 |
| -20% to -10% | 505 |
| -10% to 0% | 505 |
| 0% to 10% | 481 |
| 10% to 20% | 170 |
| 20% to 30% | 157 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 90 | 15.7% | -15.7% | -41.9% | -307.3 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 80 | 24.8% | -24.8% | -42.0% | -669.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 90 | 25.8% | -25.8% | -47.7% | -326.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 80 | 10.6% | -10.6% | -41.4% | +78.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 340 | 22.5% | -22.5% | -47.7% | -669.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 324 | 24.1% | -24.1% | -58.3% | -733.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 210 | 16.0% | +15.9% | +29.4% | +1307.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 324 | 16.4% | -16.4% | -56.2% | -466.4 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 210 | 19.0% | +12.1% | +29.7% | +1472.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1068 | 20.6% | -13.4% | -58.3% | +1472.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 498 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 338 | 6.8% | +6.6% | -24.7% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 498 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 338 | 8.8% | +0.3% | -30.2% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 1672 | 15.3% | -15.3% | -50.7% | -808.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## tt_100C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1200 | 7.1% | -7.1% | -168.7% | -96.1 ps |
| cell_rise | 872 | 14.5% | +11.0% | +47.8% | +304.4 ps |
| fall_transition | 1200 | 4.4% | -3.9% | -43.2% | +65.2 ps |
| rise_transition | 872 | 8.8% | +3.9% | -35.3% | +376.4 ps |
| all | 4144 | 7.8% | -2.2% | -168.7% | +376.4 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 58 |
| -50% to -40% | 35 |
| -40% to -30% | 85 |
| -30% to -20% | 247 |
| -20% to -10% | 592 |
| -10% to 0% | 1365 |
| 0% to 10% | 1046 |
| 10% to 20% | 494 |
| 20% to 30% | 195 |
| 30% to 40% | 22 |
| 40% to 50% | 5 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 110 | 9.5% | -9.5% | -27.2% | -30.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 208 | 18.0% | -18.0% | -46.6% | +105.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 110 | 9.6% | -9.6% | -38.2% | -18.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 208 | 8.4% | -4.4% | -35.3% | +137.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 636 | 10.6% | -10.6% | -46.6% | +137.9 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 418 | 10.5% | -10.5% | -168.7% | -96.1 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 272 | 20.6% | +20.6% | +47.8% | +304.4 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 418 | 6.8% | -6.8% | -43.2% | -64.7 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 272 | 10.2% | +6.7% | +26.8% | +376.4 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1380 | 10.1% | -4.9% | -168.7% | +376.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.2% | -3.2% | -90.6% | +65.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 392 | 11.5% | +11.5% | -18.6% | +196.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.2% | -0.2% | -28.8% | +65.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 392 | 7.6% | +5.1% | -22.0% | +252.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2128 | 5.1% | +0.8% | -90.6% | +252.7 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 12 | 1789 | 25 s | 89% | 5% |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | 5 | 347 | 6 s | 79% | 14% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 7 | 1128 | 10 s | 78% | 8% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 14 | 6462 | 71 s | 90% | 2% |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | 6 | 2246 | 32 s | 91% | 3% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 7 | 3952 | 27 s | 83% | 2% |
| sky130_fd_sc_hd__nand2_1 | tt_fit_nodes | 6 | 6164 | 77 s | 91% | 2% |
| sky130_fd_sc_hd__buf_1 | tt_fit_nodes | 2 | 3082 | 44 s | 93% | 2% |
| sky130_fd_sc_hd__inv_1 | tt_fit_nodes | 3 | 3082 | 24 s | 84% | 3% |
| sky130_fd_sc_hd__inv_1 | tt_held_out | 2 | 4930 | 21 s | 82% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_held_out | 4 | 7744 | 45 s | 90% | 0% |
| sky130_fd_sc_hd__buf_1 | tt_held_out | 2 | 2544 | 25 s | 92% | 0% |
| sky130_fd_sc_hd__inv_1 | tt_split | 1 | 3 | 0 s | 0% | 100% |
| sky130_fd_sc_hd__nand2_1 | tt_split | 1 | 6 | 0 s | 33% | 67% |
| all | | 72 | 43479 | 406 s | 89% | 2% |
