# Library at typ_0p40V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p40V_25C.toml`, which `make refine` generated (see `refine_typ_0p40V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.94 | -2417.36 | 0.39 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.83 | -2843.18 | 0.37 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +2.04 | +45.88 | 0.41 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | -1.11 | -610.01 | 0.22 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.75 | -3522.04 | 0.35 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.50 | -1384.89 | 0.30 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -2.14 | -1184.14 | 0.43 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | -1.91 | -1457.16 | 0.38 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.39 | -3897.09 | 0.28 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.72 | -3765.10 | 0.34 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.97 | +427.86 | 0.39 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.65 | +215.48 | 0.33 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.94 | -2328.75 | 0.39 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.55 | -514.96 | 0.31 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +0.96 | +101.13 | 0.19 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +0.93 | +2864.67 | 0.19 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.92 | -1131.87 | 0.18 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.89 | -1111.31 | 0.18 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.95 | +211.54 | 0.19 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.09 | +106.55 | 0.22 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.31 | -2056.13 | 0.26 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.52 | -1984.72 | 0.30 | no kit tables |
| sg13g2_buf_8 | rise_transition | +0.73 | +86.07 | 0.15 | no kit tables |
| sg13g2_buf_8 | fall_transition | +1.24 | +44.84 | 0.25 | no kit tables |
| sg13g2_inv_1 | cell_rise | -0.98 | -359.46 | 0.20 | no kit tables |
| sg13g2_inv_1 | cell_fall | -0.69 | -292.19 | 0.14 | no kit tables |
| sg13g2_inv_1 | rise_transition | +0.76 | +39.67 | 0.15 | no kit tables |
| sg13g2_inv_1 | fall_transition | +0.79 | +190.65 | 0.16 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.13 | -1263.47 | 0.23 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.69 | -1004.22 | 0.14 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.15 | +68.05 | 0.23 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +0.70 | +4154.93 | 0.14 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 915 | 70 | 0 | 0 | 1, 1, 1, 0 | 36, 4 |
| sg13g2_a221oi_1 | 21 | 2821 | 249 | 0 | 0 | 1, 1, 1, 0 | 207, 17 |
| sg13g2_mux2_1 | 6 | 496 | 56 | 0 | 0 | 1, 1, 1, 0 | 59, 6 |
| sg13g2_xnor2_1 | 4 | 489 | 41 | 0 | 0 | 1, 1, 1, 0 | 39, 5 |
| sg13g2_nor3_1 | 3 | 500 | 40 | 0 | 0 | 1, 1, 1, 0 | 22, 2 |
| sg13g2_buf_8 | 1 | 63 | 8 | 0 | 0 | 1, 1, 1, 0 | 3, 1 |
| sg13g2_inv_1 | 1 | 285 | 18 | 0 | 0 | 1, 1, 1, 0 | 5, 1 |
| sg13g2_nand2_1 | 2 | 446 | 31 | 0 | 0 | 1, 1, 1, 0 | 18, 1 |

