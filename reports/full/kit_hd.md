# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/full/hd.toml` from signoff's reference tables in `build/signoff/hd-full` (configuration configs/full/hd.toml, commit 512b6da, 2026-12-22).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## Notes

- sky130_fd_sc_hd__mux2_1: user arcs replace the discovered arcs from S to X

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 6516 | 9.5% | -8.6% | -8889.3% | -359.7 ps |
| cell_rise | 4834 | 13.4% | -10.4% | -273.8% | -774.2 ps |
| fall_transition | 6516 | 8.6% | -8.0% | -52.8% | -553.4 ps |
| rise_transition | 4834 | 12.5% | -9.0% | -66.7% | -1089.5 ps |
| all | 22700 | 10.9% | -8.9% | -8889.3% | -1089.5 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 22700 | 10.9% |
| without sky130_fd_sc_hd__ebufn_2 | 21894 | 10.7% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 198 |
| -50% to -40% | 235 |
| -40% to -30% | 1085 |
| -30% to -20% | 3032 |
| -20% to -10% | 6067 |
| -10% to 0% | 6746 |
| 0% to 10% | 3854 |
| 10% to 20% | 1091 |
| 20% to 30% | 375 |
| 30% to 40% | 17 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_fall | 1951 | 5.7% | -0.5% | -8889.3% | +75.9 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_rise | 844 | 11.1% | -11.1% | -62.4% | -308.6 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | fall_transition | 1951 | 4.9% | -4.1% | -52.8% | -64.8 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | rise_transition | 844 | 11.8% | -11.8% | -66.7% | -396.6 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | all | 5590 | 6.5% | -5.0% | -8889.3% | -396.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 110 | 6.2% | -6.2% | -24.8% | -24.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 208 | 15.6% | -15.6% | -51.2% | +169.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 110 | 10.4% | -10.4% | -37.4% | -14.5 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 208 | 10.7% | +0.8% | -32.1% | +230.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 636 | 10.9% | -7.7% | -51.2% | +230.8 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_fall | 196 | 9.6% | -9.6% | -23.6% | -359.7 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_rise | 300 | 14.9% | -14.9% | -273.8% | -774.2 ps |
| sky130_fd_sc_hd__buf_8 | combinational | fall_transition | 196 | 17.1% | -17.1% | -31.6% | -553.4 ps |
| sky130_fd_sc_hd__buf_8 | combinational | rise_transition | 300 | 15.1% | -15.1% | -40.9% | -1089.5 ps |
| sky130_fd_sc_hd__buf_8 | combinational | all | 992 | 14.7% | -14.7% | -273.8% | -1089.5 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_fall | 90 | 7.9% | -7.9% | -19.9% | -39.1 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_rise | 100 | 22.6% | -22.6% | -39.0% | -190.2 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | fall_transition | 90 | 14.5% | -14.5% | -30.0% | -36.1 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | rise_transition | 100 | 19.6% | -19.6% | -39.8% | -138.4 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | all | 380 | 15.6% | -15.6% | -39.8% | -190.2 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_fall | 70 | 13.6% | -13.6% | -34.0% | -54.0 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_rise | 143 | 13.8% | -13.8% | -40.1% | -105.5 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | fall_transition | 70 | 16.5% | -16.5% | -37.8% | -36.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | rise_transition | 143 | 11.0% | -11.0% | -40.7% | -142.2 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | all | 426 | 13.0% | -13.0% | -40.7% | -142.2 ps |
| sky130_fd_sc_hd__ebufn_2 | every | all | 806 | 14.4% | -14.4% | -40.7% | -190.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 418 | 9.1% | -9.1% | -297.8% | -94.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 272 | 20.2% | +20.2% | +35.6% | +350.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 418 | 6.0% | -6.0% | -42.4% | -48.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 272 | 11.3% | +7.5% | +30.0% | +439.8 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1380 | 9.4% | -4.0% | -297.8% | +439.8 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_fall | 742 | 23.3% | -23.3% | -45.3% | -205.7 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_rise | 956 | 15.7% | -15.0% | -31.0% | +212.1 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | fall_transition | 742 | 17.1% | -17.1% | -37.5% | -44.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | rise_transition | 956 | 16.9% | -2.2% | -37.7% | +337.1 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | all | 3396 | 17.7% | -16.0% | -45.3% | +337.1 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.8% | -2.0% | -182.5% | +63.9 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 392 | 11.6% | +11.6% | +19.5% | +228.8 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.4% | +0.5% | -27.8% | +72.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 392 | 8.9% | +5.1% | -21.3% | +296.6 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2128 | 5.2% | +1.7% | -182.5% | +296.6 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_fall | 809 | 15.1% | -15.1% | -129.9% | -154.5 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_rise | 617 | 8.3% | -8.3% | -33.7% | -104.4 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | fall_transition | 809 | 17.1% | -17.1% | -47.4% | -249.6 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | rise_transition | 617 | 11.9% | -11.9% | -41.8% | -167.0 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | all | 2852 | 13.7% | -13.7% | -129.9% | -249.6 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_fall | 1458 | 9.0% | -7.7% | -48.4% | +75.7 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_rise | 1002 | 11.8% | -11.8% | -49.2% | +122.4 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | fall_transition | 1458 | 9.5% | -7.9% | -40.9% | +54.3 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | rise_transition | 1002 | 10.2% | -8.6% | -41.8% | +158.0 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | all | 4920 | 9.7% | -8.7% | -49.2% | +158.0 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1, S-X (no when: the slowest state of each sense)
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hd__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hd__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A, A-X (no when: the slowest state of each sense), B-X (no when: the slowest state of each sense)

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 4905 | 22.6% | -22.6% | -60.7% | -1468.0 ps |
| cell_rise | 3569 | 12.4% | -10.3% | -68.6% | -5499.1 ps |
| fall_transition | 4905 | 22.7% | -22.3% | -58.0% | -1435.3 ps |
| rise_transition | 3569 | 16.3% | -15.3% | -67.8% | -6671.4 ps |
| all | 16948 | 19.1% | -18.8% | -68.6% | -6671.4 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 16948 | 19.1% |
| without sky130_fd_sc_hd__ebufn_2 | 16342 | 19.0% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 280 |
| -50% to -40% | 1101 |
| -40% to -30% | 2300 |
| -30% to -20% | 4113 |
| -20% to -10% | 4632 |
| -10% to 0% | 2380 |
| 0% to 10% | 1351 |
| 10% to 20% | 602 |
| 20% to 30% | 189 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_fall | 1388 | 17.1% | -17.1% | -48.4% | -516.1 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_rise | 741 | 15.0% | -15.0% | -68.6% | -1518.7 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | fall_transition | 1388 | 12.0% | -9.2% | -45.4% | -149.6 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | rise_transition | 741 | 21.2% | -21.2% | -67.8% | -1833.4 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | all | 4258 | 16.0% | -15.7% | -68.6% | -1833.4 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 90 | 15.7% | -15.7% | -41.9% | -307.3 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 80 | 24.8% | -24.8% | -42.0% | -669.8 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 90 | 25.8% | -25.8% | -47.7% | -326.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 80 | 10.6% | -10.6% | -41.4% | +78.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 340 | 22.5% | -22.5% | -47.7% | -669.8 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_fall | 120 | 17.6% | -17.6% | -40.5% | -1229.9 ps |
| sky130_fd_sc_hd__buf_8 | combinational | cell_rise | 80 | 26.4% | -26.4% | -43.3% | -5499.1 ps |
| sky130_fd_sc_hd__buf_8 | combinational | fall_transition | 120 | 28.1% | -28.1% | -40.2% | -1435.3 ps |
| sky130_fd_sc_hd__buf_8 | combinational | rise_transition | 80 | 29.1% | -29.1% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__buf_8 | combinational | all | 400 | 26.7% | -26.7% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_fall | 70 | 12.1% | -12.1% | -28.6% | -293.0 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_rise | 70 | 23.7% | -23.7% | -40.6% | -1184.9 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | fall_transition | 70 | 28.6% | -28.6% | -31.5% | -275.9 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | rise_transition | 70 | 23.1% | -23.1% | -41.0% | -841.4 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | all | 280 | 24.0% | -24.0% | -41.0% | -1184.9 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_fall | 63 | 14.5% | -14.5% | -38.7% | -288.8 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_rise | 100 | 15.8% | -15.8% | -43.6% | -685.0 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | fall_transition | 63 | 28.9% | -28.9% | -39.4% | -281.3 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | rise_transition | 100 | 18.9% | -18.9% | -40.6% | -845.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | all | 326 | 19.4% | -19.4% | -43.6% | -845.1 ps |
| sky130_fd_sc_hd__ebufn_2 | every | all | 606 | 22.0% | -22.0% | -43.6% | -1184.9 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 324 | 24.1% | -24.1% | -58.3% | -733.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 210 | 16.0% | +15.9% | +29.4% | +1307.2 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 324 | 16.4% | -16.4% | -56.2% | -466.4 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 210 | 19.0% | +12.1% | +29.7% | +1472.6 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1068 | 20.6% | -13.4% | -58.3% | +1472.6 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_fall | 728 | 39.8% | -39.8% | -60.7% | -1468.0 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_rise | 684 | 14.9% | -14.9% | -45.0% | +505.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | fall_transition | 728 | 36.4% | -36.4% | -51.4% | -401.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | rise_transition | 684 | 14.6% | +7.1% | -38.0% | +809.3 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | all | 2824 | 23.8% | -23.8% | -60.7% | -1468.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 498 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 338 | 6.8% | +6.6% | -24.7% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 498 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 338 | 8.8% | +0.3% | -30.2% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 1672 | 15.3% | -15.3% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_fall | 608 | 30.1% | -30.1% | -52.2% | -1018.9 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_rise | 562 | 10.6% | -10.6% | -42.0% | -810.0 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | fall_transition | 608 | 33.3% | -33.3% | -58.0% | -1115.8 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | rise_transition | 562 | 20.9% | -20.9% | -48.2% | -1059.8 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | all | 2340 | 22.7% | -22.7% | -58.0% | -1115.8 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_fall | 1016 | 20.0% | -20.0% | -48.0% | -576.3 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_rise | 704 | 7.0% | -5.4% | -39.3% | -697.2 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | fall_transition | 1016 | 21.5% | -21.5% | -56.1% | -184.0 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | rise_transition | 704 | 9.1% | -5.9% | -47.8% | +544.7 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | all | 3440 | 17.7% | -17.7% | -56.1% | -697.2 ps |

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

