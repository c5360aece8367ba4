# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/full/hd.toml` from signoff's reference tables in `build/signoff/hd-full` (configuration configs/full/hd.toml, commit ab4dbf7, 2026-12-20).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## Notes

- sky130_fd_sc_hd__mux2_1: user arcs replace the discovered arcs from S to X

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 5644 | 9.5% | -8.3% | -8889.7% | -359.7 ps |
| cell_rise | 3712 | 12.0% | -7.6% | -273.8% | -774.2 ps |
| fall_transition | 5644 | 8.0% | -7.5% | -52.9% | -553.6 ps |
| rise_transition | 3712 | 12.0% | -7.6% | -66.8% | -1089.5 ps |
| all | 18712 | 10.2% | -7.7% | -8889.7% | -1089.5 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 181 |
| -50% to -40% | 204 |
| -40% to -30% | 868 |
| -30% to -20% | 2194 |
| -20% to -10% | 4752 |
| -10% to 0% | 5651 |
| 0% to 10% | 3531 |
| 10% to 20% | 940 |
| 20% to 30% | 374 |
| 30% to 40% | 17 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | cell_fall | 1840 | 6.0% | -0.6% | -8889.7% | +76.0 ps |
| sky130_fd_sc_hd__a21oi_2 | cell_rise | 831 | 10.8% | -10.8% | -62.4% | -308.7 ps |
| sky130_fd_sc_hd__a21oi_2 | fall_transition | 1840 | 4.9% | -4.2% | -52.9% | -65.1 ps |
| sky130_fd_sc_hd__a21oi_2 | rise_transition | 831 | 11.8% | -11.8% | -66.8% | -397.7 ps |
| sky130_fd_sc_hd__a21oi_2 | all | 5342 | 6.8% | -5.3% | -8889.7% | -397.7 ps |
| sky130_fd_sc_hd__buf_8 | cell_fall | 182 | 10.1% | -10.1% | -23.6% | -359.7 ps |
| sky130_fd_sc_hd__buf_8 | cell_rise | 208 | 14.4% | -14.4% | -273.8% | -774.2 ps |
| sky130_fd_sc_hd__buf_8 | fall_transition | 182 | 17.4% | -17.4% | -31.6% | -553.6 ps |
| sky130_fd_sc_hd__buf_8 | rise_transition | 208 | 15.5% | -15.5% | -40.9% | -1089.5 ps |
| sky130_fd_sc_hd__buf_8 | all | 780 | 14.8% | -14.8% | -273.8% | -1089.5 ps |
| sky130_fd_sc_hd__inv_1 | cell_fall | 399 | 8.4% | -8.4% | -297.8% | -94.5 ps |
| sky130_fd_sc_hd__inv_1 | cell_rise | 272 | 20.1% | +20.1% | +35.6% | +350.7 ps |
| sky130_fd_sc_hd__inv_1 | fall_transition | 399 | 5.7% | -5.7% | -42.4% | -48.2 ps |
| sky130_fd_sc_hd__inv_1 | rise_transition | 272 | 11.4% | +7.3% | +30.0% | +439.9 ps |
| sky130_fd_sc_hd__inv_1 | all | 1342 | 9.0% | -3.9% | -297.8% | +439.9 ps |
| sky130_fd_sc_hd__mux2_1 | cell_fall | 654 | 22.3% | -22.3% | -45.3% | -205.7 ps |
| sky130_fd_sc_hd__mux2_1 | cell_rise | 670 | 15.7% | -14.3% | -31.0% | +212.1 ps |
| sky130_fd_sc_hd__mux2_1 | fall_transition | 654 | 15.8% | -15.8% | -37.6% | -43.7 ps |
| sky130_fd_sc_hd__mux2_1 | rise_transition | 670 | 18.6% | +1.7% | -37.8% | +336.8 ps |
| sky130_fd_sc_hd__mux2_1 | all | 2648 | 18.0% | -15.9% | -45.3% | +336.8 ps |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 648 | 4.9% | -2.2% | -182.3% | +64.3 ps |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 394 | 11.3% | +11.2% | +19.5% | +228.9 ps |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 648 | 3.8% | +0.2% | -27.8% | +72.7 ps |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 394 | 9.2% | +4.4% | -21.4% | +296.8 ps |
| sky130_fd_sc_hd__nand2_1 | all | 2084 | 5.5% | +1.6% | -182.3% | +296.8 ps |
| sky130_fd_sc_hd__nand3_4 | cell_fall | 737 | 14.8% | -14.8% | -129.8% | -154.5 ps |
| sky130_fd_sc_hd__nand3_4 | cell_rise | 617 | 8.3% | -8.3% | -33.7% | -104.3 ps |
| sky130_fd_sc_hd__nand3_4 | fall_transition | 737 | 17.0% | -17.0% | -47.5% | -250.4 ps |
| sky130_fd_sc_hd__nand3_4 | rise_transition | 617 | 12.0% | -12.0% | -41.9% | -167.1 ps |
| sky130_fd_sc_hd__nand3_4 | all | 2708 | 13.6% | -13.6% | -129.8% | -250.4 ps |
| sky130_fd_sc_hd__xor2_1 | cell_fall | 1184 | 8.1% | -6.1% | -48.3% | +75.8 ps |
| sky130_fd_sc_hd__xor2_1 | cell_rise | 720 | 8.6% | -5.7% | -49.2% | +121.9 ps |
| sky130_fd_sc_hd__xor2_1 | fall_transition | 1184 | 8.5% | -4.6% | -41.0% | +54.2 ps |
| sky130_fd_sc_hd__xor2_1 | rise_transition | 720 | 9.0% | -5.7% | -41.8% | +157.6 ps |
| sky130_fd_sc_hd__xor2_1 | all | 3808 | 8.3% | -5.6% | -49.2% | +157.6 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1, S-X (no when: the slowest state of each sense)
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hd__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hd__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A, A-X (no when: the slowest state of each sense), B-X (no when: the slowest state of each sense)

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 4610 | 22.8% | -22.8% | -60.8% | -1468.0 ps |
| cell_rise | 3374 | 11.8% | -9.3% | -68.6% | -5499.1 ps |
| fall_transition | 4610 | 21.8% | -21.3% | -58.0% | -1435.3 ps |
| rise_transition | 3374 | 16.1% | -14.5% | -67.8% | -6671.4 ps |
| all | 15968 | 19.0% | -18.5% | -68.6% | -6671.4 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 280 |
| -50% to -40% | 1081 |
| -40% to -30% | 2138 |
| -30% to -20% | 3750 |
| -20% to -10% | 4360 |
| -10% to 0% | 2207 |
| 0% to 10% | 1345 |
| 10% to 20% | 609 |
| 20% to 30% | 198 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

