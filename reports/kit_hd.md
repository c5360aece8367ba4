# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd-ci` (configuration configs/hd.toml, commit 9fb31de, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 793 | 4.9% | -3.2% | -182.3% | +64.3 ps |
| cell_rise | 613 | 12.1% | +9.1% | -51.2% | +228.9 ps |
| fall_transition | 793 | 3.9% | -1.0% | -37.4% | +72.7 ps |
| rise_transition | 613 | 10.0% | +4.8% | -32.1% | +296.8 ps |
| all | 2812 | 6.3% | +0.7% | -182.3% | +296.8 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 22 |
| -50% to -40% | 14 |
| -40% to -30% | 42 |
| -30% to -20% | 128 |
| -20% to -10% | 330 |
| -10% to 0% | 791 |
| 0% to 10% | 969 |
| 10% to 20% | 513 |
| 20% to 30% | 3 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 6.4% | -6.4% | -24.8% | -24.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 169 | 15.0% | -13.4% | -51.2% | +169.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.2% | -11.2% | -37.4% | -14.4 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 169 | 10.7% | +3.1% | -32.1% | +230.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 580 | 10.6% | -7.2% | -51.2% | +230.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.8% | -2.0% | -182.3% | +64.3 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 444 | 11.5% | +11.4% | +19.5% | +228.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.4% | +0.5% | -27.8% | +72.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 444 | 9.4% | +5.5% | -21.4% | +296.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2232 | 5.4% | +1.8% | -182.3% | +296.8 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 928 | 23.5% | -23.5% | -58.3% | -808.4 ps |
| cell_rise | 678 | 8.8% | +7.1% | -42.0% | +1307.2 ps |
| fall_transition | 928 | 23.2% | -23.2% | -56.2% | -684.0 ps |
| rise_transition | 678 | 10.3% | +0.0% | -41.5% | +1472.6 ps |
| all | 3212 | 18.3% | -15.6% | -58.3% | +1472.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 10 |
| -50% to -40% | 77 |
| -40% to -30% | 251 |
| -30% to -20% | 957 |
| -20% to -10% | 541 |
| -10% to 0% | 517 |
| 0% to 10% | 512 |
| 10% to 20% | 179 |
| 20% to 30% | 168 |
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
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 224 | 15.9% | +15.7% | +29.4% | +1307.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 324 | 16.5% | -16.5% | -56.2% | -466.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 224 | 19.1% | +12.2% | +29.7% | +1472.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1096 | 20.5% | -12.0% | -58.3% | +1472.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 514 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 366 | 6.8% | +6.5% | -24.8% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 514 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 366 | 8.9% | -0.9% | -30.3% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 1760 | 15.2% | -15.2% | -50.7% | -808.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## tt_100C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 793 | 5.6% | -5.4% | -96.2% | -64.6 ps |
| cell_rise | 613 | 12.1% | +8.3% | -49.1% | +194.9 ps |
| fall_transition | 793 | 3.4% | -1.5% | -38.4% | +65.8 ps |
| rise_transition | 613 | 8.0% | +3.8% | -35.5% | +249.7 ps |
| all | 2812 | 6.5% | -0.3% | -96.2% | +249.7 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 18 |
| -50% to -40% | 20 |
| -40% to -30% | 49 |
| -30% to -20% | 162 |
| -20% to -10% | 369 |
| -10% to 0% | 818 |
| 0% to 10% | 953 |
| 10% to 20% | 423 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 9.8% | -9.8% | -27.2% | -32.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 169 | 16.8% | -16.8% | -49.1% | +103.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.1% | -11.1% | -38.4% | -18.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 169 | 8.0% | -3.0% | -35.5% | +135.0 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 580 | 10.1% | -10.1% | -49.1% | +135.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.2% | -3.2% | -96.2% | -64.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 444 | 11.5% | +11.3% | -18.7% | +194.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.1% | -0.2% | -28.9% | +65.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 444 | 8.0% | +5.2% | -22.3% | +249.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2232 | 5.2% | +1.1% | -96.2% | +249.7 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 8 | 3888 | 192 s | 25% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 5 | 1159 | 94 s | 13% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 9 | 6346 | 320 s | 48% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 4 | 1881 | 69 s | 37% |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | 5 | 1714 | 148 s | 41% |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | 3 | 368 | 52 s | 15% |
| sky130_fd_sc_hd__buf_1 | tt_fit_nodes | 1 | 1890 | 75 s | 71% |
| sky130_fd_sc_hd__inv_1 | tt_fit_nodes | 2 | 1890 | 55 s | 38% |
| sky130_fd_sc_hd__nand2_1 | tt_fit_nodes | 2 | 3780 | 121 s | 67% |
| sky130_fd_sc_hd__inv_1 | tt_held_out | 2 | 2428 | 54 s | 43% |
| sky130_fd_sc_hd__nand2_1 | tt_held_out | 3 | 3920 | 135 s | 56% |
| sky130_fd_sc_hd__buf_1 | tt_held_out | 2 | 1016 | 54 s | 42% |
| all | | 46 | 30280 | 1368 s | |
