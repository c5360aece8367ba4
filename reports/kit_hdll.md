# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/hdll.toml` from signoff's reference tables in `build/signoff/hdll-ci` (configuration configs/hdll.toml, commit 6c840fa, 2026-12-22).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2189 | 10.1% | +5.4% | +8609.6% | -128.8 ps |
| cell_rise | 1610 | 16.7% | -16.7% | -44.2% | -234.9 ps |
| fall_transition | 2189 | 6.3% | -3.5% | -43.9% | +146.4 ps |
| rise_transition | 1610 | 16.8% | -16.8% | -48.5% | -422.4 ps |
| all | 7598 | 10.8% | -5.5% | +8609.6% | -422.4 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 7598 | 10.8% |
| without sky130_fd_sc_hdll__ebufn_2 | 6910 | 9.9% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 3 |
| -50% to -40% | 62 |
| -40% to -30% | 309 |
| -30% to -20% | 1165 |
| -20% to -10% | 1551 |
| -10% to 0% | 1878 |
| 0% to 10% | 1714 |
| 10% to 20% | 638 |
| 20% to 30% | 126 |
| 30% to 40% | 38 |
| 40% to 50% | 21 |
| above +50% | 93 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_fall | 1170 | 11.4% | +10.2% | +8609.6% | +95.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_rise | 642 | 21.0% | -21.0% | -42.2% | -226.3 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | fall_transition | 1170 | 5.1% | -2.0% | -33.5% | +62.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | rise_transition | 642 | 21.0% | -21.0% | -45.0% | -320.7 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | all | 3624 | 13.1% | -4.5% | +8609.6% | -320.7 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_fall | 110 | 17.2% | -17.2% | -29.7% | -128.8 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_rise | 100 | 18.2% | -18.2% | -29.6% | -234.9 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | fall_transition | 110 | 21.4% | -21.4% | -41.4% | -75.9 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | rise_transition | 100 | 29.4% | -29.4% | -48.5% | -422.4 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | all | 420 | 21.6% | -21.6% | -48.5% | -422.4 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_fall | 72 | 8.4% | -8.4% | -20.3% | -41.6 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_rise | 70 | 21.3% | -21.3% | -34.6% | -207.3 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | fall_transition | 72 | 18.9% | -18.9% | -33.9% | -18.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | rise_transition | 70 | 27.3% | -27.3% | -43.6% | -289.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | all | 284 | 20.1% | -20.1% | -43.6% | -289.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_fall | 70 | 19.2% | -19.2% | -38.2% | -83.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_rise | 132 | 23.9% | -23.9% | -44.2% | -195.8 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | fall_transition | 70 | 16.4% | -16.4% | -39.8% | -17.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | rise_transition | 132 | 20.5% | -20.5% | -44.8% | -293.7 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | all | 404 | 21.2% | -21.2% | -44.8% | -293.7 ps |
| sky130_fd_sc_hdll__ebufn_2 | every | all | 688 | 20.6% | -20.6% | -44.8% | -293.7 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_fall | 320 | 4.9% | -1.7% | -76.8% | +37.7 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_rise | 272 | 6.3% | +2.7% | -26.8% | +93.3 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | fall_transition | 320 | 5.1% | -5.1% | -43.9% | -29.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | rise_transition | 272 | 6.9% | -0.2% | -36.8% | +154.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | all | 1184 | 5.9% | -1.8% | -76.8% | +154.1 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 447 | 8.9% | +6.8% | -19.7% | +98.7 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 394 | 4.6% | -4.6% | -30.6% | -64.3 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 447 | 8.0% | +0.4% | -29.8% | +146.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 394 | 4.5% | -4.5% | -37.7% | -33.7 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1682 | 6.8% | -1.5% | -37.7% | +146.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1867 | 13.2% | -13.2% | -47.0% | -591.3 ps |
| cell_rise | 1579 | 18.8% | -18.8% | -53.0% | -1349.6 ps |
| fall_transition | 1867 | 12.5% | -12.5% | -55.9% | -415.0 ps |
| rise_transition | 1579 | 27.6% | -27.6% | -61.7% | -1933.6 ps |
| all | 6892 | 15.1% | -15.1% | -61.7% | -1933.6 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 6892 | 15.1% |
| without sky130_fd_sc_hdll__ebufn_2 | 6302 | 14.3% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 74 |
| -50% to -40% | 337 |
| -40% to -30% | 956 |
| -30% to -20% | 1060 |
| -20% to -10% | 2311 |
| -10% to 0% | 1919 |
| 0% to 10% | 235 |
| 10% to 20% | 0 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_fall | 984 | 9.3% | -9.3% | -31.1% | -227.6 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_rise | 665 | 26.5% | -26.5% | -53.0% | -1274.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | fall_transition | 984 | 7.7% | -7.7% | -42.4% | -78.0 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | rise_transition | 665 | 34.3% | -34.3% | -57.2% | -1732.2 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | all | 3298 | 14.8% | -14.8% | -57.2% | -1732.2 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_fall | 90 | 22.3% | -22.3% | -46.3% | -591.3 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_rise | 80 | 30.6% | -30.6% | -45.7% | -1349.6 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | fall_transition | 90 | 29.1% | -29.1% | -51.1% | -227.1 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | rise_transition | 80 | 42.5% | -42.5% | -61.7% | -1933.6 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | all | 340 | 33.9% | -33.9% | -61.7% | -1933.6 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_fall | 70 | 17.4% | -17.4% | -34.4% | -346.9 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_rise | 63 | 27.6% | -27.6% | -44.5% | -1183.1 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | fall_transition | 70 | 26.7% | -26.7% | -38.8% | -207.7 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | rise_transition | 63 | 35.2% | -35.2% | -50.2% | -1468.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | all | 266 | 29.2% | -29.2% | -50.2% | -1468.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_fall | 63 | 22.0% | -22.0% | -47.0% | -430.6 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_rise | 99 | 25.3% | -25.3% | -48.8% | -1001.7 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | fall_transition | 63 | 25.2% | -25.2% | -42.3% | -210.4 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | rise_transition | 99 | 30.4% | -30.4% | -49.3% | -1461.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | all | 324 | 28.0% | -28.0% | -49.3% | -1461.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | every | all | 590 | 28.7% | -28.7% | -50.2% | -1468.5 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_fall | 272 | 16.2% | -16.2% | -40.6% | -408.2 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_rise | 238 | 2.9% | -0.5% | -33.3% | -153.8 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | fall_transition | 272 | 17.0% | -17.0% | -55.9% | -319.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | rise_transition | 238 | 4.1% | -3.9% | -43.9% | +232.8 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | all | 1020 | 11.0% | -11.0% | -55.9% | -408.2 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 388 | 14.4% | -14.4% | -39.5% | -339.5 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 434 | 9.9% | -9.9% | -39.9% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 388 | 15.1% | -15.1% | -48.8% | -415.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 434 | 12.5% | -12.5% | -46.8% | -530.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1644 | 13.2% | -13.2% | -48.8% | -530.6 ps |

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
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | TE_B-Z | cell_rise | 7 | 31.1% | -31.1% | -36.2% | -53.8 ps |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 26.0% | -26.0% | -37.3% | -263.8 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0494 ns, load 0.04579 pF (1.8 V, 25 C): interpolation off by 5.5% and 2.12 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.04878 pF (1.44 V, -40 C): interpolation off by 13.9% and 7.72 ps.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 29 | 3504 | 50 s | 87% | 7% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | 16 | 660 | 23 s | 85% | 12% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 11 | 1751 | 22 s | 84% | 9% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 5 | 347 | 5 s | 85% | 11% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 6 | 1093 | 5 s | 72% | 11% |
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 26 | 11084 | 92 s | 90% | 2% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | 16 | 2216 | 31 s | 91% | 4% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 12 | 5214 | 32 s | 87% | 2% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 4 | 1286 | 10 s | 87% | 3% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 6 | 3570 | 14 s | 80% | 3% |
| sky130_fd_sc_hdll__a21oi_2 | tt_fit_nodes | 10 | 15410 | 200 s | 93% | 1% |
| sky130_fd_sc_hdll__ebufn_2 | tt_fit_nodes | 7 | 7044 | 160 s | 95% | 1% |
| sky130_fd_sc_hdll__nand2_1 | tt_fit_nodes | 4 | 6164 | 64 s | 91% | 2% |
| sky130_fd_sc_hdll__buf_8 | tt_fit_nodes | 2 | 3082 | 44 s | 93% | 1% |
| sky130_fd_sc_hdll__inv_1 | tt_fit_nodes | 2 | 3082 | 22 s | 84% | 3% |
| sky130_fd_sc_hdll__a21oi_2 | tt_held_out | 10 | 13320 | 111 s | 92% | 0% |
| sky130_fd_sc_hdll__inv_1 | tt_held_out | 2 | 4444 | 16 s | 85% | 0% |
| sky130_fd_sc_hdll__nand2_1 | tt_held_out | 4 | 6399 | 36 s | 89% | 0% |
| sky130_fd_sc_hdll__buf_8 | tt_held_out | 2 | 1572 | 11 s | 92% | 0% |
| sky130_fd_sc_hdll__ebufn_2 | tt_held_out | 7 | 2799 | 37 s | 94% | 1% |
| sky130_fd_sc_hdll__inv_1 | tt_split | 1 | 3 | 0 s | 0% | 100% |
| sky130_fd_sc_hdll__buf_8 | tt_split | 1 | 3 | 0 s | 0% | 100% |
| all | | 183 | 94047 | 987 s | 91% | 2% |
