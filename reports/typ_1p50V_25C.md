# Library at typ_1p50V_25C

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 0d037ae, on 2026-12-22, in the whole library's build folder: `make CONFIG=kit -k -j5`, which took 11 min 51 s while other runs shared the machine and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p50V_25C.toml`, which `make refine` generated (see `refine_typ_1p50V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's typ_1p50V_25C tables, from signoff's `models/reference.typ_1p50V_25C.csv`, and the same figures with signoff's arcs items are in `errors_typ_1p50V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.43 | -0.81 | 0.29 | 2.51 |
| sg13g2_o21ai_1 | cell_fall | -1.84 | -0.77 | 0.37 | 4.30 |
| sg13g2_o21ai_1 | rise_transition | -1.19 | -0.75 | 0.24 | 2.73 |
| sg13g2_o21ai_1 | fall_transition | -1.06 | -0.53 | 0.21 | 2.52 |
| sg13g2_a221oi_1 | cell_rise | -1.59 | -3.67 | 0.32 | 2.64 |
| sg13g2_a221oi_1 | cell_fall | -1.87 | -1.03 | 0.37 | 1.89 |
| sg13g2_a221oi_1 | rise_transition | -0.98 | -1.60 | 0.20 | 2.67 |
| sg13g2_a221oi_1 | fall_transition | -1.24 | -3.26 | 0.25 | 2.11 |
| sg13g2_mux2_1 | cell_rise | -1.66 | -1.98 | 0.33 | 1.64 |
| sg13g2_mux2_1 | cell_fall | -1.16 | -1.85 | 0.23 | 1.22 |
| sg13g2_mux2_1 | rise_transition | -1.75 | -0.59 | 0.30 | 1.87 |
| sg13g2_mux2_1 | fall_transition | -1.19 | -0.62 | 0.24 | 1.95 |
| sg13g2_xnor2_1 | cell_rise | -1.12 | -1.18 | 0.22 | 1.91 |
| sg13g2_xnor2_1 | cell_fall | -1.42 | -0.94 | 0.28 | 2.01 |
| sg13g2_xnor2_1 | rise_transition | -0.89 | -0.80 | 0.18 | 1.38 |
| sg13g2_xnor2_1 | fall_transition | -1.10 | -0.71 | 0.22 | 2.20 |
| sg13g2_nor3_1 | cell_rise | -0.65 | -0.61 | 0.13 | 1.55 |
| sg13g2_nor3_1 | cell_fall | -1.89 | -2.05 | 0.38 | 1.85 |
| sg13g2_nor3_1 | rise_transition | -0.42 | -0.37 | 0.08 | 0.84 |
| sg13g2_nor3_1 | fall_transition | -0.70 | -0.86 | 0.14 | 2.65 |
| sg13g2_buf_8 | cell_rise | -1.40 | -2.84 | 0.28 | 7.57 |
| sg13g2_buf_8 | cell_fall | -1.27 | -2.84 | 0.25 | 8.14 |
| sg13g2_buf_8 | rise_transition | -0.94 | -0.67 | 0.19 | 10.30 |
| sg13g2_buf_8 | fall_transition | -0.88 | -0.60 | 0.18 | 10.67 |
| sg13g2_inv_1 | cell_rise | -1.64 | -0.64 | 0.32 | 3.06 |
| sg13g2_inv_1 | cell_fall | -2.30 | -0.81 | 0.41 | 2.40 |
| sg13g2_inv_1 | rise_transition | +1.31 | +0.47 | 0.24 | 3.09 |
| sg13g2_inv_1 | fall_transition | -0.62 | -2.12 | 0.12 | 2.98 |
| sg13g2_nand2_1 | cell_rise | -2.03 | -5.34 | 0.41 | 2.98 |
| sg13g2_nand2_1 | cell_fall | -1.80 | -4.86 | 0.36 | 2.01 |
| sg13g2_nand2_1 | rise_transition | -1.45 | -3.65 | 0.29 | 2.65 |
| sg13g2_nand2_1 | fall_transition | -0.97 | -2.50 | 0.19 | 1.79 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 790 | 67 | 0 | 0 | 1, 1, 1, 0 | 37, 4 |
| sg13g2_a221oi_1 | 21 | 3548 | 276 | 0 | 0 | 1, 1, 1, 0 | 275, 21 |
| sg13g2_mux2_1 | 6 | 646 | 61 | 0 | 0 | 1, 1, 1, 0 | 119, 10 |
| sg13g2_xnor2_1 | 4 | 478 | 45 | 0 | 0 | 1, 1, 1, 0 | 50, 4 |
| sg13g2_nor3_1 | 3 | 615 | 44 | 0 | 0 | 1, 1, 1, 0 | 32, 2 |
| sg13g2_buf_8 | 1 | 80 | 9 | 0 | 0 | 1, 1, 1, 0 | 7, 1 |
| sg13g2_inv_1 | 1 | 156 | 12 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |
| sg13g2_nand2_1 | 2 | 286 | 24 | 0 | 0 | 1, 1, 1, 0 | 17, 1 |

Characterisation of the corner took 589 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at typ_1p50V_25C: 2.17%.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.591 | 3.482 | 3.536 | 4.031 | 0.877 | 3.578 | 0.988 |
| sg13g2_o21ai_1 | A2 | 3.607 | 3.005 | 3.306 | 4.125 | 0.802 | 3.495 | 0.946 |
| sg13g2_o21ai_1 | B1 | 3.262 | 3.119 | 3.190 | 4.205 | 0.759 | 3.329 | 0.958 |
| sg13g2_a221oi_1 | A1 | 2.835 | 3.161 | 2.998 | 3.720 | 0.806 | 3.104 | 0.966 |
| sg13g2_a221oi_1 | A2 | 3.212 | 3.162 | 3.187 | 3.643 | 0.875 | 3.196 | 0.997 |
| sg13g2_a221oi_1 | B1 | 2.847 | 3.103 | 2.975 | 3.729 | 0.798 | 3.045 | 0.977 |
| sg13g2_a221oi_1 | B2 | 3.221 | 3.097 | 3.159 | 3.653 | 0.865 | 3.194 | 0.989 |
| sg13g2_a221oi_1 | C1 | 2.916 | 2.719 | 2.818 | 3.826 | 0.736 | 2.953 | 0.954 |
| sg13g2_mux2_1 | A0 | 2.942 | 2.722 | 2.832 | 3.597 | 0.787 | 2.932 | 0.966 |
| sg13g2_mux2_1 | A1 | 2.942 | 2.722 | 2.832 | 3.597 | 0.787 | 3.036 | 0.933 |
| sg13g2_mux2_1 | S | 5.473 | 5.305 | 5.389 | 6.289 | 0.857 | 5.414 | 0.995 |
| sg13g2_xnor2_1 | A | 5.634 | 5.531 | 5.583 | 5.999 | 0.931 | 6.007 | 0.929 |
| sg13g2_xnor2_1 | B | 5.235 | 5.370 | 5.302 | 5.569 | 0.952 | 5.317 | 0.997 |
| sg13g2_nor3_1 | A | 2.923 | 3.287 | 3.105 | 3.792 | 0.819 | 3.171 | 0.979 |
| sg13g2_nor3_1 | B | 2.943 | 3.134 | 3.039 | 3.802 | 0.799 | 3.161 | 0.961 |
| sg13g2_nor3_1 | C | 2.963 | 2.725 | 2.844 | 3.894 | 0.730 | 3.002 | 0.947 |
| sg13g2_buf_8 | A | 8.221 | 7.785 | 8.003 | 9.920 | 0.807 | 9.043 | 0.885 |
| sg13g2_inv_1 | A | 2.902 | 2.813 | 2.858 | 3.826 | 0.747 | 2.976 | 0.960 |
| sg13g2_nand2_1 | A | 2.852 | 2.824 | 2.838 | 3.826 | 0.742 | 2.987 | 0.950 |
| sg13g2_nand2_1 | B | 3.228 | 2.808 | 3.018 | 3.746 | 0.805 | 3.128 | 0.965 |

Median over the 20 pins: 0.803 of the whole-swing charge and 0.963 of the kit's capacitance.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.591 | 3.011 to 3.989 | 2.9 ns, 1 fF | 3.482 | 2.880 to 3.613 | 2.9 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.607 | 2.768 to 4.439 | 2.9 ns, 1 fF | 3.005 | 2.787 to 3.157 | 2.9 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 3.232 | 2.872 to 3.862 | 2.9 ns, 1 fF | 3.119 | 2.760 to 3.521 | 2.9 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 3.230 | 2.937 to 3.740 | 2.9 ns, 1 fF | 3.118 | 2.763 to 3.517 | 2.9 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 3.262 | 2.899 to 4.037 | 2.9 ns, 1 fF | 3.114 | 2.827 to 3.436 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.835 | 2.671 to 3.163 | 2.9 ns, 1 fF | 3.122 | 2.576 to 3.443 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.833 | 2.665 to 3.179 | 2.9 ns, 1 fF | 3.161 | 2.575 to 3.470 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.832 | 2.665 to 3.178 | 2.9 ns, 1 fF | 3.161 | 2.591 to 3.446 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 3.212 | 2.670 to 3.426 | 2.9 ns, 1 fF | 3.123 | 2.649 to 3.346 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 3.210 | 2.662 to 3.427 | 2.9 ns, 1 fF | 3.162 | 2.647 to 3.378 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 3.210 | 2.662 to 3.427 | 2.9 ns, 1 fF | 3.162 | 2.651 to 3.369 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.845 | 2.549 to 3.306 | 2.9 ns, 1 fF | 3.103 | 2.498 to 3.317 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.846 | 2.503 to 3.402 | 2.9 ns, 1 fF | 3.060 | 2.467 to 3.236 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.847 | 2.504 to 3.400 | 2.9 ns, 1 fF | 3.059 | 2.483 to 3.224 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 3.220 | 2.583 to 3.543 | 2.9 ns, 1 fF | 3.097 | 2.570 to 3.235 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 3.221 | 2.542 to 3.612 | 2.9 ns, 1 fF | 3.055 | 2.539 to 3.173 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 3.219 | 2.543 to 3.611 | 2.9 ns, 1 fF | 3.055 | 2.543 to 3.167 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.912 | 2.467 to 3.871 | 2.9 ns, 1 fF | 2.719 | 2.541 to 2.940 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.915 | 2.413 to 4.033 | 2.9 ns, 1 fF | 2.690 | 2.512 to 2.867 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.915 | 2.416 to 3.913 | 2.9 ns, 1 fF | 2.689 | 2.526 to 2.854 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.914 | 2.447 to 4.033 | 2.9 ns, 1 fF | 2.692 | 2.532 to 2.868 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.916 | 2.400 to 4.176 | 2.9 ns, 1 fF | 2.667 | 2.505 to 2.816 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.916 | 2.402 to 3.983 | 2.9 ns, 1 fF | 2.666 | 2.519 to 2.807 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.914 | 2.449 to 3.913 | 2.9 ns, 1 fF | 2.691 | 2.545 to 2.855 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.916 | 2.402 to 3.983 | 2.9 ns, 1 fF | 2.666 | 2.519 to 2.807 | 2.9 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.916 | 2.405 to 3.910 | 2.9 ns, 1 fF | 2.665 | 2.530 to 2.800 | 2.9 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.893 | 2.333 to 3.201 | 2.9 ns, 6.6 fF | 2.722 | 2.322 to 2.828 | 2.9 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.942 | 2.285 to 3.282 | 2.9 ns, 39 fF | 2.706 | 2.346 to 2.811 | 2.9 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.893 | 2.334 to 3.201 | 2.9 ns, 6.6 fF | 2.722 | 2.322 to 2.828 | 2.9 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.942 | 2.286 to 3.282 | 2.9 ns, 39 fF | 2.706 | 2.345 to 2.811 | 2.9 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 5.473 | 4.442 to 5.809 | 2.9 ns, 1 fF | 5.305 | 4.441 to 5.544 | 2.9 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 5.107 | 4.429 to 5.306 | 2.9 ns, 1 fF | 5.016 | 4.461 to 5.196 | 2.9 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 5.571 | 4.797 to 5.842 | 2.9 ns, 1 fF | 5.531 | 4.850 to 5.708 | 2.9 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 5.634 | 4.862 to 5.773 | 2.9 ns, 12.2 fF | 5.309 | 4.811 to 5.435 | 2.9 ns, 6.6 fF |
| sg13g2_xnor2_1 | B__A0 | 5.235 | 4.412 to 5.746 | 2.9 ns, 1 fF | 4.466 | 4.168 to 4.695 | 2.9 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.503 | 4.024 to 4.680 | 2.9 ns, 1 fF | 5.370 | 4.628 to 5.584 | 2.9 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.923 | 2.727 to 3.450 | 2.9 ns, 1 fF | 3.287 | 2.653 to 3.466 | 2.9 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.943 | 2.549 to 3.779 | 2.9 ns, 1 fF | 3.134 | 2.538 to 3.247 | 2.9 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.963 | 2.403 to 4.307 | 2.9 ns, 1 fF | 2.725 | 2.540 to 2.866 | 2.9 ns, 1 fF |
| sg13g2_buf_8 | A | 8.221 | 7.102 to 8.841 | 2.9 ns, 180 fF | 7.785 | 6.981 to 8.244 | 2.9 ns, 64.8 fF |
| sg13g2_inv_1 | A | 2.902 | 2.618 to 3.569 | 2.9 ns, 1 fF | 2.813 | 2.628 to 3.320 | 2.9 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.852 | 2.577 to 3.255 | 2.9 ns, 1 fF | 2.824 | 2.520 to 3.525 | 2.9 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 3.228 | 2.625 to 3.527 | 2.9 ns, 1 fF | 2.808 | 2.633 to 3.218 | 2.9 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (2.9 ns).

## Driver waveforms

10 rows per edge from 0.0186 ns to 2.9 ns, 2 of them added between base slews, after 5 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.069 of the bound (sg13g2_nor3_1 A__B0_C0 load 1 fF at 0.02835 ns). The generator took 11 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0186 | 4.091 | -0.828 | -0.743 | -0.632 | -0.449 | +0.000 | +0.551 | +0.885 | +1.201 | +1.609 |
| rise | 0.6408 | 193.7 | -0.973 | -0.822 | -0.671 | -0.464 | +0.000 | +0.536 | +0.858 | +1.161 | +1.552 |
| rise | 2.9 | 883 | -0.978 | -0.824 | -0.672 | -0.464 | +0.000 | +0.536 | +0.858 | +1.161 | +1.551 |
| fall | 0.0186 | 6.079 | -0.880 | -0.796 | -0.682 | -0.486 | +0.000 | +0.514 | +0.779 | +1.010 | +1.299 |
| fall | 0.6408 | 255.9 | -1.016 | -0.869 | -0.716 | -0.497 | +0.000 | +0.503 | +0.756 | +0.978 | +1.255 |
| fall | 2.9 | 1164 | -1.021 | -0.871 | -0.717 | -0.498 | +0.000 | +0.502 | +0.756 | +0.977 | +1.255 |
