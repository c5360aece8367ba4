# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/full/hdll.toml` from signoff's reference tables in `build/signoff/hdll-full` (configuration configs/full/hdll.toml, commit 9fb31de, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## Notes

- sky130_fd_sc_hdll__mux2_1: user arcs replace the discovered arcs from S to X

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 4022 | 12.0% | -2.1% | +8614.0% | -203.0 ps |
| cell_rise | 3434 | 17.1% | -17.1% | -46.1% | -235.0 ps |
| fall_transition | 4022 | 11.1% | -9.1% | -51.0% | -188.2 ps |
| rise_transition | 3434 | 18.0% | -18.0% | -54.4% | -423.5 ps |
| all | 14912 | 14.0% | -12.4% | +8614.0% | -423.5 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 14912 | 14.0% |
| without sky130_fd_sc_hdll__ebufn_2 | 14008 | 13.4% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 36 |
| -50% to -40% | 219 |
| -40% to -30% | 970 |
| -30% to -20% | 3148 |
| -20% to -10% | 3960 |
| -10% to 0% | 3029 |
| 0% to 10% | 2397 |
| 10% to 20% | 882 |
| 20% to 30% | 117 |
| 30% to 40% | 45 |
| 40% to 50% | 23 |
| above +50% | 86 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_fall | 1180 | 10.8% | +9.8% | +8614.0% | +96.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_rise | 752 | 20.6% | -20.6% | -42.2% | -227.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | fall_transition | 1180 | 4.9% | -1.6% | -33.5% | +62.5 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | rise_transition | 752 | 21.1% | -21.1% | -45.0% | -321.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | all | 3864 | 13.6% | -5.8% | +8614.0% | -321.9 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_fall | 120 | 17.2% | -17.2% | -29.7% | -128.8 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_rise | 130 | 18.2% | -18.2% | -29.6% | -235.0 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | fall_transition | 120 | 22.0% | -22.0% | -41.4% | -75.7 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | rise_transition | 130 | 29.8% | -29.8% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | all | 500 | 22.4% | -22.4% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_fall | 90 | 8.4% | -8.4% | -20.3% | -41.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_rise | 90 | 21.4% | -21.4% | -34.6% | -207.4 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | fall_transition | 90 | 18.2% | -18.2% | -33.9% | -18.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | rise_transition | 90 | 27.2% | -27.2% | -43.6% | -291.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | all | 360 | 20.3% | -20.3% | -43.6% | -291.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_fall | 80 | 19.0% | -19.0% | -38.2% | -83.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_rise | 192 | 22.9% | -22.9% | -44.2% | -196.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | fall_transition | 80 | 15.2% | -15.2% | -39.9% | -17.3 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | rise_transition | 192 | 20.0% | -20.0% | -44.8% | -295.1 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | all | 544 | 20.7% | -20.7% | -44.8% | -295.1 ps |
| sky130_fd_sc_hdll__ebufn_2 | every | all | 904 | 20.5% | -20.5% | -44.8% | -295.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_fall | 357 | 4.8% | -1.2% | -76.7% | +37.7 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_rise | 272 | 6.5% | +3.7% | -26.8% | +93.3 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | fall_transition | 357 | 4.7% | -4.7% | -44.0% | -29.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | rise_transition | 272 | 7.1% | +1.0% | -36.9% | +153.4 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | all | 1258 | 5.8% | -1.5% | -76.7% | +153.4 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_fall | 542 | 23.9% | -23.9% | -38.2% | -203.0 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_rise | 566 | 12.7% | -12.7% | -32.8% | -131.6 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | fall_transition | 542 | 19.5% | -19.5% | -42.9% | -32.6 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | rise_transition | 566 | 7.4% | -7.4% | -37.2% | +60.8 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | all | 2216 | 17.2% | -17.2% | -42.9% | -203.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 518 | 9.2% | +8.0% | -19.7% | +98.8 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 420 | 3.2% | -3.2% | -30.6% | -64.2 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 518 | 7.9% | +1.3% | -29.9% | +145.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 420 | 3.0% | -3.0% | -37.8% | -34.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1876 | 6.3% | -0.7% | -37.8% | +145.4 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_fall | 651 | 9.6% | -9.4% | -37.4% | -79.3 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_rise | 632 | 21.4% | -21.4% | -46.1% | -207.7 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | fall_transition | 651 | 16.5% | -16.5% | -51.0% | -188.2 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | rise_transition | 632 | 24.0% | -24.0% | -54.4% | -374.8 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | all | 2566 | 18.1% | -18.1% | -54.4% | -374.8 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_fall | 484 | 13.1% | -2.5% | -33.6% | -136.2 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_rise | 380 | 17.5% | -17.5% | -42.5% | -155.3 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | fall_transition | 484 | 12.8% | -8.8% | -45.0% | +71.5 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | rise_transition | 380 | 18.2% | -18.2% | -51.4% | -114.5 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | all | 1728 | 15.0% | -13.1% | -51.4% | -155.3 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hdll__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hdll__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 3323 | 16.8% | -16.8% | -61.8% | -1202.8 ps |
| cell_rise | 2739 | 20.2% | -20.2% | -55.1% | -1349.6 ps |
| fall_transition | 3323 | 18.1% | -18.1% | -60.5% | -878.5 ps |
| rise_transition | 2739 | 27.9% | -27.9% | -62.0% | -1934.0 ps |
| all | 12124 | 19.6% | -19.6% | -62.0% | -1934.0 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 12124 | 19.6% |
| without sky130_fd_sc_hdll__ebufn_2 | 11534 | 19.0% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 549 |
| -50% to -40% | 883 |
| -40% to -30% | 1949 |
| -30% to -20% | 2545 |
| -20% to -10% | 3577 |
| -10% to 0% | 2396 |
| 0% to 10% | 225 |
| 10% to 20% | 0 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_fall | 984 | 9.1% | -9.1% | -31.1% | -227.5 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_rise | 631 | 26.5% | -26.5% | -53.0% | -1275.1 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | fall_transition | 984 | 7.9% | -7.9% | -42.5% | -79.1 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | rise_transition | 631 | 34.3% | -34.3% | -57.3% | -1732.2 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | all | 3230 | 14.5% | -14.5% | -57.3% | -1732.2 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_fall | 90 | 22.3% | -22.3% | -46.3% | -591.0 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_rise | 80 | 30.6% | -30.6% | -45.6% | -1349.6 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | fall_transition | 90 | 29.1% | -29.1% | -51.1% | -226.8 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | rise_transition | 80 | 42.6% | -42.6% | -61.7% | -1934.0 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | all | 340 | 33.9% | -33.9% | -61.7% | -1934.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_fall | 70 | 17.4% | -17.4% | -34.4% | -346.3 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_rise | 63 | 27.6% | -27.6% | -44.5% | -1183.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | fall_transition | 70 | 26.7% | -26.7% | -38.9% | -208.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | rise_transition | 63 | 35.3% | -35.3% | -50.3% | -1468.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | all | 266 | 29.2% | -29.2% | -50.3% | -1468.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_fall | 63 | 22.0% | -22.0% | -47.0% | -430.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_rise | 99 | 25.3% | -25.3% | -48.8% | -1001.8 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | fall_transition | 63 | 25.2% | -25.2% | -42.3% | -210.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | rise_transition | 99 | 30.4% | -30.4% | -49.3% | -1461.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | all | 324 | 28.0% | -28.0% | -49.3% | -1461.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | every | all | 590 | 28.8% | -28.8% | -50.3% | -1468.5 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_fall | 306 | 16.6% | -16.6% | -40.6% | -408.2 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_rise | 238 | 2.9% | -0.6% | -33.3% | -153.3 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | fall_transition | 306 | 16.9% | -16.9% | -55.9% | -319.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | rise_transition | 238 | 4.2% | -4.0% | -43.9% | +232.8 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | all | 1088 | 11.3% | -11.3% | -55.9% | -408.2 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_fall | 422 | 47.2% | -47.2% | -61.8% | -1202.8 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_rise | 396 | 17.2% | -17.2% | -48.9% | -668.0 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | fall_transition | 422 | 40.4% | -40.4% | -60.5% | -311.2 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | rise_transition | 396 | 14.3% | -14.3% | -45.9% | -323.3 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | all | 1636 | 29.1% | -29.1% | -61.8% | -1202.8 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 372 | 14.5% | -14.5% | -39.5% | -339.3 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 403 | 9.9% | -9.9% | -40.0% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 372 | 15.1% | -15.1% | -48.9% | -414.8 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 403 | 12.5% | -12.5% | -46.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1550 | 13.3% | -13.3% | -48.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_fall | 541 | 23.7% | -23.7% | -50.3% | -550.0 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_rise | 560 | 24.4% | -24.4% | -55.1% | -1114.0 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | fall_transition | 541 | 27.0% | -27.0% | -58.7% | -878.5 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | rise_transition | 560 | 34.3% | -34.3% | -61.8% | -1754.5 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | all | 2202 | 26.7% | -26.7% | -61.8% | -1754.5 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_fall | 475 | 17.5% | -17.5% | -50.8% | -607.3 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_rise | 269 | 23.8% | -23.8% | -51.0% | -921.8 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | fall_transition | 475 | 20.0% | -20.0% | -56.7% | -107.0 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | rise_transition | 269 | 28.2% | -28.2% | -62.0% | -972.5 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | all | 1488 | 21.9% | -21.9% | -62.0% | -972.5 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hdll__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hdll__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A

