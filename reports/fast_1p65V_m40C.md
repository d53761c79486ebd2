# Library at fast_1p65V_m40C

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 0d037ae, on 2026-12-22, in the whole library's build folder: `make CONFIG=kit -k -j5`, which took 11 min 51 s while other runs shared the machine and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/fast_1p65V_m40C.toml`, which `make refine` generated (see `refine_fast_1p65V_m40C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's fast_1p65V_m40C tables, from signoff's `models/reference.fast_1p65V_m40C.csv`, and the same figures with signoff's arcs items are in `errors_fast_1p65V_m40C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.51 | -1.88 | 0.30 | 2.44 |
| sg13g2_o21ai_1 | cell_fall | -1.44 | -1.82 | 0.29 | 4.25 |
| sg13g2_o21ai_1 | rise_transition | -0.99 | -0.45 | 0.20 | 2.55 |
| sg13g2_o21ai_1 | fall_transition | -0.90 | -0.41 | 0.18 | 2.66 |
| sg13g2_a221oi_1 | cell_rise | -1.34 | -1.94 | 0.27 | 2.54 |
| sg13g2_a221oi_1 | cell_fall | -2.11 | -1.46 | 0.42 | 2.50 |
| sg13g2_a221oi_1 | rise_transition | +0.84 | +0.43 | 0.17 | 2.83 |
| sg13g2_a221oi_1 | fall_transition | -1.01 | -0.38 | 0.19 | 2.48 |
| sg13g2_mux2_1 | cell_rise | -1.71 | -2.57 | 0.34 | 1.30 |
| sg13g2_mux2_1 | cell_fall | -1.18 | -2.39 | 0.24 | 1.44 |
| sg13g2_mux2_1 | rise_transition | -1.29 | -0.45 | 0.23 | 2.15 |
| sg13g2_mux2_1 | fall_transition | -1.50 | -0.52 | 0.26 | 2.37 |
| sg13g2_xnor2_1 | cell_rise | -1.02 | -1.01 | 0.20 | 1.58 |
| sg13g2_xnor2_1 | cell_fall | -1.28 | -0.92 | 0.26 | 2.60 |
| sg13g2_xnor2_1 | rise_transition | +0.69 | +0.56 | 0.14 | 1.50 |
| sg13g2_xnor2_1 | fall_transition | -0.76 | -0.33 | 0.15 | 2.33 |
| sg13g2_nor3_1 | cell_rise | -0.56 | -1.10 | 0.11 | 1.34 |
| sg13g2_nor3_1 | cell_fall | -1.40 | -0.75 | 0.28 | 2.65 |
| sg13g2_nor3_1 | rise_transition | -0.32 | -0.33 | 0.06 | 1.12 |
| sg13g2_nor3_1 | fall_transition | +0.55 | +0.23 | 0.11 | 2.94 |
| sg13g2_buf_8 | cell_rise | -1.45 | -1.58 | 0.29 | 10.17 |
| sg13g2_buf_8 | cell_fall | -1.37 | -1.61 | 0.27 | 7.72 |
| sg13g2_buf_8 | rise_transition | -0.87 | -0.31 | 0.15 | 11.44 |
| sg13g2_buf_8 | fall_transition | -0.92 | -0.32 | 0.16 | 10.68 |
| sg13g2_inv_1 | cell_rise | -1.41 | -0.66 | 0.28 | 2.50 |
| sg13g2_inv_1 | cell_fall | -1.45 | -0.64 | 0.29 | 3.18 |
| sg13g2_inv_1 | rise_transition | -1.03 | -0.51 | 0.21 | 2.82 |
| sg13g2_inv_1 | fall_transition | -1.09 | -0.50 | 0.22 | 3.05 |
| sg13g2_nand2_1 | cell_rise | -1.33 | -0.70 | 0.27 | 2.29 |
| sg13g2_nand2_1 | cell_fall | -0.98 | -0.66 | 0.20 | 2.19 |
| sg13g2_nand2_1 | rise_transition | -0.67 | -1.89 | 0.13 | 2.61 |
| sg13g2_nand2_1 | fall_transition | -0.60 | -1.59 | 0.12 | 1.84 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 778 | 61 | 0 | 0 | 1, 1, 1, 0 | 44, 3 |
| sg13g2_a221oi_1 | 21 | 3706 | 273 | 0 | 0 | 1, 1, 1, 0 | 279, 19 |
| sg13g2_mux2_1 | 6 | 725 | 69 | 0 | 0 | 1, 1, 1, 0 | 118, 10 |
| sg13g2_xnor2_1 | 4 | 498 | 44 | 0 | 0 | 1, 1, 1, 0 | 48, 4 |
| sg13g2_nor3_1 | 3 | 715 | 45 | 0 | 0 | 1, 1, 1, 0 | 31, 2 |
| sg13g2_buf_8 | 1 | 72 | 8 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_inv_1 | 1 | 156 | 12 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 350 | 27 | 0 | 0 | 1, 1, 1, 0 | 12, 1 |

Characterisation of the corner took 581 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at fast_1p65V_m40C: 2.42%.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.763 | 3.665 | 3.714 | 4.264 | 0.871 | 3.832 | 0.969 |
| sg13g2_o21ai_1 | A2 | 3.782 | 3.147 | 3.464 | 4.353 | 0.796 | 3.728 | 0.929 |
| sg13g2_o21ai_1 | B1 | 3.402 | 3.291 | 3.347 | 4.429 | 0.756 | 3.536 | 0.946 |
| sg13g2_a221oi_1 | A1 | 2.942 | 3.334 | 3.138 | 3.919 | 0.801 | 3.309 | 0.948 |
| sg13g2_a221oi_1 | A2 | 3.357 | 3.336 | 3.347 | 3.844 | 0.871 | 3.421 | 0.978 |
| sg13g2_a221oi_1 | B1 | 2.953 | 3.249 | 3.101 | 3.927 | 0.790 | 3.237 | 0.958 |
| sg13g2_a221oi_1 | B2 | 3.365 | 3.239 | 3.302 | 3.853 | 0.857 | 3.409 | 0.969 |
| sg13g2_a221oi_1 | C1 | 3.049 | 2.843 | 2.946 | 4.018 | 0.733 | 3.141 | 0.938 |
| sg13g2_mux2_1 | A0 | 3.053 | 2.869 | 2.961 | 3.777 | 0.784 | 3.142 | 0.943 |
| sg13g2_mux2_1 | A1 | 3.053 | 2.869 | 2.961 | 3.777 | 0.784 | 3.244 | 0.913 |
| sg13g2_mux2_1 | S | 5.739 | 5.594 | 5.666 | 6.621 | 0.856 | 5.849 | 0.969 |
| sg13g2_xnor2_1 | A | 5.936 | 5.834 | 5.885 | 6.342 | 0.928 | 6.447 | 0.913 |
| sg13g2_xnor2_1 | B | 5.442 | 5.715 | 5.578 | 5.840 | 0.955 | 5.653 | 0.987 |
| sg13g2_nor3_1 | A | 3.054 | 3.465 | 3.259 | 3.992 | 0.816 | 3.393 | 0.961 |
| sg13g2_nor3_1 | B | 3.074 | 3.267 | 3.170 | 4.001 | 0.792 | 3.375 | 0.939 |
| sg13g2_nor3_1 | C | 3.098 | 2.840 | 2.969 | 4.089 | 0.726 | 3.200 | 0.928 |
| sg13g2_buf_8 | A | 8.660 | 8.282 | 8.471 | 10.493 | 0.807 | 9.727 | 0.871 |
| sg13g2_inv_1 | A | 3.035 | 2.961 | 2.998 | 4.017 | 0.746 | 3.168 | 0.946 |
| sg13g2_nand2_1 | A | 2.964 | 2.976 | 2.970 | 4.017 | 0.739 | 3.174 | 0.936 |
| sg13g2_nand2_1 | B | 3.376 | 2.953 | 3.165 | 3.941 | 0.803 | 3.331 | 0.950 |

Median over the 20 pins: 0.798 of the whole-swing charge and 0.946 of the kit's capacitance.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.763 | 3.210 to 4.314 | 2.507 ns, 1 fF | 3.665 | 3.082 to 3.838 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.782 | 2.975 to 5.046 | 2.507 ns, 1 fF | 3.147 | 2.965 to 3.332 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 3.364 | 3.087 to 4.056 | 2.507 ns, 1 fF | 3.291 | 2.980 to 3.877 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 3.359 | 3.122 to 3.947 | 2.507 ns, 1 fF | 3.291 | 2.980 to 3.870 | 2.507 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 3.402 | 3.126 to 4.323 | 2.507 ns, 1 fF | 3.287 | 3.048 to 3.719 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.942 | 2.800 to 3.329 | 2.507 ns, 1 fF | 3.286 | 2.741 to 3.776 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.940 | 2.796 to 3.349 | 2.507 ns, 1 fF | 3.334 | 2.740 to 3.801 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.940 | 2.796 to 3.348 | 2.507 ns, 1 fF | 3.334 | 2.755 to 3.761 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 3.357 | 2.843 to 3.647 | 2.507 ns, 1 fF | 3.287 | 2.817 to 3.582 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 3.355 | 2.838 to 3.649 | 2.507 ns, 1 fF | 3.336 | 2.816 to 3.618 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 3.355 | 2.838 to 3.648 | 2.507 ns, 1 fF | 3.336 | 2.819 to 3.607 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.952 | 2.696 to 3.499 | 2.507 ns, 1 fF | 3.249 | 2.657 to 3.573 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.953 | 2.644 to 3.642 | 2.507 ns, 1 fF | 3.191 | 2.617 to 3.446 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.953 | 2.644 to 3.638 | 2.507 ns, 1 fF | 3.191 | 2.632 to 3.431 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 3.365 | 2.765 to 3.819 | 2.507 ns, 1 fF | 3.239 | 2.733 to 3.422 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 3.365 | 2.722 to 3.940 | 2.507 ns, 1 fF | 3.185 | 2.693 to 3.336 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 3.365 | 2.723 to 3.925 | 2.507 ns, 1 fF | 3.185 | 2.696 to 3.331 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 3.045 | 2.669 to 4.348 | 2.507 ns, 1 fF | 2.843 | 2.709 to 3.099 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 3.047 | 2.609 to 4.595 | 2.507 ns, 1 fF | 2.807 | 2.674 to 3.008 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 3.048 | 2.609 to 4.353 | 2.507 ns, 1 fF | 2.805 | 2.678 to 2.999 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 3.046 | 2.637 to 4.595 | 2.507 ns, 1 fF | 2.810 | 2.695 to 3.009 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 3.048 | 2.586 to 4.800 | 2.507 ns, 1 fF | 2.780 | 2.663 to 2.946 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 3.049 | 2.586 to 4.538 | 2.507 ns, 1 fF | 2.779 | 2.667 to 2.940 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 3.047 | 2.637 to 4.353 | 2.507 ns, 1 fF | 2.809 | 2.698 to 3.000 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 3.049 | 2.586 to 4.538 | 2.507 ns, 1 fF | 2.779 | 2.667 to 2.940 | 2.507 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 3.049 | 2.587 to 4.360 | 2.507 ns, 1 fF | 2.778 | 2.672 to 2.935 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 3.004 | 2.472 to 3.436 | 2.507 ns, 64.8 fF | 2.869 | 2.468 to 3.037 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 3.053 | 2.434 to 3.513 | 2.507 ns, 64.8 fF | 2.850 | 2.484 to 3.018 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 3.004 | 2.473 to 3.436 | 2.507 ns, 64.8 fF | 2.869 | 2.467 to 3.037 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 3.053 | 2.435 to 3.513 | 2.507 ns, 64.8 fF | 2.850 | 2.483 to 3.018 | 2.507 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 5.739 | 4.751 to 6.214 | 2.507 ns, 6.6 fF | 5.594 | 4.758 to 5.946 | 2.507 ns, 6.6 fF |
| sg13g2_mux2_1 | S__A01_A10 | 5.382 | 4.753 to 5.651 | 2.507 ns, 6.6 fF | 5.318 | 4.779 to 5.572 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 5.853 | 5.116 to 6.207 | 2.507 ns, 1 fF | 5.834 | 5.206 to 6.086 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 5.936 | 5.207 to 6.140 | 2.507 ns, 23.4 fF | 5.631 | 5.129 to 5.820 | 2.507 ns, 6.6 fF |
| sg13g2_xnor2_1 | B__A0 | 5.442 | 4.698 to 6.187 | 2.507 ns, 1 fF | 4.682 | 4.450 to 4.962 | 2.507 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.694 | 4.278 to 4.902 | 2.507 ns, 1 fF | 5.715 | 4.950 to 6.076 | 2.507 ns, 64.8 fF |
| sg13g2_nor3_1 | A__B0_C0 | 3.054 | 2.886 to 3.735 | 2.507 ns, 1 fF | 3.465 | 2.849 to 3.705 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 3.074 | 2.726 to 4.224 | 2.507 ns, 1 fF | 3.267 | 2.705 to 3.409 | 2.507 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 3.098 | 2.598 to 4.950 | 2.507 ns, 1 fF | 2.840 | 2.701 to 3.000 | 2.507 ns, 1 fF |
| sg13g2_buf_8 | A | 8.660 | 7.590 to 9.512 | 2.507 ns, 180 fF | 8.282 | 7.476 to 8.979 | 2.507 ns, 64.8 fF |
| sg13g2_inv_1 | A | 3.035 | 2.837 to 3.816 | 2.507 ns, 1 fF | 2.961 | 2.816 to 3.601 | 2.507 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.964 | 2.759 to 3.373 | 2.507 ns, 1 fF | 2.976 | 2.723 to 4.036 | 2.507 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 3.376 | 2.812 to 3.755 | 2.507 ns, 1 fF | 2.953 | 2.810 to 3.499 | 2.507 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (2.5074 ns).

## Driver waveforms

7 rows per edge from 0.0186 ns to 2.507 ns, 0 of them added between base slews, after 5 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.085 of the bound (sg13g2_inv_1 A load 64.8 fF at 0.0576 ns). The generator took 6 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0186 | 6.746 | -0.866 | -0.766 | -0.644 | -0.456 | +0.000 | +0.544 | +0.877 | +1.188 | +1.590 |
| rise | 0.3294 | 145.9 | -0.976 | -0.822 | -0.671 | -0.465 | +0.000 | +0.535 | +0.858 | +1.162 | +1.554 |
| rise | 2.507 | 1122 | -0.983 | -0.825 | -0.672 | -0.465 | +0.000 | +0.535 | +0.858 | +1.161 | +1.553 |
| fall | 0.0186 | 8.907 | -0.885 | -0.793 | -0.672 | -0.479 | +0.000 | +0.521 | +0.808 | +1.069 | +1.396 |
| fall | 0.3294 | 181.5 | -0.992 | -0.847 | -0.697 | -0.486 | +0.000 | +0.514 | +0.794 | +1.047 | +1.368 |
| fall | 2.507 | 1393 | -1.000 | -0.850 | -0.699 | -0.486 | +0.000 | +0.514 | +0.793 | +1.046 | +1.367 |
