# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/full/hd.toml` from signoff's reference tables in `build/signoff/hd-full` (configuration configs/full/hd.toml, commit 9fb31de, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## Notes

- sky130_fd_sc_hd__mux2_1: user arcs replace the discovered arcs from S to X
- signoff compared no table at the fitted corner tt_100C_1v80, so it has no section here; signoff's log gives its reason

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 6116 | 9.7% | -8.8% | -8889.7% | -359.7 ps |
| cell_rise | 4502 | 11.8% | -9.7% | -273.8% | -774.2 ps |
| fall_transition | 6116 | 9.1% | -8.7% | -52.9% | -553.6 ps |
| rise_transition | 4502 | 11.9% | -8.6% | -66.8% | -1089.5 ps |
| all | 21236 | 10.6% | -8.9% | -8889.7% | -1089.5 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 21236 | 10.6% |
| without sky130_fd_sc_hd__ebufn_2 | 20232 | 10.4% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 150 |
| -50% to -40% | 209 |
| -40% to -30% | 963 |
| -30% to -20% | 2757 |
| -20% to -10% | 5870 |
| -10% to 0% | 6213 |
| 0% to 10% | 3841 |
| 10% to 20% | 1070 |
| 20% to 30% | 163 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_fall | 1956 | 5.9% | -0.3% | -8889.7% | +76.0 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_rise | 966 | 10.1% | -10.1% | -62.4% | -308.7 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | fall_transition | 1956 | 4.9% | -4.1% | -52.9% | -65.1 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | rise_transition | 966 | 10.7% | -10.7% | -66.8% | -397.7 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | all | 5844 | 6.6% | -5.1% | -8889.7% | -397.7 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 121 | 6.4% | -6.4% | -24.8% | -24.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 169 | 15.0% | -13.4% | -51.2% | +169.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 121 | 11.2% | -11.2% | -37.4% | -14.4 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 169 | 10.7% | +3.1% | -32.1% | +230.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 580 | 10.6% | -7.2% | -51.2% | +230.9 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_fall | 182 | 10.1% | -10.1% | -23.6% | -359.7 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_rise | 208 | 14.4% | -14.4% | -273.8% | -774.2 ps |
| sky130_fd_sc_hd__buf_8 | combinational | fall_transition | 182 | 17.4% | -17.4% | -31.6% | -553.6 ps |
| sky130_fd_sc_hd__buf_8 | combinational | rise_transition | 208 | 15.5% | -15.5% | -40.9% | -1089.5 ps |
| sky130_fd_sc_hd__buf_8 | combinational | all | 780 | 14.8% | -14.8% | -273.8% | -1089.5 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_fall | 110 | 7.8% | -7.8% | -19.9% | -39.0 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_rise | 100 | 21.4% | -21.4% | -39.0% | -190.2 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | fall_transition | 110 | 14.0% | -14.0% | -30.1% | -36.1 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | rise_transition | 100 | 17.7% | -17.7% | -39.9% | -138.7 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | all | 420 | 14.8% | -14.8% | -39.9% | -190.2 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_fall | 100 | 13.6% | -13.6% | -34.0% | -54.0 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_rise | 192 | 11.6% | -11.6% | -40.1% | -105.5 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | fall_transition | 100 | 15.4% | -15.4% | -37.7% | -35.9 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | rise_transition | 192 | 10.6% | -10.6% | -40.8% | -143.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | all | 584 | 11.9% | -11.9% | -40.8% | -143.1 ps |
| sky130_fd_sc_hd__ebufn_2 | every | all | 1004 | 13.1% | -13.1% | -40.8% | -190.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_fall | 826 | 22.4% | -22.4% | -45.3% | -205.7 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_rise | 912 | 15.0% | -13.7% | -31.0% | +212.1 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | fall_transition | 826 | 16.9% | -16.9% | -37.6% | -43.7 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | rise_transition | 912 | 15.9% | +4.3% | -37.8% | +336.8 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | all | 3476 | 17.3% | -15.5% | -45.3% | +336.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.8% | -2.0% | -182.3% | +64.3 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 444 | 11.5% | +11.4% | +19.5% | +228.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.4% | +0.5% | -27.8% | +72.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 444 | 9.4% | +5.5% | -21.4% | +296.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2232 | 5.4% | +1.8% | -182.3% | +296.8 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_fall | 867 | 14.4% | -14.4% | -129.8% | -154.5 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_rise | 647 | 8.2% | -8.2% | -33.7% | -104.3 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | fall_transition | 867 | 17.0% | -17.0% | -47.5% | -249.9 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | rise_transition | 647 | 11.9% | -11.9% | -41.9% | -167.1 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | all | 3028 | 13.6% | -13.6% | -129.8% | -249.9 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_fall | 1282 | 8.3% | -6.8% | -48.3% | +75.7 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_rise | 864 | 9.0% | -7.4% | -49.2% | +121.9 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | fall_transition | 1282 | 8.6% | -4.7% | -41.0% | +54.2 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | rise_transition | 864 | 9.7% | -6.0% | -41.8% | +157.6 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | all | 4292 | 8.8% | -6.2% | -49.2% | +157.6 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hd__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1, S-X (no when: the slowest state of each sense)
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hd__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hd__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A, A-X (no when: the slowest state of each sense), B-X (no when: the slowest state of each sense)

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 4833 | 22.7% | -22.7% | -60.8% | -1468.0 ps |
| cell_rise | 3632 | 12.3% | -10.1% | -68.6% | -5499.1 ps |
| fall_transition | 4833 | 22.7% | -22.3% | -58.0% | -1435.3 ps |
| rise_transition | 3632 | 16.4% | -15.3% | -67.8% | -6671.4 ps |
| all | 16930 | 19.1% | -18.8% | -68.6% | -6671.4 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 16930 | 19.1% |
| without sky130_fd_sc_hd__ebufn_2 | 16324 | 19.0% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 280 |
| -50% to -40% | 1114 |
| -40% to -30% | 2280 |
| -30% to -20% | 4102 |
| -20% to -10% | 4604 |
| -10% to 0% | 2379 |
| 0% to 10% | 1364 |
| 10% to 20% | 609 |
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
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 90 | 15.7% | -15.7% | -41.9% | -307.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 88 | 24.3% | -24.3% | -42.0% | -669.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 90 | 25.8% | -25.8% | -47.7% | -326.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 88 | 10.7% | -10.7% | -41.5% | +78.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 356 | 22.4% | -22.4% | -47.7% | -669.8 ps |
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
| sky130_fd_sc_hd__mux2_1 | combinational | cell_fall | 714 | 40.1% | -40.1% | -60.8% | -1468.0 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_rise | 684 | 14.9% | -14.9% | -45.0% | +505.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | fall_transition | 714 | 36.6% | -36.6% | -51.4% | -401.0 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | rise_transition | 684 | 14.6% | +6.9% | -38.0% | +809.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | all | 2796 | 23.9% | -23.9% | -60.8% | -1468.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 514 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 366 | 6.8% | +6.5% | -24.8% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 514 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 366 | 8.9% | -0.9% | -30.3% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 1760 | 15.2% | -15.2% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_fall | 594 | 30.3% | -30.3% | -52.2% | -1018.7 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_rise | 562 | 10.6% | -10.6% | -42.0% | -810.0 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | fall_transition | 594 | 33.3% | -33.3% | -58.0% | -1115.6 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | rise_transition | 562 | 20.9% | -20.9% | -48.3% | -1059.8 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | all | 2312 | 22.6% | -22.6% | -58.0% | -1115.6 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_fall | 1016 | 20.0% | -20.0% | -48.0% | -576.0 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_rise | 704 | 7.0% | -5.4% | -39.3% | -697.3 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | fall_transition | 1016 | 21.6% | -21.6% | -56.1% | -183.9 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | rise_transition | 704 | 9.3% | -5.9% | -47.9% | +544.8 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | all | 3440 | 17.7% | -17.7% | -56.1% | -697.3 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1, A0-X (no when: the slowest state of each sense), A1-X (no when: the slowest state of each sense), S-X (no when: the slowest state of each sense)
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hd__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hd__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A, A-X (no when: the slowest state of each sense), B-X (no when: the slowest state of each sense)