## Three-state disable against the kit

signoff does not compare `three_state_disable` tables, so Kiln compares its own with the kit's here. Kiln's table, which holds two loads and is flat across load, is looked up at each slew of the kit's index and at the kit's first load, and compared with the kit's entry there.

| cell | corner | arc | edge | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | TE_B-Z | cell_rise | 7 | 31.1% | -31.1% | -36.3% | -53.9 ps |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 25.9% | -25.9% | -37.3% | -264.0 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0494 ns, load 0.04579 pF (1.8 V, 25 C): interpolation off by 5.5% and 2.13 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.04878 pF (1.44 V, -40 C): interpolation off by 13.8% and 7.70 ps.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 8 | 11114 | 730 s | 78% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 4 | 3429 | 225 s | 68% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 7 | 3482 | 70 s | 27% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 4 | 1156 | 90 s | 16% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 8 | 5524 | 201 s | 49% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 3 | 1655 | 95 s | 44% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 5 | 1568 | 62 s | 38% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 3 | 347 | 54 s | 17% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | 8 | 2884 | 512 s | 76% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | 4 | 660 | 68 s | 55% |
| sky130_fd_sc_hdll__a21oi_2 | tt_fit_nodes | 1 | 9450 | 398 s | 90% |
| sky130_fd_sc_hdll__buf_8 | tt_fit_nodes | 1 | 1890 | 133 s | 84% |
| sky130_fd_sc_hdll__ebufn_2 | tt_fit_nodes | 3 | 4320 | 398 s | 83% |
| sky130_fd_sc_hdll__inv_1 | tt_fit_nodes | 1 | 1890 | 44 s | 59% |
| sky130_fd_sc_hdll__nand2_1 | tt_fit_nodes | 1 | 3780 | 161 s | 83% |
| sky130_fd_sc_hdll__a21oi_2 | tt_held_out | 4 | 6696 | 169 s | 67% |
| sky130_fd_sc_hdll__inv_1 | tt_held_out | 2 | 2164 | 50 s | 34% |
| sky130_fd_sc_hdll__nand2_1 | tt_held_out | 4 | 3384 | 79 s | 35% |
| sky130_fd_sc_hdll__buf_8 | tt_held_out | 1 | 916 | 34 s | 47% |
| sky130_fd_sc_hdll__ebufn_2 | tt_held_out | 4 | 1636 | 109 s | 53% |
| all | | 76 | 67945 | 3682 s | |
