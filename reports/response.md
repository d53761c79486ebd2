# Response models against full ngspice

Made by `make OUT=build/ci CONFIG=sweep ARCS=ci variation` on commit 953a9b2, on 2026-12-22. Each arc's stage delay at its chain point is run in ngspice for 100 sampled shift vectors per arc and supply (the same vectors at every supply of a temperature) and for its tail vectors, and the same vectors go to three response models: linear (eq. 3, k in seconds per volt), log-linear (ln d linear in the shifts) and device-curve (each device's curve at -50, -10, 0, +10, +50, +100 and +150 mV, monotone cubic in ln d, with the devices' changes of delay added). The column curves in ln d takes the same curves and adds their changes of ln d instead, which multiplies the devices' factors; it is shown beside the device-curve model and never chosen. Errors are per sample, 100 (model - ngspice) / ngspice, the largest magnitude over both edges. The chosen model is the first of linear, log-linear, device-curve, in that order, that meets 5% on both the sampled and the tail vectors, with the linear model left out at the nominal supply where it misses the nominal gate.

Tail vectors hold one device at a time at its RTN shift of upper tail probability 3e-07, (1 - q) / N for the largest N of the parameter file: 76.868 mV.

## Nominal gate (typ_1p20V_25C)

The linear model must meet 5% on every sampled vector, and where ngspice's change exceeds 2% of the nominal delay its change must lie within 10% of ngspice's change, less the second-order part that the curve points measure (c s^2 / 2 per device, c the second difference of the delay over the plus and minus 10 mV runs), in units of ngspice's change. The miss column gives the largest such miss.

| arc | edge | linear worst on sampled vectors (%) | vectors changing more than 2% | worst miss of the change (%) |
| --- | --- | ---: | ---: | ---: |
| sg13g2_inv_1 A | rise | -0.05 | 8 | 0.1 |
| sg13g2_inv_1 A | fall | -0.25 | 30 | 0.7 |
| sg13g2_nand2_1 A__B1 | rise | -0.05 | 7 | 0.2 |
| sg13g2_nand2_1 A__B1 | fall | -0.25 | 43 | 0.8 |
| sg13g2_nor3_1 A__B0_C0 | rise | -0.08 | 2 | 0.2 |
| sg13g2_nor3_1 A__B0_C0 | fall | -0.31 | 51 | 0.2 |
| sg13g2_xnor2_1 A__B0 | rise | -0.06 | 3 | 0.2 |
| sg13g2_xnor2_1 A__B0 | fall | -0.25 | 41 | 0.5 |

Every arc at the nominal supply meets the gate.

The gate fails the build on the fixed arcs sg13g2_inv_1 A, sg13g2_nand2_1 A__B1, sg13g2_nor3_1 A__B0_C0, sg13g2_xnor2_1 A__B0. On every other arc a miss leaves the arc's linear model out of the choice below, and the arc must stand in signoff/pending with its measured error.

## Worst error per model (%)

