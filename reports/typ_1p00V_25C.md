# Library at typ_1p00V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p00V_25C.toml`, which `make refine` generated (see `refine_typ_1p00V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.25 | -15.02 | 0.25 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.20 | -39.53 | 0.24 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.76 | +0.59 | 0.29 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.37 | +0.56 | 0.27 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.52 | -7.81 | 0.30 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.66 | -0.79 | 0.33 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -0.77 | -3.21 | 0.15 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.36 | +0.39 | 0.20 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.26 | -9.00 | 0.25 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.20 | -4.71 | 0.24 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.30 | +0.39 | 0.20 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -1.30 | -0.55 | 0.26 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.17 | -5.57 | 0.23 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.04 | -5.63 | 0.21 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | -1.02 | -0.95 | 0.20 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | -1.07 | -3.19 | 0.21 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.92 | -5.39 | 0.18 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.06 | -17.28 | 0.21 | no kit tables |
| sg13g2_nor3_1 | rise_transition | -0.69 | -3.21 | 0.14 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.46 | +0.79 | 0.29 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.62 | -2.79 | 0.32 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.49 | -2.63 | 0.30 | no kit tables |
| sg13g2_buf_8 | rise_transition | -1.13 | -1.83 | 0.23 | no kit tables |
| sg13g2_buf_8 | fall_transition | -0.91 | -1.37 | 0.18 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.06 | -2.64 | 0.21 | no kit tables |
| sg13g2_inv_1 | cell_fall | -0.98 | -2.53 | 0.20 | no kit tables |
| sg13g2_inv_1 | rise_transition | +0.84 | +0.23 | 0.11 | no kit tables |
| sg13g2_inv_1 | fall_transition | -0.51 | -10.59 | 0.10 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.43 | -1.72 | 0.29 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.20 | -1.79 | 0.24 | no kit tables |
| sg13g2_nand2_1 | rise_transition | -0.68 | -0.38 | 0.14 | no kit tables |
| sg13g2_nand2_1 | fall_transition | -0.63 | -8.76 | 0.13 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 827 | 65 | 0 | 0 | 1, 1, 1, 0 | 39, 3 |
| sg13g2_a221oi_1 | 21 | 3402 | 284 | 0 | 0 | 1, 1, 1, 0 | 248, 19 |
| sg13g2_mux2_1 | 6 | 754 | 68 | 0 | 0 | 1, 1, 1, 0 | 111, 8 |
| sg13g2_xnor2_1 | 4 | 526 | 48 | 0 | 0 | 1, 1, 1, 0 | 44, 4 |
| sg13g2_nor3_1 | 3 | 533 | 44 | 0 | 0 | 1, 1, 1, 0 | 25, 2 |
| sg13g2_buf_8 | 1 | 63 | 8 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_inv_1 | 1 | 308 | 21 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |
| sg13g2_nand2_1 | 2 | 438 | 32 | 0 | 0 | 1, 1, 1, 0 | 15, 1 |

Characterisation of the corner took 529 CPU seconds, ngspice and Python together.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.094 | 2.835 | 2.964 | 3.766 | 0.787 | - | - |
| sg13g2_o21ai_1 | A2 | 3.082 | 2.821 | 2.952 | 3.885 | 0.760 | - | - |
| sg13g2_o21ai_1 | B1 | 3.055 | 2.846 | 2.951 | 3.989 | 0.740 | - | - |
| sg13g2_a221oi_1 | A1 | 2.715 | 2.595 | 2.655 | 3.531 | 0.752 | - | - |
| sg13g2_a221oi_1 | A2 | 2.717 | 2.597 | 2.657 | 3.430 | 0.775 | - | - |
| sg13g2_a221oi_1 | B1 | 2.710 | 2.578 | 2.644 | 3.544 | 0.746 | - | - |
| sg13g2_a221oi_1 | B2 | 2.713 | 2.580 | 2.647 | 3.445 | 0.768 | - | - |
| sg13g2_a221oi_1 | C1 | 2.717 | 2.566 | 2.642 | 3.671 | 0.720 | - | - |
| sg13g2_mux2_1 | A0 | 2.532 | 2.459 | 2.495 | 3.450 | 0.723 | - | - |
| sg13g2_mux2_1 | A1 | 2.532 | 2.459 | 2.495 | 3.450 | 0.723 | - | - |
| sg13g2_mux2_1 | S | 4.570 | 4.429 | 4.499 | 5.974 | 0.753 | - | - |
| sg13g2_xnor2_1 | A | 4.906 | 4.762 | 4.834 | 5.630 | 0.859 | - | - |
| sg13g2_xnor2_1 | B | 4.727 | 4.681 | 4.704 | 5.350 | 0.879 | - | - |
| sg13g2_nor3_1 | A | 2.762 | 2.653 | 2.708 | 3.597 | 0.753 | - | - |
| sg13g2_nor3_1 | B | 2.755 | 2.617 | 2.686 | 3.613 | 0.743 | - | - |
| sg13g2_nor3_1 | C | 2.749 | 2.606 | 2.677 | 3.736 | 0.717 | - | - |
| sg13g2_buf_8 | A | 7.224 | 6.835 | 7.030 | 9.453 | 0.744 | - | - |
| sg13g2_inv_1 | A | 2.727 | 2.590 | 2.658 | 3.671 | 0.724 | - | - |
| sg13g2_nand2_1 | A | 2.716 | 2.586 | 2.651 | 3.670 | 0.722 | - | - |
| sg13g2_nand2_1 | B | 2.718 | 2.589 | 2.653 | 3.565 | 0.744 | - | - |

