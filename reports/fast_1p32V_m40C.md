# Library at fast_1p32V_m40C

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 0d037ae, on 2026-12-22, in the whole library's build folder: `make CONFIG=kit -k -j5`, which took 11 min 51 s while other runs shared the machine and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/fast_1p32V_m40C.toml`, which `make refine` generated (see `refine_fast_1p32V_m40C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's fast_1p32V_m40C tables, from signoff's `models/reference.fast_1p32V_m40C.csv`, and the same figures with signoff's arcs items are in `errors_fast_1p32V_m40C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.65 | -2.87 | 0.33 | 2.59 |
| sg13g2_o21ai_1 | cell_fall | -1.64 | -2.70 | 0.33 | 4.07 |
| sg13g2_o21ai_1 | rise_transition | -1.23 | -0.41 | 0.21 | 2.58 |
| sg13g2_o21ai_1 | fall_transition | -1.08 | -0.38 | 0.19 | 2.40 |
| sg13g2_a221oi_1 | cell_rise | -1.25 | -1.61 | 0.25 | 2.60 |
| sg13g2_a221oi_1 | cell_fall | -1.80 | -6.30 | 0.36 | 2.11 |
| sg13g2_a221oi_1 | rise_transition | -0.94 | -1.88 | 0.19 | 2.71 |
| sg13g2_a221oi_1 | fall_transition | -1.13 | -1.91 | 0.23 | 2.07 |
| sg13g2_mux2_1 | cell_rise | -1.15 | -1.34 | 0.23 | 1.13 |
| sg13g2_mux2_1 | cell_fall | -1.09 | -1.12 | 0.22 | 1.90 |
| sg13g2_mux2_1 | rise_transition | -1.26 | -0.48 | 0.24 | 1.57 |
| sg13g2_mux2_1 | fall_transition | -1.71 | -0.43 | 0.22 | 2.45 |
| sg13g2_xnor2_1 | cell_rise | -1.21 | -2.94 | 0.24 | 1.59 |
| sg13g2_xnor2_1 | cell_fall | -1.37 | -3.17 | 0.27 | 2.30 |
| sg13g2_xnor2_1 | rise_transition | -1.07 | -0.38 | 0.19 | 1.20 |
| sg13g2_xnor2_1 | fall_transition | -0.95 | -2.52 | 0.19 | 2.29 |
| sg13g2_nor3_1 | cell_rise | -1.20 | -1.35 | 0.24 | 1.76 |
| sg13g2_nor3_1 | cell_fall | -1.92 | -1.30 | 0.38 | 2.66 |
| sg13g2_nor3_1 | rise_transition | -0.69 | -0.69 | 0.14 | 0.79 |
| sg13g2_nor3_1 | fall_transition | -0.98 | -0.55 | 0.20 | 2.55 |
| sg13g2_buf_8 | cell_rise | -1.40 | -1.83 | 0.28 | 7.79 |
| sg13g2_buf_8 | cell_fall | -1.44 | -1.86 | 0.29 | 8.09 |
| sg13g2_buf_8 | rise_transition | -1.04 | -0.48 | 0.21 | 10.03 |
| sg13g2_buf_8 | fall_transition | -0.95 | -0.42 | 0.19 | 11.17 |
| sg13g2_inv_1 | cell_rise | -2.33 | -0.64 | 0.32 | 2.99 |
| sg13g2_inv_1 | cell_fall | -2.19 | -0.60 | 0.30 | 2.73 |
| sg13g2_inv_1 | rise_transition | -0.68 | -0.55 | 0.14 | 3.51 |
| sg13g2_inv_1 | fall_transition | -0.67 | -0.35 | 0.13 | 3.21 |
| sg13g2_nand2_1 | cell_rise | -1.14 | -0.41 | 0.20 | 2.64 |
| sg13g2_nand2_1 | cell_fall | -0.99 | -0.71 | 0.20 | 1.99 |
| sg13g2_nand2_1 | rise_transition | -0.89 | -0.53 | 0.18 | 3.17 |
| sg13g2_nand2_1 | fall_transition | -0.86 | -0.29 | 0.15 | 1.74 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 703 | 59 | 0 | 0 | 1, 1, 1, 0 | 36, 3 |
| sg13g2_a221oi_1 | 21 | 2940 | 245 | 0 | 0 | 1, 1, 1, 0 | 214, 23 |
| sg13g2_mux2_1 | 6 | 647 | 60 | 0 | 0 | 1, 1, 1, 0 | 105, 8 |
| sg13g2_xnor2_1 | 4 | 420 | 39 | 0 | 0 | 1, 1, 1, 0 | 38, 3 |
| sg13g2_nor3_1 | 3 | 491 | 39 | 0 | 0 | 1, 1, 1, 0 | 25, 2 |
| sg13g2_buf_8 | 1 | 72 | 8 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |
| sg13g2_inv_1 | 1 | 192 | 15 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_nand2_1 | 2 | 383 | 29 | 0 | 0 | 1, 1, 1, 0 | 14, 2 |

Characterisation of the corner took 485 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at fast_1p32V_m40C: 2.28%.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.642 | 3.493 | 3.567 | 4.148 | 0.860 | 3.655 | 0.976 |
| sg13g2_o21ai_1 | A2 | 3.632 | 3.079 | 3.355 | 4.251 | 0.789 | 3.579 | 0.938 |
| sg13g2_o21ai_1 | B1 | 3.317 | 3.159 | 3.238 | 4.339 | 0.746 | 3.421 | 0.947 |
| sg13g2_a221oi_1 | A1 | 2.904 | 3.114 | 3.009 | 3.838 | 0.784 | 3.185 | 0.945 |
| sg13g2_a221oi_1 | A2 | 3.272 | 3.117 | 3.195 | 3.752 | 0.851 | 3.259 | 0.980 |
| sg13g2_a221oi_1 | B1 | 2.904 | 3.107 | 3.006 | 3.849 | 0.781 | 3.134 | 0.959 |
| sg13g2_a221oi_1 | B2 | 3.268 | 3.111 | 3.189 | 3.764 | 0.847 | 3.266 | 0.977 |
| sg13g2_a221oi_1 | C1 | 2.942 | 2.790 | 2.866 | 3.956 | 0.725 | 3.035 | 0.944 |
| sg13g2_mux2_1 | A0 | 2.846 | 2.763 | 2.804 | 3.718 | 0.754 | 2.993 | 0.937 |
| sg13g2_mux2_1 | A1 | 2.846 | 2.763 | 2.805 | 3.718 | 0.754 | 3.097 | 0.906 |
| sg13g2_mux2_1 | S | 5.389 | 5.320 | 5.354 | 6.487 | 0.825 | 5.527 | 0.969 |
| sg13g2_xnor2_1 | A | 5.669 | 5.648 | 5.659 | 6.180 | 0.916 | 6.126 | 0.924 |
| sg13g2_xnor2_1 | B | 5.317 | 5.419 | 5.368 | 5.755 | 0.933 | 5.440 | 0.987 |
| sg13g2_nor3_1 | A | 2.980 | 3.284 | 3.132 | 3.911 | 0.801 | 3.249 | 0.964 |
| sg13g2_nor3_1 | B | 2.979 | 3.192 | 3.086 | 3.922 | 0.787 | 3.246 | 0.951 |
| sg13g2_nor3_1 | C | 2.979 | 2.808 | 2.894 | 4.026 | 0.719 | 3.082 | 0.939 |
| sg13g2_buf_8 | A | 8.141 | 7.874 | 8.007 | 10.307 | 0.777 | 9.246 | 0.866 |
| sg13g2_inv_1 | A | 2.949 | 2.859 | 2.904 | 3.955 | 0.734 | 3.058 | 0.950 |
| sg13g2_nand2_1 | A | 2.913 | 2.858 | 2.885 | 3.955 | 0.730 | 3.073 | 0.939 |
| sg13g2_nand2_1 | B | 3.274 | 2.853 | 3.064 | 3.867 | 0.792 | 3.196 | 0.958 |

Median over the 20 pins: 0.785 of the whole-swing charge and 0.948 of the kit's capacitance.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.642 | 3.108 to 4.015 | 2.507 ns, 1 fF | 3.493 | 2.946 to 3.717 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.632 | 2.863 to 4.284 | 2.507 ns, 1 fF | 3.079 | 2.868 to 3.280 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 3.295 | 2.970 to 3.852 | 2.507 ns, 1 fF | 3.157 | 2.816 to 3.612 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 3.294 | 3.040 to 3.751 | 2.507 ns, 1 fF | 3.157 | 2.819 to 3.607 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 3.317 | 2.995 to 3.972 | 2.507 ns, 1 fF | 3.159 | 2.884 to 3.542 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.904 | 2.769 to 3.176 | 2.507 ns, 1 fF | 3.099 | 2.642 to 3.540 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.903 | 2.763 to 3.188 | 2.507 ns, 1 fF | 3.114 | 2.640 to 3.565 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.902 | 2.763 to 3.187 | 2.507 ns, 1 fF | 3.114 | 2.659 to 3.536 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 3.272 | 2.751 to 3.474 | 2.507 ns, 1 fF | 3.102 | 2.720 to 3.453 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 3.271 | 2.743 to 3.475 | 2.507 ns, 1 fF | 3.117 | 2.718 to 3.481 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 3.272 | 2.743 to 3.474 | 2.507 ns, 1 fF | 3.117 | 2.722 to 3.468 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.904 | 2.648 to 3.267 | 2.507 ns, 1 fF | 3.107 | 2.567 to 3.451 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.900 | 2.598 to 3.322 | 2.507 ns, 1 fF | 3.061 | 2.537 to 3.381 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.900 | 2.600 to 3.320 | 2.507 ns, 1 fF | 3.061 | 2.556 to 3.360 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 3.268 | 2.667 to 3.543 | 2.507 ns, 1 fF | 3.111 | 2.645 to 3.368 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 3.264 | 2.625 to 3.581 | 2.507 ns, 1 fF | 3.065 | 2.615 to 3.314 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 3.264 | 2.625 to 3.580 | 2.507 ns, 1 fF | 3.065 | 2.619 to 3.304 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.942 | 2.552 to 3.594 | 2.507 ns, 1 fF | 2.790 | 2.609 to 3.136 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.939 | 2.493 to 3.687 | 2.507 ns, 1 fF | 2.764 | 2.580 to 3.053 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.939 | 2.496 to 3.681 | 2.507 ns, 1 fF | 2.763 | 2.600 to 3.022 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.938 | 2.526 to 3.686 | 2.507 ns, 1 fF | 2.767 | 2.597 to 3.054 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.936 | 2.475 to 3.774 | 2.507 ns, 1 fF | 2.750 | 2.572 to 2.993 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.936 | 2.477 to 3.766 | 2.507 ns, 1 fF | 2.750 | 2.591 to 2.970 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.938 | 2.528 to 3.681 | 2.507 ns, 1 fF | 2.766 | 2.617 to 3.023 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.936 | 2.477 to 3.766 | 2.507 ns, 1 fF | 2.750 | 2.591 to 2.970 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.935 | 2.481 to 3.760 | 2.507 ns, 1 fF | 2.749 | 2.606 to 2.953 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.817 | 2.424 to 3.108 | 2.507 ns, 1 fF | 2.763 | 2.392 to 2.975 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.846 | 2.375 to 3.159 | 2.507 ns, 1 fF | 2.745 | 2.419 to 2.945 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.817 | 2.425 to 3.108 | 2.507 ns, 1 fF | 2.763 | 2.392 to 2.975 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.846 | 2.375 to 3.159 | 2.507 ns, 1 fF | 2.745 | 2.418 to 2.945 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 5.389 | 4.582 to 5.787 | 2.507 ns, 1 fF | 5.320 | 4.549 to 5.760 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 5.141 | 4.568 to 5.354 | 2.507 ns, 1 fF | 5.084 | 4.559 to 5.388 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 5.653 | 4.948 to 5.953 | 2.507 ns, 1 fF | 5.648 | 4.971 to 5.898 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 5.669 | 5.020 to 5.886 | 2.507 ns, 12.2 fF | 5.392 | 4.929 to 5.621 | 2.507 ns, 6.6 fF |
| sg13g2_xnor2_1 | B__A0 | 5.317 | 4.579 to 5.736 | 2.507 ns, 1 fF | 4.577 | 4.291 to 4.913 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.535 | 4.148 to 4.725 | 2.507 ns, 1 fF | 5.419 | 4.748 to 5.764 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.980 | 2.822 to 3.380 | 2.507 ns, 1 fF | 3.284 | 2.715 to 3.586 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.979 | 2.645 to 3.566 | 2.507 ns, 1 fF | 3.192 | 2.613 to 3.399 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.979 | 2.480 to 3.875 | 2.507 ns, 1 fF | 2.808 | 2.612 to 3.042 | 2.507 ns, 1 fF |
| sg13g2_buf_8 | A | 8.141 | 7.382 to 8.741 | 2.507 ns, 180 fF | 7.874 | 7.200 to 8.618 | 2.507 ns, 1 fF |
| sg13g2_inv_1 | A | 2.949 | 2.700 to 3.439 | 2.507 ns, 1 fF | 2.859 | 2.682 to 3.541 | 2.507 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.913 | 2.668 to 3.248 | 2.507 ns, 1 fF | 2.858 | 2.569 to 3.676 | 2.507 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 3.274 | 2.703 to 3.539 | 2.507 ns, 1 fF | 2.853 | 2.697 to 3.371 | 2.507 ns, 1 fF |

## Lookups beyond the last slew index

These cells' slowest output transition at the last load (0.3 pF) passes the last slew index (2.5074 ns), so a stage that such a cell drives is looked up beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation of the written table. This is a listed figure, not a gate; the share of bound is the error over 5% or 2 ps.

| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | Worst share of bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 (rise_transition) | 2.586 | 1.03 | +0.04 | +0.10 | -0.02 | +0.08 | 0.02 |
| sg13g2_nor3_1 | C__A0_B0 (rise_transition) | 2.566 | 1.02 | +0.01 | +0.04 | -0.00 | +0.03 | 0.01 |

The 2 points took 0 retries and 1 CPU seconds.

## Driver waveforms

9 rows per edge from 0.0186 ns to 2.507 ns, 2 of them added between base slews, after 6 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.087 of the bound (sg13g2_nor3_1 A__B0_C0 load 1 fF at 0.02835 ns). The generator took 11 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0186 | 4.876 | -0.832 | -0.749 | -0.639 | -0.455 | +0.000 | +0.545 | +0.867 | +1.168 | +1.555 |
| rise | 0.3294 | 111.4 | -0.980 | -0.832 | -0.681 | -0.470 | +0.000 | +0.530 | +0.839 | +1.127 | +1.495 |
| rise | 2.507 | 858.8 | -0.992 | -0.838 | -0.683 | -0.471 | +0.000 | +0.529 | +0.838 | +1.125 | +1.493 |
| fall | 0.0186 | 6.505 | -0.859 | -0.780 | -0.667 | -0.476 | +0.000 | +0.524 | +0.805 | +1.053 | +1.367 |
| fall | 0.3294 | 138.1 | -0.999 | -0.856 | -0.704 | -0.488 | +0.000 | +0.512 | +0.782 | +1.022 | +1.325 |
| fall | 2.507 | 1061 | -1.013 | -0.861 | -0.706 | -0.489 | +0.000 | +0.511 | +0.781 | +1.020 | +1.323 |
