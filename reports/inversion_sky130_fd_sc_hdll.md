# Temperature inversion of sky130_fd_sc_hdll

Made by `kiln inversion` (configuration configs/hdll.toml, commit 6b6fbcc, 2026-12-21).

We look for the supply at which the delay of each arc edge (cell_rise and cell_fall) stops growing with temperature and starts to shrink, or the other way round. The edge is taken at the middle entry of the header corner's kit grid, and its supply is swept from 0.90 to 1.95 V with direct runs at -40 and 125 C. The slope is the delay at 125 C less the delay at -40 C over 165 C. Where its sign flips between two sweep supplies, the bracket is bisected to 10 mV and the inversion voltage is interpolated inside it. Two runs from a deck of their own, 20 mV below and above that voltage, must show the bracket's signs, else the confirmation fails.
The fit's own estimate, where the slope of the fitted delays flips, is given beside it where the fit's supply nodes (1.20 to 1.95 V) hold the inversion.

The study's ngspice runs took 34 s of analysis and 39 s elapsed, 3 s of it loading models, in 10 processes (each a model load) and 191 transients, as the runs recorded them.

## Summary

| figure | value |
|---|---|
| cells | 5 |
| arc edges | 24 |
| confirmed inversions | 13 |
| least inversion voltage | 1.044 V (a21oi_2 A2->Y when A1&!B1 cell_fall) |
| greatest inversion voltage | 1.863 V (buf_8 A->X:positive_unate cell_fall) |
| no flip from 0.90 to 1.95 V | 11 |
| confirmation failed, in the pending list | 0 |
| confirmation failed, not in the pending list | 0 |

![Slope against supply of every arc edge](inversion_sky130_fd_sc_hdll.png)

Solid lines are cell_rise and dashed lines cell_fall, and a dot marks each confirmed inversion.

