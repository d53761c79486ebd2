# Library at typ_0p60V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p60V_25C.toml`, which `make refine` generated (see `refine_typ_0p60V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -2.22 | -119.01 | 0.44 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.50 | -78.00 | 0.30 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.15 | +7.25 | 0.23 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | -1.23 | -34.80 | 0.25 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.46 | -68.84 | 0.29 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.78 | -59.34 | 0.36 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -1.89 | -25.44 | 0.38 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | -1.69 | -50.92 | 0.34 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.44 | -86.31 | 0.29 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.49 | -80.82 | 0.30 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.57 | +21.51 | 0.31 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.19 | +7.84 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.97 | -77.74 | 0.39 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.52 | -78.35 | 0.30 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | -1.19 | -19.17 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.09 | +9.64 | 0.22 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.95 | -22.09 | 0.19 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.44 | -28.27 | 0.29 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.63 | +150.54 | 0.13 | no kit tables |
| sg13g2_nor3_1 | fall_transition | -1.70 | -11.64 | 0.34 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.18 | -65.67 | 0.24 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.29 | -64.56 | 0.26 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.14 | +2.17 | 0.23 | no kit tables |
| sg13g2_buf_8 | fall_transition | +1.11 | +2.13 | 0.22 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.23 | -11.66 | 0.25 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.10 | -11.53 | 0.22 | no kit tables |
| sg13g2_inv_1 | rise_transition | -0.58 | -2.06 | 0.12 | no kit tables |
| sg13g2_inv_1 | fall_transition | -0.65 | -4.25 | 0.13 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.71 | -84.99 | 0.34 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.43 | -119.26 | 0.29 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.13 | +1.57 | 0.23 | no kit tables |
| sg13g2_nand2_1 | fall_transition | -0.94 | -20.32 | 0.19 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 714 | 58 | 0 | 0 | 1, 1, 1, 0 | 38, 3 |
| sg13g2_a221oi_1 | 21 | 2504 | 240 | 0 | 0 | 1, 1, 1, 0 | 180, 16 |
| sg13g2_mux2_1 | 6 | 522 | 54 | 0 | 0 | 1, 1, 1, 0 | 72, 6 |
| sg13g2_xnor2_1 | 4 | 372 | 35 | 0 | 0 | 1, 1, 1, 0 | 33, 3 |
| sg13g2_nor3_1 | 3 | 369 | 35 | 0 | 0 | 1, 1, 1, 0 | 23, 2 |
| sg13g2_buf_8 | 1 | 63 | 8 | 0 | 0 | 1, 1, 1, 0 | 3, 1 |
| sg13g2_inv_1 | 1 | 208 | 15 | 0 | 0 | 1, 1, 1, 0 | 4, 0 |
| sg13g2_nand2_1 | 2 | 338 | 26 | 0 | 0 | 1, 1, 1, 0 | 11, 1 |

Characterisation of the corner took 396 CPU seconds, ngspice and Python together.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 2.624 | 2.372 | 2.498 | 3.313 | 0.754 | - | - |
| sg13g2_o21ai_1 | A2 | 2.622 | 2.482 | 2.552 | 3.460 | 0.738 | - | - |
| sg13g2_o21ai_1 | B1 | 2.689 | 2.485 | 2.587 | 3.593 | 0.720 | - | - |
| sg13g2_a221oi_1 | A1 | 2.455 | 2.257 | 2.356 | 3.206 | 0.735 | - | - |
| sg13g2_a221oi_1 | A2 | 2.345 | 2.258 | 2.301 | 3.080 | 0.747 | - | - |
| sg13g2_a221oi_1 | B1 | 2.453 | 2.233 | 2.343 | 3.227 | 0.726 | - | - |
| sg13g2_a221oi_1 | B2 | 2.344 | 2.234 | 2.289 | 3.103 | 0.738 | - | - |
| sg13g2_a221oi_1 | C1 | 2.454 | 2.300 | 2.377 | 3.384 | 0.702 | - | - |
| sg13g2_mux2_1 | A0 | 2.260 | 2.143 | 2.202 | 3.180 | 0.692 | - | - |
| sg13g2_mux2_1 | A1 | 2.260 | 2.143 | 2.202 | 3.179 | 0.692 | - | - |
| sg13g2_mux2_1 | S | 3.974 | 3.756 | 3.865 | 5.436 | 0.711 | - | - |
| sg13g2_xnor2_1 | A | 4.306 | 4.069 | 4.187 | 5.033 | 0.832 | - | - |
| sg13g2_xnor2_1 | B | 4.213 | 4.036 | 4.125 | 4.935 | 0.836 | - | - |
| sg13g2_nor3_1 | A | 2.495 | 2.240 | 2.368 | 3.268 | 0.725 | - | - |
| sg13g2_nor3_1 | B | 2.493 | 2.237 | 2.365 | 3.293 | 0.718 | - | - |
| sg13g2_nor3_1 | C | 2.489 | 2.344 | 2.417 | 3.444 | 0.702 | - | - |
| sg13g2_buf_8 | A | 6.293 | 5.829 | 6.061 | 8.593 | 0.705 | - | - |
| sg13g2_inv_1 | A | 2.457 | 2.306 | 2.382 | 3.384 | 0.704 | - | - |
| sg13g2_nand2_1 | A | 2.454 | 2.303 | 2.378 | 3.384 | 0.703 | - | - |
| sg13g2_nand2_1 | B | 2.345 | 2.305 | 2.325 | 3.249 | 0.716 | - | - |

