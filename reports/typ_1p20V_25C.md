# Nominal library at typ_1p20V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p20V_25C.toml`, which `make refine` generated (see `refine_typ_1p20V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's typ_1p20V_25C tables, from signoff's `models/reference.typ_1p20V_25C.csv`, and the same figures with signoff's arcs items are in `errors_typ_1p20V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.90 | -1.71 | 0.38 | 2.98 |
| sg13g2_o21ai_1 | cell_fall | -1.55 | -2.00 | 0.31 | 4.36 |
| sg13g2_o21ai_1 | rise_transition | -1.36 | -1.40 | 0.27 | 2.01 |
| sg13g2_o21ai_1 | fall_transition | -1.19 | -1.25 | 0.24 | 2.50 |
| sg13g2_a221oi_1 | cell_rise | -1.11 | -3.90 | 0.22 | 2.55 |
| sg13g2_a221oi_1 | cell_fall | -1.79 | -4.99 | 0.36 | 1.97 |
| sg13g2_a221oi_1 | rise_transition | -0.87 | -2.08 | 0.17 | 2.48 |
| sg13g2_a221oi_1 | fall_transition | -1.07 | -1.53 | 0.21 | 1.66 |
| sg13g2_mux2_1 | cell_rise | -1.35 | -5.78 | 0.27 | 1.08 |
| sg13g2_mux2_1 | cell_fall | -1.22 | -4.35 | 0.24 | 2.03 |
| sg13g2_mux2_1 | rise_transition | +0.77 | +0.79 | 0.15 | 1.61 |
| sg13g2_mux2_1 | fall_transition | -1.47 | -0.85 | 0.29 | 2.25 |
| sg13g2_xnor2_1 | cell_rise | -1.88 | -3.73 | 0.38 | 1.57 |
| sg13g2_xnor2_1 | cell_fall | -2.13 | -3.56 | 0.43 | 1.93 |
| sg13g2_xnor2_1 | rise_transition | -1.79 | -3.05 | 0.36 | 0.86 |
| sg13g2_xnor2_1 | fall_transition | -1.49 | -1.89 | 0.30 | 1.82 |
| sg13g2_nor3_1 | cell_rise | -1.20 | -1.97 | 0.24 | 1.66 |
| sg13g2_nor3_1 | cell_fall | -1.74 | -1.71 | 0.35 | 2.36 |
| sg13g2_nor3_1 | rise_transition | -0.64 | -2.18 | 0.13 | 0.60 |
| sg13g2_nor3_1 | fall_transition | -1.00 | -0.69 | 0.20 | 2.19 |
| sg13g2_buf_8 | cell_rise | -1.99 | -2.61 | 0.40 | 7.63 |
| sg13g2_buf_8 | cell_fall | -1.90 | -2.59 | 0.38 | 8.23 |
| sg13g2_buf_8 | rise_transition | -1.83 | -0.49 | 0.25 | 10.62 |
| sg13g2_buf_8 | fall_transition | -0.96 | -0.58 | 0.19 | 11.28 |
| sg13g2_inv_1 | cell_rise | -0.92 | -4.98 | 0.18 | 3.18 |
| sg13g2_inv_1 | cell_fall | -0.89 | -4.21 | 0.18 | 2.70 |
| sg13g2_inv_1 | rise_transition | -0.58 | -1.32 | 0.12 | 3.12 |
| sg13g2_inv_1 | fall_transition | -0.57 | -1.22 | 0.11 | 2.82 |
| sg13g2_nand2_1 | cell_rise | -1.05 | -10.55 | 0.21 | 3.04 |
| sg13g2_nand2_1 | cell_fall | -0.89 | -10.74 | 0.18 | 1.92 |
| sg13g2_nand2_1 | rise_transition | -0.72 | -1.69 | 0.14 | 3.04 |
| sg13g2_nand2_1 | fall_transition | -0.48 | -2.20 | 0.10 | 1.61 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 656 | 54 | 0 | 0 | 1, 1, 1, 0 | 28, 3 |
| sg13g2_a221oi_1 | 21 | 2812 | 240 | 0 | 0 | 1, 1, 1, 0 | 190, 16 |
| sg13g2_mux2_1 | 6 | 537 | 57 | 0 | 0 | 1, 1, 1, 0 | 66, 6 |
| sg13g2_xnor2_1 | 4 | 410 | 39 | 0 | 0 | 1, 1, 1, 0 | 29, 3 |
| sg13g2_nor3_1 | 3 | 455 | 37 | 0 | 0 | 1, 1, 1, 0 | 19, 2 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 3, 1 |
| sg13g2_inv_1 | 1 | 180 | 14 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_nand2_1 | 2 | 380 | 30 | 0 | 0 | 1, 1, 1, 0 | 11, 1 |