Characterisation of the corner took 427 CPU seconds, ngspice and Python together.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 2.295 | 2.185 | 2.240 | 3.042 | 0.736 | - | - |
| sg13g2_o21ai_1 | A2 | 2.295 | 2.272 | 2.283 | 3.178 | 0.718 | - | - |
| sg13g2_o21ai_1 | B1 | 2.349 | 2.275 | 2.312 | 3.313 | 0.698 | - | - |
| sg13g2_a221oi_1 | A1 | 2.226 | 2.137 | 2.182 | 3.029 | 0.720 | - | - |
| sg13g2_a221oi_1 | A2 | 2.129 | 2.138 | 2.134 | 2.907 | 0.734 | - | - |
| sg13g2_a221oi_1 | B1 | 2.225 | 2.119 | 2.172 | 3.058 | 0.710 | - | - |
| sg13g2_a221oi_1 | B2 | 2.129 | 2.120 | 2.124 | 2.938 | 0.723 | - | - |
| sg13g2_a221oi_1 | C1 | 2.228 | 2.168 | 2.198 | 3.202 | 0.686 | - | - |
| sg13g2_mux2_1 | A0 | 2.068 | 2.010 | 2.039 | 3.010 | 0.677 | - | - |
| sg13g2_mux2_1 | A1 | 2.068 | 2.010 | 2.039 | 3.010 | 0.677 | - | - |
| sg13g2_mux2_1 | S | 3.627 | 3.550 | 3.589 | 5.147 | 0.697 | - | - |
| sg13g2_xnor2_1 | A | 3.920 | 3.833 | 3.876 | 4.729 | 0.820 | - | - |
| sg13g2_xnor2_1 | B | 3.827 | 3.793 | 3.810 | 4.653 | 0.819 | - | - |
| sg13g2_nor3_1 | A | 2.268 | 2.130 | 2.199 | 3.087 | 0.712 | - | - |
| sg13g2_nor3_1 | B | 2.267 | 2.127 | 2.197 | 3.121 | 0.704 | - | - |
| sg13g2_nor3_1 | C | 2.265 | 2.205 | 2.235 | 3.259 | 0.686 | - | - |
| sg13g2_buf_8 | A | 5.624 | 5.440 | 5.532 | 8.047 | 0.687 | - | - |
| sg13g2_inv_1 | A | 2.229 | 2.172 | 2.201 | 3.202 | 0.687 | - | - |
| sg13g2_nand2_1 | A | 2.226 | 2.171 | 2.198 | 3.201 | 0.687 | - | - |
| sg13g2_nand2_1 | B | 2.129 | 2.172 | 2.151 | 3.068 | 0.701 | - | - |