## sky130_fd_sc_hdll__a21oi_2

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A1->Y when A2&!B1 | cell_rise | 0.1225 | 0.00653 | no flip | 0.900 | 11042.400 | 691.052 | -62.73544 | 1.950 | 109.776 | 105.101 | -0.02833 |  |  | not estimated |  |
| A1->Y when A2&!B1 | cell_fall | 0.1225 | 0.00653 | 1.050 | 1.050 | 226.194 | 226.155 | -0.00024 | 1.056 | 219.725 | 221.637 | +0.01159 | -0.04815 | +0.03363 | outside the fit's nodes |  |
| A2->Y when A1&!B1 | cell_rise | 0.1225 | 0.00653 | no flip | 0.900 | 12186.200 | 761.113 | -69.24295 | 1.950 | 124.227 | 119.878 | -0.02636 |  |  | not estimated |  |
| A2->Y when A1&!B1 | cell_fall | 0.1225 | 0.00653 | 1.044 | 1.044 | 247.619 | 247.524 | -0.00058 | 1.050 | 240.398 | 242.498 | +0.01273 | -0.05417 | +0.03739 | outside the fit's nodes |  |
| B1->Y when !A1&!A2 | cell_rise | 0.1225 | 0.00653 | no flip | 0.900 | 7024.000 | 440.414 | -39.90052 | 1.950 | 84.309 | 78.835 | -0.03318 |  |  | not estimated |  |
| B1->Y when !A1&!A2 | cell_fall | 0.1225 | 0.00653 | 1.269 | 1.269 | 83.346 | 83.341 | -0.00003 | 1.275 | 82.704 | 82.757 | +0.00032 | -0.00134 | +0.00104 | 1.278 | +9.0 |
| B1->Y when !A1&A2 | cell_rise | 0.1225 | 0.00653 | no flip | 0.900 | 10001.000 | 583.645 | -57.07488 | 1.950 | 96.957 | 91.495 | -0.03310 |  |  | not estimated |  |
| B1->Y when !A1&A2 | cell_fall | 0.1225 | 0.00653 | 1.244 | 1.244 | 86.286 | 86.282 | -0.00003 | 1.250 | 85.573 | 85.638 | +0.00039 | -0.00163 | +0.00127 | 1.254 | +9.6 |
| B1->Y when A1&!A2 | cell_rise | 0.1225 | 0.00653 | no flip | 0.900 | 11239.000 | 663.363 | -64.09477 | 1.950 | 112.078 | 107.015 | -0.03068 |  |  | not estimated |  |
| B1->Y when A1&!A2 | cell_fall | 0.1225 | 0.00653 | 1.229 | 1.225 | 88.576 | 88.522 | -0.00033 | 1.231 | 87.801 | 87.838 | +0.00022 | -0.00190 | +0.00147 | 1.236 | +7.7 |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hdll__inv_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y:negative_unate | cell_rise | 0.1225 | 0.00793 | no flip | 0.900 | 7789.450 | 497.037 | -44.19644 | 1.950 | 97.907 | 93.233 | -0.02832 |  |  | not estimated |  |
| A->Y:negative_unate | cell_fall | 0.1225 | 0.00793 | 1.164 | 1.162 | 133.953 | 133.882 | -0.00043 | 1.169 | 132.128 | 132.456 | +0.00199 | -0.00847 | +0.00643 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hdll__nand2_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y when B | cell_rise | 0.1225 | 0.00757 | no flip | 0.900 | 7733.820 | 495.458 | -43.86886 | 1.950 | 97.681 | 93.242 | -0.02690 |  |  | not estimated |  |
| A->Y when B | cell_fall | 0.1225 | 0.00757 | 1.133 | 1.131 | 236.496 | 236.200 | -0.00179 | 1.137 | 231.143 | 232.086 | +0.00572 | -0.03310 | +0.02503 | outside the fit's nodes |  |
| B->Y when A | cell_rise | 0.1225 | 0.00757 | no flip | 0.900 | 8184.610 | 524.707 | -46.42365 | 1.950 | 104.177 | 99.659 | -0.02738 |  |  | not estimated |  |
| B->Y when A | cell_fall | 0.1225 | 0.00757 | 1.125 | 1.119 | 259.334 | 257.737 | -0.00968 | 1.125 | 253.256 | 253.330 | +0.00045 | -0.03678 | +0.02724 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hdll__buf_8

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X:positive_unate | cell_rise | 0.1225 | 0.01825 | 1.532 | 1.531 | 128.201 | 128.190 | -0.00007 | 1.538 | 127.144 | 127.397 | +0.00153 | -0.00572 | +0.00459 | 1.532 | +0.7 |
| A->X:positive_unate | cell_fall | 0.1225 | 0.01825 | 1.863 | 1.863 | 120.815 | 120.808 | -0.00004 | 1.869 | 120.197 | 120.304 | +0.00065 | -0.00241 | +0.00202 | 1.865 | +2.3 |

## sky130_fd_sc_hdll__ebufn_2

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Z when !TE_B | cell_rise | 0.1225 | 0.00949 | 1.750 | 1.750 | 151.936 | 151.924 | -0.00007 | 1.756 | 150.834 | 151.132 | +0.00181 | -0.00620 | +0.00565 | 1.752 | +1.4 |
| A->Z when !TE_B | cell_fall | 0.1225 | 0.00949 | no flip | 0.900 | 13605.500 | 933.760 | -76.79842 | 1.950 | 143.717 | 142.004 | -0.01038 |  |  | not estimated |  |
| TE_B->Z:three_state_enable | cell_rise | 0.1225 | 0.00949 | no flip | 0.900 | 10076.900 | 627.213 | -57.27083 | 1.950 | 104.795 | 99.124 | -0.03437 |  |  | not estimated |  |
| TE_B->Z:three_state_enable | cell_fall | 0.1225 | 0.00949 | no flip | 0.900 | 8649.340 | 720.698 | -48.05238 | 1.950 | 103.777 | 101.098 | -0.01624 |  |  | not estimated |  |
| TE_B->Z:three_state_disable_rise | cell_rise | 0.1225 | 0.00949 | 1.155 | 1.150 | 120.168 | 119.910 | -0.00156 | 1.156 | 118.532 | 118.612 | +0.00048 | -0.00792 | +0.00599 | outside the fit's nodes |  |
| TE_B->Z:three_state_disable_fall | cell_fall | 0.1225 | 0.00949 | 1.329 | 1.325 | 88.154 | 67.292 | -0.12643 | 1.331 | 52.969 | 66.575 | +0.08246 | -0.14117 | +0.09665 | 1.250 | -79.0 |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

