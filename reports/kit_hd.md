# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd-ci` (configuration configs/hd.toml, commit 088b486, 2026-12-21).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 793 | 4.9% | -3.2% | -182.5% | +63.9 ps |
| cell_rise | 602 | 12.5% | +9.6% | -51.2% | +228.8 ps |
| fall_transition | 793 | 3.9% | -1.0% | -37.4% | +72.6 ps |
| rise_transition | 602 | 10.5% | +5.5% | -32.1% | +296.6 ps |
| all | 2790 | 6.4% | +0.8% | -182.5% | +296.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 23 |
| -50% to -40% | 13 |
| -40% to -30% | 42 |
| -30% to -20% | 129 |
| -20% to -10% | 317 |
| -10% to 0% | 779 |
| 0% to 10% | 955 |
| 10% to 20% | 528 |
| 20% to 30% | 4 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 6.4% | -6.4% | -24.8% | -24.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 169 | 15.0% | -13.4% | -51.2% | +169.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.2% | -11.2% | -37.4% | -14.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 169 | 11.0% | +3.3% | -32.1% | +230.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 580 | 10.7% | -7.2% | -51.2% | +230.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.8% | -2.0% | -182.5% | +63.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 433 | 12.1% | +12.0% | +19.5% | +228.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.4% | +0.5% | -27.8% | +72.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 433 | 9.8% | +6.7% | -21.3% | +296.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2210 | 5.4% | +2.0% | -182.5% | +296.6 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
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
| cell_fall | 793 | 5.6% | -5.4% | -96.2% | -64.7 ps |
| cell_rise | 602 | 12.5% | +8.9% | -49.0% | +194.8 ps |
| fall_transition | 793 | 3.4% | -1.4% | -38.4% | +66.0 ps |
| rise_transition | 602 | 8.1% | +4.4% | -35.5% | +249.8 ps |
| all | 2790 | 6.6% | -0.2% | -96.2% | +249.8 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 18 |
| -50% to -40% | 19 |
| -40% to -30% | 49 |
| -30% to -20% | 164 |
| -20% to -10% | 364 |
| -10% to 0% | 796 |
| 0% to 10% | 946 |
| 10% to 20% | 434 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 9.8% | -9.8% | -27.2% | -32.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 169 | 16.8% | -16.8% | -49.0% | +103.7 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.1% | -11.1% | -38.4% | -18.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 169 | 8.1% | -2.8% | -35.5% | +135.0 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 580 | 10.0% | -10.0% | -49.0% | +135.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.2% | -3.1% | -96.2% | -64.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 433 | 12.0% | +12.0% | -18.7% | +194.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.1% | -0.2% | -28.8% | +66.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 433 | 8.2% | +6.1% | -22.2% | +249.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2210 | 5.2% | +1.3% | -96.2% | +249.8 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 14 | 6248 | 174 s | 94% | 2% |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | 6 | 1714 | 52 s | 92% | 2% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 7 | 3820 | 73 s | 92% | 2% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 12 | 1789 | 27 s | 83% | 9% |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | 5 | 347 | 10 s | 84% | 12% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 7 | 1128 | 16 s | 81% | 8% |
| sky130_fd_sc_hd__inv_1 | tt_fit_nodes | 3 | 1890 | 25 s | 92% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_fit_nodes | 6 | 3780 | 86 s | 93% | 0% |
| sky130_fd_sc_hd__buf_1 | tt_fit_nodes | 2 | 1890 | 57 s | 94% | 0% |
| sky130_fd_sc_hd__inv_1 | tt_held_out | 2 | 2384 | 35 s | 93% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_held_out | 4 | 3848 | 101 s | 95% | 0% |
| sky130_fd_sc_hd__buf_1 | tt_held_out | 2 | 1016 | 29 s | 94% | 0% |
| all | | 70 | 29854 | 686 s | 93% | 2% |
