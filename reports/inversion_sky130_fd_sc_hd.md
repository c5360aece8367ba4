# Temperature inversion of sky130_fd_sc_hd

Made by `kiln inversion` (configuration configs/hd.toml, commit 6b6fbcc, 2026-12-21).

We look for the supply at which the delay of each arc edge (cell_rise and cell_fall) stops growing with temperature and starts to shrink, or the other way round. The edge is taken at the middle entry of the header corner's kit grid, and its supply is swept from 0.90 to 1.95 V with direct runs at -40 and 125 C. The slope is the delay at 125 C less the delay at -40 C over 165 C. Where its sign flips between two sweep supplies, the bracket is bisected to 10 mV and the inversion voltage is interpolated inside it. Two runs from a deck of their own, 20 mV below and above that voltage, must show the bracket's signs, else the confirmation fails.
The fit's own estimate, where the slope of the fitted delays flips, is given beside it where the fit's supply nodes (1.20 to 1.95 V) hold the inversion.

The study's ngspice runs took 5 s of analysis and 7 s elapsed, 2 s of it loading models, in 5 processes (each a model load) and 118 transients, as the runs recorded them.

## Summary

| figure | value |
|---|---|
| cells | 3 |
| arc edges | 8 |
| confirmed inversions | 3 |
| least inversion voltage | 1.105 V (nand2_1 B->Y when A cell_fall) |
| greatest inversion voltage | 1.160 V (inv_1 A->Y:negative_unate cell_fall) |
| no flip from 0.90 to 1.95 V | 5 |
| confirmation failed, in the pending list | 0 |
| confirmation failed, not in the pending list | 0 |

![Slope against supply of every arc edge](inversion_sky130_fd_sc_hd.png)

Solid lines are cell_rise and dashed lines cell_fall, and a dot marks each confirmed inversion.

## sky130_fd_sc_hd__inv_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y:negative_unate | cell_rise | 0.1225 | 0.00952 | no flip | 0.900 | 28147.900 | 575.729 | -167.10407 | 1.950 | 133.432 | 111.693 | -0.13175 |  |  | not estimated |  |
| A->Y:negative_unate | cell_fall | 0.1225 | 0.00952 | 1.160 | 1.156 | 151.385 | 151.240 | -0.00088 | 1.162 | 149.660 | 149.769 | +0.00066 | -0.00718 | +0.00479 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__nand2_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y when B | cell_rise | 0.1225 | 0.00913 | no flip | 0.900 | 27888.800 | 572.846 | -165.55124 | 1.950 | 132.820 | 111.311 | -0.13036 |  |  | not estimated |  |
| A->Y when B | cell_fall | 0.1225 | 0.00913 | 1.109 | 1.106 | 263.090 | 262.450 | -0.00388 | 1.113 | 257.423 | 258.365 | +0.00571 | -0.03173 | +0.02429 | outside the fit's nodes |  |
| B->Y when A | cell_rise | 0.1225 | 0.00913 | no flip | 0.900 | 29533.900 | 604.517 | -175.32959 | 1.950 | 140.988 | 117.793 | -0.14058 |  |  | not estimated |  |
| B->Y when A | cell_fall | 0.1225 | 0.00913 | 1.105 | 1.100 | 280.354 | 279.155 | -0.00727 | 1.106 | 274.452 | 274.734 | +0.00171 | -0.03218 | +0.02613 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__buf_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X:positive_unate | cell_rise | 0.1225 | 0.00806 | no flip | 0.900 | 23102.800 | 696.554 | -135.79543 | 1.950 | 121.964 | 113.919 | -0.04876 |  |  | not estimated |  |
| A->X:positive_unate | cell_fall | 0.1225 | 0.00806 | no flip | 0.900 | 10380.700 | 561.192 | -59.51217 | 1.950 | 120.969 | 113.709 | -0.04400 |  |  | not estimated |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

