# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/hdll.toml` from signoff's reference tables in `build/signoff/hdll` (configuration configs/hdll.toml, commit bfcc918, 2026-12-19).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1805 | 9.3% | +8.0% | +8609.3% | +96.0 ps |
| cell_rise | 1805 | 21.9% | -21.9% | -42.2% | -226.9 ps |
| fall_transition | 1805 | 5.6% | -2.9% | -33.3% | +62.4 ps |
| rise_transition | 1805 | 21.3% | -21.3% | -44.9% | -322.0 ps |
| all | 7220 | 15.7% | -11.8% | +8609.3% | -322.0 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 0 |
| -50% to -40% | 42 |
| -40% to -30% | 476 |
| -30% to -20% | 1734 |
| -20% to -10% | 1568 |
| -10% to 0% | 1295 |
| 0% to 10% | 1221 |
| 10% to 20% | 535 |
| 20% to 30% | 139 |
| 30% to 40% | 52 |
| 40% to 50% | 30 |
| above +50% | 128 |

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1530 | 10.2% | -10.2% | -31.1% | -227.3 ps |
| cell_rise | 1530 | 31.6% | -31.6% | -53.0% | -1275.1 ps |
| fall_transition | 1530 | 8.6% | -8.6% | -42.0% | -79.3 ps |
| rise_transition | 1530 | 35.8% | -35.8% | -56.9% | -1732.6 ps |
| all | 6120 | 19.1% | -19.1% | -56.9% | -1732.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 122 |
| -50% to -40% | 575 |
| -40% to -30% | 1534 |
| -30% to -20% | 716 |
| -20% to -10% | 1492 |
| -10% to 0% | 1640 |
| 0% to 10% | 41 |
| 10% to 20% | 0 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

