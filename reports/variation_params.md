# Variation parameters

Made by `make OUT=build/ci CONFIG=sweep ARCS=ci variation` at commit f7d6f51, on 2026-12-21. The parameters come from `config/variation.toml`, with the WID source `kit` and the RTN source `lognormal`. The kit gives no RTN data, so the RTN parameters of the papers apply to every device size unscaled.

## WID sigma per device size

Each term that the kit's mismatch section draws was set to plus and minus its sigma on a device of its own in the plain typical section, and its effect is half the change of the constant-current threshold at 50 mV drain bias. The prediction adds the effects in quadrature. The Monte Carlo deck holds 200 instances of every size, drawn by the kit's mismatch section with `.option seed=20261220`, and its spread must lie within the 99% interval of a spread from 200 draws, 0.872 to 1.130 times the prediction. The last column shows the ratio that the prediction without the length term would give. Values in mV.

| device (W/L µm) | temperature (C) | delvto | mobility | length | width | predicted | Monte Carlo | ratio | without length | result |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| sg13_lv_nmos 0.55/0.13 | 25 | 14.575 | 0.911 | 2.644 | 0.408 | 14.846 | 13.952 | 0.940 | 0.955 | pass |
| sg13_lv_nmos 0.64/0.13 | 25 | 13.513 | 0.824 | 2.585 | 0.353 | 13.787 | 14.196 | 1.030 | 1.048 | pass |
| sg13_lv_nmos 0.74/0.13 | 25 | 12.576 | 0.744 | 2.538 | 0.303 | 12.855 | 12.503 | 0.973 | 0.992 | pass |
| sg13_lv_nmos 0.74/0.15 | 25 | 11.717 | 0.695 | 2.404 | 0.291 | 11.985 | 11.601 | 0.968 | 0.988 | pass |
| sg13_lv_nmos 0.77/0.13 | 25 | 12.324 | 0.724 | 2.524 | 0.291 | 12.604 | 12.426 | 0.986 | 1.006 | pass |
| sg13_lv_nmos 2.22/0.13 ng=3 | 25 | 7.254 | 0.430 | 2.538 | 0.101 | 7.697 | 7.605 | 0.988 | 1.046 | pass |
| sg13_lv_nmos 5.92/0.13 ng=8 | 25 | 4.455 | 0.263 | 2.538 | 0.038 | 5.134 | 4.687 | 0.913 | 1.050 | pass |
| sg13_lv_pmos 0.84/0.13 | 25 | 6.671 | 0.567 | 0.142 | 0.305 | 6.703 | 7.037 | 1.050 | 1.050 | pass |
| sg13_lv_pmos 1.00/0.13 | 25 | 6.118 | 0.512 | 0.098 | 0.247 | 6.145 | 6.458 | 1.051 | 1.051 | pass |
| sg13_lv_pmos 1.12/0.13 | 25 | 5.788 | 0.490 | 0.072 | 0.217 | 5.813 | 6.006 | 1.033 | 1.033 | pass |
| sg13_lv_pmos 1.12/0.15 | 25 | 5.383 | 0.450 | 0.155 | 0.211 | 5.408 | 5.779 | 1.069 | 1.069 | pass |
| sg13_lv_pmos 3.36/0.13 ng=3 | 25 | 3.345 | 0.280 | 0.072 | 0.072 | 3.358 | 3.610 | 1.075 | 1.075 | pass |
| sg13_lv_pmos 8.96/0.13 ng=8 | 25 | 2.047 | 0.170 | 0.072 | 0.027 | 2.055 | 2.069 | 1.007 | 1.007 | pass |

On buf_8's output nMOS (sg13_lv_nmos 5.92/0.13 ng=8) the length term moves the threshold by 2.54 mV per sigma and carries 24% of the predicted variance. Without it the prediction is 4.46 mV against 5.13 mV.

## Sampler check

At 25 C each device class got 10,000 draws with seed 20261220 and the class's index, once with each RTN source (the file selects lognormal). The sum of WID and RTN is compared with its numerical convolution and the RTN part alone with its own distribution: the mean and the variance by their z scores, the Kolmogorov-Smirnov distance against its limit, and the count of draws below seven quantiles against the binomial interval, every test at a two-sided level of 1e-4. Sigma and mean in mV.