| arc | supply (V) | nominal rise / fall (ps) | linear sampled | linear tail | log-linear sampled | log-linear tail | device-curve sampled | device-curve tail | curves in ln d sampled | curves in ln d tail | chosen |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| sg13g2_inv_1 A | 1.20 | 62.61 / 62.21 | -0.25 | -1.52 | -0.07 | -0.52 | +0.01 | -0.01 | +0.01 | -0.01 | linear |
| sg13g2_inv_1 A | 1.00 | 92.72 / 94.67 | -0.45 | -2.64 | -0.14 | -0.98 | -0.02 | +0.02 | -0.01 | +0.02 | linear |
| sg13g2_inv_1 A | 0.80 | 176.5 / 185.9 | -1.06 | -6.20 | -0.46 | -3.03 | -0.04 | +0.03 | -0.04 | +0.03 | log-linear |
| sg13g2_inv_1 A | 0.60 | 614 / 651.2 | -3.79 | -21.65 | -2.21 | -14.54 | -0.08 | -0.08 | -0.08 | -0.08 | device-curve |
| sg13g2_inv_1 A | 0.50 | 1994 / 2014 | -8.20 | -40.84 | -4.87 | -29.05 | -0.22 | +0.44 | -0.21 | +0.44 | device-curve |
| sg13g2_inv_1 A | 0.40 | 1.341e+04 / 1.274e+04 | -14.91 | -56.04 | -7.88 | -35.82 | -0.29 | +0.35 | +0.29 | +0.35 | device-curve |
| sg13g2_inv_1 A | 0.30 | 1.399e+05 / 1.456e+05 | -16.76 | -58.26 | -7.33 | -31.52 | -0.30 | +0.36 | -0.25 | +0.36 | device-curve |
| sg13g2_nand2_1 A__B1 | 1.20 | 79.74 / 94.52 | -0.25 | -1.29 | -0.10 | -0.66 | +0.01 | -0.00 | -0.02 | -0.00 | linear |
| sg13g2_nand2_1 A__B1 | 1.00 | 123.2 / 146.7 | -0.49 | -2.34 | -0.21 | -1.55 | -0.02 | -0.01 | -0.04 | -0.01 | linear |
| sg13g2_nand2_1 A__B1 | 0.80 | 250.8 / 298.2 | -1.15 | -5.62 | -0.63 | -4.72 | -0.06 | -0.07 | -0.10 | -0.07 | log-linear |
| sg13g2_nand2_1 A__B1 | 0.60 | 979.6 / 1140 | -3.47 | -23.21 | -2.29 | -20.69 | -0.18 | +0.31 | -0.47 | +0.31 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.50 | 3539 / 3947 | -6.91 | -43.94 | -5.38 | -37.80 | -0.45 | +0.48 | -1.27 | +0.48 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.40 | 2.571e+04 / 2.872e+04 | -12.81 | -52.88 | -9.13 | -40.35 | -0.78 | +1.02 | -2.62 | +1.02 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.30 | 2.518e+05 / 3.255e+05 | -13.13 | -53.20 | -9.82 | -39.94 | -0.96 | +1.28 | -3.00 | +1.28 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 196 / 124.1 | -0.31 | -1.02 | +0.16 | -0.83 | -0.01 | -0.03 | +0.02 | -0.03 | linear |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 289.6 / 196.2 | -0.38 | -1.89 | +0.24 | -1.47 | +0.03 | -0.01 | +0.03 | -0.01 | linear |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 546.7 / 400 | -1.14 | -4.09 | -0.24 | -3.59 | -0.04 | -0.04 | +0.07 | -0.04 | linear |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 1822 / 1452 | -3.07 | -13.54 | -0.94 | -12.17 | -0.16 | -0.11 | +0.22 | -0.11 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 5489 / 4495 | -5.95 | -29.50 | -2.19 | -23.55 | -0.17 | +0.70 | +0.46 | +0.70 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 3.181e+04 / 2.609e+04 | -13.21 | -50.00 | -6.58 | -39.75 | +0.55 | +0.57 | +0.81 | +0.57 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 3.091e+05 / 2.66e+05 | -22.96 | -55.45 | -8.10 | -40.03 | +0.62 | +0.64 | +0.87 | +0.64 | device-curve |
| sg13g2_xnor2_1 A__B0 | 1.20 | 219.9 / 205.5 | -0.25 | -1.20 | -0.20 | -0.96 | +0.02 | -0.00 | -0.10 | -0.00 | linear |
| sg13g2_xnor2_1 A__B0 | 1.00 | 327.8 / 321.8 | -0.48 | -2.07 | -0.39 | -1.78 | -0.03 | -0.02 | -0.17 | -0.02 | linear |
| sg13g2_xnor2_1 A__B0 | 0.80 | 635.6 / 659.7 | -1.11 | -4.66 | -0.98 | -4.06 | -0.04 | -0.07 | -0.37 | -0.07 | linear |
| sg13g2_xnor2_1 A__B0 | 0.60 | 2291 / 2494 | -3.90 | -18.77 | -3.36 | -14.34 | -0.21 | +0.13 | -1.03 | +0.13 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.50 | 7702 / 8323 | -9.51 | -38.75 | -8.27 | -31.02 | -0.60 | +0.42 | -2.37 | +0.42 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.40 | 5.238e+04 / 5.666e+04 | -16.76 | -49.97 | -14.66 | -37.14 | -1.37 | +0.89 | -5.07 | +0.89 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.30 | 5.197e+05 / 6.367e+05 | -18.69 | -50.55 | -16.60 | -40.11 | -1.85 | +1.23 | -6.55 | +1.23 | device-curve |

