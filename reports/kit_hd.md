# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd-ci` (configuration configs/hd.toml, commit 3ccfbb0, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2946 | 6.1% | -3.3% | -8889.7% | -359.7 ps |
| cell_rise | 1647 | 13.3% | -5.5% | -273.8% | -774.2 ps |
| fall_transition | 2946 | 4.8% | -4.0% | -52.9% | -553.6 ps |
| rise_transition | 1647 | 12.9% | -7.5% | -66.8% | -1089.5 ps |
| all | 9186 | 7.5% | -4.4% | -8889.7% | -1089.5 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 138 |
| -50% to -40% | 96 |
| -40% to -30% | 294 |
| -30% to -20% | 656 |
| -20% to -10% | 1733 |
| -10% to 0% | 3404 |
| 0% to 10% | 2086 |
| 10% to 20% | 566 |
| 20% to 30% | 198 |
| 30% to 40% | 15 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | cell_fall | 1717 | 5.5% | -0.1% | -8889.7% | +76.0 ps |
| sky130_fd_sc_hd__a21oi_2 | cell_rise | 819 | 10.8% | -10.8% | -62.4% | -308.7 ps |
| sky130_fd_sc_hd__a21oi_2 | fall_transition | 1717 | 4.6% | -3.8% | -52.9% | -65.1 ps |
| sky130_fd_sc_hd__a21oi_2 | rise_transition | 819 | 11.8% | -11.8% | -66.8% | -397.7 ps |
| sky130_fd_sc_hd__a21oi_2 | all | 5072 | 6.5% | -4.8% | -8889.7% | -397.7 ps |
| sky130_fd_sc_hd__buf_8 | cell_fall | 182 | 10.1% | -10.1% | -23.6% | -359.7 ps |
| sky130_fd_sc_hd__buf_8 | cell_rise | 208 | 14.4% | -14.4% | -273.8% | -774.2 ps |
| sky130_fd_sc_hd__buf_8 | fall_transition | 182 | 17.4% | -17.4% | -31.6% | -553.6 ps |
| sky130_fd_sc_hd__buf_8 | rise_transition | 208 | 15.5% | -15.5% | -40.9% | -1089.5 ps |
| sky130_fd_sc_hd__buf_8 | all | 780 | 14.8% | -14.8% | -273.8% | -1089.5 ps |
| sky130_fd_sc_hd__inv_1 | cell_fall | 399 | 8.4% | -8.4% | -297.8% | -94.5 ps |
| sky130_fd_sc_hd__inv_1 | cell_rise | 240 | 20.3% | +20.3% | +35.1% | +350.7 ps |
| sky130_fd_sc_hd__inv_1 | fall_transition | 399 | 5.7% | -5.7% | -42.4% | -48.2 ps |
| sky130_fd_sc_hd__inv_1 | rise_transition | 240 | 12.8% | +8.9% | +30.0% | +439.9 ps |
| sky130_fd_sc_hd__inv_1 | all | 1278 | 9.0% | -4.0% | -297.8% | +439.9 ps |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 648 | 4.9% | -2.2% | -182.3% | +64.3 ps |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 380 | 11.4% | +11.3% | +19.5% | +228.9 ps |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 648 | 3.8% | +0.2% | -27.8% | +72.7 ps |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 380 | 9.4% | +5.0% | -21.4% | +296.8 ps |
| sky130_fd_sc_hd__nand2_1 | all | 2056 | 5.5% | +1.6% | -182.3% | +296.8 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2286 | 20.1% | -20.1% | -58.3% | -1229.8 ps |
| cell_rise | 1424 | 12.7% | -7.8% | -68.6% | -5499.1 ps |
| fall_transition | 2286 | 14.2% | -13.7% | -56.2% | -1435.3 ps |
| rise_transition | 1424 | 18.5% | -16.5% | -67.8% | -6671.4 ps |
| all | 7420 | 17.1% | -16.2% | -68.6% | -6671.4 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 61 |
| -50% to -40% | 216 |
| -40% to -30% | 623 |
| -30% to -20% | 1824 |
| -20% to -10% | 2442 |
| -10% to 0% | 1153 |
| 0% to 10% | 672 |
| 10% to 20% | 231 |
| 20% to 30% | 198 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | cell_fall | 1328 | 17.1% | -17.1% | -48.4% | -515.9 ps |
| sky130_fd_sc_hd__a21oi_2 | cell_rise | 754 | 15.1% | -15.1% | -68.6% | -1518.7 ps |
| sky130_fd_sc_hd__a21oi_2 | fall_transition | 1328 | 12.0% | -9.2% | -45.5% | -150.5 ps |
| sky130_fd_sc_hd__a21oi_2 | rise_transition | 754 | 21.8% | -21.8% | -67.8% | -1833.3 ps |
| sky130_fd_sc_hd__a21oi_2 | all | 4164 | 16.1% | -15.9% | -68.6% | -1833.3 ps |
| sky130_fd_sc_hd__buf_8 | cell_fall | 120 | 17.6% | -17.6% | -40.5% | -1229.8 ps |
| sky130_fd_sc_hd__buf_8 | cell_rise | 80 | 26.4% | -26.4% | -43.3% | -5499.1 ps |
| sky130_fd_sc_hd__buf_8 | fall_transition | 120 | 28.1% | -28.1% | -40.2% | -1435.3 ps |
| sky130_fd_sc_hd__buf_8 | rise_transition | 80 | 29.1% | -29.1% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__buf_8 | all | 400 | 26.7% | -26.7% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__inv_1 | cell_fall | 324 | 24.1% | -24.1% | -58.3% | -733.5 ps |
| sky130_fd_sc_hd__inv_1 | cell_rise | 224 | 15.9% | +15.7% | +29.4% | +1307.2 ps |
| sky130_fd_sc_hd__inv_1 | fall_transition | 324 | 16.5% | -16.5% | -56.2% | -466.6 ps |
| sky130_fd_sc_hd__inv_1 | rise_transition | 224 | 19.1% | +12.2% | +29.7% | +1472.6 ps |
| sky130_fd_sc_hd__inv_1 | all | 1096 | 20.5% | -12.0% | -58.3% | +1472.6 ps |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 514 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 366 | 6.8% | +6.5% | -24.8% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 514 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 366 | 8.9% | -0.9% | -30.3% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | all | 1760 | 15.2% | -15.2% | -50.7% | -808.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 4 | 4376 | 355 s | 83% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | 4 | 3748 | 378 s | 85% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 4 | 1322 | 87 s | 16% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 5 | 1159 | 104 s | 13% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 4 | 2149 | 132 s | 39% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 4 | 1881 | 106 s | 42% |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 5 | 846 | 108 s | 57% |
| sky130_fd_sc_hd__buf_8 | ss_n40C_1v44 | 5 | 419 | 77 s | 50% |
| all | | 35 | 15900 | 1346 s | |