Characterisation of the corner took 382 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at typ_1p20V_25C: 2.07%.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.273 | 3.056 | 3.165 | 3.898 | 0.812 | 3.372 | 0.939 |
| sg13g2_o21ai_1 | A2 | 3.261 | 2.901 | 3.081 | 4.006 | 0.769 | 3.341 | 0.922 |
| sg13g2_o21ai_1 | B1 | 3.125 | 2.951 | 3.038 | 4.098 | 0.741 | 3.210 | 0.946 |
| sg13g2_a221oi_1 | A1 | 2.756 | 2.751 | 2.754 | 3.625 | 0.760 | 2.967 | 0.928 |
| sg13g2_a221oi_1 | A2 | 2.907 | 2.755 | 2.831 | 3.535 | 0.801 | 3.002 | 0.943 |
| sg13g2_a221oi_1 | B1 | 2.753 | 2.736 | 2.744 | 3.636 | 0.755 | 2.925 | 0.938 |
| sg13g2_a221oi_1 | B2 | 2.903 | 2.740 | 2.821 | 3.548 | 0.795 | 3.021 | 0.934 |
| sg13g2_a221oi_1 | C1 | 2.771 | 2.630 | 2.700 | 3.750 | 0.720 | 2.856 | 0.946 |
| sg13g2_mux2_1 | A0 | 2.622 | 2.551 | 2.587 | 3.524 | 0.734 | 2.781 | 0.930 |
| sg13g2_mux2_1 | A1 | 2.622 | 2.551 | 2.587 | 3.524 | 0.734 | 2.885 | 0.897 |
| sg13g2_mux2_1 | S | 4.840 | 4.737 | 4.789 | 6.130 | 0.781 | 5.050 | 0.948 |
| sg13g2_xnor2_1 | A | 5.145 | 5.081 | 5.113 | 5.811 | 0.880 | 5.622 | 0.910 |
| sg13g2_xnor2_1 | B | 4.890 | 4.940 | 4.915 | 5.463 | 0.900 | 5.088 | 0.966 |
| sg13g2_nor3_1 | A | 2.816 | 2.883 | 2.849 | 3.694 | 0.771 | 3.011 | 0.946 |
| sg13g2_nor3_1 | B | 2.808 | 2.798 | 2.803 | 3.706 | 0.756 | 3.022 | 0.927 |
| sg13g2_nor3_1 | C | 2.803 | 2.660 | 2.731 | 3.817 | 0.716 | 2.899 | 0.942 |
| sg13g2_buf_8 | A | 7.502 | 7.182 | 7.342 | 9.690 | 0.758 | 8.566 | 0.857 |
| sg13g2_inv_1 | A | 2.782 | 2.674 | 2.728 | 3.749 | 0.728 | 2.867 | 0.951 |
| sg13g2_nand2_1 | A | 2.761 | 2.669 | 2.715 | 3.749 | 0.724 | 2.886 | 0.941 |
| sg13g2_nand2_1 | B | 2.909 | 2.672 | 2.790 | 3.656 | 0.763 | 2.978 | 0.937 |

