# Response models against full ngspice

Made by `make OUT=build/ci CONFIG=sweep ARCS=ci variation` on commit 242fcd1, on 2026-12-22. Each arc's stage delay at its chain point is run in ngspice for 100 sampled shift vectors per arc and supply (the same vectors at every supply of a temperature) and for its tail vectors, and the same vectors go to three response models: linear (eq. 3, k in seconds per volt), log-linear (ln d linear in the shifts) and device-curve (each device's curve at -50, -10, 0, +10, +50, +100 and +150 mV, monotone cubic in ln d, with the devices' changes of delay added). The column curves in ln d takes the same curves and adds their changes of ln d instead, which multiplies the devices' factors; it is shown beside the device-curve model and never chosen. Errors are per sample, 100 (model - ngspice) / ngspice, the largest magnitude over both edges. The chosen model is the first of linear, log-linear, device-curve, in that order, that meets 5% on both the sampled and the tail vectors, with the linear model left out at the nominal supply where it misses the nominal gate.

Tail vectors hold one device at a time at its RTN shift of upper tail probability 3e-07, (1 - q) / N for the largest N of the parameter file: 76.868 mV.

## Nominal gate (typ_1p20V_25C)

The linear model must meet 5% on every sampled vector, and where ngspice's change exceeds 2% of the nominal delay its change must lie within 10% of ngspice's change, less the second-order part that the curve points measure (c s^2 / 2 per device, c the second difference of the delay over the plus and minus 10 mV runs), in units of ngspice's change. The miss column gives the largest such miss.

| arc | edge | linear worst on sampled vectors (%) | vectors changing more than 2% | worst miss of the change (%) |
| --- | --- | ---: | ---: | ---: |
| sg13g2_inv_1 A | rise | -0.07 | 8 | 0.5 |
| sg13g2_inv_1 A | fall | -0.25 | 30 | 0.6 |
| sg13g2_nand2_1 A__B1 | rise | -0.05 | 7 | 0.4 |
| sg13g2_nand2_1 A__B1 | fall | -0.26 | 43 | 0.7 |
| sg13g2_nor3_1 A__B0_C0 | rise | -0.08 | 2 | 0.3 |
| sg13g2_nor3_1 A__B0_C0 | fall | -0.33 | 52 | 0.4 |
| sg13g2_xnor2_1 A__B0 | rise | -0.06 | 3 | 0.1 |
| sg13g2_xnor2_1 A__B0 | fall | -0.25 | 41 | 0.9 |

Every arc at the nominal supply meets the gate.

The gate fails the build on the fixed arcs sg13g2_inv_1 A, sg13g2_nand2_1 A__B1, sg13g2_nor3_1 A__B0_C0, sg13g2_xnor2_1 A__B0. On every other arc a miss leaves the arc's linear model out of the choice below, and the arc must stand in signoff/pending with its measured error.

## Worst error per model (%)

