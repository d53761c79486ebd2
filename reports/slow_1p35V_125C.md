# Library at slow_1p35V_125C

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 0d037ae, on 2026-12-22, in the whole library's build folder: `make CONFIG=kit -k -j5`, which took 11 min 51 s while other runs shared the machine and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/slow_1p35V_125C.toml`, which `make refine` generated (see `refine_slow_1p35V_125C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's slow_1p35V_125C tables, from signoff's `models/reference.slow_1p35V_125C.csv`, and the same figures with signoff's arcs items are in `errors_slow_1p35V_125C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.39 | -5.19 | 0.28 | 2.53 |
| sg13g2_o21ai_1 | cell_fall | -1.26 | -1.42 | 0.25 | 4.92 |
| sg13g2_o21ai_1 | rise_transition | +0.79 | +4.07 | 0.16 | 1.99 |
| sg13g2_o21ai_1 | fall_transition | -0.80 | -2.87 | 0.16 | 2.30 |
| sg13g2_a221oi_1 | cell_rise | -1.45 | -2.87 | 0.29 | 2.32 |
| sg13g2_a221oi_1 | cell_fall | -1.73 | -3.75 | 0.35 | 1.62 |
| sg13g2_a221oi_1 | rise_transition | -1.00 | -1.05 | 0.20 | 2.28 |
| sg13g2_a221oi_1 | fall_transition | -1.39 | -2.55 | 0.28 | 1.47 |
| sg13g2_mux2_1 | cell_rise | -1.22 | -1.43 | 0.24 | 1.38 |
| sg13g2_mux2_1 | cell_fall | -0.91 | -2.05 | 0.18 | 1.29 |
| sg13g2_mux2_1 | rise_transition | -1.30 | -0.74 | 0.26 | 1.39 |
| sg13g2_mux2_1 | fall_transition | -1.53 | -0.48 | 0.24 | 1.46 |
| sg13g2_xnor2_1 | cell_rise | -1.86 | -6.79 | 0.37 | 1.83 |
| sg13g2_xnor2_1 | cell_fall | -2.23 | -6.32 | 0.45 | 1.71 |
| sg13g2_xnor2_1 | rise_transition | -1.38 | -4.39 | 0.28 | 0.81 |
| sg13g2_xnor2_1 | fall_transition | -0.97 | -2.23 | 0.19 | 1.75 |
| sg13g2_nor3_1 | cell_rise | -0.98 | -1.09 | 0.20 | 1.60 |
| sg13g2_nor3_1 | cell_fall | -1.67 | -1.03 | 0.33 | 1.95 |
| sg13g2_nor3_1 | rise_transition | -0.84 | -0.81 | 0.17 | 0.71 |
| sg13g2_nor3_1 | fall_transition | -0.77 | -0.39 | 0.15 | 2.06 |
| sg13g2_buf_8 | cell_rise | -1.50 | -1.45 | 0.30 | 8.09 |
| sg13g2_buf_8 | cell_fall | -1.46 | -1.48 | 0.29 | 9.23 |
| sg13g2_buf_8 | rise_transition | +0.78 | +1.30 | 0.16 | 9.39 |
| sg13g2_buf_8 | fall_transition | -1.09 | -0.26 | 0.13 | 10.41 |
| sg13g2_inv_1 | cell_rise | -0.98 | -3.78 | 0.20 | 3.09 |
| sg13g2_inv_1 | cell_fall | -0.98 | -3.56 | 0.20 | 2.25 |
| sg13g2_inv_1 | rise_transition | -0.76 | -2.61 | 0.15 | 2.70 |
| sg13g2_inv_1 | fall_transition | -0.74 | -2.32 | 0.15 | 2.38 |
| sg13g2_nand2_1 | cell_rise | -1.65 | -1.97 | 0.33 | 3.05 |
| sg13g2_nand2_1 | cell_fall | -1.33 | -1.88 | 0.27 | 1.64 |
| sg13g2_nand2_1 | rise_transition | -1.02 | -3.26 | 0.20 | 2.16 |
| sg13g2_nand2_1 | fall_transition | -0.82 | -2.43 | 0.16 | 1.37 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 758 | 64 | 0 | 0 | 1, 1, 1, 0 | 42, 3 |
| sg13g2_a221oi_1 | 21 | 3336 | 276 | 0 | 0 | 1, 1, 1, 0 | 251, 19 |
| sg13g2_mux2_1 | 6 | 686 | 64 | 0 | 0 | 1, 1, 1, 0 | 101, 8 |
| sg13g2_xnor2_1 | 4 | 481 | 45 | 0 | 0 | 1, 1, 1, 0 | 40, 4 |
| sg13g2_nor3_1 | 3 | 606 | 47 | 0 | 0 | 1, 1, 1, 0 | 28, 3 |
| sg13g2_buf_8 | 1 | 63 | 8 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_inv_1 | 1 | 192 | 15 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_nand2_1 | 2 | 340 | 29 | 0 | 0 | 1, 1, 1, 0 | 12, 2 |

Characterisation of the corner took 521 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at slow_1p35V_125C: 1.80%.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 3.375 | 3.262 | 3.319 | 3.817 | 0.869 | 3.342 | 0.993 |
| sg13g2_o21ai_1 | A2 | 3.374 | 2.847 | 3.110 | 3.915 | 0.795 | 3.288 | 0.946 |
| sg13g2_o21ai_1 | B1 | 3.069 | 2.927 | 2.998 | 3.997 | 0.750 | 3.146 | 0.953 |
| sg13g2_a221oi_1 | A1 | 2.685 | 2.900 | 2.793 | 3.528 | 0.792 | 2.911 | 0.959 |
| sg13g2_a221oi_1 | A2 | 3.036 | 2.903 | 2.969 | 3.449 | 0.861 | 2.972 | 0.999 |
| sg13g2_a221oi_1 | B1 | 2.689 | 2.899 | 2.794 | 3.541 | 0.789 | 2.864 | 0.976 |
| sg13g2_a221oi_1 | B2 | 3.038 | 2.898 | 2.968 | 3.463 | 0.857 | 2.983 | 0.995 |
| sg13g2_a221oi_1 | C1 | 2.731 | 2.574 | 2.653 | 3.644 | 0.728 | 2.793 | 0.950 |
| sg13g2_mux2_1 | A0 | 2.703 | 2.555 | 2.629 | 3.426 | 0.767 | 2.729 | 0.963 |
| sg13g2_mux2_1 | A1 | 2.703 | 2.555 | 2.629 | 3.426 | 0.767 | 2.848 | 0.923 |
| sg13g2_mux2_1 | S | 5.070 | 4.935 | 5.003 | 5.972 | 0.838 | 4.979 | 1.005 |
| sg13g2_xnor2_1 | A | 5.267 | 5.187 | 5.227 | 5.674 | 0.921 | 5.592 | 0.935 |
| sg13g2_xnor2_1 | B | 4.971 | 4.994 | 4.982 | 5.308 | 0.939 | 5.017 | 0.993 |
| sg13g2_nor3_1 | A | 2.759 | 3.027 | 2.893 | 3.595 | 0.805 | 2.967 | 0.975 |
| sg13g2_nor3_1 | B | 2.765 | 2.956 | 2.860 | 3.609 | 0.793 | 2.969 | 0.963 |
| sg13g2_nor3_1 | C | 2.771 | 2.590 | 2.681 | 3.708 | 0.723 | 2.836 | 0.945 |
| sg13g2_buf_8 | A | 7.580 | 7.206 | 7.393 | 9.373 | 0.789 | 8.457 | 0.874 |
| sg13g2_inv_1 | A | 2.733 | 2.641 | 2.687 | 3.643 | 0.738 | 2.809 | 0.956 |
| sg13g2_nand2_1 | A | 2.697 | 2.643 | 2.670 | 3.643 | 0.733 | 2.823 | 0.946 |
| sg13g2_nand2_1 | B | 3.043 | 2.637 | 2.840 | 3.561 | 0.798 | 2.937 | 0.967 |

Median over the 20 pins: 0.792 of the whole-swing charge and 0.961 of the kit's capacitance.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 3.375 | 2.843 to 3.710 | 4.25 ns, 1 fF | 3.262 | 2.713 to 3.418 | 4.25 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 3.374 | 2.612 to 4.002 | 4.25 ns, 1 fF | 2.847 | 2.620 to 3.029 | 4.25 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 3.047 | 2.685 to 3.615 | 4.25 ns, 1 fF | 2.927 | 2.554 to 3.350 | 4.25 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 3.045 | 2.768 to 3.511 | 4.25 ns, 1 fF | 2.926 | 2.558 to 3.346 | 4.25 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 3.069 | 2.707 to 3.739 | 4.25 ns, 1 fF | 2.926 | 2.615 to 3.282 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.685 | 2.545 to 2.993 | 4.25 ns, 1 fF | 2.880 | 2.427 to 3.209 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.684 | 2.537 to 3.006 | 4.25 ns, 1 fF | 2.900 | 2.425 to 3.232 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.684 | 2.537 to 3.005 | 4.25 ns, 1 fF | 2.900 | 2.446 to 3.211 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 3.036 | 2.528 to 3.225 | 4.25 ns, 1 fF | 2.881 | 2.502 to 3.140 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 3.035 | 2.517 to 3.226 | 4.25 ns, 1 fF | 2.903 | 2.501 to 3.166 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 3.035 | 2.517 to 3.226 | 4.25 ns, 1 fF | 2.903 | 2.505 to 3.156 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.689 | 2.419 to 3.109 | 4.25 ns, 1 fF | 2.899 | 2.353 to 3.131 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.687 | 2.381 to 3.177 | 4.25 ns, 1 fF | 2.859 | 2.327 to 3.070 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.687 | 2.381 to 3.176 | 4.25 ns, 1 fF | 2.859 | 2.347 to 3.056 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 3.038 | 2.437 to 3.307 | 4.25 ns, 1 fF | 2.898 | 2.428 to 3.067 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 3.036 | 2.401 to 3.353 | 4.25 ns, 1 fF | 2.860 | 2.402 to 3.018 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 3.034 | 2.402 to 3.352 | 4.25 ns, 1 fF | 2.860 | 2.406 to 3.012 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.731 | 2.319 to 3.520 | 4.25 ns, 1 fF | 2.574 | 2.379 to 2.835 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.730 | 2.275 to 3.633 | 4.25 ns, 1 fF | 2.553 | 2.355 to 2.768 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.730 | 2.277 to 3.610 | 4.25 ns, 1 fF | 2.552 | 2.380 to 2.749 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.730 | 2.309 to 3.632 | 4.25 ns, 1 fF | 2.555 | 2.373 to 2.769 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.729 | 2.268 to 3.734 | 4.25 ns, 1 fF | 2.537 | 2.350 to 2.720 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.729 | 2.270 to 3.686 | 4.25 ns, 1 fF | 2.536 | 2.376 to 2.705 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.730 | 2.310 to 3.610 | 4.25 ns, 1 fF | 2.554 | 2.399 to 2.750 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.729 | 2.270 to 3.686 | 4.25 ns, 1 fF | 2.536 | 2.376 to 2.705 | 4.25 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.729 | 2.273 to 3.656 | 4.25 ns, 1 fF | 2.535 | 2.394 to 2.695 | 4.25 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.665 | 2.208 to 2.989 | 4.25 ns, 1 fF | 2.555 | 2.176 to 2.700 | 4.25 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.703 | 2.159 to 3.062 | 4.25 ns, 1 fF | 2.539 | 2.208 to 2.679 | 4.25 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.665 | 2.209 to 2.989 | 4.25 ns, 1 fF | 2.555 | 2.176 to 2.700 | 4.25 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.703 | 2.159 to 3.062 | 4.25 ns, 1 fF | 2.539 | 2.207 to 2.679 | 4.25 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 5.070 | 4.183 to 5.443 | 4.25 ns, 1 fF | 4.935 | 4.164 to 5.250 | 4.25 ns, 3.8 fF |
| sg13g2_mux2_1 | S__A01_A10 | 4.767 | 4.158 to 4.985 | 4.25 ns, 1 fF | 4.683 | 4.175 to 4.912 | 4.25 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 5.256 | 4.530 to 5.501 | 4.25 ns, 1 fF | 5.187 | 4.537 to 5.376 | 4.25 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 5.267 | 4.563 to 5.432 | 4.25 ns, 1 fF | 4.962 | 4.531 to 5.127 | 4.25 ns, 12.2 fF |
| sg13g2_xnor2_1 | B__A0 | 4.971 | 4.175 to 5.366 | 4.25 ns, 1 fF | 4.238 | 3.914 to 4.497 | 4.25 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.246 | 3.795 to 4.454 | 4.25 ns, 1 fF | 4.994 | 4.335 to 5.243 | 4.25 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.759 | 2.587 to 3.222 | 4.25 ns, 1 fF | 3.027 | 2.492 to 3.257 | 4.25 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.765 | 2.409 to 3.459 | 4.25 ns, 1 fF | 2.956 | 2.391 to 3.095 | 4.25 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.771 | 2.268 to 3.848 | 4.25 ns, 1 fF | 2.590 | 2.382 to 2.766 | 4.25 ns, 1 fF |
| sg13g2_buf_8 | A | 7.580 | 6.670 to 8.253 | 4.25 ns, 180 fF | 7.206 | 6.520 to 7.761 | 4.25 ns, 108 fF |
| sg13g2_inv_1 | A | 2.733 | 2.426 to 3.337 | 4.25 ns, 1 fF | 2.641 | 2.433 to 3.161 | 4.25 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.697 | 2.414 to 3.097 | 4.25 ns, 1 fF | 2.643 | 2.329 to 3.282 | 4.25 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 3.043 | 2.475 to 3.307 | 4.25 ns, 1 fF | 2.637 | 2.470 to 3.047 | 4.25 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (4.25 ns).

## Driver waveforms

11 rows per edge from 0.0186 ns to 4.25 ns, 3 of them added between base slews, after 5 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.090 of the bound (sg13g2_nor3_1 A__B0_C0 load 1 fF at 0.02348 ns). The generator took 12 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0186 | 2.311 | -0.787 | -0.718 | -0.616 | -0.446 | +0.000 | +0.554 | +0.891 | +1.209 | +1.619 |
| rise | 0.6408 | 132.7 | -0.978 | -0.827 | -0.675 | -0.466 | +0.000 | +0.534 | +0.851 | +1.147 | +1.526 |
| rise | 4.25 | 890.3 | -0.987 | -0.831 | -0.677 | -0.466 | +0.000 | +0.534 | +0.850 | +1.146 | +1.524 |
| fall | 0.0186 | 3.277 | -0.856 | -0.784 | -0.675 | -0.486 | +0.000 | +0.514 | +0.769 | +0.987 | +1.258 |
| fall | 0.6408 | 161.4 | -1.028 | -0.880 | -0.724 | -0.502 | +0.000 | +0.498 | +0.739 | +0.944 | +1.199 |
| fall | 4.25 | 1079 | -1.037 | -0.884 | -0.726 | -0.503 | +0.000 | +0.497 | +0.738 | +0.943 | +1.198 |
