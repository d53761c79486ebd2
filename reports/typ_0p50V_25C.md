# Library at typ_0p50V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p50V_25C.toml`, which `make refine` generated (see `refine_typ_0p50V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.13 | -137.55 | 0.23 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.13 | -143.06 | 0.23 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.48 | +5.91 | 0.30 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | -1.41 | -39.70 | 0.28 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.47 | -325.93 | 0.29 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.38 | -356.07 | 0.28 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.29 | +742.23 | 0.26 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.29 | +16.20 | 0.46 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.39 | -299.64 | 0.28 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.69 | -333.49 | 0.34 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.33 | +34.57 | 0.27 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.35 | +13.23 | 0.27 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.44 | -280.63 | 0.29 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.31 | -315.54 | 0.26 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +0.66 | +27.21 | 0.13 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +0.89 | +19.20 | 0.18 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.88 | -200.67 | 0.18 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.18 | -809.25 | 0.24 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.96 | +60.92 | 0.19 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.98 | +13.30 | 0.40 | no kit tables |
| sg13g2_buf_8 | cell_rise | -0.86 | -116.28 | 0.17 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.03 | -128.20 | 0.21 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.81 | +8.72 | 0.36 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.74 | +3.42 | 0.15 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.04 | -204.95 | 0.21 | no kit tables |
| sg13g2_inv_1 | cell_fall | -0.81 | -183.55 | 0.16 | no kit tables |
| sg13g2_inv_1 | rise_transition | +1.27 | +4.21 | 0.25 | no kit tables |
| sg13g2_inv_1 | fall_transition | +0.85 | +3.85 | 0.17 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.47 | -290.09 | 0.29 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.19 | -320.86 | 0.24 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.43 | +5.56 | 0.29 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +0.72 | +522.85 | 0.14 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 719 | 61 | 0 | 0 | 1, 1, 1, 0 | 33, 3 |
| sg13g2_a221oi_1 | 21 | 2174 | 216 | 0 | 0 | 1, 1, 1, 0 | 157, 15 |
| sg13g2_mux2_1 | 6 | 470 | 53 | 0 | 0 | 1, 1, 1, 0 | 56, 6 |
| sg13g2_xnor2_1 | 4 | 389 | 38 | 0 | 0 | 1, 1, 1, 0 | 29, 3 |
| sg13g2_nor3_1 | 3 | 344 | 31 | 0 | 0 | 1, 1, 1, 0 | 15, 1 |
| sg13g2_buf_8 | 1 | 72 | 8 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_inv_1 | 1 | 176 | 15 | 0 | 0 | 1, 1, 1, 0 | 3, 1 |
| sg13g2_nand2_1 | 2 | 330 | 28 | 0 | 0 | 1, 1, 1, 0 | 10, 1 |

Characterisation of the corner took 337 CPU seconds, ngspice and Python together.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 2.448 | 2.250 | 2.349 | 3.156 | 0.744 | - | - |
| sg13g2_o21ai_1 | A2 | 2.446 | 2.361 | 2.403 | 3.305 | 0.727 | - | - |
| sg13g2_o21ai_1 | B1 | 2.514 | 2.366 | 2.440 | 3.444 | 0.709 | - | - |
| sg13g2_a221oi_1 | A1 | 2.332 | 2.173 | 2.252 | 3.099 | 0.727 | - | - |
| sg13g2_a221oi_1 | A2 | 2.222 | 2.173 | 2.197 | 2.970 | 0.740 | - | - |
| sg13g2_a221oi_1 | B1 | 2.331 | 2.149 | 2.240 | 3.123 | 0.717 | - | - |
| sg13g2_a221oi_1 | B2 | 2.221 | 2.150 | 2.186 | 2.996 | 0.729 | - | - |
| sg13g2_a221oi_1 | C1 | 2.334 | 2.216 | 2.275 | 3.281 | 0.693 | - | - |
| sg13g2_mux2_1 | A0 | 2.152 | 2.052 | 2.102 | 3.083 | 0.682 | - | - |
| sg13g2_mux2_1 | A1 | 2.152 | 2.052 | 2.102 | 3.083 | 0.682 | - | - |
| sg13g2_mux2_1 | S | 3.772 | 3.598 | 3.685 | 5.259 | 0.701 | - | - |
| sg13g2_xnor2_1 | A | 4.088 | 3.899 | 3.994 | 4.845 | 0.824 | - | - |
| sg13g2_xnor2_1 | B | 4.002 | 3.866 | 3.934 | 4.779 | 0.823 | - | - |
| sg13g2_nor3_1 | A | 2.374 | 2.152 | 2.263 | 3.158 | 0.717 | - | - |
| sg13g2_nor3_1 | B | 2.372 | 2.150 | 2.261 | 3.187 | 0.709 | - | - |
| sg13g2_nor3_1 | C | 2.370 | 2.257 | 2.313 | 3.339 | 0.693 | - | - |
| sg13g2_buf_8 | A | 5.921 | 5.560 | 5.740 | 8.284 | 0.693 | - | - |
| sg13g2_inv_1 | A | 2.335 | 2.221 | 2.278 | 3.280 | 0.694 | - | - |
| sg13g2_nand2_1 | A | 2.332 | 2.219 | 2.275 | 3.280 | 0.694 | - | - |
| sg13g2_nand2_1 | B | 2.222 | 2.221 | 2.221 | 3.141 | 0.707 | - | - |