By cell:

| cell | table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | cell_fall | 1328 | 17.1% | -17.1% | -48.4% | -515.9 ps |
| sky130_fd_sc_hd__a21oi_2 | cell_rise | 754 | 15.1% | -15.1% | -68.6% | -1518.7 ps |
| sky130_fd_sc_hd__a21oi_2 | fall_transition | 1328 | 12.0% | -9.2% | -45.5% | -150.5 ps |
| sky130_fd_sc_hd__a21oi_2 | rise_transition | 754 | 21.8% | -21.8% | -67.8% | -1833.3 ps |
| sky130_fd_sc_hd__a21oi_2 | all | 4164 | 16.1% | -15.9% | -68.6% | -1833.3 ps |
| sky130_fd_sc_hd__buf_8 | cell_fall | 120 | 17.6% | -17.6% | -40.5% | -1229.8 ps |
| sky130_fd_sc_hd__buf_8 | cell_rise | 80 | 26.4% | -26.4% | -43.3% | -5499.1 ps |
| sky130_fd_sc_hd__buf_8 | fall_transition | 120 | 28.1% | -28.1% | -40.2% | -1435.3 ps |
| sky130_fd_sc_hd__buf_8 | rise_transition | 80 | 29.1% | -29.1% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__buf_8 | all | 400 | 26.7% | -26.7% | -51.0% | -6671.4 ps |
| sky130_fd_sc_hd__inv_1 | cell_fall | 324 | 24.1% | -24.1% | -58.3% | -733.5 ps |
| sky130_fd_sc_hd__inv_1 | cell_rise | 224 | 15.9% | +15.7% | +29.4% | +1307.2 ps |
| sky130_fd_sc_hd__inv_1 | fall_transition | 324 | 16.5% | -16.5% | -56.2% | -466.6 ps |
| sky130_fd_sc_hd__inv_1 | rise_transition | 224 | 19.1% | +12.2% | +29.7% | +1472.6 ps |
| sky130_fd_sc_hd__inv_1 | all | 1096 | 20.5% | -12.0% | -58.3% | +1472.6 ps |
| sky130_fd_sc_hd__mux2_1 | cell_fall | 714 | 40.1% | -40.1% | -60.8% | -1468.0 ps |
| sky130_fd_sc_hd__mux2_1 | cell_rise | 684 | 14.9% | -14.9% | -45.0% | +505.2 ps |
| sky130_fd_sc_hd__mux2_1 | fall_transition | 714 | 36.6% | -36.6% | -51.4% | -401.0 ps |
| sky130_fd_sc_hd__mux2_1 | rise_transition | 684 | 14.6% | +6.9% | -38.0% | +809.2 ps |
| sky130_fd_sc_hd__mux2_1 | all | 2796 | 23.9% | -23.9% | -60.8% | -1468.0 ps |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 514 | 23.7% | -23.7% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 366 | 6.8% | +6.5% | -24.8% | +552.2 ps |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 514 | 23.9% | -23.9% | -50.0% | -684.0 ps |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 366 | 8.9% | -0.9% | -30.3% | +544.5 ps |
| sky130_fd_sc_hd__nand2_1 | all | 1760 | 15.2% | -15.2% | -50.7% | -808.4 ps |
| sky130_fd_sc_hd__nand3_4 | cell_fall | 594 | 30.3% | -30.3% | -52.2% | -1018.7 ps |
| sky130_fd_sc_hd__nand3_4 | cell_rise | 562 | 10.6% | -10.6% | -42.0% | -810.0 ps |
| sky130_fd_sc_hd__nand3_4 | fall_transition | 594 | 33.3% | -33.3% | -58.0% | -1115.6 ps |
| sky130_fd_sc_hd__nand3_4 | rise_transition | 562 | 20.9% | -20.9% | -48.3% | -1059.8 ps |
| sky130_fd_sc_hd__nand3_4 | all | 2312 | 22.6% | -22.6% | -58.0% | -1115.6 ps |
| sky130_fd_sc_hd__xor2_1 | cell_fall | 1016 | 20.0% | -20.0% | -48.0% | -576.0 ps |
| sky130_fd_sc_hd__xor2_1 | cell_rise | 704 | 7.0% | -5.4% | -39.3% | -697.3 ps |
| sky130_fd_sc_hd__xor2_1 | fall_transition | 1016 | 21.6% | -21.6% | -56.1% | -183.9 ps |
| sky130_fd_sc_hd__xor2_1 | rise_transition | 704 | 9.3% | -5.9% | -47.9% | +544.8 ps |
| sky130_fd_sc_hd__xor2_1 | all | 3440 | 17.7% | -17.7% | -56.1% | -697.3 ps |

