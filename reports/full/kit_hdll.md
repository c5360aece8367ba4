# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/full/hdll.toml` from signoff's reference tables in `build/signoff/hdll-full` (configuration configs/full/hdll.toml, commit ab4dbf7, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## Notes

- sky130_fd_sc_hdll__mux2_1: user arcs replace the discovered arcs from S to X

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 3475 | 12.0% | +0.1% | +8612.1% | -203.0 ps |
| cell_rise | 2742 | 16.7% | -16.7% | -46.1% | -235.0 ps |
| fall_transition | 3475 | 10.3% | -7.7% | -51.0% | -188.2 ps |
| rise_transition | 2742 | 17.3% | -17.3% | -54.4% | -423.5 ps |
| all | 12434 | 13.5% | -11.4% | +8612.1% | -423.5 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 35 |
| -50% to -40% | 193 |
| -40% to -30% | 803 |
| -30% to -20% | 2426 |
| -20% to -10% | 3192 |
| -10% to 0% | 2534 |
| 0% to 10% | 2163 |
| 10% to 20% | 817 |
| 20% to 30% | 131 |
| 30% to 40% | 36 |
| 40% to 50% | 19 |
| above +50% | 85 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | cell_fall | 1130 | 11.5% | +10.6% | +8612.1% | +96.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | cell_rise | 653 | 21.0% | -21.0% | -42.2% | -227.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | fall_transition | 1130 | 5.1% | -1.9% | -33.5% | +62.5 ps |
| sky130_fd_sc_hdll__a21oi_2 | rise_transition | 653 | 21.1% | -21.1% | -45.0% | -321.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | all | 3566 | 13.5% | -4.9% | +8612.1% | -321.9 ps |
| sky130_fd_sc_hdll__buf_8 | cell_fall | 100 | 17.3% | -17.3% | -29.7% | -128.8 ps |
| sky130_fd_sc_hdll__buf_8 | cell_rise | 100 | 18.2% | -18.2% | -29.6% | -235.0 ps |
| sky130_fd_sc_hdll__buf_8 | fall_transition | 100 | 22.5% | -22.5% | -41.4% | -75.7 ps |
| sky130_fd_sc_hdll__buf_8 | rise_transition | 100 | 29.4% | -29.4% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__buf_8 | all | 400 | 22.6% | -22.6% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__inv_1 | cell_fall | 306 | 4.3% | -0.1% | -76.7% | +37.7 ps |
| sky130_fd_sc_hdll__inv_1 | cell_rise | 256 | 6.2% | +3.2% | -26.8% | +93.3 ps |
| sky130_fd_sc_hdll__inv_1 | fall_transition | 306 | 4.0% | -4.0% | -44.0% | -29.1 ps |
| sky130_fd_sc_hdll__inv_1 | rise_transition | 256 | 6.6% | +0.4% | -36.9% | +153.4 ps |
| sky130_fd_sc_hdll__inv_1 | all | 1124 | 5.3% | -1.0% | -76.7% | +153.4 ps |
| sky130_fd_sc_hdll__mux2_1 | cell_fall | 481 | 23.7% | -23.7% | -38.2% | -203.0 ps |
| sky130_fd_sc_hdll__mux2_1 | cell_rise | 459 | 13.5% | -13.5% | -32.8% | -131.6 ps |
| sky130_fd_sc_hdll__mux2_1 | fall_transition | 481 | 19.0% | -19.0% | -42.9% | -32.6 ps |
| sky130_fd_sc_hdll__mux2_1 | rise_transition | 459 | 9.9% | -9.9% | -37.2% | +60.8 ps |
| sky130_fd_sc_hdll__mux2_1 | all | 1880 | 17.3% | -17.3% | -42.9% | -203.0 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_fall | 482 | 9.2% | +7.5% | -19.7% | +98.8 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_rise | 354 | 4.4% | -4.4% | -30.6% | -64.2 ps |
| sky130_fd_sc_hdll__nand2_1 | fall_transition | 482 | 7.7% | +0.5% | -29.9% | +145.4 ps |
| sky130_fd_sc_hdll__nand2_1 | rise_transition | 354 | 4.0% | -4.0% | -37.8% | -34.0 ps |
| sky130_fd_sc_hdll__nand2_1 | all | 1672 | 6.9% | -0.9% | -37.8% | +145.4 ps |
| sky130_fd_sc_hdll__nand3_4 | cell_fall | 556 | 9.7% | -9.7% | -37.4% | -79.3 ps |
| sky130_fd_sc_hdll__nand3_4 | cell_rise | 590 | 21.7% | -21.7% | -46.1% | -207.7 ps |
| sky130_fd_sc_hdll__nand3_4 | fall_transition | 556 | 17.1% | -17.1% | -51.0% | -188.2 ps |
| sky130_fd_sc_hdll__nand3_4 | rise_transition | 590 | 24.0% | -24.0% | -54.4% | -375.1 ps |
| sky130_fd_sc_hdll__nand3_4 | all | 2292 | 18.8% | -18.8% | -54.4% | -375.1 ps |
| sky130_fd_sc_hdll__xor2_1 | cell_fall | 420 | 12.7% | -1.3% | -33.6% | -136.2 ps |
| sky130_fd_sc_hdll__xor2_1 | cell_rise | 330 | 17.6% | -17.6% | -42.5% | -155.3 ps |
| sky130_fd_sc_hdll__xor2_1 | fall_transition | 420 | 11.8% | -7.7% | -45.0% | +71.5 ps |
| sky130_fd_sc_hdll__xor2_1 | rise_transition | 330 | 17.5% | -17.5% | -51.4% | -114.5 ps |
| sky130_fd_sc_hdll__xor2_1 | all | 1500 | 14.5% | -12.8% | -51.4% | -155.3 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hdll__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hdll__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 3190 | 16.7% | -16.7% | -61.8% | -1202.8 ps |
| cell_rise | 2577 | 19.9% | -19.9% | -55.1% | -1349.6 ps |
| fall_transition | 3190 | 17.5% | -17.5% | -60.5% | -878.5 ps |
| rise_transition | 2577 | 26.8% | -26.8% | -62.0% | -1934.0 ps |
| all | 11534 | 19.0% | -19.0% | -62.0% | -1934.0 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 545 |
| -50% to -40% | 823 |
| -40% to -30% | 1764 |
| -30% to -20% | 2336 |
| -20% to -10% | 3460 |
| -10% to 0% | 2381 |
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
| sky130_fd_sc_hdll__mux2_1 | cell_fall | 422 | 47.2% | -47.2% | -61.8% | -1202.8 ps |
| sky130_fd_sc_hdll__mux2_1 | cell_rise | 396 | 17.2% | -17.2% | -48.9% | -668.0 ps |
| sky130_fd_sc_hdll__mux2_1 | fall_transition | 422 | 40.4% | -40.4% | -60.5% | -311.2 ps |
| sky130_fd_sc_hdll__mux2_1 | rise_transition | 396 | 14.3% | -14.3% | -45.9% | -323.3 ps |
| sky130_fd_sc_hdll__mux2_1 | all | 1636 | 29.1% | -29.1% | -61.8% | -1202.8 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_fall | 372 | 14.5% | -14.5% | -39.5% | -339.3 ps |
| sky130_fd_sc_hdll__nand2_1 | cell_rise | 403 | 9.9% | -9.9% | -40.0% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | fall_transition | 372 | 15.1% | -15.1% | -48.9% | -414.8 ps |
| sky130_fd_sc_hdll__nand2_1 | rise_transition | 403 | 12.5% | -12.5% | -46.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand2_1 | all | 1550 | 13.3% | -13.3% | -48.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand3_4 | cell_fall | 541 | 23.7% | -23.7% | -50.3% | -550.0 ps |
| sky130_fd_sc_hdll__nand3_4 | cell_rise | 560 | 24.4% | -24.4% | -55.1% | -1114.0 ps |
| sky130_fd_sc_hdll__nand3_4 | fall_transition | 541 | 27.0% | -27.0% | -58.7% | -878.5 ps |
| sky130_fd_sc_hdll__nand3_4 | rise_transition | 560 | 34.3% | -34.3% | -61.8% | -1754.5 ps |
| sky130_fd_sc_hdll__nand3_4 | all | 2202 | 26.7% | -26.7% | -61.8% | -1754.5 ps |
| sky130_fd_sc_hdll__xor2_1 | cell_fall | 475 | 17.5% | -17.5% | -50.8% | -607.3 ps |
| sky130_fd_sc_hdll__xor2_1 | cell_rise | 269 | 23.8% | -23.8% | -51.0% | -921.8 ps |
| sky130_fd_sc_hdll__xor2_1 | fall_transition | 475 | 20.0% | -20.0% | -56.7% | -107.0 ps |
| sky130_fd_sc_hdll__xor2_1 | rise_transition | 269 | 28.2% | -28.2% | -62.0% | -972.5 ps |
| sky130_fd_sc_hdll__xor2_1 | all | 1488 | 21.9% | -21.9% | -62.0% | -972.5 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hdll__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hdll__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 8 | 7440 | 575 s | 71% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 4 | 3429 | 225 s | 68% |
| sky130_fd_sc_hdll__mux2_1 | tt_025C_1v80 | 4 | 3712 | 675 s | 88% |
| sky130_fd_sc_hdll__mux2_1 | ss_n40C_1v44 | 3 | 1606 | 438 s | 88% |
| sky130_fd_sc_hdll__nand3_4 | tt_025C_1v80 | 7 | 4894 | 404 s | 62% |
| sky130_fd_sc_hdll__nand3_4 | ss_n40C_1v44 | 3 | 2355 | 161 s | 64% |
| sky130_fd_sc_hdll__xor2_1 | tt_025C_1v80 | 5 | 3020 | 560 s | 81% |
| sky130_fd_sc_hdll__xor2_1 | ss_n40C_1v44 | 3 | 1506 | 332 s | 81% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 2 | 796 | 64 s | 34% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 3 | 347 | 54 s | 17% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 5 | 2372 | 109 s | 27% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 4 | 1156 | 90 s | 16% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 7 | 3516 | 267 s | 40% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 3 | 1655 | 95 s | 44% |
| all | | 61 | 37804 | 4050 s | |
