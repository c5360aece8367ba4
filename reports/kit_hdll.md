# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/hdll.toml` from signoff's reference tables in `build/signoff/hdll-ci` (configuration configs/hdll.toml, commit 70b739e, 2026-12-21).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2397 | 10.1% | +6.1% | +8609.6% | -128.8 ps |
| cell_rise | 1854 | 17.0% | -17.0% | -44.2% | -235.0 ps |
| fall_transition | 2397 | 6.2% | -2.5% | -44.0% | +145.4 ps |
| rise_transition | 1854 | 17.6% | -17.6% | -48.5% | -423.5 ps |
| all | 8502 | 11.1% | -5.4% | +8609.6% | -423.5 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 8502 | 11.1% |
| without sky130_fd_sc_hdll__ebufn_2 | 7598 | 9.9% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 2 |
| -50% to -40% | 64 |
| -40% to -30% | 332 |
| -30% to -20% | 1369 |
| -20% to -10% | 1737 |
| -10% to 0% | 2012 |
| 0% to 10% | 1939 |
| 10% to 20% | 766 |
| 20% to 30% | 127 |
| 30% to 40% | 46 |
| 40% to 50% | 23 |
| above +50% | 85 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_fall | 1231 | 11.4% | +10.4% | +8609.6% | +95.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_rise | 750 | 20.6% | -20.6% | -42.2% | -226.3 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | fall_transition | 1231 | 4.8% | -1.5% | -33.5% | +62.9 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | rise_transition | 750 | 21.0% | -21.0% | -45.0% | -320.7 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | all | 3962 | 13.5% | -5.0% | +8609.6% | -320.7 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_fall | 120 | 17.2% | -17.2% | -29.7% | -128.8 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_rise | 130 | 18.2% | -18.2% | -29.6% | -235.0 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | fall_transition | 120 | 22.0% | -22.0% | -41.4% | -75.7 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | rise_transition | 130 | 29.8% | -29.8% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | all | 500 | 22.4% | -22.4% | -48.5% | -423.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_fall | 90 | 8.4% | -8.4% | -20.3% | -41.6 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_rise | 90 | 21.3% | -21.3% | -34.6% | -207.3 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | fall_transition | 90 | 18.2% | -18.2% | -33.9% | -18.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | rise_transition | 90 | 27.1% | -27.1% | -43.6% | -289.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | all | 360 | 20.2% | -20.2% | -43.6% | -289.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_fall | 80 | 19.0% | -19.0% | -38.2% | -83.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_rise | 192 | 22.9% | -22.9% | -44.2% | -195.8 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | fall_transition | 80 | 15.1% | -15.1% | -39.8% | -17.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | rise_transition | 192 | 20.0% | -20.0% | -44.8% | -293.7 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | all | 544 | 20.7% | -20.7% | -44.8% | -293.7 ps |
| sky130_fd_sc_hdll__ebufn_2 | every | all | 904 | 20.4% | -20.4% | -44.8% | -293.7 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_fall | 320 | 4.3% | -0.6% | -76.7% | +37.8 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_rise | 272 | 6.6% | +3.7% | -26.8% | +93.3 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | fall_transition | 320 | 4.4% | -4.4% | -44.0% | -29.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | rise_transition | 272 | 7.0% | +1.0% | -36.9% | +153.4 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | all | 1184 | 5.6% | -1.0% | -76.7% | +153.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 556 | 9.4% | +8.1% | -19.7% | +98.7 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 420 | 3.2% | -3.2% | -30.6% | -64.2 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 556 | 7.8% | +1.1% | -29.9% | +145.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 420 | 3.1% | -3.1% | -37.8% | -34.0 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1952 | 6.4% | -0.6% | -37.8% | +145.4 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hdll__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2
- sky130_fd_sc_hdll__buf_8: A-X
- sky130_fd_sc_hdll__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hdll__inv_1: A-Y
- sky130_fd_sc_hdll__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1853 | 13.4% | -13.4% | -47.0% | -591.0 ps |
| cell_rise | 1502 | 18.8% | -18.8% | -53.0% | -1349.6 ps |
| fall_transition | 1853 | 12.6% | -12.6% | -55.9% | -415.4 ps |
| rise_transition | 1502 | 28.7% | -28.7% | -61.7% | -1934.0 ps |
| all | 6710 | 15.2% | -15.2% | -61.7% | -1934.0 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 6710 | 15.2% |
| without sky130_fd_sc_hdll__ebufn_2 | 6120 | 14.3% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 76 |
| -50% to -40% | 316 |
| -40% to -30% | 951 |
| -30% to -20% | 1041 |
| -20% to -10% | 2233 |
| -10% to 0% | 1863 |
| 0% to 10% | 230 |
| 10% to 20% | 0 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_fall | 952 | 9.4% | -9.4% | -31.1% | -227.5 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | cell_rise | 631 | 26.5% | -26.5% | -53.0% | -1275.1 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | fall_transition | 952 | 7.9% | -7.9% | -42.5% | -78.8 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | rise_transition | 631 | 34.3% | -34.3% | -57.3% | -1732.2 ps |
| sky130_fd_sc_hdll__a21oi_2 | combinational | all | 3166 | 14.9% | -14.9% | -57.3% | -1732.2 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_fall | 90 | 22.3% | -22.3% | -46.3% | -591.0 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | cell_rise | 80 | 30.6% | -30.6% | -45.6% | -1349.6 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | fall_transition | 90 | 29.1% | -29.1% | -51.1% | -226.8 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | rise_transition | 80 | 42.6% | -42.6% | -61.7% | -1934.0 ps |
| sky130_fd_sc_hdll__buf_8 | combinational | all | 340 | 33.9% | -33.9% | -61.7% | -1934.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_fall | 70 | 17.4% | -17.4% | -34.4% | -346.3 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | cell_rise | 63 | 27.6% | -27.6% | -44.5% | -1183.0 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | fall_transition | 70 | 26.8% | -26.8% | -38.9% | -208.1 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | rise_transition | 63 | 35.3% | -35.3% | -50.3% | -1468.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | combinational | all | 266 | 29.2% | -29.2% | -50.3% | -1468.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_fall | 63 | 22.0% | -22.0% | -47.0% | -430.5 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | cell_rise | 99 | 25.3% | -25.3% | -48.8% | -1001.8 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | fall_transition | 63 | 25.2% | -25.2% | -42.3% | -210.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | rise_transition | 99 | 30.4% | -30.4% | -49.3% | -1461.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | three_state_enable | all | 324 | 28.0% | -28.0% | -49.3% | -1461.2 ps |
| sky130_fd_sc_hdll__ebufn_2 | every | all | 590 | 28.8% | -28.8% | -50.3% | -1468.5 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_fall | 306 | 16.6% | -16.6% | -40.6% | -408.2 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | cell_rise | 252 | 2.9% | -0.6% | -33.3% | -153.3 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | fall_transition | 306 | 16.9% | -16.9% | -55.9% | -319.1 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | rise_transition | 252 | 4.2% | -4.0% | -43.9% | +232.8 ps |
| sky130_fd_sc_hdll__inv_1 | combinational | all | 1116 | 11.1% | -11.1% | -55.9% | -408.2 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_fall | 372 | 14.5% | -14.5% | -39.5% | -339.3 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | cell_rise | 377 | 9.8% | -9.8% | -40.0% | -336.6 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | fall_transition | 372 | 15.1% | -15.1% | -48.9% | -415.4 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | rise_transition | 377 | 12.4% | -12.4% | -46.9% | -530.5 ps |
| sky130_fd_sc_hdll__nand2_1 | combinational | all | 1498 | 13.3% | -13.3% | -48.9% | -530.5 ps |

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
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 25.9% | -25.9% | -37.3% | -264.0 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0494 ns, load 0.04579 pF (1.8 V, 25 C): interpolation off by 5.4% and 2.10 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hdll__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.04878 pF (1.44 V, -40 C): interpolation off by 13.8% and 7.71 ps.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | 30 | 11326 | 536 s | 61% | 34% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | 17 | 2892 | 304 s | 59% | 38% |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | 3 | 5604 | 96 s | 87% | 6% |
| sky130_fd_sc_hdll__buf_8 | tt_025C_1v80 | 3 | 1568 | 32 s | 73% | 22% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | 3 | 3322 | 31 s | 65% | 23% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | 3 | 3361 | 150 s | 92% | 5% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | 4 | 660 | 62 s | 73% | 25% |
| sky130_fd_sc_hdll__nand2_1 | ss_n40C_1v44 | 3 | 1593 | 31 s | 74% | 20% |
| sky130_fd_sc_hdll__buf_8 | ss_n40C_1v44 | 3 | 347 | 12 s | 37% | 60% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | 3 | 1187 | 17 s | 51% | 40% |
| sky130_fd_sc_hdll__a21oi_2 | tt_fit_nodes | 10 | 9450 | 151 s | 91% | 0% |
| sky130_fd_sc_hdll__inv_1 | tt_fit_nodes | 1 | 1890 | 13 s | 83% | 0% |
| sky130_fd_sc_hdll__nand2_1 | tt_fit_nodes | 1 | 3780 | 51 s | 91% | 0% |
| sky130_fd_sc_hdll__buf_8 | tt_fit_nodes | 1 | 1890 | 30 s | 93% | 0% |
| sky130_fd_sc_hdll__ebufn_2 | tt_fit_nodes | 6 | 4320 | 172 s | 87% | 10% |
| sky130_fd_sc_hdll__a21oi_2 | tt_held_out | 10 | 6840 | 100 s | 92% | 0% |
| sky130_fd_sc_hdll__inv_1 | tt_held_out | 1 | 2060 | 15 s | 84% | 0% |
| sky130_fd_sc_hdll__nand2_1 | tt_held_out | 1 | 3436 | 52 s | 92% | 0% |
| sky130_fd_sc_hdll__buf_8 | tt_held_out | 1 | 916 | 15 s | 94% | 0% |
| sky130_fd_sc_hdll__ebufn_2 | tt_held_out | 6 | 1640 | 117 s | 85% | 12% |
| all | | 110 | 68082 | 1990 s | 75% | 20% |
