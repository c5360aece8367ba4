# Temperature inversion of sky130_fd_sc_hd

Made by `kiln inversion` (configuration configs/full/hd.toml, commit 512b6da, 2026-12-22).

We look for the supply at which the delay of each arc edge (cell_rise and cell_fall) stops growing with temperature and starts to shrink, or the other way round. The edge is taken at the middle entry of the header corner's kit grid, and its supply is swept from 0.90 to 1.95 V with direct runs at -40 and 125 C. The slope is the delay at 125 C less the delay at -40 C over 165 C. Where its sign flips between two sweep supplies, the bracket is bisected to 10 mV and the inversion voltage is interpolated inside it. Two runs from a deck of their own, 20 mV below and above that voltage, must show the bracket's signs, else the confirmation fails.
The fit's own estimate, where the slope of the fitted delays flips, is given beside it where the fit's supply nodes (1.20 to 1.95 V) hold the inversion.

The study's ngspice runs took 131 s of analysis and 140 s elapsed, 5 s of it loading models, in 16 processes (each a model load) and 378 transients, as the runs recorded them.

## Summary

| figure | value |
|---|---|
| cells | 9 |
| arc edges | 70 |
| confirmed inversions | 20 |
| least inversion voltage | 1.017 V (a21oi_2 A2->Y when A1&!B1 cell_fall) |
| greatest inversion voltage | 1.916 V (mux2_1 S->X when A0&!A1 cell_fall) |
| no flip from 0.90 to 1.95 V | 50 |
| confirmation failed, in the pending list | 0 |
| confirmation failed, not in the pending list | 0 |

![Slope against supply of every arc edge](inversion_sky130_fd_sc_hd.png)

Solid lines are cell_rise and dashed lines cell_fall, and a dot marks each confirmed inversion.

