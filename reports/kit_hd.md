# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd-ci` (configuration configs/hd.toml, commit 70b739e, 2026-12-21).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 772 | 4.9% | -3.1% | -182.3% | +64.2 ps |
| cell_rise | 600 | 11.9% | +9.4% | -51.2% | +228.9 ps |
| fall_transition | 772 | 3.9% | -1.1% | -37.4% | +72.7 ps |
| rise_transition | 600 | 9.8% | +5.1% | -32.1% | +296.8 ps |
| all | 2744 | 6.3% | +0.7% | -182.3% | +296.8 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 22 |
| -50% to -40% | 12 |
| -40% to -30% | 37 |
| -30% to -20% | 110 |
| -20% to -10% | 321 |
| -10% to 0% | 777 |
| 0% to 10% | 950 |
| 10% to 20% | 512 |
| 20% to 30% | 3 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 6.4% | -6.4% | -24.8% | -24.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 156 | 13.6% | -12.3% | -51.2% | +169.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.1% | -11.1% | -37.4% | -14.4 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 156 | 10.4% | +4.3% | -32.1% | +230.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 554 | 10.4% | -6.6% | -51.2% | +230.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 651 | 4.8% | -1.9% | -182.3% | +64.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 444 | 11.5% | +11.4% | +19.5% | +228.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 651 | 3.4% | +0.4% | -27.8% | +72.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 444 | 9.3% | +5.4% | -21.4% | +296.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2190 | 5.5% | +1.9% | -182.3% | +296.8 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 912 | 23.6% | -23.6% | -58.3% | -808.4 ps |
| cell_rise | 651 | 9.1% | +7.2% | -42.0% | +1307.2 ps |
| fall_transition | 912 | 23.2% | -23.2% | -56.2% | -684.0 ps |
| rise_transition | 651 | 10.0% | +0.2% | -41.5% | +1472.6 ps |
| all | 3126 | 18.4% | -15.6% | -58.3% | +1472.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 10 |
| -50% to -40% | 76 |
| -40% to -30% | 251 |
| -30% to -20% | 933 |
| -20% to -10% | 516 |
| -10% to 0% | 506 |
| 0% to 10% | 493 |
| 10% to 20% | 182 |
| 20% to 30% | 159 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 90 | 15.7% | -15.7% | -41.9% | -307.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 88 | 24.3% | -24.3% | -42.0% | -669.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 90 | 25.8% | -25.8% | -47.7% | -326.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 88 | 10.7% | -10.7% | -41.5% | +78.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 356 | 22.4% | -22.4% | -47.7% | -669.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 324 | 24.1% | -24.1% | -58.3% | -733.5 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 225 | 15.3% | +15.3% | +29.4% | +1307.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 324 | 16.4% | -16.4% | -56.2% | -466.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 225 | 17.9% | +10.3% | +29.7% | +1472.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1098 | 20.3% | -11.8% | -58.3% | +1472.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 498 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 338 | 6.8% | +6.6% | -24.8% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 498 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 338 | 8.8% | +0.2% | -30.4% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 1672 | 15.4% | -15.4% | -50.7% | -808.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## tt_100C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 772 | 5.6% | -5.4% | -96.2% | -64.6 ps |
| cell_rise | 600 | 11.9% | +8.6% | -49.1% | +194.9 ps |
| fall_transition | 772 | 3.5% | -1.5% | -38.4% | +65.8 ps |
| rise_transition | 600 | 7.9% | +3.9% | -35.5% | +249.7 ps |
| all | 2744 | 6.5% | -0.1% | -96.2% | +249.7 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 18 |
| -50% to -40% | 17 |
| -40% to -30% | 45 |
| -30% to -20% | 143 |
| -20% to -10% | 363 |
| -10% to 0% | 803 |
| 0% to 10% | 932 |
| 10% to 20% | 423 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 9.8% | -9.8% | -27.2% | -32.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 156 | 15.0% | -15.0% | -49.1% | +103.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.1% | -11.1% | -38.4% | -18.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 156 | 7.9% | -1.6% | -35.5% | +135.0 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 554 | 9.4% | -9.4% | -49.1% | +135.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 651 | 4.2% | -3.2% | -96.2% | -64.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 444 | 11.5% | +11.3% | -18.7% | +194.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 651 | 3.1% | -0.3% | -28.9% | +65.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 444 | 8.1% | +5.3% | -22.3% | +249.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2190 | 5.3% | +1.2% | -96.2% | +249.7 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 4 | 6204 | 318 s | 90% | 5% |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | 3 | 1582 | 93 s | 76% | 21% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 4 | 3888 | 91 s | 76% | 19% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 3 | 1789 | 88 s | 80% | 16% |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | 3 | 368 | 30 s | 48% | 51% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 4 | 1159 | 32 s | 46% | 48% |
| sky130_fd_sc_hd__inv_1 | tt_fit_nodes | 2 | 1890 | 36 s | 90% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_fit_nodes | 2 | 3780 | 84 s | 93% | 0% |
| sky130_fd_sc_hd__buf_1 | tt_fit_nodes | 1 | 1890 | 84 s | 94% | 0% |
| sky130_fd_sc_hd__inv_1 | tt_held_out | 1 | 2428 | 36 s | 93% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_held_out | 1 | 3828 | 132 s | 95% | 0% |
| sky130_fd_sc_hd__buf_1 | tt_held_out | 1 | 924 | 46 s | 95% | 0% |
| all | | 29 | 29730 | 1070 s | 86% | 9% |