Median over the 20 pins: 0.709 of the whole-swing charge; the kit ships no tables at this corner.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 2.448 | 2.385 to 2.548 | 96.2 ns, 23.4 fF | 2.250 | 2.202 to 2.398 | 96.2 ns, 64.8 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 2.446 | 2.306 to 2.548 | 96.2 ns, 64.8 fF | 2.361 | 2.198 to 2.409 | 96.2 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 2.512 | 2.251 to 2.574 | 96.2 ns, 1 fF | 2.365 | 2.099 to 2.429 | 96.2 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 2.513 | 2.347 to 2.559 | 96.2 ns, 1 fF | 2.366 | 2.102 to 2.428 | 96.2 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 2.514 | 2.262 to 2.574 | 96.2 ns, 1 fF | 2.365 | 2.115 to 2.429 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.332 | 2.238 to 2.354 | 96.2 ns, 1 fF | 2.173 | 2.092 to 2.259 | 96.2 ns, 64.8 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.332 | 2.233 to 2.355 | 96.2 ns, 1 fF | 2.172 | 2.092 to 2.259 | 96.2 ns, 39 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.332 | 2.233 to 2.354 | 96.2 ns, 1 fF | 2.172 | 2.107 to 2.259 | 96.2 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.222 | 2.187 to 2.317 | 96.2 ns, 39 fF | 2.173 | 2.129 to 2.259 | 96.2 ns, 64.8 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.222 | 2.180 to 2.317 | 96.2 ns, 39 fF | 2.173 | 2.129 to 2.259 | 96.2 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.222 | 2.180 to 2.317 | 96.2 ns, 39 fF | 2.173 | 2.133 to 2.259 | 96.2 ns, 39 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.331 | 2.167 to 2.358 | 96.2 ns, 1 fF | 2.149 | 2.048 to 2.263 | 96.2 ns, 108 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.330 | 2.150 to 2.358 | 96.2 ns, 1 fF | 2.149 | 2.034 to 2.262 | 96.2 ns, 64.8 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.330 | 2.151 to 2.357 | 96.2 ns, 1 fF | 2.149 | 2.049 to 2.262 | 96.2 ns, 64.8 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.221 | 2.152 to 2.317 | 96.2 ns, 39 fF | 2.150 | 2.085 to 2.264 | 96.2 ns, 108 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.221 | 2.136 to 2.317 | 96.2 ns, 39 fF | 2.149 | 2.070 to 2.262 | 96.2 ns, 64.8 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.221 | 2.136 to 2.316 | 96.2 ns, 64.8 fF | 2.149 | 2.075 to 2.262 | 96.2 ns, 23.4 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.334 | 2.077 to 2.365 | 96.2 ns, 1 fF | 2.216 | 1.990 to 2.292 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.333 | 2.059 to 2.365 | 96.2 ns, 1 fF | 2.215 | 1.977 to 2.291 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.332 | 2.061 to 2.364 | 96.2 ns, 1 fF | 2.216 | 2.035 to 2.275 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.333 | 2.069 to 2.365 | 96.2 ns, 1 fF | 2.215 | 1.985 to 2.291 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.332 | 2.053 to 2.365 | 96.2 ns, 1 fF | 2.215 | 1.973 to 2.291 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.331 | 2.055 to 2.364 | 96.2 ns, 1 fF | 2.215 | 2.032 to 2.274 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.332 | 2.070 to 2.364 | 96.2 ns, 1 fF | 2.216 | 2.043 to 2.275 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.331 | 2.055 to 2.364 | 96.2 ns, 1 fF | 2.215 | 2.031 to 2.274 | 96.2 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.331 | 2.056 to 2.364 | 96.2 ns, 1 fF | 2.215 | 2.064 to 2.265 | 96.2 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.152 | 2.015 to 2.208 | 96.2 ns, 23.4 fF | 2.043 | 1.897 to 2.143 | 96.2 ns, 39 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.144 | 1.972 to 2.211 | 96.2 ns, 2.4 fF | 2.052 | 1.931 to 2.135 | 96.2 ns, 39 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.152 | 2.014 to 2.208 | 96.2 ns, 23.4 fF | 2.043 | 1.898 to 2.143 | 96.2 ns, 39 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.144 | 1.971 to 2.211 | 96.2 ns, 2.4 fF | 2.052 | 1.931 to 2.135 | 96.2 ns, 39 fF |
| sg13g2_mux2_1 | S__A00_A11 | 3.772 | 3.627 to 3.927 | 96.2 ns, 12.2 fF | 3.598 | 3.471 to 3.853 | 96.2 ns, 12.2 fF |
| sg13g2_mux2_1 | S__A01_A10 | 3.761 | 3.564 to 3.879 | 96.2 ns, 23.4 fF | 3.591 | 3.415 to 3.789 | 96.2 ns, 39 fF |
| sg13g2_xnor2_1 | A__B0 | 4.029 | 3.939 to 4.133 | 96.2 ns, 12.2 fF | 3.899 | 3.746 to 4.095 | 96.2 ns, 39 fF |
| sg13g2_xnor2_1 | A__B1 | 4.088 | 3.917 to 4.204 | 96.2 ns, 1 fF | 3.877 | 3.790 to 4.038 | 96.2 ns, 1 fF |
| sg13g2_xnor2_1 | B__A0 | 4.002 | 3.779 to 4.072 | 96.2 ns, 39 fF | 3.831 | 3.527 to 3.897 | 96.2 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 3.813 | 3.522 to 3.876 | 96.2 ns, 1 fF | 3.866 | 3.688 to 4.045 | 96.2 ns, 3.8 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.374 | 2.274 to 2.396 | 96.2 ns, 1 fF | 2.152 | 2.087 to 2.317 | 96.2 ns, 64.8 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.372 | 2.194 to 2.399 | 96.2 ns, 1 fF | 2.150 | 2.050 to 2.316 | 96.2 ns, 64.8 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.370 | 2.076 to 2.404 | 96.2 ns, 1 fF | 2.257 | 2.000 to 2.332 | 96.2 ns, 1 fF |
| sg13g2_buf_8 | A | 5.921 | 5.697 to 6.051 | 96.2 ns, 1 fF | 5.560 | 5.392 to 5.775 | 96.2 ns, 12.2 fF |
| sg13g2_inv_1 | A | 2.335 | 2.036 to 2.370 | 96.2 ns, 1 fF | 2.221 | 1.916 to 2.322 | 96.2 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.332 | 2.072 to 2.365 | 96.2 ns, 1 fF | 2.219 | 1.943 to 2.304 | 96.2 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.222 | 2.137 to 2.317 | 96.2 ns, 39 fF | 2.221 | 2.066 to 2.282 | 96.2 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (96.2 ns).