Median over the 20 pins: 0.702 of the whole-swing charge; the kit ships no tables at this corner.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 2.295 | 2.227 to 2.509 | 720 ns, 1 fF | 2.185 | 2.113 to 2.555 | 720 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 2.295 | 2.170 to 2.510 | 720 ns, 1 fF | 2.272 | 2.114 to 2.390 | 720 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 2.347 | 2.108 to 2.453 | 720 ns, 1 fF | 2.275 | 2.018 to 2.435 | 720 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 2.347 | 2.190 to 2.433 | 720 ns, 1 fF | 2.275 | 2.020 to 2.434 | 720 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 2.349 | 2.119 to 2.454 | 720 ns, 1 fF | 2.275 | 2.031 to 2.434 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.226 | 2.121 to 2.267 | 720 ns, 1 fF | 2.137 | 2.041 to 2.342 | 720 ns, 51.9 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.226 | 2.118 to 2.268 | 720 ns, 1 fF | 2.136 | 2.041 to 2.346 | 720 ns, 39 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.226 | 2.119 to 2.268 | 720 ns, 1 fF | 2.136 | 2.054 to 2.346 | 720 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.129 | 2.084 to 2.343 | 720 ns, 64.8 fF | 2.138 | 2.078 to 2.342 | 720 ns, 51.9 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.129 | 2.079 to 2.343 | 720 ns, 64.8 fF | 2.137 | 2.078 to 2.346 | 720 ns, 39 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.129 | 2.079 to 2.343 | 720 ns, 39 fF | 2.137 | 2.081 to 2.346 | 720 ns, 39 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.225 | 2.059 to 2.276 | 720 ns, 1 fF | 2.119 | 2.000 to 2.399 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.225 | 2.045 to 2.276 | 720 ns, 1 fF | 2.118 | 1.986 to 2.398 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.225 | 2.046 to 2.275 | 720 ns, 1 fF | 2.118 | 1.999 to 2.397 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.129 | 2.055 to 2.344 | 720 ns, 64.8 fF | 2.120 | 2.036 to 2.399 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.129 | 2.043 to 2.344 | 720 ns, 64.8 fF | 2.118 | 2.022 to 2.398 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.129 | 2.043 to 2.343 | 720 ns, 64.8 fF | 2.118 | 2.025 to 2.397 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.228 | 1.995 to 2.288 | 720 ns, 1 fF | 2.168 | 1.945 to 2.375 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.227 | 1.981 to 2.289 | 720 ns, 1 fF | 2.166 | 1.932 to 2.374 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.227 | 1.982 to 2.288 | 720 ns, 1 fF | 2.166 | 1.986 to 2.333 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.227 | 1.987 to 2.289 | 720 ns, 1 fF | 2.166 | 1.938 to 2.374 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.227 | 1.975 to 2.289 | 720 ns, 1 fF | 2.165 | 1.927 to 2.373 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.227 | 1.976 to 2.289 | 720 ns, 1 fF | 2.165 | 1.981 to 2.332 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.227 | 1.988 to 2.288 | 720 ns, 1 fF | 2.166 | 1.992 to 2.333 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.227 | 1.976 to 2.289 | 720 ns, 1 fF | 2.165 | 1.981 to 2.332 | 720 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.226 | 1.977 to 2.288 | 720 ns, 1 fF | 2.166 | 2.012 to 2.306 | 720 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.068 | 1.921 to 2.136 | 720 ns, 1 fF | 2.004 | 1.847 to 2.189 | 720 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.063 | 1.881 to 2.143 | 720 ns, 12.2 fF | 2.010 | 1.877 to 2.165 | 720 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.068 | 1.919 to 2.136 | 720 ns, 1 fF | 2.005 | 1.848 to 2.189 | 720 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.063 | 1.880 to 2.143 | 720 ns, 12.2 fF | 2.010 | 1.878 to 2.165 | 720 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 3.627 | 3.463 to 3.907 | 720 ns, 12.2 fF | 3.550 | 3.377 to 4.111 | 720 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 3.607 | 3.404 to 3.771 | 720 ns, 23.4 fF | 3.532 | 3.318 to 3.848 | 720 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 3.857 | 3.765 to 4.090 | 720 ns, 3.8 fF | 3.833 | 3.649 to 4.264 | 720 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 3.920 | 3.741 to 4.128 | 720 ns, 3.8 fF | 3.801 | 3.682 to 4.060 | 720 ns, 1 fF |
| sg13g2_xnor2_1 | B__A0 | 3.827 | 3.636 to 3.966 | 720 ns, 6.6 fF | 3.785 | 3.494 to 3.955 | 720 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 3.752 | 3.431 to 3.816 | 720 ns, 12.2 fF | 3.793 | 3.590 to 4.083 | 720 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.268 | 2.170 to 2.315 | 720 ns, 1 fF | 2.130 | 2.038 to 2.508 | 720 ns, 51.9 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.267 | 2.102 to 2.321 | 720 ns, 1 fF | 2.127 | 2.005 to 2.531 | 720 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.265 | 2.002 to 2.331 | 720 ns, 1 fF | 2.205 | 1.953 to 2.410 | 720 ns, 1 fF |
| sg13g2_buf_8 | A | 5.624 | 5.383 to 5.791 | 720 ns, 1 fF | 5.440 | 5.232 to 5.882 | 720 ns, 1 fF |
| sg13g2_inv_1 | A | 2.229 | 1.948 to 2.297 | 720 ns, 1 fF | 2.172 | 1.863 to 2.454 | 720 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.226 | 1.969 to 2.289 | 720 ns, 1 fF | 2.171 | 1.894 to 2.407 | 720 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.129 | 2.040 to 2.343 | 720 ns, 39 fF | 2.172 | 2.013 to 2.353 | 720 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (720 ns).

## Driver waveforms

13 rows per edge from 1.33 ns to 720 ns, 6 of them added between base slews, after 6 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.095 of the bound (sg13g2_inv_1 A load 1 fF at 17.29 ns). Unloaded rows, where the inverter alone is slower than the slew: fall at 1.33 ns. The generator took 17 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 1.33 | 0.9833 | -0.716 | -0.671 | -0.599 | -0.459 | +0.000 | +0.541 | +0.776 | +0.949 | +1.140 |
| rise | 77.08 | 147.3 | -1.009 | -0.841 | -0.685 | -0.478 | +0.000 | +0.522 | +0.747 | +0.910 | +1.091 |
| rise | 720 | 1389 | -1.036 | -0.852 | -0.689 | -0.479 | +0.000 | +0.521 | +0.745 | +0.909 | +1.089 |
| fall | 1.33 | 0 | -0.647 | -0.612 | -0.554 | -0.431 | +0.000 | +0.569 | +0.827 | +1.013 | +1.214 |
| fall | 77.08 | 75.91 | -0.900 | -0.763 | -0.630 | -0.448 | +0.000 | +0.552 | +0.802 | +0.983 | +1.176 |
| fall | 720 | 721 | -0.941 | -0.780 | -0.637 | -0.450 | +0.000 | +0.550 | +0.800 | +0.980 | +1.172 |