## sky130_fd_sc_hd__a21oi_2

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A1->Y when A2&!B1 | cell_rise | 0.1225 | 0.00801 | no flip | 0.900 | 47997.800 | 786.595 | -286.12852 | 1.950 | 142.162 | 114.183 | -0.16957 |  |  | not estimated |  |
| A1->Y when A2&!B1 | cell_fall | 0.1225 | 0.00801 | 1.021 | 1.019 | 240.303 | 239.759 | -0.00330 | 1.025 | 234.008 | 235.302 | +0.00784 | -0.04422 | +0.03090 | outside the fit's nodes |  |
| A2->Y when A1&!B1 | cell_rise | 0.1225 | 0.00801 | no flip | 0.900 | 53421.300 | 865.874 | -318.51773 | 1.950 | 159.355 | 128.223 | -0.18868 |  |  | not estimated |  |
| A2->Y when A1&!B1 | cell_fall | 0.1225 | 0.00801 | 1.017 | 1.012 | 263.225 | 261.715 | -0.00915 | 1.019 | 256.110 | 256.683 | +0.00347 | -0.04685 | +0.03295 | outside the fit's nodes |  |
| B1->Y when !A1&!A2 | cell_rise | 0.1225 | 0.00801 | no flip | 0.900 | 28305.200 | 508.741 | -168.46339 | 1.950 | 111.922 | 91.931 | -0.12115 |  |  | not estimated |  |
| B1->Y when !A1&!A2 | cell_fall | 0.1225 | 0.00801 | 1.469 | 1.462 | 78.673 | 78.624 | -0.00029 | 1.469 | 78.111 | 78.112 | +0.00001 | -0.00091 | +0.00093 | 1.458 | -10.9 |
| B1->Y when !A1&A2 | cell_rise | 0.1225 | 0.00801 | no flip | 0.900 | 44616.900 | 678.950 | -266.29061 | 1.950 | 128.872 | 105.961 | -0.13885 |  |  | not estimated |  |
| B1->Y when !A1&A2 | cell_fall | 0.1225 | 0.00801 | 1.437 | 1.431 | 81.751 | 81.712 | -0.00024 | 1.438 | 81.171 | 81.176 | +0.00003 | -0.00089 | +0.00090 | 1.437 | -0.3 |
| B1->Y when A1&!A2 | cell_rise | 0.1225 | 0.00801 | no flip | 0.900 | 50537.800 | 769.040 | -301.62885 | 1.950 | 146.659 | 120.374 | -0.15930 |  |  | not estimated |  |
| B1->Y when A1&!A2 | cell_fall | 0.1225 | 0.00801 | 1.403 | 1.400 | 84.799 | 84.776 | -0.00014 | 1.406 | 84.194 | 84.224 | +0.00018 | -0.00092 | +0.00091 | 1.402 | -0.6 |
| B1->Y:negative_unate | cell_rise | 0.1225 | 0.00801 | no flip | 0.900 | 50537.800 | 769.040 | -301.62885 | 1.950 | 146.659 | 120.374 | -0.15930 |  |  | not estimated |  |
| B1->Y:negative_unate | cell_fall | 0.1225 | 0.00801 | 1.403 | 1.400 | 84.799 | 84.776 | -0.00014 | 1.406 | 84.194 | 84.224 | +0.00018 | -0.00092 | +0.00091 | 1.402 | -0.6 |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__mux2_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A0->X when !A1&!S | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28302.000 | 937.283 | -165.84677 | 1.950 | 152.804 | 152.292 | -0.00310 |  |  | not estimated |  |
| A0->X when !A1&!S | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 33307.100 | 1772.170 | -191.12079 | 1.950 | 220.659 | 220.283 | -0.00228 |  |  | not estimated |  |
| A0->X when A1&!S | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28378.400 | 954.677 | -166.20438 | 1.950 | 153.127 | 150.830 | -0.01392 |  |  | not estimated |  |
| A0->X when A1&!S | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 37141.300 | 1778.760 | -214.31842 | 1.950 | 243.502 | 235.660 | -0.04753 |  |  | not estimated |  |
| A1->X when !A0&S | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28312.200 | 937.387 | -165.90796 | 1.950 | 152.811 | 152.310 | -0.00304 |  |  | not estimated |  |
| A1->X when !A0&S | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 33301.000 | 1771.910 | -191.08539 | 1.950 | 220.639 | 220.256 | -0.00232 |  |  | not estimated |  |
| A1->X when A0&S | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28390.100 | 956.014 | -166.26719 | 1.950 | 153.150 | 150.866 | -0.01384 |  |  | not estimated |  |
| A1->X when A0&S | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 37139.400 | 1779.530 | -214.30224 | 1.950 | 243.528 | 235.684 | -0.04754 |  |  | not estimated |  |
| S->X when !A0&A1 | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28317.400 | 958.168 | -165.81353 | 1.950 | 149.880 | 146.643 | -0.01962 |  |  | not estimated |  |
| S->X when !A0&A1 | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 37817.000 | 1845.020 | -218.01200 | 1.950 | 250.119 | 238.662 | -0.06944 |  |  | not estimated |  |
| S->X when A0&!A1 | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 37329.600 | 1294.160 | -218.39661 | 1.950 | 210.368 | 199.305 | -0.06705 |  |  | not estimated |  |
| S->X when A0&!A1 | cell_fall | 0.1225 | 0.00930 | 1.916 | 1.912 | 246.569 | 246.390 | -0.00108 | 1.919 | 244.928 | 245.119 | +0.00116 | -0.00692 | +0.00679 | 1.918 | +2.7 |
| A0->X:positive_unate | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28378.400 | 954.677 | -166.20438 | 1.950 | 153.127 | 152.292 | -0.00506 |  |  | not estimated |  |
| A0->X:positive_unate | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 37141.300 | 1778.760 | -214.31842 | 1.950 | 243.502 | 235.660 | -0.04753 |  |  | not estimated |  |
| A1->X:positive_unate | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28390.100 | 956.014 | -166.26719 | 1.950 | 153.150 | 152.310 | -0.00509 |  |  | not estimated |  |
| A1->X:positive_unate | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 37139.400 | 1779.530 | -214.30224 | 1.950 | 243.528 | 235.684 | -0.04754 |  |  | not estimated |  |
| S->X:positive_unate | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 28317.400 | 958.168 | -165.81353 | 1.950 | 149.880 | 146.643 | -0.01962 |  |  | not estimated |  |
| S->X:positive_unate | cell_fall | 0.1225 | 0.00930 | no flip | 0.900 | 37817.000 | 1845.020 | -218.01200 | 1.950 | 250.119 | 238.662 | -0.06944 |  |  | not estimated |  |
| S->X:negative_unate | cell_rise | 0.1225 | 0.00930 | no flip | 0.900 | 37329.600 | 1294.160 | -218.39661 | 1.950 | 210.368 | 199.305 | -0.06705 |  |  | not estimated |  |
| S->X:negative_unate | cell_fall | 0.1225 | 0.00930 | 1.916 | 1.912 | 246.569 | 246.390 | -0.00108 | 1.919 | 244.928 | 245.119 | +0.00116 | -0.00692 | +0.00679 | 1.918 | +2.7 |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__nand3_4

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Y when B&C | cell_rise | 0.1225 | 0.01532 | no flip | 0.900 | 14536.400 | 340.448 | -86.03607 | 1.950 | 96.493 | 77.511 | -0.11504 |  |  | not estimated |  |
| A->Y when B&C | cell_fall | 0.1225 | 0.01532 | 1.124 | 1.119 | 215.472 | 214.724 | -0.00453 | 1.125 | 211.190 | 211.426 | +0.00143 | -0.02088 | +0.01726 | outside the fit's nodes |  |
| B->Y when A&C | cell_rise | 0.1225 | 0.01532 | no flip | 0.900 | 16207.900 | 372.641 | -95.97127 | 1.950 | 105.263 | 86.088 | -0.11621 |  |  | not estimated |  |
| B->Y when A&C | cell_fall | 0.1225 | 0.01532 | 1.096 | 1.094 | 257.733 | 257.147 | -0.00355 | 1.100 | 252.015 | 252.802 | +0.00477 | -0.03181 | +0.02418 | outside the fit's nodes |  |
| C->Y when A&B | cell_rise | 0.1225 | 0.01532 | no flip | 0.900 | 17635.600 | 393.812 | -104.49568 | 1.950 | 112.241 | 92.287 | -0.12094 |  |  | not estimated |  |
| C->Y when A&B | cell_fall | 0.1225 | 0.01532 | 1.087 | 1.081 | 280.109 | 278.498 | -0.00976 | 1.088 | 273.508 | 273.602 | +0.00057 | -0.03702 | +0.02754 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__xor2_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X when !B | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 62235.500 | 1070.180 | -370.69891 | 1.950 | 157.449 | 144.433 | -0.07888 |  |  | not estimated |  |
| A->X when !B | cell_fall | 0.1225 | 0.00620 | no flip | 0.900 | 38572.700 | 959.567 | -227.95838 | 1.950 | 152.254 | 135.997 | -0.09853 |  |  | not estimated |  |
| A->X when B | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 71198.700 | 1114.970 | -424.74988 | 1.950 | 191.295 | 155.035 | -0.21976 |  |  | not estimated |  |
| A->X when B | cell_fall | 0.1225 | 0.00620 | 1.036 | 1.031 | 302.499 | 300.907 | -0.00965 | 1.038 | 294.429 | 295.169 | +0.00448 | -0.05279 | +0.03887 | outside the fit's nodes |  |
| B->X when !A | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 64750.900 | 1091.690 | -385.81339 | 1.950 | 155.766 | 138.936 | -0.10200 |  |  | not estimated |  |
| B->X when !A | cell_fall | 0.1225 | 0.00620 | no flip | 0.900 | 36713.300 | 875.411 | -217.19933 | 1.950 | 142.353 | 131.260 | -0.06723 |  |  | not estimated |  |
| B->X when A | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 65738.300 | 1037.470 | -392.12624 | 1.950 | 174.522 | 141.584 | -0.19962 |  |  | not estimated |  |
| B->X when A | cell_fall | 0.1225 | 0.00620 | 1.038 | 1.038 | 279.674 | 279.371 | -0.00184 | 1.044 | 272.368 | 274.212 | +0.01118 | -0.05077 | +0.03712 | outside the fit's nodes |  |
| A->X:positive_unate | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 62235.500 | 1070.180 | -370.69891 | 1.950 | 157.449 | 144.433 | -0.07888 |  |  | not estimated |  |
| A->X:positive_unate | cell_fall | 0.1225 | 0.00620 | no flip | 0.900 | 38572.700 | 959.567 | -227.95838 | 1.950 | 152.254 | 135.997 | -0.09853 |  |  | not estimated |  |
| A->X:negative_unate | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 71198.700 | 1114.970 | -424.74988 | 1.950 | 191.295 | 155.035 | -0.21976 |  |  | not estimated |  |
| A->X:negative_unate | cell_fall | 0.1225 | 0.00620 | 1.036 | 1.031 | 302.499 | 300.907 | -0.00965 | 1.038 | 294.429 | 295.169 | +0.00448 | -0.05279 | +0.03887 | outside the fit's nodes |  |
| B->X:positive_unate | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 64750.900 | 1091.690 | -385.81339 | 1.950 | 155.766 | 138.936 | -0.10200 |  |  | not estimated |  |
| B->X:positive_unate | cell_fall | 0.1225 | 0.00620 | no flip | 0.900 | 36713.300 | 875.411 | -217.19933 | 1.950 | 142.353 | 131.260 | -0.06723 |  |  | not estimated |  |
| B->X:negative_unate | cell_rise | 0.1225 | 0.00620 | no flip | 0.900 | 65738.300 | 1037.470 | -392.12624 | 1.950 | 174.522 | 141.584 | -0.19962 |  |  | not estimated |  |
| B->X:negative_unate | cell_fall | 0.1225 | 0.00620 | 1.038 | 1.038 | 279.674 | 279.371 | -0.00184 | 1.044 | 272.368 | 274.212 | +0.01118 | -0.05077 | +0.03712 | outside the fit's nodes |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__buf_8

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X:positive_unate | cell_rise | 0.2236 | 0.05000 | no flip | 0.900 | 19933.700 | 705.429 | -116.53498 | 1.950 | 132.783 | 131.253 | -0.00927 |  |  | not estimated |  |
| A->X:positive_unate | cell_fall | 0.2236 | 0.05000 | no flip | 0.900 | 24535.000 | 807.899 | -143.80061 | 1.950 | 189.518 | 164.685 | -0.15050 |  |  | not estimated |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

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

