# Library at typ_0p80V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p80V_25C.toml`, which `make refine` generated (see `refine_typ_0p80V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.41 | -4.97 | 0.28 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.49 | -8.98 | 0.30 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +0.80 | +2.13 | 0.16 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | -0.92 | -6.60 | 0.18 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.98 | -32.75 | 0.40 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -2.01 | -32.34 | 0.40 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -1.68 | -11.51 | 0.34 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.03 | +2.42 | 0.41 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.32 | -6.55 | 0.26 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.61 | -9.09 | 0.32 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +0.99 | +3.95 | 0.20 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -1.39 | -1.39 | 0.28 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.71 | -30.65 | 0.34 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.92 | -30.27 | 0.38 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | -1.00 | -10.63 | 0.20 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | -1.04 | -8.88 | 0.21 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.31 | -26.30 | 0.26 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.59 | -9.51 | 0.32 | no kit tables |
| sg13g2_nor3_1 | rise_transition | -0.63 | -5.96 | 0.13 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +0.93 | +1.09 | 0.19 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.48 | -5.38 | 0.30 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.44 | -5.15 | 0.29 | no kit tables |
| sg13g2_buf_8 | rise_transition | +0.88 | +3.24 | 0.18 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.64 | +0.69 | 0.13 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.09 | -8.05 | 0.22 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.03 | -8.23 | 0.21 | no kit tables |
| sg13g2_inv_1 | rise_transition | +0.81 | +3.01 | 0.16 | no kit tables |
| sg13g2_inv_1 | fall_transition | +0.75 | +0.46 | 0.15 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.29 | -11.71 | 0.26 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.16 | -12.62 | 0.23 | no kit tables |
| sg13g2_nand2_1 | rise_transition | -0.86 | -6.55 | 0.17 | no kit tables |
| sg13g2_nand2_1 | fall_transition | -0.67 | -4.47 | 0.13 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 761 | 64 | 0 | 0 | 1, 1, 1, 0 | 37, 3 |
| sg13g2_a221oi_1 | 21 | 3116 | 263 | 0 | 0 | 1, 1, 1, 0 | 219, 17 |
| sg13g2_mux2_1 | 6 | 732 | 63 | 0 | 0 | 1, 1, 1, 0 | 107, 8 |
| sg13g2_xnor2_1 | 4 | 461 | 43 | 0 | 0 | 1, 1, 1, 0 | 35, 4 |
| sg13g2_nor3_1 | 3 | 488 | 40 | 0 | 0 | 1, 1, 1, 0 | 22, 2 |
| sg13g2_buf_8 | 1 | 63 | 8 | 0 | 0 | 1, 1, 1, 0 | 3, 1 |
| sg13g2_inv_1 | 1 | 260 | 19 | 0 | 0 | 1, 1, 1, 0 | 5, 1 |
| sg13g2_nand2_1 | 2 | 373 | 29 | 0 | 0 | 1, 1, 1, 0 | 12, 1 |

Characterisation of the corner took 477 CPU seconds, ngspice and Python together.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 2.899 | 2.608 | 2.753 | 3.578 | 0.770 | - | - |
| sg13g2_o21ai_1 | A2 | 2.892 | 2.686 | 2.789 | 3.712 | 0.751 | - | - |
| sg13g2_o21ai_1 | B1 | 2.934 | 2.696 | 2.815 | 3.831 | 0.735 | - | - |
| sg13g2_a221oi_1 | A1 | 2.629 | 2.430 | 2.530 | 3.395 | 0.745 | - | - |
| sg13g2_a221oi_1 | A2 | 2.545 | 2.431 | 2.488 | 3.282 | 0.758 | - | - |
| sg13g2_a221oi_1 | B1 | 2.627 | 2.408 | 2.518 | 3.412 | 0.738 | - | - |
| sg13g2_a221oi_1 | B2 | 2.544 | 2.409 | 2.477 | 3.301 | 0.750 | - | - |
| sg13g2_a221oi_1 | C1 | 2.629 | 2.456 | 2.543 | 3.554 | 0.715 | - | - |
| sg13g2_mux2_1 | A0 | 2.425 | 2.319 | 2.372 | 3.340 | 0.710 | - | - |
| sg13g2_mux2_1 | A1 | 2.425 | 2.319 | 2.372 | 3.340 | 0.710 | - | - |
| sg13g2_mux2_1 | S | 4.306 | 4.096 | 4.201 | 5.751 | 0.730 | - | - |
| sg13g2_xnor2_1 | A | 4.655 | 4.422 | 4.538 | 5.378 | 0.844 | - | - |
| sg13g2_xnor2_1 | B | 4.534 | 4.378 | 4.456 | 5.184 | 0.860 | - | - |
| sg13g2_nor3_1 | A | 2.672 | 2.435 | 2.554 | 3.460 | 0.738 | - | - |
| sg13g2_nor3_1 | B | 2.667 | 2.426 | 2.547 | 3.480 | 0.732 | - | - |
| sg13g2_nor3_1 | C | 2.662 | 2.502 | 2.582 | 3.618 | 0.714 | - | - |
| sg13g2_buf_8 | A | 6.865 | 6.371 | 6.618 | 9.106 | 0.727 | - | - |
| sg13g2_inv_1 | A | 2.635 | 2.466 | 2.550 | 3.555 | 0.717 | - | - |
| sg13g2_nand2_1 | A | 2.630 | 2.463 | 2.546 | 3.554 | 0.716 | - | - |
| sg13g2_nand2_1 | B | 2.548 | 2.465 | 2.507 | 3.435 | 0.730 | - | - |