Median over the 20 pins: 0.719 of the whole-swing charge; the kit ships no tables at this corner.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 2.624 | 2.544 to 2.740 | 33.1 ns, 64.8 fF | 2.372 | 2.320 to 2.525 | 33.1 ns, 64.8 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 2.622 | 2.433 to 2.740 | 33.1 ns, 64.8 fF | 2.482 | 2.306 to 2.534 | 33.1 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 2.688 | 2.392 to 2.763 | 33.1 ns, 1 fF | 2.485 | 2.201 to 2.556 | 33.1 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 2.688 | 2.499 to 2.745 | 33.1 ns, 1 fF | 2.484 | 2.204 to 2.555 | 33.1 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 2.689 | 2.403 to 2.764 | 33.1 ns, 1 fF | 2.485 | 2.224 to 2.556 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.455 | 2.357 to 2.480 | 33.1 ns, 1 fF | 2.257 | 2.169 to 2.345 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.454 | 2.350 to 2.481 | 33.1 ns, 1 fF | 2.257 | 2.169 to 2.345 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.454 | 2.350 to 2.480 | 33.1 ns, 1 fF | 2.257 | 2.187 to 2.345 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.345 | 2.301 to 2.449 | 33.1 ns, 39 fF | 2.258 | 2.211 to 2.345 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.344 | 2.292 to 2.449 | 33.1 ns, 39 fF | 2.258 | 2.210 to 2.345 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.344 | 2.292 to 2.449 | 33.1 ns, 23.4 fF | 2.258 | 2.215 to 2.345 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.453 | 2.274 to 2.485 | 33.1 ns, 1 fF | 2.233 | 2.122 to 2.349 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.452 | 2.252 to 2.485 | 33.1 ns, 1 fF | 2.232 | 2.107 to 2.348 | 33.1 ns, 64.8 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.452 | 2.253 to 2.485 | 33.1 ns, 1 fF | 2.232 | 2.125 to 2.349 | 33.1 ns, 64.8 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.344 | 2.256 to 2.449 | 33.1 ns, 64.8 fF | 2.234 | 2.164 to 2.349 | 33.1 ns, 39 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.343 | 2.235 to 2.449 | 33.1 ns, 64.8 fF | 2.233 | 2.148 to 2.349 | 33.1 ns, 64.8 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.343 | 2.236 to 2.449 | 33.1 ns, 64.8 fF | 2.233 | 2.153 to 2.349 | 33.1 ns, 64.8 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.454 | 2.165 to 2.495 | 33.1 ns, 1 fF | 2.300 | 2.070 to 2.383 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.453 | 2.141 to 2.494 | 33.1 ns, 1 fF | 2.299 | 2.056 to 2.382 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.453 | 2.143 to 2.494 | 33.1 ns, 1 fF | 2.300 | 2.114 to 2.363 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.453 | 2.157 to 2.494 | 33.1 ns, 1 fF | 2.299 | 2.066 to 2.382 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.451 | 2.136 to 2.494 | 33.1 ns, 1 fF | 2.298 | 2.053 to 2.381 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.451 | 2.138 to 2.494 | 33.1 ns, 1 fF | 2.299 | 2.111 to 2.362 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.453 | 2.158 to 2.494 | 33.1 ns, 1 fF | 2.300 | 2.124 to 2.363 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.451 | 2.138 to 2.494 | 33.1 ns, 1 fF | 2.299 | 2.111 to 2.362 | 33.1 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.451 | 2.139 to 2.493 | 33.1 ns, 1 fF | 2.299 | 2.144 to 2.352 | 33.1 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.260 | 2.103 to 2.320 | 33.1 ns, 1 fF | 2.135 | 1.969 to 2.232 | 33.1 ns, 6.6 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.253 | 2.057 to 2.324 | 33.1 ns, 2.4 fF | 2.143 | 2.005 to 2.223 | 33.1 ns, 3.8 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.260 | 2.103 to 2.320 | 33.1 ns, 1 fF | 2.135 | 1.970 to 2.232 | 33.1 ns, 6.6 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.253 | 2.056 to 2.324 | 33.1 ns, 2.4 fF | 2.143 | 2.005 to 2.223 | 33.1 ns, 3.8 fF |
| sg13g2_mux2_1 | S__A00_A11 | 3.974 | 3.808 to 4.140 | 33.1 ns, 1 fF | 3.755 | 3.617 to 4.006 | 33.1 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 3.969 | 3.744 to 4.088 | 33.1 ns, 1 fF | 3.756 | 3.568 to 3.949 | 33.1 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 4.246 | 4.132 to 4.356 | 33.1 ns, 12.2 fF | 4.069 | 3.904 to 4.266 | 33.1 ns, 39 fF |
| sg13g2_xnor2_1 | A__B1 | 4.306 | 4.112 to 4.431 | 33.1 ns, 12.2 fF | 4.047 | 3.952 to 4.206 | 33.1 ns, 1 fF |
| sg13g2_xnor2_1 | B__A0 | 4.213 | 3.933 to 4.292 | 33.1 ns, 12.2 fF | 3.914 | 3.593 to 3.985 | 33.1 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 3.899 | 3.607 to 3.967 | 33.1 ns, 1 fF | 4.036 | 3.833 to 4.214 | 33.1 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.495 | 2.385 to 2.523 | 33.1 ns, 1 fF | 2.240 | 2.171 to 2.408 | 33.1 ns, 64.8 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.493 | 2.287 to 2.527 | 33.1 ns, 1 fF | 2.237 | 2.128 to 2.408 | 33.1 ns, 64.8 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.489 | 2.153 to 2.534 | 33.1 ns, 1 fF | 2.344 | 2.083 to 2.426 | 33.1 ns, 1 fF |
| sg13g2_buf_8 | A | 6.293 | 6.041 to 6.429 | 33.1 ns, 108 fF | 5.829 | 5.639 to 6.034 | 33.1 ns, 1 fF |
| sg13g2_inv_1 | A | 2.457 | 2.140 to 2.502 | 33.1 ns, 1 fF | 2.306 | 2.009 to 2.415 | 33.1 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.454 | 2.181 to 2.495 | 33.1 ns, 1 fF | 2.303 | 2.020 to 2.396 | 33.1 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.345 | 2.247 to 2.449 | 33.1 ns, 64.8 fF | 2.305 | 2.150 to 2.371 | 33.1 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (33.1 ns).

