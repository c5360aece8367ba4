# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/hdll.toml` from signoff's reference tables in `build/signoff/hdll-ci` (configuration configs/hdll.toml, commit 3ccfbb0, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1975 | 9.9% | +6.7% | +8612.1% | -128.8 ps |
| cell_rise | 1287 | 15.4% | -15.4% | -42.2% | -235.0 ps |
| fall_transition | 1975 | 5.8% | -2.4% | -44.0% | +145.4 ps |
| rise_transition | 1287 | 16.0% | -16.0% | -48.5% | -423.5 ps |
| all | 6524 | 10.0% | -3.4% | +8612.1% | -423.5 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 2 |
| -50% to -40% | 45 |
| -40% to -30% | 198 |
| -30% to -20% | 877 |
| -20% to -10% | 1239 |
| -10% to 0% | 1607 |
| 0% to 10% | 1662 |
| 10% to 20% | 631 |
| 20% to 30% | 123 |
| 30% to 40% | 36 |
| 40% to 50% | 19 |
| above +50% | 85 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | cell_fall | 1104 | 11.3% | +10.1% | +8612.1% | +96.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | cell_rise | 619 | 21.1% | -21.1% | -42.2% | -227.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | fall_transition | 1104 | 5.1% | -1.9% | -33.5% | +62.5 ps |
| sky130_fd_sc_hdll__a21oi_2 | rise_transition | 619 | 21.3% | -21.3% | -45.0% | -321.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | all | 3446 | 13.4% | -4.7% | +8612.1% | -321.9 ps |
| sky130_fd_sc_hdll__buf_8 | cell_fall | 100 | 17.3% | -17.3% | -29.7% | -128.8 ps |
| sky130_fd_sc_hdll__buf_8 | cell_rise | 100 | 18.2% | -18.2% | -29.6% | -235.0 ps |
| sky130_fd_sc_hdll__buf_8 | fall_transition | 100 | 22.5% | -22.5% | -41.4% | -75.7 ps |
| sky130_fd_sc_hdll__buf_8 | rise_transition | 100 | 29.4% | -29.4% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__buf_8 | all | 400 | 22.6% | -22.6% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__inv_1 | cell_fall | 306 | 4.3% | -0.1% | -76.7% | +37.7 ps |
| sky130_fd_sc_hdll__inv_1 | cell_rise | 240 | 6.3% | +3.2% | -26.8% | +93.3 ps |
| sky130_fd_sc_hdll__inv_1 | fall_transition | 306 | 4.0% | -4.0% | -44.0% | -29.1 ps |
| sky130_fd_sc_hdll__inv_1 | rise_transition | 240 | 6.8% | +0.4% | -36.9% | +153.4 ps |
| sky130_fd_sc_hdll__inv_1 | all | 1092 | 5.3% | -1.0% | -76.7% | +153.4 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_fall | 465 | 9.3% | +7.6% | -19.7% | +98.8 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_rise | 328 | 4.6% | -4.6% | -30.6% | -64.2 ps |
| sky130_fd_sc_hdll__nand2_1 | fall_transition | 465 | 7.6% | +0.5% | -29.9% | +145.4 ps |
| sky130_fd_sc_hdll__nand2_1 | rise_transition | 328 | 4.1% | -4.1% | -37.8% | -34.0 ps |
| sky130_fd_sc_hdll__nand2_1 | all | 1586 | 7.0% | -0.9% | -37.8% | +145.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1752 | 12.9% | -12.9% | -46.3% | -591.0 ps |
| cell_rise | 1352 | 17.5% | -17.5% | -53.0% | -1349.6 ps |
| fall_transition | 1752 | 10.8% | -10.8% | -55.9% | -414.8 ps |
| rise_transition | 1352 | 23.9% | -23.9% | -61.7% | -1934.0 ps |
| all | 6208 | 14.2% | -14.2% | -61.7% | -1934.0 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 72 |
| -50% to -40% | 257 |
| -40% to -30% | 769 |
| -30% to -20% | 833 |
| -20% to -10% | 2149 |
| -10% to 0% | 1903 |
| 0% to 10% | 225 |
| 10% to 20% | 0 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | cell_fall | 984 | 9.1% | -9.1% | -31.1% | -227.5 ps |
| sky130_fd_sc_hdll__a21oi_2 | cell_rise | 631 | 26.5% | -26.5% | -53.0% | -1275.1 ps |
| sky130_fd_sc_hdll__a21oi_2 | fall_transition | 984 | 7.9% | -7.9% | -42.5% | -79.1 ps |
| sky130_fd_sc_hdll__a21oi_2 | rise_transition | 631 | 34.3% | -34.3% | -57.3% | -1732.2 ps |
| sky130_fd_sc_hdll__a21oi_2 | all | 3230 | 14.5% | -14.5% | -57.3% | -1732.2 ps |
| sky130_fd_sc_hdll__buf_8 | cell_fall | 90 | 22.3% | -22.3% | -46.3% | -591.0 ps |
| sky130_fd_sc_hdll__buf_8 | cell_rise | 80 | 30.6% | -30.6% | -45.6% | -1349.6 ps |
| sky130_fd_sc_hdll__buf_8 | fall_transition | 90 | 29.1% | -29.1% | -51.1% | -226.8 ps |
| sky130_fd_sc_hdll__buf_8 | rise_transition | 80 | 42.6% | -42.6% | -61.7% | -1934.0 ps |
| sky130_fd_sc_hdll__buf_8 | all | 340 | 33.9% | -33.9% | -61.7% | -1934.0 ps |
| sky130_fd_sc_hdll__inv_1 | cell_fall | 306 | 16.6% | -16.6% | -40.6% | -408.2 ps |
| sky130_fd_sc_hdll__inv_1 | cell_rise | 238 | 2.9% | -0.6% | -33.3% | -153.3 ps |
| sky130_fd_sc_hdll__inv_1 | fall_transition | 306 | 16.9% | -16.9% | -55.9% | -319.1 ps |
| sky130_fd_sc_hdll__inv_1 | rise_transition | 238 | 4.2% | -4.0% | -43.9% | +232.8 ps |
| sky130_fd_sc_hdll__inv_1 | all | 1088 | 11.3% | -11.3% | -55.9% | -408.2 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_fall | 372 | 14.5% | -14.5% | -39.5% | -339.3 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_rise | 403 | 9.9% | -9.9% | -40.0% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | fall_transition | 372 | 15.1% | -15.1% | -48.9% | -414.8 ps |
| sky130_fd_sc_hdll__nand2_1 | rise_transition | 403 | 12.5% | -12.5% | -46.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand2_1 | all | 1550 | 13.3% | -13.3% | -48.9% | -530.5 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 4 | 3562 | 238 s | 69% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 4 | 3429 | 225 s | 68% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 3 | 1152 | 70 s | 19% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 4 | 1156 | 90 s | 16% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 3 | 1656 | 104 s | 41% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 3 | 1655 | 95 s | 44% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 2 | 398 | 52 s | 23% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 3 | 347 | 54 s | 17% |
| all | | 26 | 13355 | 927 s | |
