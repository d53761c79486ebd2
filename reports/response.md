# Response models against full ngspice

Made by `make OUT=build/ci CONFIG=sweep ARCS=ci variation` on commit 7605a88, on 2026-12-21. Each arc's stage delay at its chain point is run in ngspice for 100 sampled shift vectors per arc and supply (the same vectors at every supply of a temperature) and for its tail vectors, and the same vectors go to three response models: linear (eq. 3, k in seconds per volt), log-linear (ln d linear in the shifts) and device-curve (each device's curve at -50, -10, 0, +10, +50, +100 and +150 mV, monotone cubic in ln d, summed over the devices in ln d). Errors are per sample, 100 (model - ngspice) / ngspice, the largest magnitude over both edges. The chosen model is the simplest that meets 5% on both the sampled and the tail vectors.

Tail vectors hold one device at a time at its RTN shift of upper tail probability 3e-07, (1 - q) / N for the largest N of the parameter file: 76.868 mV.

## Nominal gate (typ_1p20V_25C)

The linear model must meet 5% on every sampled vector, and where ngspice's change exceeds 2% of the nominal delay its change must lie within 10% of ngspice's.

| arc | edge | linear worst on sampled vectors (%) | vectors changing more than 2% | worst miss of the change (%) |
| --- | --- | ---: | ---: | ---: |
| sg13g2_inv_1 A | rise | -0.04 | 8 | 1.4 |
| sg13g2_inv_1 A | fall | -0.22 | 31 | 3.6 |
| sg13g2_nand2_1 A__B1 | rise | -0.05 | 7 | 1.9 |
| sg13g2_nand2_1 A__B1 | fall | -0.25 | 43 | 4.2 |
| sg13g2_nor3_1 A__B0_C0 | rise | -0.08 | 2 | 2.2 |
| sg13g2_nor3_1 A__B0_C0 | fall | -0.34 | 52 | 3.4 |
| sg13g2_xnor2_1 A__B0 | rise | -0.06 | 3 | 2.2 |
| sg13g2_xnor2_1 A__B0 | fall | -0.26 | 41 | 6.7 |

Every arc at the nominal supply meets the gate.

The gate fails the build on the fixed arcs sg13g2_inv_1 A, sg13g2_nand2_1 A__B1, sg13g2_nor3_1 A__B0_C0, sg13g2_xnor2_1 A__B0. On every other arc a miss leaves the arc's linear model out of the choice below, and the arc must stand in signoff/pending with its measured error.

## Worst error per model (%)