Median over the 20 pins: 0.733 of the whole-swing charge; the kit ships no tables at this corner.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 2.899 | 2.727 to 3.219 | 10.5 ns, 1 fF | 2.608 | 2.509 to 2.994 | 10.5 ns, 12.2 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 2.892 | 2.532 to 3.220 | 10.5 ns, 1 fF | 2.686 | 2.458 to 2.796 | 10.5 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 2.931 | 2.538 to 3.129 | 10.5 ns, 1 fF | 2.694 | 2.330 to 2.851 | 10.5 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 2.931 | 2.663 to 3.080 | 10.5 ns, 1 fF | 2.694 | 2.336 to 2.849 | 10.5 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 2.934 | 2.552 to 3.136 | 10.5 ns, 1 fF | 2.696 | 2.371 to 2.850 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.629 | 2.507 to 2.695 | 10.5 ns, 1 fF | 2.430 | 2.296 to 2.648 | 10.5 ns, 39 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.629 | 2.495 to 2.697 | 10.5 ns, 1 fF | 2.429 | 2.295 to 2.650 | 10.5 ns, 39 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.629 | 2.496 to 2.697 | 10.5 ns, 1 fF | 2.429 | 2.318 to 2.650 | 10.5 ns, 23.4 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.545 | 2.457 to 2.844 | 10.5 ns, 51.9 fF | 2.431 | 2.357 to 2.649 | 10.5 ns, 12.2 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.545 | 2.442 to 2.844 | 10.5 ns, 51.9 fF | 2.430 | 2.356 to 2.650 | 10.5 ns, 6.6 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.545 | 2.442 to 2.843 | 10.5 ns, 39 fF | 2.431 | 2.361 to 2.650 | 10.5 ns, 12.2 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.627 | 2.385 to 2.713 | 10.5 ns, 1 fF | 2.408 | 2.236 to 2.694 | 10.5 ns, 12.2 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.625 | 2.353 to 2.714 | 10.5 ns, 1 fF | 2.404 | 2.217 to 2.687 | 10.5 ns, 23.4 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.624 | 2.354 to 2.714 | 10.5 ns, 1 fF | 2.405 | 2.241 to 2.687 | 10.5 ns, 6.6 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.544 | 2.374 to 2.844 | 10.5 ns, 108 fF | 2.409 | 2.297 to 2.694 | 10.5 ns, 12.2 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.542 | 2.343 to 2.844 | 10.5 ns, 108 fF | 2.406 | 2.278 to 2.687 | 10.5 ns, 23.4 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.542 | 2.343 to 2.843 | 10.5 ns, 64.8 fF | 2.406 | 2.284 to 2.687 | 10.5 ns, 51.9 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.629 | 2.249 to 2.745 | 10.5 ns, 1 fF | 2.456 | 2.202 to 2.651 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.627 | 2.213 to 2.747 | 10.5 ns, 1 fF | 2.453 | 2.184 to 2.644 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.626 | 2.216 to 2.746 | 10.5 ns, 1 fF | 2.453 | 2.242 to 2.602 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.626 | 2.243 to 2.747 | 10.5 ns, 1 fF | 2.453 | 2.199 to 2.644 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.624 | 2.210 to 2.748 | 10.5 ns, 1 fF | 2.451 | 2.182 to 2.637 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.624 | 2.212 to 2.748 | 10.5 ns, 1 fF | 2.451 | 2.239 to 2.596 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.626 | 2.245 to 2.746 | 10.5 ns, 1 fF | 2.453 | 2.256 to 2.602 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.624 | 2.212 to 2.748 | 10.5 ns, 1 fF | 2.451 | 2.239 to 2.596 | 10.5 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.624 | 2.215 to 2.747 | 10.5 ns, 1 fF | 2.451 | 2.273 to 2.573 | 10.5 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.425 | 2.180 to 2.527 | 10.5 ns, 1 fF | 2.318 | 2.068 to 2.464 | 10.5 ns, 6.6 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.423 | 2.129 to 2.541 | 10.5 ns, 1 fF | 2.319 | 2.109 to 2.442 | 10.5 ns, 1 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.425 | 2.180 to 2.527 | 10.5 ns, 1 fF | 2.318 | 2.069 to 2.464 | 10.5 ns, 1 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.423 | 2.127 to 2.541 | 10.5 ns, 1 fF | 2.319 | 2.108 to 2.442 | 10.5 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 4.306 | 4.036 to 4.692 | 10.5 ns, 1 fF | 4.095 | 3.873 to 4.602 | 10.5 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 4.299 | 3.964 to 4.495 | 10.5 ns, 1 fF | 4.096 | 3.829 to 4.383 | 10.5 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 4.584 | 4.383 to 4.885 | 10.5 ns, 6.6 fF | 4.422 | 4.180 to 4.855 | 10.5 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 4.655 | 4.355 to 4.938 | 10.5 ns, 1 fF | 4.385 | 4.232 to 4.638 | 10.5 ns, 1 fF |
| sg13g2_xnor2_1 | B__A0 | 4.534 | 4.079 to 4.750 | 10.5 ns, 3.8 fF | 4.076 | 3.696 to 4.240 | 10.5 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 4.039 | 3.685 to 4.141 | 10.5 ns, 1 fF | 4.378 | 4.059 to 4.660 | 10.5 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.672 | 2.525 to 2.752 | 10.5 ns, 1 fF | 2.435 | 2.325 to 2.836 | 10.5 ns, 12.2 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.667 | 2.366 to 2.767 | 10.5 ns, 1 fF | 2.426 | 2.258 to 2.828 | 10.5 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.662 | 2.212 to 2.793 | 10.5 ns, 1 fF | 2.502 | 2.214 to 2.686 | 10.5 ns, 1 fF |
| sg13g2_buf_8 | A | 6.865 | 6.492 to 7.097 | 10.5 ns, 64.8 fF | 6.371 | 6.085 to 6.720 | 10.5 ns, 39 fF |
| sg13g2_inv_1 | A | 2.635 | 2.257 to 2.761 | 10.5 ns, 1 fF | 2.466 | 2.165 to 2.738 | 10.5 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.630 | 2.302 to 2.741 | 10.5 ns, 1 fF | 2.463 | 2.133 to 2.697 | 10.5 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.548 | 2.388 to 2.844 | 10.5 ns, 39 fF | 2.465 | 2.297 to 2.634 | 10.5 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (10.5 ns).