## tt_100C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 6276 | 9.8% | -9.2% | -536.9% | -201.2 ps |
| cell_rise | 4491 | 14.3% | -11.2% | -88.4% | +304.4 ps |
| fall_transition | 6276 | 8.3% | -8.1% | -55.6% | -183.6 ps |
| rise_transition | 4491 | 12.3% | -8.2% | -67.0% | -381.6 ps |
| all | 21534 | 10.9% | -9.0% | -536.9% | -381.6 ps |

Median of the error's size with and without the three-state cells:

| cells | entries | median of the error's size |
|---|---|---|
| every cell | 21534 | 10.9% |
| without sky130_fd_sc_hd__ebufn_2 | 20728 | 10.5% |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 152 |
| -50% to -40% | 277 |
| -40% to -30% | 1120 |
| -30% to -20% | 3129 |
| -20% to -10% | 5532 |
| -10% to 0% | 6227 |
| 0% to 10% | 3898 |
| 10% to 20% | 945 |
| 20% to 30% | 227 |
| 30% to 40% | 22 |
| 40% to 50% | 5 |
| above +50% | 0 |

By cell, each timing type apart:

| cell | timing type | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_fall | 1951 | 5.8% | -0.7% | -536.9% | +75.0 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | cell_rise | 844 | 12.5% | -12.5% | -62.3% | -282.9 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | fall_transition | 1951 | 5.2% | -4.7% | -55.6% | -65.6 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | rise_transition | 844 | 12.4% | -12.4% | -67.0% | -381.6 ps |
| sky130_fd_sc_hd__a21oi_2 | combinational | all | 5590 | 7.0% | -5.7% | -536.9% | -381.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_fall | 110 | 9.5% | -9.5% | -27.2% | -30.2 ps |
| sky130_fd_sc_hd__buf_1 | combinational | cell_rise | 208 | 18.0% | -18.0% | -46.6% | +105.6 ps |
| sky130_fd_sc_hd__buf_1 | combinational | fall_transition | 110 | 9.6% | -9.6% | -38.2% | -18.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | rise_transition | 208 | 8.4% | -4.4% | -35.3% | +137.9 ps |
| sky130_fd_sc_hd__buf_1 | combinational | all | 636 | 10.6% | -10.6% | -46.6% | +137.9 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_fall | 90 | 9.6% | -9.6% | -23.9% | -48.1 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | cell_rise | 100 | 24.3% | -24.3% | -41.0% | -198.1 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | fall_transition | 90 | 16.9% | -16.9% | -37.3% | -37.6 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | rise_transition | 100 | 22.0% | -22.0% | -44.7% | -163.0 ps |
| sky130_fd_sc_hd__ebufn_2 | combinational | all | 380 | 18.1% | -18.1% | -44.7% | -198.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_fall | 70 | 16.6% | -16.6% | -37.6% | -59.9 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | cell_rise | 143 | 18.6% | -18.6% | -88.4% | -128.2 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | fall_transition | 70 | 18.1% | -18.1% | -43.6% | -38.8 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | rise_transition | 143 | 13.4% | -13.4% | -45.6% | -164.1 ps |
| sky130_fd_sc_hd__ebufn_2 | three_state_enable | all | 426 | 16.0% | -16.0% | -88.4% | -164.1 ps |
| sky130_fd_sc_hd__ebufn_2 | every | all | 806 | 17.4% | -17.4% | -88.4% | -198.1 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_fall | 418 | 10.5% | -10.5% | -168.7% | -96.1 ps |
| sky130_fd_sc_hd__inv_1 | combinational | cell_rise | 272 | 20.6% | +20.6% | +47.8% | +304.4 ps |
| sky130_fd_sc_hd__inv_1 | combinational | fall_transition | 418 | 6.8% | -6.8% | -43.2% | -64.7 ps |
| sky130_fd_sc_hd__inv_1 | combinational | rise_transition | 272 | 10.2% | +6.7% | +26.8% | +376.4 ps |
| sky130_fd_sc_hd__inv_1 | combinational | all | 1380 | 10.1% | -4.9% | -168.7% | +376.4 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_fall | 742 | 23.4% | -23.4% | -47.0% | -201.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | cell_rise | 956 | 16.7% | -16.6% | -36.4% | +178.6 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | fall_transition | 742 | 17.1% | -17.1% | -35.6% | -46.9 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | rise_transition | 956 | 13.1% | +1.9% | -32.2% | +288.2 ps |
| sky130_fd_sc_hd__mux2_1 | combinational | all | 3396 | 17.4% | -16.1% | -47.0% | +288.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_fall | 672 | 4.2% | -3.2% | -90.6% | +65.5 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | cell_rise | 392 | 11.5% | +11.5% | -18.6% | +196.4 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | fall_transition | 672 | 3.2% | -0.2% | -28.8% | +65.2 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | rise_transition | 392 | 7.6% | +5.1% | -22.0% | +252.7 ps |
| sky130_fd_sc_hd__nand2_1 | combinational | all | 2128 | 5.1% | +0.8% | -90.6% | +252.7 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_fall | 765 | 14.9% | -14.9% | -67.2% | -106.0 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | cell_rise | 574 | 10.0% | -10.0% | -34.2% | -73.3 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | fall_transition | 765 | 15.6% | -15.6% | -46.0% | -183.6 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | rise_transition | 574 | 13.5% | -13.5% | -42.7% | -135.3 ps |
| sky130_fd_sc_hd__nand3_4 | combinational | all | 2678 | 14.1% | -14.1% | -67.2% | -183.6 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_fall | 1458 | 9.1% | -8.5% | -35.7% | +75.4 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | cell_rise | 1002 | 13.5% | -13.5% | -50.0% | +88.5 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | fall_transition | 1458 | 9.6% | -9.2% | -41.5% | +58.2 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | rise_transition | 1002 | 9.9% | -9.9% | -42.0% | +117.5 ps |
| sky130_fd_sc_hd__xor2_1 | combinational | all | 4920 | 9.9% | -9.9% | -50.0% | +117.5 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_1: A-X
- sky130_fd_sc_hd__ebufn_2: A-Z@!TE_B, TE_B-Z (three_state_enable)
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1, S-X (no when: the slowest state of each sense)
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hd__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hd__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A, A-X (no when: the slowest state of each sense), B-X (no when: the slowest state of each sense)