| arc | supply (V) | nominal rise / fall (ps) | linear sampled | linear tail | log-linear sampled | log-linear tail | device-curve sampled | device-curve tail | chosen |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| sg13g2_inv_1 A | 1.20 | 81.44 / 80.98 | -0.22 | -1.43 | -0.03 | -0.51 | +0.01 | -0.02 | linear |
| sg13g2_inv_1 A | 1.00 | 121.1 / 123.7 | -0.45 | -2.64 | -0.14 | -0.96 | -0.01 | +0.02 | linear |
| sg13g2_inv_1 A | 0.80 | 232.3 / 244.4 | -1.05 | -6.15 | -0.46 | -2.94 | -0.03 | +0.02 | log-linear |
| sg13g2_inv_1 A | 0.60 | 819.1 / 864.2 | -3.76 | -21.56 | -2.20 | -14.54 | -0.08 | -0.08 | device-curve |
| sg13g2_inv_1 A | 0.50 | 2698 / 2706 | -8.15 | -40.69 | -4.89 | -29.10 | -0.22 | +0.44 | device-curve |
| sg13g2_inv_1 A | 0.40 | 1.828e+04 / 1.727e+04 | -14.80 | -55.88 | -7.93 | -36.09 | +0.29 | +0.37 | device-curve |
| sg13g2_inv_1 A | 0.30 | 1.903e+05 / 1.98e+05 | -16.60 | -58.08 | -7.43 | -32.05 | -0.29 | +0.39 | device-curve |
| sg13g2_nand2_1 A__B1 | 1.20 | 103 / 121.1 | -0.25 | -1.27 | -0.09 | -0.66 | -0.02 | -0.00 | linear |
| sg13g2_nand2_1 A__B1 | 1.00 | 159.3 / 188.2 | -0.48 | -2.32 | -0.20 | -1.53 | -0.04 | -0.02 | linear |
| sg13g2_nand2_1 A__B1 | 0.80 | 325.9 / 385 | -1.14 | -5.58 | -0.62 | -4.68 | -0.09 | -0.06 | log-linear |
| sg13g2_nand2_1 A__B1 | 0.60 | 1293 / 1488 | -3.45 | -23.06 | -2.28 | -20.60 | -0.47 | +0.33 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.50 | 4712 / 5194 | -6.85 | -43.78 | -5.33 | -37.81 | -1.24 | +0.48 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.40 | 3.437e+04 / 3.803e+04 | -12.53 | -52.76 | -9.03 | -40.63 | -2.51 | +1.04 | device-curve |
| sg13g2_nand2_1 A__B1 | 0.30 | 3.359e+05 / 4.317e+05 | -12.86 | -53.15 | -9.72 | -40.31 | -2.89 | +1.28 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 1.20 | 231.1 / 149.1 | -0.34 | -1.04 | +0.13 | -0.83 | +0.03 | -0.03 | linear |
| sg13g2_nor3_1 A__B0_C0 | 1.00 | 346.8 / 240.3 | -0.40 | -1.87 | +0.23 | -1.51 | -0.04 | -0.02 | linear |
| sg13g2_nor3_1 A__B0_C0 | 0.80 | 662.8 / 497.4 | -1.14 | -4.03 | -0.25 | -3.61 | -0.06 | -0.04 | linear |
| sg13g2_nor3_1 A__B0_C0 | 0.60 | 2232 / 1826 | -2.92 | -13.57 | -0.84 | -12.22 | +0.21 | -0.11 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.50 | 6774 / 5701 | -5.73 | -28.64 | -2.12 | -23.71 | +0.46 | +0.69 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.40 | 3.934e+04 / 3.324e+04 | -12.55 | -49.01 | -6.21 | -38.94 | +0.81 | +0.57 | device-curve |
| sg13g2_nor3_1 A__B0_C0 | 0.30 | 3.737e+05 / 3.298e+05 | -21.77 | -54.74 | -7.83 | -39.68 | +0.85 | +0.64 | device-curve |
| sg13g2_xnor2_1 A__B0 | 1.20 | 243.1 / 227 | -0.26 | -1.17 | -0.21 | -0.94 | -0.10 | -0.01 | linear |
| sg13g2_xnor2_1 A__B0 | 1.00 | 370 / 362.8 | -0.49 | -2.07 | -0.40 | -1.78 | -0.18 | -0.01 | linear |
| sg13g2_xnor2_1 A__B0 | 0.80 | 727.4 / 754.7 | -1.11 | -4.66 | -0.98 | -4.07 | -0.37 | -0.08 | linear |
| sg13g2_xnor2_1 A__B0 | 0.60 | 2653 / 2877 | -3.86 | -18.62 | -3.36 | -14.19 | -1.03 | +0.14 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.50 | 9002 / 9705 | -9.35 | -38.44 | -8.13 | -30.77 | -2.33 | +0.41 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.40 | 6.157e+04 / 6.646e+04 | -16.50 | -49.65 | -14.48 | -37.24 | -4.97 | +0.92 | device-curve |
| sg13g2_xnor2_1 A__B0 | 0.30 | 5.994e+05 / 7.323e+05 | -18.49 | -50.35 | -16.45 | -40.26 | -6.42 | +1.25 | none |

Of 28 arcs and supplies, the chosen model is: linear 10, log-linear 2, device-curve 15, none 1.

Rows of signoff/pending that stand for these records (arcs and supplies where no model meets the bound, which get no worst-of-N figure, and arcs whose linear model misses the nominal gate): project:response_model:sg13g2_xnor2_1/A__B0/typ_0p30V_25C.

## Where the linear model breaks

Supplies from the highest down; a miss is a sampled vector beyond 5%.

| arc | first supply where the linear model misses | supplies where it misses |
| --- | --- | --- |
| sg13g2_inv_1 A | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |
| sg13g2_nand2_1 A__B1 | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |
| sg13g2_nor3_1 A__B0_C0 | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |
| sg13g2_xnor2_1 A__B0 | typ_0p50V_25C | typ_0p50V_25C, typ_0p40V_25C, typ_0p30V_25C |

## Large shifts (DR-19)

sg13g2_nor3_1 A__B0_C0, fall at typ_0p30V_25C, shift on XN0 alone (nominal 329.8 ns):

- +100 mV: 2578 ns, 7.82 times the nominal delay
- +150 mV: 9671 ns, 29.3 times the nominal delay

