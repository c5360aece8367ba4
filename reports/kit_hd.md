# kiln_sky130_fd_sc_hd against the kit's tables

Made by `kiln compare configs/hd.toml` from signoff's reference tables in `build/signoff/hd` (configuration configs/hd.toml, commit bfcc918, 2026-12-19).
The error is Kiln's entry less the kit's, over the kit's, at the grid points that signoff compares. Where the kit's entry is near 0 ps (a delay at a long ramp and a light load), the relative error is large and the worst difference in ps is the better measure.

## tt_025C_1v80

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 2000 | 6.0% | -1.0% | -8903.6% | +76.0 ps |
| cell_rise | 2000 | 12.5% | -12.5% | -62.4% | -309.1 ps |
| fall_transition | 2000 | 5.7% | -4.5% | -51.5% | -65.0 ps |
| rise_transition | 2000 | 11.9% | -11.9% | -66.6% | -398.0 ps |
| all | 8000 | 8.6% | -7.9% | -8903.6% | -398.0 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 109 |
| -50% to -40% | 127 |
| -40% to -30% | 492 |
| -30% to -20% | 965 |
| -20% to -10% | 1700 |
| -10% to 0% | 3265 |
| 0% to 10% | 1269 |
| 10% to 20% | 73 |
| 20% to 30% | 0 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

## ss_n40C_1v44

| table | entries | median of the error's size | median error | worst error | worst difference |
|---|---|---|---|---|---|
| cell_fall | 1280 | 18.1% | -18.1% | -48.4% | -515.8 ps |
| cell_rise | 1280 | 17.2% | -17.2% | -68.6% | -1519.7 ps |
| fall_transition | 1280 | 12.3% | -10.3% | -45.3% | -150.8 ps |
| rise_transition | 1280 | 21.9% | -21.9% | -67.8% | -1833.6 ps |
| all | 5120 | 17.7% | -17.6% | -68.6% | -1833.6 ps |

Histogram of the error, all tables:

| error | entries |
|---|---|
| below -50% | 110 |
| -50% to -40% | 260 |
| -40% to -30% | 491 |
| -30% to -20% | 1117 |
| -20% to -10% | 2213 |
| -10% to 0% | 776 |
| 0% to 10% | 98 |
| 10% to 20% | 32 |
| 20% to 30% | 23 |
| 30% to 40% | 0 |
| 40% to 50% | 0 |
| above +50% | 0 |