## Three-state disable against the kit

signoff does not compare `three_state_disable` tables, so Kiln compares its own with the kit's here. Kiln's table, which holds two loads and is flat across load, is looked up at each slew of the kit's index and at the kit's first load, and compared with the kit's entry there.

| cell | corner | arc | edge | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | TE_B-Z | cell_rise | 7 | 36.1% | -36.1% | -64.3% | -101.0 ps |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | TE_B-Z | cell_rise | 7 | 31.1% | -31.1% | -39.7% | -481.5 ps |
| sky130_fd_sc_hd__ebufn_2 | tt_100C_1v80 | TE_B-Z | cell_rise | 7 | 37.1% | -37.1% | -61.3% | -101.1 ps |

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its tt_025C_1v80 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0343 ns, load 0.06572 pF (1.8 V, 25 C): interpolation off by 7.3% and 2.23 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its ss_n40C_1v44 file, so it is not compared. It stands on the miss list: cell_fall between grid points at slew 0.0974 ns, load 0.06193 pF (1.44 V, -40 C): interpolation off by 34.2% and 15.12 ps.

Kiln left the disable cell_fall of sky130_fd_sc_hd__ebufn_2 out of its tt_100C_1v80 file, so it is not compared. It stands on the miss list: left out of the fitted corner, because the arc misses at tt_025C_1v80 at slew 0.0343 ns, inside this corner's range of 1.77477 ns, and that condition anchors the fit.

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`. The held-out runs and fit nodes of a cell run in the sessions of its header corner, so their model loads are those of the sessions they started.

| cell | corner | decks | jobs | ngspice | transient analysis | model loading |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__mux2_1 | ss_n40C_1v44 | 34 | 1824 | 117 s | 92% | 6% |
| sky130_fd_sc_hd__nand3_4 | ss_n40C_1v44 | 18 | 2510 | 206 s | 97% | 2% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | 30 | 4089 | 149 s | 94% | 3% |
| sky130_fd_sc_hd__xor2_1 | ss_n40C_1v44 | 21 | 1774 | 72 s | 92% | 5% |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | 17 | 688 | 40 s | 88% | 9% |
| sky130_fd_sc_hd__buf_8 | ss_n40C_1v44 | 7 | 419 | 46 s | 96% | 3% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 12 | 1789 | 30 s | 86% | 7% |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | 5 | 347 | 7 s | 80% | 14% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 7 | 1128 | 11 s | 79% | 9% |
| sky130_fd_sc_hd__mux2_1 | tt_025C_1v80 | 43 | 11090 | 322 s | 95% | 2% |
| sky130_fd_sc_hd__nand3_4 | tt_025C_1v80 | 18 | 9002 | 397 s | 97% | 1% |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 28 | 14402 | 336 s | 95% | 1% |
| sky130_fd_sc_hd__xor2_1 | tt_025C_1v80 | 24 | 9044 | 238 s | 95% | 2% |
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | 16 | 2748 | 137 s | 95% | 2% |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 9 | 2166 | 181 s | 98% | 1% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 14 | 6462 | 46 s | 89% | 2% |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | 6 | 2246 | 20 s | 89% | 2% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 7 | 3952 | 21 s | 83% | 2% |
| sky130_fd_sc_hd__mux2_1 | tt_fit_nodes | 22 | 18492 | 899 s | 97% | 1% |
| sky130_fd_sc_hd__nand3_4 | tt_fit_nodes | 6 | 9246 | 702 s | 98% | 0% |
| sky130_fd_sc_hd__a21oi_2 | tt_fit_nodes | 10 | 15410 | 605 s | 96% | 1% |
| sky130_fd_sc_hd__xor2_1 | tt_fit_nodes | 12 | 12328 | 492 s | 97% | 1% |
| sky130_fd_sc_hd__ebufn_2 | tt_fit_nodes | 7 | 7044 | 372 s | 97% | 1% |
| sky130_fd_sc_hd__buf_8 | tt_fit_nodes | 5 | 2522 | 289 s | 98% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_fit_nodes | 6 | 6164 | 77 s | 90% | 2% |
| sky130_fd_sc_hd__buf_1 | tt_fit_nodes | 2 | 3082 | 31 s | 91% | 2% |
| sky130_fd_sc_hd__inv_1 | tt_fit_nodes | 3 | 3082 | 22 s | 86% | 3% |
| sky130_fd_sc_hd__a21oi_2 | tt_held_out | 10 | 17255 | 326 s | 95% | 0% |
| sky130_fd_sc_hd__mux2_1 | tt_held_out | 12 | 12920 | 291 s | 96% | 0% |
| sky130_fd_sc_hd__nand3_4 | tt_held_out | 6 | 10724 | 358 s | 97% | 0% |
| sky130_fd_sc_hd__xor2_1 | tt_held_out | 8 | 10088 | 193 s | 95% | 0% |
| sky130_fd_sc_hd__buf_8 | tt_held_out | 5 | 2988 | 118 s | 98% | 0% |
| sky130_fd_sc_hd__inv_1 | tt_held_out | 2 | 5042 | 26 s | 84% | 0% |
| sky130_fd_sc_hd__nand2_1 | tt_held_out | 4 | 7920 | 56 s | 90% | 0% |
| sky130_fd_sc_hd__ebufn_2 | tt_held_out | 7 | 3367 | 77 s | 96% | 1% |
| sky130_fd_sc_hd__buf_1 | tt_held_out | 2 | 2617 | 22 s | 91% | 0% |
| sky130_fd_sc_hd__a21oi_2 | tt_split | 1 | 15 | 0 s | 40% | 60% |
| sky130_fd_sc_hd__nand3_4 | tt_split | 1 | 9 | 1 s | 60% | 40% |
| sky130_fd_sc_hd__xor2_1 | tt_split | 1 | 6 | 0 s | 25% | 50% |
| sky130_fd_sc_hd__buf_8 | tt_split | 1 | 3 | 0 s | 50% | 50% |
| sky130_fd_sc_hd__buf_8 | tt_split | 1 | 3 | 0 s | 25% | 75% |
| sky130_fd_sc_hd__inv_1 | tt_split | 1 | 3 | 0 s | 0% | 100% |
| sky130_fd_sc_hd__nand2_1 | tt_split | 1 | 6 | 0 s | 0% | 100% |
| sky130_fd_sc_hd__ebufn_2 | tt_split | 2 | 3 | 1 s | 29% | 57% |
| all | | 454 | 226019 | 7339 s | 96% | 1% |