| device (W/L µm) | RTN | WID sigma | stated mean | stated sigma | mean z | variance z | KS of limit | quantiles | RTN alone KS of limit | result |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| sg13_lv_nmos 0.64/0.13 | lognormal | 13.787 | 1.290 | 13.862 | -1.14 | -0.77 | 0.33 | 7 of 7 | 0.35 | pass |
| sg13_lv_nmos 0.64/0.13 | traps | 13.787 | 1.160 | 13.868 | -1.23 | -0.84 | 0.34 | 7 of 7 | 0.41 | pass |
| sg13_lv_nmos 0.74/0.13 | lognormal | 12.855 | 1.290 | 12.935 | +0.33 | +0.73 | 0.24 | 7 of 7 | 0.28 | pass |
| sg13_lv_nmos 0.74/0.13 | traps | 12.855 | 1.160 | 12.942 | +0.30 | +0.66 | 0.25 | 7 of 7 | 0.25 | pass |
| sg13_lv_nmos 0.77/0.13 | lognormal | 12.604 | 1.290 | 12.686 | -0.22 | +0.76 | 0.28 | 7 of 7 | 0.30 | pass |
| sg13_lv_nmos 0.77/0.13 | traps | 12.604 | 1.160 | 12.692 | -0.37 | +0.52 | 0.29 | 7 of 7 | 0.62 | pass |
| sg13_lv_pmos 0.84/0.13 | lognormal | 6.703 | 1.290 | 6.856 | -0.70 | +1.11 | 0.35 | 7 of 7 | 0.26 | pass |
| sg13_lv_pmos 0.84/0.13 | traps | 6.703 | 1.160 | 6.868 | +0.12 | +1.26 | 0.20 | 7 of 7 | 0.48 | pass |
| sg13_lv_pmos 1.12/0.13 | lognormal | 5.813 | 1.290 | 5.989 | -1.03 | +0.70 | 0.31 | 7 of 7 | 0.32 | pass |
| sg13_lv_pmos 1.12/0.13 | traps | 5.813 | 1.160 | 6.003 | -0.08 | +1.41 | 0.27 | 7 of 7 | 0.26 | pass |

## Eq. 11 against a numerical convolution

The N-trap density of eq. 11 of the Takeuchi paper is compared with eq. 10 convolved with itself by eq. 7, on a trapezoid grid of x over Lambda with a step of 0.005 up to 60. The density must agree within 1e-4 of its peak and the survival function within 1% wherever it is at least 3e-7. The columns give each error as a share of its bound.

| N | peak | density error of bound | survival error of bound | smallest survival compared | result |
| ---: | ---: | ---: | ---: | ---: | --- |
| 1 | 1.0000 | 0.000 | 0.000 | 3e-07 | pass |
| 2 | 0.3679 | 0.000 | 0.000 | 3e-07 | pass |
| 3 | 0.2707 | 0.000 | 0.000 | 3e-07 | pass |
| 4 | 0.2240 | 0.034 | 0.000 | 3e-07 | pass |
| 5 | 0.1954 | 0.058 | 0.000 | 3e-07 | pass |
| 6 | 0.1755 | 0.080 | 0.001 | 3e-07 | pass |
| 7 | 0.1606 | 0.101 | 0.001 | 3e-07 | pass |
| 8 | 0.1490 | 0.123 | 0.001 | 3e-07 | pass |
| 9 | 0.1396 | 0.144 | 0.001 | 3e-07 | pass |
| 10 | 0.1318 | 0.165 | 0.001 | 3e-07 | pass |

## QQ data

Quantiles of the sampled shifts (WID and the file's RTN source) against the stated distribution, in mV. The record of `mutad sampler-check` holds 5 of its points here and all of them for the datasheet.

| device (W/L µm) | p 0.001 | p 0.01 | p 0.5 | p 0.99 | p 0.999 |
| --- | ---: | ---: | ---: | ---: | ---: |
| sg13_lv_nmos 0.64/0.13 | -40.85 / -41.48 | -31.34 / -30.92 | 1.34 / 1.28 | 33.10 / 33.60 | 44.26 / 44.32 |
| sg13_lv_nmos 0.74/0.13 | -37.61 / -38.61 | -28.95 / -28.76 | 1.31 / 1.28 | 32.09 / 31.45 | 41.34 / 41.49 |
| sg13_lv_nmos 0.77/0.13 | -36.61 / -37.84 | -27.64 / -28.18 | 1.18 / 1.28 | 31.62 / 30.87 | 39.86 / 40.72 |
| sg13_lv_pmos 0.84/0.13 | -19.78 / -19.70 | -14.40 / -14.54 | 1.17 / 1.26 | 17.63 / 17.44 | 22.21 / 23.36 |
| sg13_lv_pmos 1.12/0.13 | -16.81 / -16.98 | -12.56 / -12.49 | 1.19 / 1.25 | 15.60 / 15.48 | 20.89 / 20.98 |

## Shift vectors

Each cell gets its vectors at each temperature from the same seed, and every supply of that temperature takes the same vectors, as one die does. Largest shift in mV.

| cell | arcs | temperature (C) | transistors | vectors | largest shift |
| --- | --- | ---: | ---: | ---: | ---: |
| sg13g2_inv_1 | A | 25 | 2 | 100 | 31.07 |
| sg13g2_nand2_1 | A__B1 | 25 | 4 | 100 | 34.98 |
| sg13g2_nor3_1 | A__B0_C0 | 25 | 6 | 100 | 37.25 |
| sg13g2_xnor2_1 | A__B0 | 25 | 10 | 100 | 52.57 |