## Three-state disable against the kit

signoff does not compare `three_state_disable` tables, so Kiln compares its own with the kit's here. Kiln's table, which holds two loads and is flat across load, is looked up at each slew of the kit's index and at the kit's first load, and compared with the kit's entry there.

| cell | corner | arc | edge | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | TE_B-Z | cell_rise | 7 | 36.2% | -36.2% | -64.3% | -101.1 ps |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 31.1% | -31.1% | -39.7% | -481.6 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0343 ns, load 0.06572 pF (1.8 V, 25 C): interpolation off by 7.3% and 2.23 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.06193 pF (1.44 V, -40 C): interpolation off by 34.2% and 15.15 ps.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 8 | 3888 | 184 s | 21% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 5 | 1159 | 104 s | 13% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 9 | 6346 | 331 s | 44% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 4 | 1881 | 106 s | 42% |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | 5 | 1714 | 265 s | 41% |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | 3 | 368 | 104 s | 19% |
| sky130_fd_sc_hd__buf_1 | tt_fit_nodes | 1 | 1890 | 129 s | 83% |
| sky130_fd_sc_hd__inv_1 | tt_fit_nodes | 2 | 1890 | 107 s | 31% |
| sky130_fd_sc_hd__nand2_1 | tt_fit_nodes | 2 | 3780 | 177 s | 77% |
| sky130_fd_sc_hd__inv_1 | tt_held_out | 2 | 2428 | 111 s | 27% |
| sky130_fd_sc_hd__nand2_1 | tt_held_out | 3 | 3920 | 183 s | 41% |
| sky130_fd_sc_hd__buf_1 | tt_held_out | 2 | 1016 | 102 s | 29% |
| all | | 46 | 30280 | 1903 s | |
