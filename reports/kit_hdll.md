# kiln_sky130_fd_sc_hdll against the kit's tables

Made by `kiln compare configs/hdll.toml` from signoff's reference tables in `build/signoff/hdll` (configuration configs/hdll.toml, commit 905b7d6, 2026-12-19).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1805 | 9.3% | +8.0% | +8609.3% | +96.0 ps |
| cell_rise | 1805 | 22.2% | -22.2% | -45.5% | -228.9 ps |
| fall_transition | 1805 | 5.7% | -2.9% | -33.3% | +62.4 ps |
| rise_transition | 1805 | 21.2% | -21.2% | -44.9% | -322.0 ps |
| all | 7220 | 15.6% | -11.6% | +8609.3% | -322.0 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 0 |
| -50% to -40% | 50 |
| -40% to -30% | 534 |
| -30% to -20% | 1670 |
| -20% to -10% | 1542 |
| -10% to 0% | 1315 |
| 0% to 10% | 1225 |
| 10% to 20% | 535 |
| 20% to 30% | 139 |
| 30% to 40% | 52 |
| 40% to 50% | 30 |
| above +50% | 128 |

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1530 | 10.2% | -10.2% | -31.1% | -227.3 ps |
| cell_rise | 1530 | 31.9% | -31.9% | -56.4% | -1281.4 ps |
| fall_transition | 1530 | 8.5% | -8.5% | -42.0% | -79.3 ps |
| rise_transition | 1530 | 35.7% | -35.7% | -56.9% | -1732.6 ps |
| all | 6120 | 19.0% | -19.0% | -56.9% | -1732.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 137 |
| -50% to -40% | 590 |
| -40% to -30% | 1505 |
| -30% to -20% | 713 |
| -20% to -10% | 1487 |
| -10% to 0% | 1647 |
| 0% to 10% | 41 |
| 10% to 20% | 0 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

