# Temperature inversion of sky130_fd_sc_hdll

Made by `kiln inversion` (configuration configs/full/hdll.toml, commit 512b6da, 2026-12-22).

We look for the supply at which the delay of each arc edge (cell_rise and cell_fall) stops growing with temperature and starts to shrink, or the other way round. The edge is taken at the middle entry of the header corner's kit grid, and its supply is swept from 0.90 to 1.95 V with direct runs at -40 and 125 C. The slope is the delay at 125 C less the delay at -40 C over 165 C. Where its sign flips between two sweep supplies, the bracket is bisected to 10 mV and the inversion voltage is interpolated inside it. Two runs from a deck of their own, 20 mV below and above that voltage, must show the bracket's signs, else the confirmation fails.
The fit's own estimate, where the slope of the fitted delays flips, is given beside it where the fit's supply nodes (1.20 to 1.95 V) hold the inversion.

The study's ngspice runs took 90 s of analysis and 98 s elapsed, 5 s of it loading models, in 16 processes (each a model load) and 309 transients, as the runs recorded them.

## Summary

| figure | value |
|---|---|
| cells | 8 |
| arc edges | 50 |
| confirmed inversions | 34 |
| least inversion voltage | 1.044 V (a21oi_2 A2->Y when A1&!B1 cell_fall) |
| greatest inversion voltage | 1.863 V (buf_8 A->X:positive_unate cell_fall) |
| no flip from 0.90 to 1.95 V | 16 |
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

## sky130_fd_sc_hdll__mux2_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A0->X when !A1&!S | cell_rise | 0.1225 | 0.00771 | 1.548 | 1.544 | 203.858 | 203.459 | -0.00242 | 1.550 | 201.874 | 202.073 | +0.00121 | -0.01231 | +0.01075 | 1.548 | +0.2 |
| A0->X when !A1&!S | cell_fall | 0.1225 | 0.00771 | 1.533 | 1.531 | 346.238 | 345.875 | -0.00220 | 1.538 | 342.228 | 342.882 | +0.00396 | -0.02125 | +0.01837 | 1.533 | +0.0 |
| A0->X when A1&!S | cell_rise | 0.1225 | 0.00771 | 1.580 | 1.575 | 196.013 | 195.615 | -0.00241 | 1.581 | 194.199 | 194.322 | +0.00075 | -0.01066 | +0.00941 | 1.580 | -0.1 |
| A0->X when A1&!S | cell_fall | 0.1225 | 0.00771 | 1.607 | 1.606 | 331.262 | 331.207 | -0.00033 | 1.613 | 328.012 | 328.766 | +0.00457 | -0.01715 | +0.01499 | 1.606 | -0.3 |
| A1->X when !A0&S | cell_rise | 0.1225 | 0.00771 | 1.548 | 1.544 | 203.896 | 203.520 | -0.00228 | 1.550 | 201.911 | 202.133 | +0.00135 | -0.01233 | +0.01078 | 1.548 | +0.5 |
| A1->X when !A0&S | cell_fall | 0.1225 | 0.00771 | 1.534 | 1.531 | 346.186 | 345.809 | -0.00228 | 1.538 | 342.177 | 342.817 | +0.00388 | -0.02124 | +0.01836 | 1.534 | +0.1 |
| A1->X when A0&S | cell_rise | 0.1225 | 0.00771 | 1.579 | 1.575 | 196.097 | 195.742 | -0.00215 | 1.581 | 194.281 | 194.447 | +0.00101 | -0.01068 | +0.00944 | 1.579 | -0.1 |
| A1->X when A0&S | cell_fall | 0.1225 | 0.00771 | 1.607 | 1.606 | 331.333 | 331.281 | -0.00032 | 1.613 | 328.082 | 328.838 | +0.00458 | -0.01716 | +0.01498 | 1.607 | +0.1 |
| S->X when !A0&A1 | cell_rise | 0.1225 | 0.00771 | 1.554 | 1.550 | 203.248 | 202.868 | -0.00230 | 1.556 | 201.240 | 201.428 | +0.00114 | -0.01165 | +0.01015 | 1.555 | +0.4 |
| S->X when !A0&A1 | cell_fall | 0.1225 | 0.00771 | 1.589 | 1.588 | 356.677 | 356.525 | -0.00092 | 1.594 | 353.000 | 353.760 | +0.00461 | -0.01895 | +0.01699 | 1.588 | -0.1 |
| S->X when A0&!A1 | cell_rise | 0.1225 | 0.00771 | 1.595 | 1.594 | 259.979 | 259.853 | -0.00076 | 1.600 | 257.664 | 258.164 | +0.00303 | -0.01329 | +0.01165 | 1.595 | -0.0 |
| S->X when A0&!A1 | cell_fall | 0.1225 | 0.00771 | 1.539 | 1.538 | 400.204 | 399.893 | -0.00188 | 1.544 | 395.504 | 396.507 | +0.00608 | -0.02776 | +0.02401 | 1.540 | +0.5 |

