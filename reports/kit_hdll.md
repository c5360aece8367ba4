# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/hdll.toml` from signoff's reference tables in `build/signoff/hdll-ci` (configuration configs/hdll.toml, commit 9fb31de, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2345 | 9.9% | +5.2% | +8614.0% | -128.8 ps |
| cell_rise | 1856 | 16.9% | -16.9% | -44.2% | -235.0 ps |
| fall_transition | 2345 | 6.3% | -2.9% | -44.0% | +145.4 ps |
| rise_transition | 1856 | 17.5% | -17.5% | -48.5% | -423.5 ps |
| all | 8402 | 11.1% | -5.9% | +8614.0% | -423.5 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 8402 | 11.1% |
| without sky130_fd_sc_hdll__ebufn_2 | 7498 | 10.0% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 3 |
| -50% to -40% | 65 |
| -40% to -30% | 330 |
| -30% to -20% | 1382 |
| -20% to -10% | 1766 |
| -10% to 0% | 2002 |
| 0% to 10% | 1884 |
| 10% to 20% | 709 |
| 20% to 30% | 107 |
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
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 518 | 9.2% | +8.0% | -19.7% | +98.8 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 420 | 3.2% | -3.2% | -30.6% | -64.2 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 518 | 7.9% | +1.3% | -29.9% | +145.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 420 | 3.0% | -3.0% | -37.8% | -34.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1876 | 6.3% | -0.7% | -37.8% | +145.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1885 | 13.3% | -13.3% | -47.0% | -591.0 ps |
| cell_rise | 1514 | 18.7% | -18.7% | -53.0% | -1349.6 ps |
| fall_transition | 1885 | 12.2% | -12.2% | -55.9% | -414.8 ps |
| rise_transition | 1514 | 28.3% | -28.3% | -61.7% | -1934.0 ps |
| all | 6798 | 15.0% | -15.0% | -61.7% | -1934.0 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 6798 | 15.0% |
| without sky130_fd_sc_hdll__ebufn_2 | 6208 | 14.2% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 76 |
| -50% to -40% | 317 |
| -40% to -30% | 954 |
| -30% to -20% | 1042 |
| -20% to -10% | 2266 |
| -10% to 0% | 1918 |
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
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 372 | 14.5% | -14.5% | -39.5% | -339.3 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 403 | 9.9% | -9.9% | -40.0% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 372 | 15.1% | -15.1% | -48.9% | -414.8 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 403 | 12.5% | -12.5% | -46.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1550 | 13.3% | -13.3% | -48.9% | -530.5 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A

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
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 8 | 11114 | 679 s | 77% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 4 | 3429 | 134 s | 67% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 7 | 3482 | 59 s | 26% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 4 | 1156 | 32 s | 15% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 8 | 5524 | 99 s | 44% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 3 | 1655 | 33 s | 45% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 5 | 1568 | 48 s | 38% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 3 | 347 | 60 s | 19% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | 8 | 2884 | 568 s | 74% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | 4 | 660 | 116 s | 53% |
| sky130_fd_sc_hdll__a21oi_2 | tt_fit_nodes | 1 | 9450 | 201 s | 89% |
| sky130_fd_sc_hdll__buf_8 | tt_fit_nodes | 1 | 1890 | 28 s | 71% |
| sky130_fd_sc_hdll__ebufn_2 | tt_fit_nodes | 3 | 4320 | 131 s | 83% |
| sky130_fd_sc_hdll__inv_1 | tt_fit_nodes | 1 | 1890 | 16 s | 54% |
| sky130_fd_sc_hdll__nand2_1 | tt_fit_nodes | 1 | 3780 | 39 s | 77% |
| sky130_fd_sc_hdll__a21oi_2 | tt_held_out | 4 | 6696 | 136 s | 75% |
| sky130_fd_sc_hdll__inv_1 | tt_held_out | 2 | 2164 | 30 s | 42% |
| sky130_fd_sc_hdll__nand2_1 | tt_held_out | 4 | 3384 | 51 s | 50% |
| sky130_fd_sc_hdll__buf_8 | tt_held_out | 1 | 916 | 20 s | 65% |
| sky130_fd_sc_hdll__ebufn_2 | tt_held_out | 4 | 1636 | 78 s | 64% |
| all | | 76 | 67945 | 2557 s | |