## sky130_fd_sc_hd__ebufn_2

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->Z when !TE_B | cell_rise | 0.1225 | 0.01067 | no flip | 0.900 | 41325.400 | 883.596 | -245.10184 | 1.950 | 143.213 | 134.865 | -0.05059 |  |  | not estimated |  |
| A->Z when !TE_B | cell_fall | 0.1225 | 0.01067 | no flip | 0.900 | 16315.100 | 825.561 | -93.87599 | 1.950 | 151.773 | 145.297 | -0.03925 |  |  | not estimated |  |
| TE_B->Z:three_state_enable | cell_rise | 0.1225 | 0.01067 | no flip | 0.900 | 38889.100 | 702.402 | -231.43453 | 1.950 | 134.043 | 107.139 | -0.16305 |  |  | not estimated |  |
| TE_B->Z:three_state_enable | cell_fall | 0.1225 | 0.01067 | no flip | 0.900 | 11383.600 | 670.904 | -64.92543 | 1.950 | 117.656 | 109.190 | -0.05131 |  |  | not estimated |  |
| TE_B->Z:three_state_disable_rise | cell_rise | 0.1225 | 0.01067 | 1.218 | 1.212 | 116.350 | 116.256 | -0.00057 | 1.219 | 115.279 | 115.295 | +0.00010 | -0.00207 | +0.00179 | 1.217 | -1.2 |
| TE_B->Z:three_state_disable_fall | cell_fall | 0.1225 | 0.01067 | 1.318 | 1.312 | 105.572 | 50.972 | -0.33091 | 1.319 | 44.880 | 50.333 | +0.03305 | -0.35035 | +0.06690 | 1.305 | -13.2 |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

## sky130_fd_sc_hd__buf_1

| arc | edge | slew, ns | load, pF | inversion, V | low run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | high run, V | at -40 C, ps | at 125 C, ps | slope, ps/C | slope 20 mV below, ps/C | slope 20 mV above, ps/C | fit, V | fit less direct, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A->X:positive_unate | cell_rise | 0.1225 | 0.00806 | no flip | 0.900 | 23102.800 | 696.554 | -135.79543 | 1.950 | 121.964 | 113.919 | -0.04876 |  |  | not estimated |  |
| A->X:positive_unate | cell_fall | 0.1225 | 0.00806 | no flip | 0.900 | 10380.700 | 561.192 | -59.51217 | 1.950 | 120.969 | 113.709 | -0.04400 |  |  | not estimated |  |

An edge with no flip gives its runs at 0.90 and 1.95 V in place of a bracket.