Median over the 20 pins: 0.745 of the whole-swing charge; the kit ships no tables at this corner.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.094 | 2.795 to 3.546 | 5.76 ns, 1 fF | 2.835 | 2.623 to 3.351 | 5.76 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.082 | 2.551 to 3.611 | 5.76 ns, 1 fF | 2.821 | 2.524 to 2.995 | 5.76 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 3.049 | 2.589 to 3.440 | 5.76 ns, 1 fF | 2.844 | 2.398 to 3.129 | 5.76 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 3.049 | 2.713 to 3.353 | 5.76 ns, 1 fF | 2.843 | 2.405 to 3.126 | 5.76 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 3.055 | 2.608 to 3.472 | 5.76 ns, 1 fF | 2.846 | 2.453 to 3.116 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.715 | 2.559 to 2.870 | 5.76 ns, 1 fF | 2.595 | 2.362 to 2.972 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.714 | 2.543 to 2.875 | 5.76 ns, 1 fF | 2.595 | 2.361 to 2.994 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.713 | 2.544 to 2.874 | 5.76 ns, 1 fF | 2.595 | 2.389 to 2.994 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.717 | 2.521 to 3.145 | 5.76 ns, 1 fF | 2.597 | 2.448 to 2.972 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.716 | 2.502 to 3.146 | 5.76 ns, 1 fF | 2.597 | 2.447 to 2.994 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.717 | 2.502 to 3.146 | 5.76 ns, 1 fF | 2.597 | 2.452 to 2.993 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.710 | 2.404 to 2.914 | 5.76 ns, 1 fF | 2.578 | 2.283 to 3.086 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.706 | 2.368 to 2.924 | 5.76 ns, 1 fF | 2.565 | 2.260 to 3.068 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.707 | 2.369 to 2.923 | 5.76 ns, 1 fF | 2.565 | 2.288 to 3.049 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.713 | 2.404 to 3.166 | 5.76 ns, 1 fF | 2.580 | 2.369 to 3.060 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.710 | 2.368 to 3.171 | 5.76 ns, 1 fF | 2.567 | 2.346 to 3.043 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.711 | 2.368 to 3.170 | 5.76 ns, 1 fF | 2.567 | 2.351 to 3.032 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.717 | 2.268 to 3.014 | 5.76 ns, 1 fF | 2.566 | 2.273 to 2.897 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.714 | 2.227 to 3.030 | 5.76 ns, 1 fF | 2.558 | 2.250 to 2.862 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.713 | 2.230 to 3.028 | 5.76 ns, 1 fF | 2.558 | 2.305 to 2.805 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.714 | 2.263 to 3.030 | 5.76 ns, 1 fF | 2.560 | 2.270 to 2.863 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.710 | 2.224 to 3.045 | 5.76 ns, 1 fF | 2.552 | 2.248 to 2.833 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.710 | 2.228 to 3.043 | 5.76 ns, 1 fF | 2.552 | 2.304 to 2.782 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.713 | 2.267 to 3.028 | 5.76 ns, 1 fF | 2.560 | 2.326 to 2.806 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.710 | 2.228 to 3.043 | 5.76 ns, 1 fF | 2.552 | 2.303 to 2.782 | 5.76 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.710 | 2.231 to 3.042 | 5.76 ns, 1 fF | 2.552 | 2.338 to 2.751 | 5.76 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.525 | 2.180 to 2.726 | 5.76 ns, 1 fF | 2.459 | 2.095 to 2.677 | 5.76 ns, 3.8 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.532 | 2.129 to 2.757 | 5.76 ns, 1 fF | 2.453 | 2.139 to 2.644 | 5.76 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.525 | 2.179 to 2.726 | 5.76 ns, 1 fF | 2.459 | 2.096 to 2.677 | 5.76 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.532 | 2.127 to 2.757 | 5.76 ns, 1 fF | 2.453 | 2.138 to 2.644 | 5.76 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 4.570 | 4.124 to 5.159 | 5.76 ns, 1 fF | 4.429 | 4.031 to 5.112 | 5.76 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 4.523 | 4.057 to 4.804 | 5.76 ns, 1 fF | 4.393 | 3.993 to 4.764 | 5.76 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 4.830 | 4.481 to 5.394 | 5.76 ns, 1 fF | 4.762 | 4.358 to 5.295 | 5.76 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 4.906 | 4.460 to 5.334 | 5.76 ns, 1 fF | 4.684 | 4.405 to 4.996 | 5.76 ns, 12.2 fF |
| sg13g2_xnor2_1 | B__A0 | 4.727 | 4.095 to 5.192 | 5.76 ns, 1 fF | 4.217 | 3.757 to 4.504 | 5.76 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.150 | 3.706 to 4.323 | 5.76 ns, 1 fF | 4.681 | 4.165 to 5.048 | 5.76 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.762 | 2.576 to 2.964 | 5.76 ns, 1 fF | 2.653 | 2.422 to 3.165 | 5.76 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.755 | 2.369 to 3.016 | 5.76 ns, 1 fF | 2.617 | 2.320 to 3.145 | 5.76 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.749 | 2.218 to 3.106 | 5.76 ns, 1 fF | 2.606 | 2.276 to 2.880 | 5.76 ns, 1 fF |
| sg13g2_buf_8 | A | 7.224 | 6.681 to 7.673 | 5.76 ns, 1 fF | 6.835 | 6.372 to 7.452 | 5.76 ns, 1 fF |
| sg13g2_inv_1 | A | 2.727 | 2.304 to 3.017 | 5.76 ns, 1 fF | 2.590 | 2.265 to 3.098 | 5.76 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.716 | 2.342 to 2.953 | 5.76 ns, 1 fF | 2.586 | 2.190 to 3.058 | 5.76 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.718 | 2.446 to 3.182 | 5.76 ns, 1 fF | 2.589 | 2.390 to 2.930 | 5.76 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (5.76 ns).