Median over the 20 pins: 0.759 of the whole-swing charge and 0.939 of the kit's capacitance.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.273 | 2.918 to 3.689 | 2.507 ns, 1 fF | 3.056 | 2.753 to 3.466 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.261 | 2.675 to 3.817 | 2.507 ns, 1 fF | 2.901 | 2.678 to 3.071 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 3.112 | 2.755 to 3.555 | 2.507 ns, 1 fF | 2.948 | 2.599 to 3.264 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 3.111 | 2.850 to 3.466 | 2.507 ns, 1 fF | 2.949 | 2.603 to 3.260 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 3.125 | 2.773 to 3.615 | 2.507 ns, 1 fF | 2.951 | 2.661 to 3.235 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.756 | 2.631 to 2.963 | 2.507 ns, 1 fF | 2.749 | 2.479 to 3.163 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.756 | 2.622 to 2.971 | 2.507 ns, 1 fF | 2.751 | 2.478 to 3.190 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.755 | 2.623 to 2.970 | 2.507 ns, 1 fF | 2.751 | 2.499 to 3.176 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.907 | 2.596 to 3.241 | 2.507 ns, 1 fF | 2.752 | 2.554 to 3.139 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.906 | 2.585 to 3.242 | 2.507 ns, 1 fF | 2.755 | 2.552 to 3.166 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.906 | 2.585 to 3.242 | 2.507 ns, 1 fF | 2.755 | 2.557 to 3.158 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.753 | 2.500 to 3.028 | 2.507 ns, 1 fF | 2.736 | 2.408 to 3.179 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.747 | 2.457 to 3.054 | 2.507 ns, 1 fF | 2.707 | 2.383 to 3.143 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.747 | 2.458 to 3.053 | 2.507 ns, 1 fF | 2.707 | 2.404 to 3.127 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.903 | 2.504 to 3.282 | 2.507 ns, 1 fF | 2.740 | 2.483 to 3.142 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.898 | 2.465 to 3.297 | 2.507 ns, 1 fF | 2.710 | 2.457 to 3.110 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.898 | 2.465 to 3.296 | 2.507 ns, 1 fF | 2.710 | 2.462 to 3.101 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.771 | 2.375 to 3.209 | 2.507 ns, 1 fF | 2.630 | 2.428 to 2.908 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.767 | 2.326 to 3.250 | 2.507 ns, 1 fF | 2.615 | 2.404 to 2.858 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.767 | 2.329 to 3.247 | 2.507 ns, 1 fF | 2.615 | 2.435 to 2.824 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.767 | 2.361 to 3.249 | 2.507 ns, 1 fF | 2.618 | 2.421 to 2.859 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.763 | 2.317 to 3.287 | 2.507 ns, 1 fF | 2.605 | 2.399 to 2.819 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.763 | 2.320 to 3.284 | 2.507 ns, 1 fF | 2.605 | 2.429 to 2.792 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.766 | 2.364 to 3.246 | 2.507 ns, 1 fF | 2.618 | 2.451 to 2.826 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.763 | 2.320 to 3.284 | 2.507 ns, 1 fF | 2.605 | 2.429 to 2.792 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.763 | 2.323 to 3.280 | 2.507 ns, 1 fF | 2.605 | 2.450 to 2.774 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.604 | 2.283 to 2.848 | 2.507 ns, 1 fF | 2.551 | 2.238 to 2.730 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.622 | 2.230 to 2.890 | 2.507 ns, 2.4 fF | 2.540 | 2.271 to 2.705 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.604 | 2.284 to 2.848 | 2.507 ns, 1 fF | 2.551 | 2.238 to 2.730 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.622 | 2.230 to 2.890 | 2.507 ns, 1 fF | 2.540 | 2.270 to 2.705 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 4.840 | 4.295 to 5.357 | 2.507 ns, 1 fF | 4.737 | 4.244 to 5.269 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 4.730 | 4.260 to 4.977 | 2.507 ns, 1 fF | 4.641 | 4.243 to 4.933 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 5.089 | 4.652 to 5.566 | 2.507 ns, 1 fF | 5.081 | 4.620 to 5.479 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 5.145 | 4.683 to 5.501 | 2.507 ns, 1 fF | 4.941 | 4.618 to 5.182 | 2.507 ns, 6.6 fF |
| sg13g2_xnor2_1 | B__A0 | 4.890 | 4.300 to 5.358 | 2.507 ns, 1 fF | 4.320 | 3.997 to 4.583 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.256 | 3.894 to 4.441 | 2.507 ns, 1 fF | 4.940 | 4.430 to 5.250 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.816 | 2.664 to 3.097 | 2.507 ns, 1 fF | 2.883 | 2.536 to 3.305 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.808 | 2.480 to 3.196 | 2.507 ns, 1 fF | 2.798 | 2.446 to 3.198 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.803 | 2.316 to 3.361 | 2.507 ns, 1 fF | 2.660 | 2.434 to 2.868 | 2.507 ns, 1 fF |
| sg13g2_buf_8 | A | 7.502 | 6.902 to 8.016 | 2.507 ns, 64.8 fF | 7.182 | 6.689 to 7.729 | 2.507 ns, 39 fF |
| sg13g2_inv_1 | A | 2.782 | 2.482 to 3.165 | 2.507 ns, 1 fF | 2.674 | 2.468 to 3.154 | 2.507 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.761 | 2.483 to 3.052 | 2.507 ns, 1 fF | 2.669 | 2.373 to 3.171 | 2.507 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.909 | 2.536 to 3.296 | 2.507 ns, 1 fF | 2.672 | 2.517 to 3.020 | 2.507 ns, 1 fF |

