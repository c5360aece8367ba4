# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd-ci` (configuration configs/hd.toml, commit 8b2a278, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 3106 | 6.3% | -3.8% | -8889.7% | -359.7 ps |
| cell_rise | 1861 | 13.4% | -7.5% | -273.8% | -774.2 ps |
| fall_transition | 3106 | 5.2% | -4.5% | -52.9% | -553.6 ps |
| rise_transition | 1861 | 12.9% | -8.8% | -66.8% | -1089.5 ps |
| all | 9934 | 8.1% | -5.2% | -8889.7% | -1089.5 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 9934 | 8.1% |
| without sky130_fd_sc_hd__ebufn_2 | 9186 | 7.5% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 138 |
| -50% to -40% | 99 |
| -40% to -30% | 344 |
| -30% to -20% | 803 |
| -20% to -10% | 2039 |
| -10% to 0% | 3646 |
| 0% to 10% | 2086 |
| 10% to 20% | 566 |
| 20% to 30% | 198 |
| 30% to 40% | 15 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_fall | 1717 | 5.5% | -0.1% | -8889.7% | +76.0 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_rise | 819 | 10.8% | -10.8% | -62.4% | -308.7 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | fall_transition | 1717 | 4.6% | -3.8% | -52.9% | -65.1 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | rise_transition | 819 | 11.8% | -11.8% | -66.8% | -397.7 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | all | 5072 | 6.5% | -4.8% | -8889.7% | -397.7 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_fall | 182 | 10.1% | -10.1% | -23.6% | -359.7 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_rise | 208 | 14.4% | -14.4% | -273.8% | -774.2 ps |
| sky130_fd_sc_hd__buf_8 | combinational | fall_transition | 182 | 17.4% | -17.4% | -31.6% | -553.6 ps |
| sky130_fd_sc_hd__buf_8 | combinational | rise_transition | 208 | 15.5% | -15.5% | -40.9% | -1089.5 ps |
| sky130_fd_sc_hd__buf_8 | combinational | all | 780 | 14.8% | -14.8% | -273.8% | -1089.5 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_fall | 80 | 8.0% | -8.0% | -19.9% | -39.0 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_rise | 70 | 21.8% | -21.8% | -39.0% | -190.2 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | fall_transition | 80 | 15.9% | -15.9% | -30.1% | -36.1 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | rise_transition | 70 | 18.3% | -18.3% | -39.9% | -138.7 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | all | 300 | 14.7% | -14.7% | -39.9% | -190.2 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_fall | 80 | 13.9% | -13.9% | -34.0% | -54.0 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_rise | 144 | 12.4% | -12.4% | -40.1% | -105.5 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | fall_transition | 80 | 17.4% | -17.4% | -37.7% | -35.9 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | rise_transition | 144 | 10.6% | -10.6% | -40.8% | -143.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | all | 448 | 12.7% | -12.7% | -40.8% | -143.1 ps |
| sky130_fd_sc_hd__ebufn_2 | every | all | 748 | 13.2% | -13.2% | -40.8% | -190.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 399 | 8.4% | -8.4% | -297.8% | -94.5 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 240 | 20.3% | +20.3% | +35.1% | +350.7 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 399 | 5.7% | -5.7% | -42.4% | -48.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 240 | 12.8% | +8.9% | +30.0% | +439.9 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1278 | 9.0% | -4.0% | -297.8% | +439.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 648 | 4.9% | -2.2% | -182.3% | +64.3 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 380 | 11.4% | +11.3% | +19.5% | +228.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 648 | 3.8% | +0.2% | -27.8% | +72.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 380 | 9.4% | +5.0% | -21.4% | +296.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2056 | 5.5% | +1.6% | -182.3% | +296.8 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2419 | 20.0% | -20.0% | -58.3% | -1229.8 ps |
| cell_rise | 1594 | 13.5% | -9.4% | -68.6% | -5499.1 ps |
| fall_transition | 2419 | 15.0% | -14.2% | -56.2% | -1435.3 ps |
| rise_transition | 1594 | 18.7% | -17.4% | -67.8% | -6671.4 ps |
| all | 8026 | 17.5% | -16.6% | -68.6% | -6671.4 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 8026 | 17.5% |
| without sky130_fd_sc_hd__ebufn_2 | 7420 | 17.1% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 61 |
| -50% to -40% | 229 |
| -40% to -30% | 703 |
| -30% to -20% | 2065 |
| -20% to -10% | 2623 |
| -10% to 0% | 1244 |
| 0% to 10% | 672 |
| 10% to 20% | 231 |
| 20% to 30% | 198 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_fall | 1328 | 17.1% | -17.1% | -48.4% | -515.9 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_rise | 754 | 15.1% | -15.1% | -68.6% | -1518.7 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | fall_transition | 1328 | 12.0% | -9.2% | -45.5% | -150.5 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | rise_transition | 754 | 21.8% | -21.8% | -67.8% | -1833.3 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | all | 4164 | 16.1% | -15.9% | -68.6% | -1833.3 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_fall | 120 | 17.6% | -17.6% | -40.5% | -1229.8 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_rise | 80 | 26.4% | -26.4% | -43.3% | -5499.1 ps |
| sky130_fd_sc_hd__buf_8 | combinational | fall_transition | 120 | 28.1% | -28.1% | -40.2% | -1435.3 ps |
| sky130_fd_sc_hd__buf_8 | combinational | rise_transition | 80 | 29.1% | -29.1% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__buf_8 | combinational | all | 400 | 26.7% | -26.7% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_fall | 70 | 12.1% | -12.1% | -28.6% | -293.0 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_rise | 70 | 23.7% | -23.7% | -40.6% | -1184.8 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | fall_transition | 70 | 28.7% | -28.7% | -31.5% | -275.9 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | rise_transition | 70 | 23.2% | -23.2% | -41.0% | -841.4 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | all | 280 | 24.0% | -24.0% | -41.0% | -1184.8 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_fall | 63 | 14.5% | -14.5% | -38.7% | -288.8 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_rise | 100 | 15.8% | -15.8% | -43.5% | -685.0 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | fall_transition | 63 | 29.0% | -29.0% | -39.4% | -281.2 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | rise_transition | 100 | 18.9% | -18.9% | -40.7% | -845.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | all | 326 | 19.4% | -19.4% | -43.5% | -845.1 ps |
| sky130_fd_sc_hd__ebufn_2 | every | all | 606 | 22.0% | -22.0% | -43.5% | -1184.8 ps |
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

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A

## Three-state disable against the kit

signoff does not compare `three_state_disable` tables, so Kiln compares its own with the kit's here. Kiln's table, which holds two loads and is flat across load, is looked up at each slew of the kit's index and at the kit's first load, and compared with the kit's entry there.

| cell | corner | arc | edge | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | TE_B-Z | cell_rise | 7 | 36.2% | -36.2% | -64.3% | -101.1 ps |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 31.1% | -31.1% | -39.7% | -481.6 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0343 ns, load 0.06572 pF (1.8 V, 25 C): interpolation off by 7.1% and 2.19 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.06193 pF (1.44 V, -40 C): interpolation off by 34.2% and 15.15 ps.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 4 | 4376 | 430 s | 83% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | 4 | 3748 | 272 s | 84% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 4 | 1322 | 33 s | 17% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 5 | 1159 | 40 s | 15% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 4 | 2149 | 43 s | 40% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 4 | 1881 | 84 s | 42% |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 5 | 846 | 191 s | 67% |
| sky130_fd_sc_hd__buf_8 | ss_n40C_1v44 | 5 | 419 | 153 s | 52% |
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | 4 | 827 | 120 s | 61% |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | 4 | 688 | 71 s | 69% |
| all | | 43 | 17415 | 1438 s | |