Of 28 arcs and supplies, the chosen model is: linear 10, log-linear 2, device-curve 16, none 0.

## Where the linear model breaks

Supplies from the highest down; a miss is a sampled vector beyond 5%.

| arc | first supply where the linear model misses | supplies where it misses |
| --- | --- | --- |
| sg13g2_inv_1 A | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |
| sg13g2_nand2_1 A__B1 | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |
| sg13g2_nor3_1 A__B0_C0 | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |
| sg13g2_xnor2_1 A__B0 | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |

## Large shifts (DR-19)

sg13g2_nor3_1 A__B0_C0, fall at typ_0p30V_25C, shift on XN0 alone (nominal 266 ns):

- +100 mV: 2148 ns, 8.08 times the nominal delay
- +150 mV: 8108 ns, 30.5 times the nominal delay

The record's 0 retried runs include any of these points that needed one.

## Runs

| cell | supply | arcs | vectors | runs | retried | model loads (main, retry) | ngspice CPU (s) |
| --- | --- | ---: | ---: | ---: | ---: | --- | ---: |
| sg13g2_inv_1 | typ_1p20V_25C | 1 | 100 | 222 | 0 | 1, 0 | 1.7 |
| sg13g2_inv_1 | typ_1p00V_25C | 1 | 100 | 222 | 0 | 1, 0 | 1.6 |
| sg13g2_inv_1 | typ_0p80V_25C | 1 | 100 | 222 | 0 | 1, 0 | 1.9 |
| sg13g2_inv_1 | typ_0p60V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.0 |
| sg13g2_inv_1 | typ_0p50V_25C | 1 | 100 | 222 | 0 | 1, 0 | 1.9 |
| sg13g2_inv_1 | typ_0p40V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.9 |
| sg13g2_inv_1 | typ_0p30V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.3 |
| sg13g2_nand2_1 | typ_1p20V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.0 |
| sg13g2_nand2_1 | typ_1p00V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.1 |
| sg13g2_nand2_1 | typ_0p80V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.5 |
| sg13g2_nand2_1 | typ_0p60V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.6 |
| sg13g2_nand2_1 | typ_0p50V_25C | 1 | 100 | 242 | 1 | 1, 1 | 3.8 |
| sg13g2_nand2_1 | typ_0p40V_25C | 1 | 100 | 242 | 1 | 1, 1 | 4.1 |
| sg13g2_nand2_1 | typ_0p30V_25C | 1 | 100 | 242 | 1 | 1, 1 | 3.7 |
| sg13g2_nor3_1 | typ_1p20V_25C | 1 | 100 | 262 | 0 | 1, 0 | 4.8 |
| sg13g2_nor3_1 | typ_1p00V_25C | 1 | 100 | 262 | 0 | 1, 0 | 6.5 |
| sg13g2_nor3_1 | typ_0p80V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.3 |
| sg13g2_nor3_1 | typ_0p60V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.2 |
| sg13g2_nor3_1 | typ_0p50V_25C | 1 | 100 | 262 | 1 | 1, 1 | 5.4 |
| sg13g2_nor3_1 | typ_0p40V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.3 |
| sg13g2_nor3_1 | typ_0p30V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.4 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 1 | 100 | 302 | 0 | 1, 0 | 8.0 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 1 | 100 | 302 | 0 | 1, 0 | 9.3 |
| sg13g2_xnor2_1 | typ_0p80V_25C | 1 | 100 | 302 | 0 | 1, 0 | 10.0 |
| sg13g2_xnor2_1 | typ_0p60V_25C | 1 | 100 | 302 | 0 | 1, 0 | 9.2 |
| sg13g2_xnor2_1 | typ_0p50V_25C | 1 | 100 | 302 | 1 | 1, 1 | 10.2 |
| sg13g2_xnor2_1 | typ_0p40V_25C | 1 | 100 | 302 | 2 | 1, 1 | 9.9 |
| sg13g2_xnor2_1 | typ_0p30V_25C | 1 | 100 | 302 | 2 | 1, 1 | 9.5 |

2 shifted runs ended at a ratioed level more than 2% of the supply off their rail and count as settled because their output was past the far slew threshold and flat at the window's end; the furthest, sg13g2_nand2_1 A__B1 fall curve XN1 at typ_0p30V_25C, ended 2.02% of the supply off.
