# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/full/hdll.toml` from signoff's reference tables in `build/signoff/hdll-full` (configuration configs/full/hdll.toml, commit 512b6da, 2026-12-22).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## Notes

- sky130_fd_sc_hdll__mux2_1: user arcs replace the discovered arcs from S to X

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 3743 | 12.1% | -2.3% | +8609.6% | -203.0 ps |
| cell_rise | 3103 | 17.0% | -17.0% | -46.1% | -234.9 ps |
| fall_transition | 3743 | 10.8% | -9.0% | -51.0% | -187.5 ps |
| rise_transition | 3103 | 17.4% | -17.4% | -54.4% | -422.4 ps |
| all | 13692 | 13.8% | -12.1% | +8609.6% | -422.4 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 13692 | 13.8% |
| without sky130_fd_sc_hdll__ebufn_2 | 13004 | 13.4% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 36 |
| -50% to -40% | 216 |
| -40% to -30% | 931 |
| -30% to -20% | 2751 |
| -20% to -10% | 3599 |
| -10% to 0% | 2883 |
| 0% to 10% | 2200 |
| 10% to 20% | 790 |
| 20% to 30% | 134 |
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
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_fall | 499 | 23.7% | -23.7% | -38.2% | -203.0 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_rise | 557 | 12.6% | -12.6% | -32.8% | -131.7 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | fall_transition | 499 | 19.2% | -19.2% | -42.8% | -32.4 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | rise_transition | 557 | 7.0% | -7.0% | -37.2% | +61.6 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | all | 2112 | 16.7% | -16.7% | -42.8% | -203.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 447 | 8.9% | +6.8% | -19.7% | +98.7 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 394 | 4.6% | -4.6% | -30.6% | -64.3 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 447 | 8.0% | +0.4% | -29.8% | +146.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 394 | 4.5% | -4.5% | -37.7% | -33.7 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1682 | 6.8% | -1.5% | -37.7% | +146.4 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_fall | 624 | 9.7% | -9.7% | -37.3% | -79.2 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_rise | 576 | 21.4% | -21.4% | -46.1% | -207.9 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | fall_transition | 624 | 17.0% | -17.0% | -51.0% | -187.5 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | rise_transition | 576 | 23.6% | -23.6% | -54.4% | -374.9 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | all | 2400 | 18.2% | -18.2% | -54.4% | -374.9 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_fall | 431 | 12.5% | -1.5% | -33.6% | -136.3 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_rise | 360 | 17.8% | -17.8% | -42.5% | -155.4 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | fall_transition | 431 | 12.3% | -8.7% | -45.0% | +71.8 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | rise_transition | 360 | 18.4% | -18.4% | -51.4% | -114.2 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | all | 1582 | 14.7% | -12.9% | -51.4% | -155.4 ps |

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
| cell_fall | 3318 | 16.6% | -16.6% | -61.8% | -1202.6 ps |
| cell_rise | 2806 | 20.2% | -20.2% | -55.1% | -1349.6 ps |
| fall_transition | 3318 | 18.0% | -18.0% | -60.4% | -878.5 ps |
| rise_transition | 2806 | 27.6% | -27.6% | -61.9% | -1933.6 ps |
| all | 12248 | 19.5% | -19.5% | -61.9% | -1933.6 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 12248 | 19.5% |
| without sky130_fd_sc_hdll__ebufn_2 | 11658 | 18.9% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 546 |
| -50% to -40% | 901 |
| -40% to -30% | 1947 |
| -30% to -20% | 2564 |
| -20% to -10% | 3639 |
| -10% to 0% | 2416 |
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
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_fall | 422 | 47.2% | -47.2% | -61.8% | -1202.6 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | cell_rise | 398 | 17.2% | -17.2% | -48.9% | -668.3 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | fall_transition | 422 | 40.3% | -40.3% | -60.4% | -311.1 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | rise_transition | 398 | 14.3% | -14.3% | -45.8% | -323.2 ps |
| sky130_fd_sc_hdll__mux2_1 | combinational | all | 1640 | 29.0% | -29.0% | -61.8% | -1202.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 388 | 14.4% | -14.4% | -39.5% | -339.5 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 434 | 9.9% | -9.9% | -39.9% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 388 | 15.1% | -15.1% | -48.8% | -415.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 434 | 12.5% | -12.5% | -46.8% | -530.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1644 | 13.2% | -13.2% | -48.8% | -530.6 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_fall | 541 | 23.7% | -23.7% | -50.3% | -550.2 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | cell_rise | 560 | 24.4% | -24.4% | -55.1% | -1114.1 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | fall_transition | 541 | 26.9% | -26.9% | -58.7% | -878.5 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | rise_transition | 560 | 34.3% | -34.3% | -61.8% | -1754.3 ps |
| sky130_fd_sc_hdll__nand3_4 | combinational | all | 2202 | 26.7% | -26.7% | -61.8% | -1754.3 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_fall | 488 | 17.1% | -17.1% | -50.8% | -607.6 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | cell_rise | 269 | 23.8% | -23.8% | -51.0% | -921.8 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | fall_transition | 488 | 19.9% | -19.9% | -56.6% | -106.1 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | rise_transition | 269 | 27.9% | -27.9% | -61.9% | -972.4 ps |
| sky130_fd_sc_hdll__xor2_1 | combinational | all | 1514 | 21.5% | -21.5% | -61.9% | -972.4 ps |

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
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | TE_B-Z | cell_rise | 7 | 31.1% | -31.1% | -36.2% | -53.8 ps |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 26.0% | -26.0% | -37.3% | -263.8 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0494 ns, load 0.04579 pF (1.8 V, 25 C): interpolation off by 5.5% and 2.12 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.04878 pF (1.44 V, -40 C): interpolation off by 13.9% and 7.72 ps.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__mux2_1 | ss_n40C_1v44 | 24 | 1606 | 104 s | 90% | 8% |
| sky130_fd_sc_hdll__xor2_1 | ss_n40C_1v44 | 19 | 1540 | 68 s | 88% | 9% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 29 | 3504 | 75 s | 86% | 8% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | 16 | 660 | 32 s | 85% | 12% |
| sky130_fd_sc_hdll__nand3_4 | ss_n40C_1v44 | 17 | 2355 | 50 s | 87% | 7% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 11 | 1751 | 31 s | 85% | 8% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 5 | 347 | 7 s | 83% | 13% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 6 | 1093 | 9 s | 76% | 11% |
| sky130_fd_sc_hdll__mux2_1 | tt_025C_1v80 | 23 | 6426 | 300 s | 95% | 2% |
| sky130_fd_sc_hdll__xor2_1 | tt_025C_1v80 | 18 | 4688 | 186 s | 95% | 2% |
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 26 | 11084 | 223 s | 92% | 2% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | 16 | 2216 | 90 s | 93% | 3% |
| sky130_fd_sc_hdll__nand3_4 | tt_025C_1v80 | 18 | 7596 | 160 s | 93% | 2% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 12 | 5214 | 85 s | 90% | 3% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 4 | 1286 | 21 s | 90% | 4% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 6 | 3570 | 29 s | 83% | 3% |
| sky130_fd_sc_hdll__mux2_1 | tt_fit_nodes | 12 | 18492 | 805 s | 97% | 1% |
| sky130_fd_sc_hdll__xor2_1 | tt_fit_nodes | 8 | 12328 | 500 s | 97% | 1% |
| sky130_fd_sc_hdll__a21oi_2 | tt_fit_nodes | 10 | 15410 | 358 s | 93% | 1% |
| sky130_fd_sc_hdll__ebufn_2 | tt_fit_nodes | 7 | 7044 | 246 s | 95% | 1% |
| sky130_fd_sc_hdll__nand3_4 | tt_fit_nodes | 6 | 9246 | 192 s | 93% | 1% |
| sky130_fd_sc_hdll__nand2_1 | tt_fit_nodes | 4 | 6164 | 100 s | 91% | 2% |
| sky130_fd_sc_hdll__buf_8 | tt_fit_nodes | 2 | 3082 | 67 s | 93% | 1% |
| sky130_fd_sc_hdll__inv_1 | tt_fit_nodes | 2 | 3082 | 31 s | 87% | 3% |
| sky130_fd_sc_hdll__a21oi_2 | tt_held_out | 10 | 13320 | 254 s | 95% | 0% |
| sky130_fd_sc_hdll__mux2_1 | tt_held_out | 12 | 7808 | 316 s | 97% | 0% |
| sky130_fd_sc_hdll__nand3_4 | tt_held_out | 6 | 9144 | 175 s | 93% | 0% |
| sky130_fd_sc_hdll__xor2_1 | tt_held_out | 8 | 5802 | 208 s | 97% | 0% |
| sky130_fd_sc_hdll__buf_8 | tt_held_out | 2 | 1572 | 26 s | 93% | 0% |
| sky130_fd_sc_hdll__inv_1 | tt_held_out | 2 | 4444 | 33 s | 86% | 0% |
| sky130_fd_sc_hdll__nand2_1 | tt_held_out | 4 | 6399 | 83 s | 90% | 0% |
| sky130_fd_sc_hdll__ebufn_2 | tt_held_out | 7 | 2799 | 85 s | 95% | 0% |
| sky130_fd_sc_hdll__buf_8 | tt_split | 1 | 3 | 0 s | 0% | 100% |
| sky130_fd_sc_hdll__inv_1 | tt_split | 1 | 3 | 0 s | 0% | 100% |
| all | | 354 | 181078 | 4950 s | 94% | 2% |