## Lookups beyond the last slew index

These cells' slowest output transition at the last load (0.3 pF) passes the last slew index (2.5074 ns), so a stage that such a cell drives is looked up beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation of the written table. This is a listed figure, not a gate; the share of bound is the error over 5% or 2 ps.

| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | Worst share of bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A2__A10_B11 (rise_transition) | 3.056 | 1.22 | +0.34 | +0.54 | -0.58 | -0.25 | 0.12 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 (rise_transition) | 3.794 | 1.51 | +0.70 | +2.72 | -1.21 | +0.56 | 0.54 |
| sg13g2_xnor2_1 | B__A0 (rise_transition) | 2.654 | 1.06 | +0.17 | +0.21 | -0.25 | -0.06 | 0.05 |
| sg13g2_nor3_1 | C__A0_B0 (rise_transition) | 3.764 | 1.50 | +0.79 | +3.33 | -1.49 | +0.71 | 0.67 |

The 4 points took 0 retries and 2 CPU seconds.

## Driver waveforms

10 rows per edge from 0.0186 ns to 2.507 ns, 3 of them added between base slews, after 6 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.100 of the bound (sg13g2_nor3_1 A__B0_C0 load 1 fF at 0.02348 ns). The generator took 11 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0186 | 2.656 | -0.785 | -0.717 | -0.616 | -0.450 | +0.000 | +0.550 | +0.879 | +1.185 | +1.578 |
| rise | 0.3294 | 72.49 | -0.970 | -0.828 | -0.678 | -0.469 | +0.000 | +0.531 | +0.839 | +1.125 | +1.489 |
| rise | 2.507 | 562.1 | -0.989 | -0.837 | -0.682 | -0.470 | +0.000 | +0.530 | +0.837 | +1.121 | +1.484 |
| fall | 0.0186 | 4.001 | -0.843 | -0.772 | -0.664 | -0.482 | +0.000 | +0.518 | +0.780 | +1.007 | +1.290 |
| fall | 0.3294 | 94.47 | -1.009 | -0.868 | -0.716 | -0.496 | +0.000 | +0.504 | +0.754 | +0.970 | +1.238 |
| fall | 2.507 | 727.8 | -1.030 | -0.878 | -0.719 | -0.497 | +0.000 | +0.503 | +0.752 | +0.967 | +1.235 |