| arc | supply (V) | nominal rise / fall (ps) | linear sampled | linear tail | log-linear sampled | log-linear tail | device-curve sampled | device-curve tail | curves in ln d sampled | curves in ln d tail | chosen |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| sg13g2_inv_1 A | 1.20 | 62.64 / 62.23 | -0.25 | -1.51 | -0.06 | -0.56 | -0.01 | -0.01 | -0.01 | -0.01 | linear |
| sg13g2_inv_1 A | 1.00 | 92.77 / 94.69 | -0.45 | -2.65 | -0.14 | -1.03 | -0.01 | +0.01 | -0.01 | +0.01 | linear |
| sg13g2_inv_1 A | 0.80 | 176.6 / 185.9 | -1.05 | -6.19 | -0.45 | -3.05 | -0.04 | +0.02 | -0.04 | +0.02 | log-linear |
| sg13g2_inv_1 A | 0.60 | 614.2 / 651.6 | -3.78 | -21.64 | -2.20 | -14.53 | -0.08 | -0.08 | -0.08 | -0.08 | device-curve |
| sg13g2_inv_1 A | 0.50 | 1995 / 2015 | -8.20 | -40.83 | -4.87 | -29.04 | -0.23 | +0.44 | -0.22 | +0.44 | device-curve |
| sg13g2_inv_1 A | 0.40 | 1.341e+04 / 1.275e+04 | -14.89 | -56.02 | -7.86 | -35.80 | -0.29 | +0.35 | +0.30 | +0.35 | device-curve |
| sg13g2_inv_1 A | 0.30 | 1.399e+05 / 1.457e+05 | -16.73 | -58.23 | -7.29 | -31.46 | -0.31 | +0.36 | -0.26 | +0.36 | device-curve |
| sg13g2_nand2_1 A__B1 | 1.20 | 79.78 / 94.56 | -0.26 | -1.30 | -0.10 | -0.66 | -0.01 | -0.01 | -0.02 | -0.01 | linear |
| sg13g2_nand2_1 A__B1 | 1.00 | 123.2 / 146.8 | -0.49 | -2.33 | -0.21 | -1.54 | -0.02 | -0.02 | -0.04 | -0.02 | linear |
| sg13g2_nand2_1 A__B1 | 0.80 | 250.9 / 298.3 | -1.15 | -5.61 | -0.63 | -4.72 | -0.06 | -0.07 | -0.09 | -0.07 | log-linear |
| sg13g2_nand2_1 A__B1 | 0.60 | 979.8 / 1140 | -3.47 | -23.21 | -2.30 | -20.69 | -0.20 | +0.31 | -0.48 | +0.31 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.50 | 3539 / 3948 | -6.90 | -43.94 | -5.38 | -37.80 | -0.45 | +0.48 | -1.28 | +0.48 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.40 | 2.572e+04 / 2.873e+04 | -12.77 | -52.89 | -9.10 | -40.38 | -0.80 | +1.02 | -2.61 | +1.02 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.30 | 2.518e+05 / 3.256e+05 | -13.09 | -53.20 | -9.81 | -39.97 | -0.94 | +1.28 | -3.00 | +1.28 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 196 / 124.1 | -0.33 | -1.02 | +0.13 | -0.82 | -0.02 | -0.02 | +0.02 | -0.02 | linear |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 289.7 / 196.2 | -0.43 | -1.88 | +0.20 | -1.49 | +0.03 | -0.02 | +0.03 | -0.02 | linear |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 546.9 / 400.1 | -1.15 | -4.11 | -0.24 | -3.60 | -0.06 | -0.03 | +0.06 | -0.03 | linear |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 1822 / 1453 | -3.04 | -13.56 | -0.92 | -12.20 | -0.15 | -0.11 | +0.21 | -0.11 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 5491 / 4498 | -5.96 | -29.48 | -2.18 | -23.54 | -0.17 | +0.70 | +0.45 | +0.70 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 3.182e+04 / 2.61e+04 | -13.20 | -49.99 | -6.59 | -39.75 | +0.56 | +0.57 | +0.81 | +0.57 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 3.092e+05 / 2.66e+05 | -22.94 | -55.45 | -8.10 | -40.02 | +0.62 | +0.64 | +0.87 | +0.64 | device-curve |
| sg13g2_xnor2_1 A__B0 | 1.20 | 220 / 205.6 | -0.25 | -1.19 | -0.20 | -0.95 | +0.02 | -0.01 | -0.09 | -0.01 | linear |
| sg13g2_xnor2_1 A__B0 | 1.00 | 327.9 / 321.8 | -0.48 | -2.06 | -0.39 | -1.77 | -0.03 | -0.01 | -0.17 | -0.01 | linear |
| sg13g2_xnor2_1 A__B0 | 0.80 | 635.8 / 659.8 | -1.11 | -4.66 | -0.98 | -4.07 | -0.04 | -0.07 | -0.37 | -0.07 | linear |
| sg13g2_xnor2_1 A__B0 | 0.60 | 2291 / 2495 | -3.90 | -18.77 | -3.36 | -14.33 | -0.21 | +0.13 | -1.03 | +0.13 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.50 | 7703 / 8325 | -9.51 | -38.74 | -8.27 | -31.02 | -0.60 | +0.42 | -2.37 | +0.42 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.40 | 5.239e+04 / 5.668e+04 | -16.77 | -49.95 | -14.68 | -37.14 | -1.39 | +0.89 | -5.11 | +0.89 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.30 | 5.198e+05 / 6.37e+05 | -18.70 | -50.54 | -16.61 | -40.12 | -1.87 | +1.23 | -6.57 | +1.23 | device-curve |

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
| sg13g2_inv_1 | typ_1p00V_25C | 1 | 100 | 222 | 0 | 1, 0 | 1.8 |
| sg13g2_inv_1 | typ_0p80V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.0 |
| sg13g2_inv_1 | typ_0p60V_25C | 1 | 100 | 222 | 0 | 1, 0 | 1.9 |
| sg13g2_inv_1 | typ_0p50V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.0 |
| sg13g2_inv_1 | typ_0p40V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.5 |
| sg13g2_inv_1 | typ_0p30V_25C | 1 | 100 | 222 | 0 | 1, 0 | 2.2 |
| sg13g2_nand2_1 | typ_1p20V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.7 |
| sg13g2_nand2_1 | typ_1p00V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.5 |
| sg13g2_nand2_1 | typ_0p80V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.5 |
| sg13g2_nand2_1 | typ_0p60V_25C | 1 | 100 | 242 | 0 | 1, 0 | 3.7 |
| sg13g2_nand2_1 | typ_0p50V_25C | 1 | 100 | 242 | 1 | 1, 1 | 4.2 |
| sg13g2_nand2_1 | typ_0p40V_25C | 1 | 100 | 242 | 1 | 1, 1 | 4.4 |
| sg13g2_nand2_1 | typ_0p30V_25C | 1 | 100 | 242 | 1 | 1, 1 | 3.9 |
| sg13g2_nor3_1 | typ_1p20V_25C | 1 | 100 | 262 | 0 | 1, 0 | 6.8 |
| sg13g2_nor3_1 | typ_1p00V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.7 |
| sg13g2_nor3_1 | typ_0p80V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.5 |
| sg13g2_nor3_1 | typ_0p60V_25C | 1 | 100 | 262 | 0 | 1, 0 | 6.0 |
| sg13g2_nor3_1 | typ_0p50V_25C | 1 | 100 | 262 | 1 | 1, 1 | 7.2 |
| sg13g2_nor3_1 | typ_0p40V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.8 |
| sg13g2_nor3_1 | typ_0p30V_25C | 1 | 100 | 262 | 0 | 1, 0 | 5.7 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 1 | 100 | 302 | 0 | 1, 0 | 11.8 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 1 | 100 | 302 | 0 | 1, 0 | 12.0 |
| sg13g2_xnor2_1 | typ_0p80V_25C | 1 | 100 | 302 | 0 | 1, 0 | 10.1 |
| sg13g2_xnor2_1 | typ_0p60V_25C | 1 | 100 | 302 | 0 | 1, 0 | 10.2 |
| sg13g2_xnor2_1 | typ_0p50V_25C | 1 | 100 | 302 | 1 | 1, 1 | 10.9 |
| sg13g2_xnor2_1 | typ_0p40V_25C | 1 | 100 | 302 | 2 | 1, 1 | 11.6 |
| sg13g2_xnor2_1 | typ_0p30V_25C | 1 | 100 | 302 | 2 | 1, 1 | 10.3 |

2 shifted runs ended at a ratioed level more than 2% of the supply off their rail and count as settled because their output was past the far slew threshold and flat at the window's end; the furthest, sg13g2_nand2_1 A__B1 fall curve XN1 at typ_0p30V_25C, ended 2.02% of the supply off.