## Driver waveforms

16 rows per edge from 0.0123 ns to 5.76 ns, 9 of them added between base slews, after 6 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.092 of the bound (sg13g2_nor3_1 A__B0_C0 load 1 fF at 0.1125 ns). The generator took 23 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0123 | 0.4347 | -0.715 | -0.668 | -0.592 | -0.442 | +0.000 | +0.558 | +0.891 | +1.199 | +1.592 |
| rise | 0.4974 | 78.53 | -0.972 | -0.832 | -0.683 | -0.474 | +0.000 | +0.526 | +0.820 | +1.087 | +1.425 |
| rise | 5.76 | 925.7 | -0.996 | -0.843 | -0.688 | -0.475 | +0.000 | +0.525 | +0.818 | +1.084 | +1.420 |
| fall | 0.0123 | 0.9746 | -0.779 | -0.723 | -0.638 | -0.474 | +0.000 | +0.526 | +0.793 | +1.025 | +1.312 |
| fall | 0.4974 | 96.99 | -1.013 | -0.870 | -0.717 | -0.497 | +0.000 | +0.503 | +0.746 | +0.955 | +1.212 |
| fall | 5.76 | 1137 | -1.038 | -0.881 | -0.722 | -0.498 | +0.000 | +0.502 | +0.744 | +0.952 | +1.208 |