The record's 0 retried runs include any of these points that needed one.

## Runs

| cell | supply | arcs | vectors | runs | retried | model loads (main, retry) | ngspice CPU (s) |
| --- | --- | ---: | ---: | ---: | ---: | --- | ---: |
| sg13g2_inv_1 | typ_1p20V_25C | 1 | 100 | 222 | 0 | 1, 0 | 4.6 |
| sg13g2_inv_1 | typ_1p00V_25C | 1 | 100 | 222 | 0 | 1, 0 | 5.6 |
| sg13g2_inv_1 | typ_0p80V_25C | 1 | 100 | 222 | 0 | 1, 0 | 5.5 |
| sg13g2_inv_1 | typ_0p60V_25C | 1 | 100 | 222 | 0 | 1, 0 | 5.2 |
| sg13g2_inv_1 | typ_0p50V_25C | 1 | 100 | 222 | 0 | 1, 0 | 6.2 |
| sg13g2_inv_1 | typ_0p40V_25C | 1 | 100 | 222 | 0 | 1, 0 | 6.6 |
| sg13g2_inv_1 | typ_0p30V_25C | 1 | 100 | 222 | 1 | 1, 1 | 7.3 |
| sg13g2_nand2_1 | typ_1p20V_25C | 1 | 100 | 242 | 0 | 1, 0 | 8.7 |
| sg13g2_nand2_1 | typ_1p00V_25C | 1 | 100 | 242 | 0 | 1, 0 | 10.4 |
| sg13g2_nand2_1 | typ_0p80V_25C | 1 | 100 | 242 | 0 | 1, 0 | 9.5 |
| sg13g2_nand2_1 | typ_0p60V_25C | 1 | 100 | 242 | 0 | 1, 0 | 10.3 |
| sg13g2_nand2_1 | typ_0p50V_25C | 1 | 100 | 242 | 1 | 1, 1 | 11.3 |
| sg13g2_nand2_1 | typ_0p40V_25C | 1 | 100 | 242 | 1 | 1, 1 | 11.7 |
| sg13g2_nand2_1 | typ_0p30V_25C | 1 | 100 | 242 | 1 | 1, 1 | 10.8 |
| sg13g2_nor3_1 | typ_1p20V_25C | 1 | 100 | 262 | 0 | 1, 0 | 16.1 |
| sg13g2_nor3_1 | typ_1p00V_25C | 1 | 100 | 262 | 0 | 1, 0 | 15.4 |
| sg13g2_nor3_1 | typ_0p80V_25C | 1 | 100 | 262 | 0 | 1, 0 | 15.0 |
| sg13g2_nor3_1 | typ_0p60V_25C | 1 | 100 | 262 | 0 | 1, 0 | 15.3 |
| sg13g2_nor3_1 | typ_0p50V_25C | 1 | 100 | 262 | 1 | 1, 1 | 17.3 |
| sg13g2_nor3_1 | typ_0p40V_25C | 1 | 100 | 262 | 1 | 1, 1 | 16.8 |
| sg13g2_nor3_1 | typ_0p30V_25C | 1 | 100 | 262 | 0 | 1, 0 | 14.7 |
| sg13g2_xnor2_1 | typ_1p20V_25C | 1 | 100 | 302 | 0 | 1, 0 | 26.4 |
| sg13g2_xnor2_1 | typ_1p00V_25C | 1 | 100 | 302 | 0 | 1, 0 | 25.8 |
| sg13g2_xnor2_1 | typ_0p80V_25C | 1 | 100 | 302 | 0 | 1, 0 | 27.1 |
| sg13g2_xnor2_1 | typ_0p60V_25C | 1 | 100 | 302 | 0 | 1, 0 | 29.0 |
| sg13g2_xnor2_1 | typ_0p50V_25C | 1 | 100 | 302 | 3 | 1, 1 | 30.1 |
| sg13g2_xnor2_1 | typ_0p40V_25C | 1 | 100 | 302 | 2 | 1, 1 | 25.6 |
| sg13g2_xnor2_1 | typ_0p30V_25C | 1 | 100 | 302 | 2 | 1, 1 | 19.0 |

2 shifted runs ended at a ratioed level more than 2% of the supply off their rail and count as settled because their output was past the far slew threshold and flat at the window's end; the furthest, sg13g2_nand2_1 A__B1 fall curve XN1 at typ_0p30V_25C, ended 2.02% of the supply off.