Arcs compared with the kit's tables:

- sky130_fd_sc_hd__a21oi_2: A1-Y@A2&!B1, A2-Y@A1&!B1, B1-Y@!A1&!A2, B1-Y@!A1&A2, B1-Y@A1&!A2, B1-Y (no when: the slowest state of each sense)
- sky130_fd_sc_hd__buf_8: A-X
- sky130_fd_sc_hd__inv_1: A-Y
- sky130_fd_sc_hd__mux2_1: A0-X@!A1&!S, A0-X@A1&!S, A1-X@!A0&S, A1-X@A0&S, S-X@!A0&A1, S-X@A0&!A1, A0-X (no when: the slowest state of each sense), A1-X (no when: the slowest state of each sense), S-X (no when: the slowest state of each sense)
- sky130_fd_sc_hd__nand2_1: A-Y@B, B-Y@A
- sky130_fd_sc_hd__nand3_4: A-Y@B&C, B-Y@A&C, C-Y@A&B
- sky130_fd_sc_hd__xor2_1: A-X@!B, A-X@B, B-X@!A, B-X@A, A-X (no when: the slowest state of each sense), B-X (no when: the slowest state of each sense)

## ngspice seconds

Seconds of ngspice of each cell and corner as recorded when each deck ran, with the fit node where the configuration checks it, read from the run's `build/times`.

| cell | corner | decks | jobs | ngspice | transient analysis |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | 8 | 9300 | 1036 s | 86% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | 4 | 3748 | 378 s | 85% |
| sky130_fd_sc_hd__mux2_1 | tt_025C_1v80 | 7 | 5550 | 1000 s | 88% |
| sky130_fd_sc_hd__mux2_1 | ss_n40C_1v44 | 4 | 1805 | 507 s | 84% |
| sky130_fd_sc_hd__nand3_4 | tt_025C_1v80 | 6 | 5806 | 752 s | 89% |
| sky130_fd_sc_hd__nand3_4 | ss_n40C_1v44 | 4 | 2479 | 747 s | 90% |
| sky130_fd_sc_hd__xor2_1 | tt_025C_1v80 | 7 | 3918 | 364 s | 78% |
| sky130_fd_sc_hd__xor2_1 | ss_n40C_1v44 | 4 | 1774 | 409 s | 78% |
| sky130_fd_sc_hd__buf_8 | tt_025C_1v80 | 7 | 1692 | 398 s | 75% |
| sky130_fd_sc_hd__buf_8 | ss_n40C_1v44 | 5 | 419 | 77 s | 50% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 8 | 2780 | 178 s | 21% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | 5 | 1159 | 104 s | 13% |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | 9 | 4366 | 320 s | 40% |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | 4 | 1881 | 106 s | 42% |
| all | | 82 | 46677 | 6376 s | |
