# Library at slow_1p08V_125C

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 0d037ae, on 2026-12-22, in the whole library's build folder: `make CONFIG=kit -k -j5`, which took 11 min 51 s while other runs shared the machine and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/slow_1p08V_125C.toml`, which `make refine` generated (see `refine_slow_1p08V_125C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's slow_1p08V_125C tables, from signoff's `models/reference.slow_1p08V_125C.csv`, and the same figures with signoff's arcs items are in `errors_slow_1p08V_125C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.64 | -17.01 | 0.33 | 2.19 |
| sg13g2_o21ai_1 | cell_fall | -1.79 | -14.06 | 0.36 | 3.98 |
| sg13g2_o21ai_1 | rise_transition | -0.91 | -6.19 | 0.18 | 1.66 |
| sg13g2_o21ai_1 | fall_transition | -0.86 | -5.78 | 0.17 | 2.41 |
| sg13g2_a221oi_1 | cell_rise | -1.35 | -6.45 | 0.27 | 1.76 |
| sg13g2_a221oi_1 | cell_fall | -1.61 | -6.52 | 0.32 | 1.47 |
| sg13g2_a221oi_1 | rise_transition | -1.02 | -7.14 | 0.20 | 1.67 |
| sg13g2_a221oi_1 | fall_transition | +1.12 | +1.03 | 0.22 | 1.19 |
| sg13g2_mux2_1 | cell_rise | -1.45 | -4.95 | 0.29 | 1.13 |
| sg13g2_mux2_1 | cell_fall | -1.40 | -5.65 | 0.28 | 1.63 |
| sg13g2_mux2_1 | rise_transition | -1.05 | -0.86 | 0.21 | 1.27 |
| sg13g2_mux2_1 | fall_transition | -1.01 | -0.64 | 0.20 | 1.81 |
| sg13g2_xnor2_1 | cell_rise | -1.38 | -23.58 | 0.28 | 1.24 |
| sg13g2_xnor2_1 | cell_fall | -1.35 | -20.71 | 0.27 | 1.59 |
| sg13g2_xnor2_1 | rise_transition | -1.11 | -1.18 | 0.22 | 0.75 |
| sg13g2_xnor2_1 | fall_transition | +1.19 | +0.79 | 0.24 | 1.34 |
| sg13g2_nor3_1 | cell_rise | -1.25 | -8.74 | 0.25 | 0.96 |
| sg13g2_nor3_1 | cell_fall | -1.53 | -9.43 | 0.31 | 1.73 |
| sg13g2_nor3_1 | rise_transition | -0.93 | -5.35 | 0.19 | 0.43 |
| sg13g2_nor3_1 | fall_transition | -1.33 | -7.21 | 0.27 | 1.23 |
| sg13g2_buf_8 | cell_rise | -1.51 | -5.14 | 0.30 | 8.29 |
| sg13g2_buf_8 | cell_fall | -1.58 | -5.40 | 0.32 | 9.14 |
| sg13g2_buf_8 | rise_transition | -0.79 | -0.86 | 0.16 | 9.61 |
| sg13g2_buf_8 | fall_transition | -0.72 | -0.76 | 0.14 | 9.75 |
| sg13g2_inv_1 | cell_rise | -1.24 | -10.54 | 0.25 | 2.61 |
| sg13g2_inv_1 | cell_fall | -1.22 | -10.13 | 0.24 | 1.90 |
| sg13g2_inv_1 | rise_transition | -0.66 | -4.16 | 0.13 | 2.38 |
| sg13g2_inv_1 | fall_transition | -0.74 | -4.35 | 0.15 | 1.91 |
| sg13g2_nand2_1 | cell_rise | -1.08 | -4.36 | 0.22 | 2.52 |
| sg13g2_nand2_1 | cell_fall | -0.88 | -4.27 | 0.18 | 1.61 |
| sg13g2_nand2_1 | rise_transition | -0.78 | -3.01 | 0.16 | 1.57 |
| sg13g2_nand2_1 | fall_transition | -0.64 | -2.64 | 0.13 | 1.01 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 902 | 65 | 0 | 0 | 1, 1, 1, 0 | 42, 3 |
| sg13g2_a221oi_1 | 21 | 3606 | 274 | 0 | 0 | 1, 1, 1, 0 | 252, 21 |
| sg13g2_mux2_1 | 6 | 734 | 64 | 0 | 0 | 1, 1, 1, 0 | 109, 8 |
| sg13g2_xnor2_1 | 4 | 556 | 50 | 0 | 0 | 1, 1, 1, 0 | 46, 5 |
| sg13g2_nor3_1 | 3 | 526 | 42 | 0 | 0 | 1, 1, 1, 0 | 27, 3 |
| sg13g2_buf_8 | 1 | 90 | 9 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |
| sg13g2_inv_1 | 1 | 252 | 17 | 0 | 0 | 1, 1, 1, 0 | 7, 1 |
| sg13g2_nand2_1 | 2 | 473 | 36 | 0 | 0 | 1, 1, 1, 0 | 18, 2 |

Characterisation of the corner took 549 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at slow_1p08V_125C: 1.54%.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.121 | 2.915 | 3.018 | 3.676 | 0.821 | 3.134 | 0.963 |
| sg13g2_o21ai_1 | A2 | 3.114 | 2.751 | 2.932 | 3.787 | 0.774 | 3.137 | 0.935 |
| sg13g2_o21ai_1 | B1 | 2.967 | 2.789 | 2.878 | 3.880 | 0.742 | 3.026 | 0.951 |
| sg13g2_a221oi_1 | A1 | 2.624 | 2.598 | 2.611 | 3.424 | 0.762 | 2.776 | 0.940 |
| sg13g2_a221oi_1 | A2 | 2.771 | 2.600 | 2.685 | 3.334 | 0.806 | 2.783 | 0.965 |
| sg13g2_a221oi_1 | B1 | 2.622 | 2.594 | 2.608 | 3.440 | 0.758 | 2.740 | 0.952 |
| sg13g2_a221oi_1 | B2 | 2.770 | 2.596 | 2.683 | 3.351 | 0.801 | 2.806 | 0.956 |
| sg13g2_a221oi_1 | C1 | 2.637 | 2.494 | 2.565 | 3.558 | 0.721 | 2.699 | 0.951 |
| sg13g2_mux2_1 | A0 | 2.507 | 2.422 | 2.464 | 3.344 | 0.737 | 2.594 | 0.950 |
| sg13g2_mux2_1 | A1 | 2.507 | 2.422 | 2.464 | 3.344 | 0.737 | 2.702 | 0.912 |
| sg13g2_mux2_1 | S | 4.612 | 4.473 | 4.542 | 5.801 | 0.783 | 4.639 | 0.979 |
| sg13g2_xnor2_1 | A | 4.876 | 4.776 | 4.826 | 5.476 | 0.881 | 5.196 | 0.929 |
| sg13g2_xnor2_1 | B | 4.673 | 4.657 | 4.665 | 5.186 | 0.900 | 4.792 | 0.974 |
| sg13g2_nor3_1 | A | 2.678 | 2.719 | 2.698 | 3.490 | 0.773 | 2.807 | 0.961 |
| sg13g2_nor3_1 | B | 2.674 | 2.661 | 2.667 | 3.508 | 0.760 | 2.826 | 0.944 |
| sg13g2_nor3_1 | C | 2.670 | 2.528 | 2.599 | 3.621 | 0.718 | 2.738 | 0.949 |
| sg13g2_buf_8 | A | 7.087 | 6.728 | 6.908 | 9.115 | 0.758 | 8.005 | 0.863 |
| sg13g2_inv_1 | A | 2.645 | 2.527 | 2.586 | 3.557 | 0.727 | 2.703 | 0.957 |
| sg13g2_nand2_1 | A | 2.630 | 2.524 | 2.577 | 3.558 | 0.724 | 2.722 | 0.946 |
| sg13g2_nand2_1 | B | 2.772 | 2.525 | 2.649 | 3.462 | 0.765 | 2.787 | 0.950 |

Median over the 20 pins: 0.761 of the whole-swing charge and 0.950 of the kit's capacitance.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.121 | 2.751 to 3.490 | 6.21 ns, 1 fF | 2.915 | 2.591 to 3.277 | 6.21 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.114 | 2.530 to 3.601 | 6.21 ns, 1 fF | 2.751 | 2.508 to 2.947 | 6.21 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 2.956 | 2.577 to 3.420 | 6.21 ns, 1 fF | 2.786 | 2.406 to 3.149 | 6.21 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 2.955 | 2.679 to 3.327 | 6.21 ns, 1 fF | 2.786 | 2.411 to 3.146 | 6.21 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 2.967 | 2.595 to 3.478 | 6.21 ns, 1 fF | 2.789 | 2.459 to 3.120 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.624 | 2.496 to 2.838 | 6.21 ns, 1 fF | 2.596 | 2.332 to 3.016 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.623 | 2.486 to 2.845 | 6.21 ns, 1 fF | 2.597 | 2.331 to 3.035 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.623 | 2.486 to 2.844 | 6.21 ns, 1 fF | 2.598 | 2.354 to 3.016 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.771 | 2.460 to 3.076 | 6.21 ns, 1 fF | 2.598 | 2.406 to 2.985 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.771 | 2.447 to 3.078 | 6.21 ns, 1 fF | 2.600 | 2.405 to 3.004 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.771 | 2.447 to 3.077 | 6.21 ns, 1 fF | 2.600 | 2.409 to 2.993 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.622 | 2.366 to 2.902 | 6.21 ns, 1 fF | 2.594 | 2.263 to 3.013 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.618 | 2.332 to 2.926 | 6.21 ns, 1 fF | 2.572 | 2.241 to 2.983 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.618 | 2.333 to 2.925 | 6.21 ns, 1 fF | 2.572 | 2.265 to 2.965 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.770 | 2.366 to 3.110 | 6.21 ns, 1 fF | 2.596 | 2.337 to 2.976 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.767 | 2.333 to 3.123 | 6.21 ns, 1 fF | 2.575 | 2.315 to 2.950 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.765 | 2.333 to 3.123 | 6.21 ns, 1 fF | 2.575 | 2.320 to 2.940 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.637 | 2.245 to 3.078 | 6.21 ns, 1 fF | 2.494 | 2.264 to 2.825 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.634 | 2.206 to 3.115 | 6.21 ns, 1 fF | 2.484 | 2.243 to 2.777 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.634 | 2.209 to 3.113 | 6.21 ns, 1 fF | 2.484 | 2.284 to 2.731 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.634 | 2.238 to 3.115 | 6.21 ns, 1 fF | 2.486 | 2.260 to 2.778 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.631 | 2.202 to 3.149 | 6.21 ns, 1 fF | 2.476 | 2.240 to 2.739 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.631 | 2.205 to 3.147 | 6.21 ns, 1 fF | 2.476 | 2.281 to 2.700 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.633 | 2.241 to 3.112 | 6.21 ns, 1 fF | 2.486 | 2.301 to 2.732 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.631 | 2.205 to 3.147 | 6.21 ns, 1 fF | 2.476 | 2.281 to 2.700 | 6.21 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.632 | 2.207 to 3.144 | 6.21 ns, 1 fF | 2.476 | 2.307 to 2.675 | 6.21 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.489 | 2.155 to 2.738 | 6.21 ns, 1 fF | 2.422 | 2.087 to 2.628 | 6.21 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.507 | 2.106 to 2.784 | 6.21 ns, 1 fF | 2.411 | 2.125 to 2.597 | 6.21 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.489 | 2.155 to 2.738 | 6.21 ns, 1 fF | 2.422 | 2.087 to 2.628 | 6.21 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.507 | 2.105 to 2.784 | 6.21 ns, 1 fF | 2.411 | 2.124 to 2.597 | 6.21 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 4.612 | 4.048 to 5.101 | 6.21 ns, 1 fF | 4.473 | 3.974 to 5.032 | 6.21 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 4.480 | 4.004 to 4.721 | 6.21 ns, 1 fF | 4.377 | 3.960 to 4.694 | 6.21 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 4.827 | 4.395 to 5.264 | 6.21 ns, 1 fF | 4.776 | 4.312 to 5.157 | 6.21 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 4.876 | 4.395 to 5.198 | 6.21 ns, 1 fF | 4.653 | 4.337 to 4.900 | 6.21 ns, 39 fF |
| sg13g2_xnor2_1 | B__A0 | 4.673 | 4.063 to 5.080 | 6.21 ns, 1 fF | 4.110 | 3.746 to 4.408 | 6.21 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.074 | 3.675 to 4.269 | 6.21 ns, 1 fF | 4.657 | 4.137 to 4.970 | 6.21 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.678 | 2.522 to 2.969 | 6.21 ns, 1 fF | 2.719 | 2.385 to 3.116 | 6.21 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.674 | 2.344 to 3.064 | 6.21 ns, 1 fF | 2.661 | 2.297 to 3.039 | 6.21 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.670 | 2.200 to 3.227 | 6.21 ns, 1 fF | 2.528 | 2.270 to 2.781 | 6.21 ns, 1 fF |
| sg13g2_buf_8 | A | 7.087 | 6.474 to 7.639 | 6.21 ns, 108 fF | 6.728 | 6.222 to 7.372 | 6.21 ns, 12.2 fF |
| sg13g2_inv_1 | A | 2.645 | 2.304 to 3.051 | 6.21 ns, 1 fF | 2.527 | 2.275 to 3.064 | 6.21 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.630 | 2.325 to 2.938 | 6.21 ns, 1 fF | 2.524 | 2.195 to 3.061 | 6.21 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.772 | 2.398 to 3.124 | 6.21 ns, 1 fF | 2.525 | 2.358 to 2.909 | 6.21 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (6.21 ns).

## Driver waveforms

13 rows per edge from 0.0186 ns to 6.21 ns, 5 of them added between base slews, after 6 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.095 of the bound (sg13g2_nor3_1 A__B0_C0 load 1 fF at 0.0771 ns). The generator took 16 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0186 | 1.154 | -0.742 | -0.688 | -0.601 | -0.446 | +0.000 | +0.554 | +0.884 | +1.192 | +1.585 |
| rise | 0.6408 | 92.74 | -0.982 | -0.835 | -0.682 | -0.472 | +0.000 | +0.528 | +0.829 | +1.105 | +1.454 |
| rise | 6.21 | 913.2 | -0.999 | -0.843 | -0.686 | -0.473 | +0.000 | +0.527 | +0.827 | +1.102 | +1.451 |
| fall | 0.0186 | 1.8 | -0.809 | -0.750 | -0.655 | -0.478 | +0.000 | +0.522 | +0.778 | +1.001 | +1.277 |
| fall | 0.6408 | 111.5 | -1.024 | -0.878 | -0.722 | -0.499 | +0.000 | +0.501 | +0.741 | +0.946 | +1.199 |
| fall | 6.21 | 1093 | -1.042 | -0.886 | -0.725 | -0.500 | +0.000 | +0.500 | +0.740 | +0.944 | +1.196 |