## sky130_fd_sc_hdll__nand3_4

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y when B&C | cell_rise | 0.1225 | 0.01298 | no flip | 0.900 | 4280.760 | 304.099 | -24.10098 | 1.950 | 73.476 | 67.367 | -0.03702 |  |  | not estimated |  |
| A->Y when B&C | cell_fall | 0.1225 | 0.01298 | 1.142 | 1.137 | 205.305 | 204.439 | -0.00525 | 1.144 | 200.468 | 200.943 | +0.00288 | -0.02610 | +0.02037 | outside the fit's nodes |  |
| B->Y when A&C | cell_rise | 0.1225 | 0.01298 | no flip | 0.900 | 4735.110 | 333.763 | -26.67483 | 1.950 | 80.420 | 75.035 | -0.03264 |  |  | not estimated |  |
| B->Y when A&C | cell_fall | 0.1225 | 0.01298 | 1.116 | 1.113 | 249.813 | 248.937 | -0.00531 | 1.119 | 243.536 | 244.395 | +0.00521 | -0.03916 | +0.02907 | outside the fit's nodes |  |
| C->Y when A&B | cell_rise | 0.1225 | 0.01298 | no flip | 0.900 | 5100.030 | 351.800 | -28.77715 | 1.950 | 85.665 | 80.090 | -0.03379 |  |  | not estimated |  |
| C->Y when A&B | cell_fall | 0.1225 | 0.01298 | 1.107 | 1.106 | 266.289 | 266.011 | -0.00168 | 1.113 | 259.472 | 261.064 | +0.00965 | -0.04418 | +0.03262 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hdll__xor2_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X when !B | cell_rise | 0.1225 | 0.00497 | 1.752 | 1.750 | 162.703 | 162.599 | -0.00063 | 1.756 | 161.398 | 161.661 | +0.00159 | -0.00778 | +0.00681 | 1.752 | +0.7 |
| A->X when !B | cell_fall | 0.1225 | 0.00497 | 1.752 | 1.750 | 164.652 | 164.564 | -0.00053 | 1.756 | 163.450 | 163.590 | +0.00085 | -0.00467 | +0.00432 | 1.753 | +0.9 |
| A->X when B | cell_rise | 0.1225 | 0.00497 | no flip | 0.900 | 15726.900 | 955.450 | -89.52394 | 1.950 | 145.953 | 142.471 | -0.02110 |  |  | not estimated |  |
| A->X when B | cell_fall | 0.1225 | 0.00497 | 1.061 | 1.056 | 285.398 | 283.615 | -0.01081 | 1.062 | 277.063 | 277.868 | +0.00488 | -0.05871 | +0.04167 | outside the fit's nodes |  |
| B->X when !A | cell_rise | 0.1225 | 0.00497 | 1.800 | 1.794 | 154.426 | 154.103 | -0.00196 | 1.800 | 153.166 | 153.193 | +0.00016 | -0.00695 | +0.00635 | 1.801 | +1.1 |
| B->X when !A | cell_fall | 0.1225 | 0.00497 | 1.771 | 1.769 | 146.861 | 146.794 | -0.00041 | 1.775 | 145.880 | 146.049 | +0.00102 | -0.00481 | +0.00436 | 1.772 | +1.2 |
| B->X when A | cell_rise | 0.1225 | 0.00497 | no flip | 0.900 | 14571.100 | 887.261 | -82.93236 | 1.950 | 131.906 | 128.394 | -0.02128 |  |  | not estimated |  |
| B->X when A | cell_fall | 0.1225 | 0.00497 | 1.066 | 1.062 | 263.442 | 262.134 | -0.00793 | 1.069 | 255.872 | 256.908 | +0.00628 | -0.05365 | +0.03848 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hdll__buf_8

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X:positive_unate | cell_rise | 0.1225 | 0.01825 | 1.532 | 1.531 | 128.201 | 128.190 | -0.00007 | 1.538 | 127.144 | 127.397 | +0.00153 | -0.00572 | +0.00459 | 1.532 | +0.7 |
| A->X:positive_unate | cell_fall | 0.1225 | 0.01825 | 1.863 | 1.863 | 120.815 | 120.808 | -0.00004 | 1.869 | 120.197 | 120.304 | +0.00065 | -0.00241 | +0.00202 | 1.865 | +2.3 |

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