## Driver waveforms

17 rows per edge from 0.0245 ns to 10.5 ns, 10 of them added between base slews, after 5 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.099 of the bound (sg13g2_inv_1 A load 1 fF at 0.0368 ns). The generator took 22 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.0245 | 0.6948 | -0.722 | -0.674 | -0.596 | -0.447 | +0.000 | +0.553 | +0.860 | +1.134 | +1.476 |
| rise | 0.9783 | 87.95 | -0.966 | -0.830 | -0.684 | -0.479 | +0.000 | +0.521 | +0.797 | +1.037 | +1.336 |
| rise | 10.5 | 958.3 | -0.991 | -0.840 | -0.688 | -0.480 | +0.000 | +0.520 | +0.794 | +1.034 | +1.331 |
| fall | 0.0245 | 0.9912 | -0.775 | -0.722 | -0.637 | -0.474 | +0.000 | +0.526 | +0.785 | +1.002 | +1.266 |
| fall | 0.9783 | 96.64 | -1.009 | -0.868 | -0.714 | -0.498 | +0.000 | +0.502 | +0.738 | +0.934 | +1.170 |
| fall | 10.5 | 1049 | -1.037 | -0.880 | -0.719 | -0.499 | +0.000 | +0.501 | +0.736 | +0.931 | +1.166 |