## Driver waveforms

16 rows per edge from 0.243 ns to 96.2 ns, 9 of them added between base slews, after 6 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.077 of the bound (sg13g2_inv_1 A load 1 fF at 1.233 ns). The generator took 20 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.243 | 0.9953 | -0.711 | -0.667 | -0.594 | -0.453 | +0.000 | +0.547 | +0.799 | +0.996 | +1.225 |
| rise | 11.63 | 121.8 | -0.952 | -0.810 | -0.669 | -0.472 | +0.000 | +0.528 | +0.765 | +0.948 | +1.157 |
| rise | 96.2 | 1017 | -0.979 | -0.820 | -0.673 | -0.473 | +0.000 | +0.527 | +0.764 | +0.946 | +1.154 |
| fall | 0.243 | 0.2337 | -0.687 | -0.645 | -0.577 | -0.443 | +0.000 | +0.557 | +0.806 | +0.990 | +1.195 |
| fall | 11.63 | 84.5 | -0.919 | -0.789 | -0.656 | -0.466 | +0.000 | +0.534 | +0.771 | +0.944 | +1.134 |
| fall | 96.2 | 709.1 | -0.953 | -0.803 | -0.662 | -0.468 | +0.000 | +0.532 | +0.769 | +0.941 | +1.131 |