## Driver waveforms

17 rows per edge from 0.085 ns to 33.1 ns, 10 of them added between base slews, after 5 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.090 of the bound (sg13g2_inv_1 A load 1 fF at 0.3814 ns). The generator took 20 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.085 | 0.9972 | -0.720 | -0.674 | -0.599 | -0.450 | +0.000 | +0.550 | +0.822 | +1.049 | +1.322 |
| rise | 3.525 | 104.5 | -0.947 | -0.813 | -0.674 | -0.476 | +0.000 | +0.524 | +0.775 | +0.980 | +1.224 |
| rise | 33.1 | 993.5 | -0.974 | -0.825 | -0.678 | -0.477 | +0.000 | +0.523 | +0.773 | +0.977 | +1.220 |
| fall | 0.085 | 0.6968 | -0.734 | -0.688 | -0.610 | -0.458 | +0.000 | +0.542 | +0.790 | +0.983 | +1.207 |
| fall | 3.525 | 89.68 | -0.970 | -0.834 | -0.692 | -0.488 | +0.000 | +0.512 | +0.742 | +0.919 | +1.122 |
| fall | 33.1 | 853.9 | -0.999 | -0.848 | -0.697 | -0.489 | +0.000 | +0.511 | +0.740 | +0.916 | +1.118 |
