# Library at typ_0p30V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners, on cores 2 to 7 of an 8-core machine while a CI run and then `make -k -j2 CONFIG=kit` held the other two) with the code of commit 242fcd1, on 2026-12-22, with nothing under build/ but the virtual environment and the refinement runs beforehand; the CI samples were built again in build/ci beside its first minutes. Its signoff ended in SIGNOFF PASS, and the make finished without an error. All eight cells were characterised on the grids in `config/grids/typ_0p30V_25C.toml`, which `make refine` generated (see `refine_typ_0p30V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.17 | -1760.17 | 0.23 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -0.86 | -16423.99 | 0.17 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +0.89 | +204.88 | 0.18 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.13 | +3180.16 | 0.23 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.65 | -12983.67 | 0.33 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.11 | -12502.30 | 0.22 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.11 | +2101.10 | 0.22 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.35 | +815.01 | 0.27 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.11 | -8697.17 | 0.22 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.48 | -9198.39 | 0.30 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.53 | +1044.87 | 0.31 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.15 | +820.17 | 0.23 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.05 | -10408.94 | 0.21 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.03 | -11286.34 | 0.21 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.37 | +2011.34 | 0.27 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +0.84 | +3157.79 | 0.17 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.63 | -9892.28 | 0.33 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.06 | -5129.78 | 0.21 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.88 | +1057.09 | 0.18 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.40 | +1601.01 | 0.28 | no kit tables |
| sg13g2_buf_8 | cell_rise | -0.90 | -3249.84 | 0.18 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.27 | -3772.88 | 0.25 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.11 | +566.59 | 0.22 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.73 | +293.86 | 0.15 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.37 | -6567.64 | 0.27 | no kit tables |
| sg13g2_inv_1 | cell_fall | -0.94 | -6426.91 | 0.19 | no kit tables |
| sg13g2_inv_1 | rise_transition | +0.50 | +2365.48 | 0.10 | no kit tables |
| sg13g2_inv_1 | fall_transition | -0.40 | -2894.05 | 0.08 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -2.03 | -4231.43 | 0.41 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.66 | -4724.97 | 0.13 | no kit tables |
| sg13g2_nand2_1 | rise_transition | -0.67 | -1807.74 | 0.13 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +0.85 | +1265.43 | 0.17 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 1099 | 82 | 0 | 0 | 1, 1, 1, 0 | 53, 4 |
| sg13g2_a221oi_1 | 21 | 3821 | 299 | 0 | 0 | 1, 1, 1, 0 | 257, 20 |
| sg13g2_mux2_1 | 6 | 683 | 65 | 0 | 0 | 1, 1, 1, 0 | 91, 8 |
| sg13g2_xnor2_1 | 4 | 678 | 51 | 0 | 0 | 1, 1, 1, 0 | 54, 4 |
| sg13g2_nor3_1 | 3 | 562 | 45 | 0 | 0 | 1, 1, 1, 0 | 23, 3 |
| sg13g2_buf_8 | 1 | 108 | 11 | 0 | 0 | 1, 1, 1, 0 | 5, 1 |
| sg13g2_inv_1 | 1 | 432 | 24 | 0 | 0 | 1, 1, 1, 0 | 9, 1 |
| sg13g2_nand2_1 | 2 | 574 | 40 | 0 | 0 | 1, 1, 1, 0 | 17, 1 |

Characterisation of the corner took 550 CPU seconds, ngspice and Python together.

## Pin capacitance

A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The whole-swing column is the charge over the whole edge over the swing, which also holds the Miller charge that flows back while the output swings, reduced the same way.

| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing | Kit (fF) | Over kit |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| sg13g2_o21ai_1 | A1 | 2.299 | 2.325 | 2.312 | 3.038 | 0.761 | - | - |
| sg13g2_o21ai_1 | A2 | 2.298 | 2.256 | 2.277 | 3.147 | 0.724 | - | - |
| sg13g2_o21ai_1 | B1 | 2.283 | 2.262 | 2.272 | 3.269 | 0.695 | - | - |
| sg13g2_a221oi_1 | A1 | 2.184 | 2.219 | 2.202 | 3.020 | 0.729 | - | - |
| sg13g2_a221oi_1 | A2 | 2.163 | 2.220 | 2.192 | 2.917 | 0.751 | - | - |
| sg13g2_a221oi_1 | B1 | 2.184 | 2.231 | 2.207 | 3.045 | 0.725 | - | - |
| sg13g2_a221oi_1 | B2 | 2.163 | 2.232 | 2.198 | 2.945 | 0.746 | - | - |
| sg13g2_a221oi_1 | C1 | 2.189 | 2.168 | 2.179 | 3.180 | 0.685 | - | - |
| sg13g2_mux2_1 | A0 | 2.062 | 2.084 | 2.073 | 2.990 | 0.693 | - | - |
| sg13g2_mux2_1 | A1 | 2.062 | 2.084 | 2.073 | 2.990 | 0.693 | - | - |
| sg13g2_mux2_1 | S | 3.676 | 3.805 | 3.740 | 5.158 | 0.725 | - | - |
| sg13g2_xnor2_1 | A | 3.927 | 4.009 | 3.968 | 4.737 | 0.838 | - | - |
| sg13g2_xnor2_1 | B | 3.796 | 3.920 | 3.858 | 4.604 | 0.838 | - | - |
| sg13g2_nor3_1 | A | 2.229 | 2.304 | 2.267 | 3.087 | 0.734 | - | - |
| sg13g2_nor3_1 | B | 2.228 | 2.299 | 2.263 | 3.127 | 0.724 | - | - |
| sg13g2_nor3_1 | C | 2.227 | 2.203 | 2.215 | 3.237 | 0.684 | - | - |
| sg13g2_buf_8 | A | 5.580 | 5.645 | 5.612 | 7.976 | 0.704 | - | - |
| sg13g2_inv_1 | A | 2.190 | 2.176 | 2.183 | 3.179 | 0.687 | - | - |
| sg13g2_nand2_1 | A | 2.184 | 2.174 | 2.179 | 3.179 | 0.685 | - | - |
| sg13g2_nand2_1 | B | 2.163 | 2.175 | 2.169 | 3.066 | 0.708 | - | - |

Median over the 20 pins: 0.724 of the whole-swing charge; the kit ships no tables at this corner.

Spread of each state's value over its grid, least to greatest, with the slew and load of the greatest.

| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) | Greatest fall at |
|---|---|---:|---|---|---:|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 2.299 | 2.159 to 2.594 | 8570 ns, 1 fF | 2.325 | 2.090 to 2.804 | 8570 ns, 1 fF |
| sg13g2_o21ai_1 | A2__A10_B11 | 2.298 | 2.107 to 2.602 | 8570 ns, 1 fF | 2.256 | 2.089 to 2.636 | 8570 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A10_A21 | 2.279 | 2.047 to 2.442 | 8570 ns, 1 fF | 2.261 | 1.996 to 2.782 | 8570 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A20 | 2.279 | 2.112 to 2.422 | 8570 ns, 1 fF | 2.262 | 1.998 to 2.768 | 8570 ns, 1 fF |
| sg13g2_o21ai_1 | B1__A11_A21 | 2.283 | 2.062 to 2.446 | 8570 ns, 1 fF | 2.262 | 2.012 to 2.768 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 2.184 | 2.065 to 2.251 | 8570 ns, 1 fF | 2.219 | 2.024 to 2.687 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 2.184 | 2.064 to 2.253 | 8570 ns, 1 fF | 2.218 | 2.025 to 2.688 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.184 | 2.064 to 2.252 | 8570 ns, 1 fF | 2.218 | 2.036 to 2.656 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.163 | 2.044 to 2.520 | 8570 ns, 1 fF | 2.220 | 2.065 to 2.645 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.163 | 2.040 to 2.520 | 8570 ns, 1 fF | 2.220 | 2.065 to 2.648 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.163 | 2.040 to 2.520 | 8570 ns, 1 fF | 2.219 | 2.067 to 2.628 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.184 | 2.004 to 2.262 | 8570 ns, 1 fF | 2.231 | 1.982 to 2.780 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.183 | 1.990 to 2.264 | 8570 ns, 1 fF | 2.228 | 1.968 to 2.774 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.183 | 1.991 to 2.264 | 8570 ns, 1 fF | 2.228 | 1.979 to 2.724 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.163 | 2.015 to 2.524 | 8570 ns, 1 fF | 2.232 | 2.023 to 2.711 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.163 | 2.003 to 2.525 | 8570 ns, 1 fF | 2.229 | 2.008 to 2.707 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.163 | 2.003 to 2.524 | 8570 ns, 1 fF | 2.229 | 2.010 to 2.679 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.189 | 1.965 to 2.280 | 8570 ns, 1 fF | 2.168 | 1.939 to 2.907 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.189 | 1.951 to 2.283 | 8570 ns, 1 fF | 2.165 | 1.926 to 2.897 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.189 | 1.952 to 2.282 | 8570 ns, 1 fF | 2.165 | 1.973 to 2.770 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.189 | 1.956 to 2.283 | 8570 ns, 1 fF | 2.165 | 1.932 to 2.897 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.188 | 1.945 to 2.285 | 8570 ns, 1 fF | 2.163 | 1.921 to 2.887 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.188 | 1.945 to 2.285 | 8570 ns, 1 fF | 2.163 | 1.968 to 2.761 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.189 | 1.957 to 2.282 | 8570 ns, 1 fF | 2.165 | 1.979 to 2.770 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.188 | 1.945 to 2.285 | 8570 ns, 1 fF | 2.163 | 1.968 to 2.761 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.188 | 1.946 to 2.284 | 8570 ns, 1 fF | 2.163 | 1.997 to 2.673 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.060 | 1.869 to 2.132 | 8570 ns, 2.4 fF | 2.084 | 1.823 to 2.583 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.062 | 1.834 to 2.140 | 8570 ns, 2.4 fF | 2.072 | 1.851 to 2.507 | 8570 ns, 2.4 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.060 | 1.868 to 2.132 | 8570 ns, 2.4 fF | 2.084 | 1.824 to 2.583 | 8570 ns, 3.8 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.062 | 1.833 to 2.140 | 8570 ns, 2.4 fF | 2.072 | 1.852 to 2.507 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | S__A00_A11 | 3.676 | 3.406 to 4.085 | 8570 ns, 12.2 fF | 3.805 | 3.354 to 4.803 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 3.612 | 3.354 to 3.757 | 8570 ns, 1 fF | 3.684 | 3.300 to 4.286 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 3.867 | 3.695 to 4.289 | 8570 ns, 1 fF | 4.009 | 3.629 to 4.558 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 3.927 | 3.676 to 4.242 | 8570 ns, 1 fF | 3.913 | 3.647 to 4.368 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | B__A0 | 3.796 | 3.572 to 4.041 | 8570 ns, 1 fF | 3.785 | 3.490 to 4.377 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 3.746 | 3.391 to 3.761 | 1589 ns, 1 fF | 3.920 | 3.545 to 4.468 | 8570 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.229 | 2.129 to 2.310 | 8570 ns, 1 fF | 2.304 | 2.033 to 2.844 | 8570 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.228 | 2.061 to 2.319 | 8570 ns, 1 fF | 2.299 | 1.997 to 2.875 | 8570 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.227 | 1.971 to 2.331 | 8570 ns, 1 fF | 2.203 | 1.945 to 2.909 | 8570 ns, 1 fF |
| sg13g2_buf_8 | A | 5.580 | 5.267 to 5.730 | 8570 ns, 1 fF | 5.645 | 5.196 to 6.985 | 8570 ns, 23.4 fF |
| sg13g2_inv_1 | A | 2.190 | 1.930 to 2.283 | 8570 ns, 1 fF | 2.176 | 1.863 to 3.188 | 8570 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.184 | 1.929 to 2.270 | 8570 ns, 1 fF | 2.174 | 1.880 to 3.064 | 8570 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.163 | 2.006 to 2.526 | 8570 ns, 1 fF | 2.175 | 2.005 to 2.855 | 8570 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (8570 ns).

## Driver waveforms

16 rows per edge from 12.7 ns to 8570 ns, 9 of them added between base slews, after 8 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.085 of the bound (sg13g2_inv_1 A load 1 fF at 335.5 ns). Unloaded rows, where the inverter alone is slower than the slew: fall at 12.7 ns. The generator took 21 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 12.7 | 0.982 | -0.741 | -0.693 | -0.614 | -0.464 | +0.000 | +0.536 | +0.773 | +0.952 | +1.151 |
| rise | 816.9 | 160.8 | -1.095 | -0.899 | -0.719 | -0.493 | +0.000 | +0.507 | +0.730 | +0.898 | +1.086 |
| rise | 8570 | 1701 | -1.123 | -0.910 | -0.723 | -0.494 | +0.000 | +0.506 | +0.729 | +0.897 | +1.084 |
| fall | 12.7 | 0 | -0.662 | -0.626 | -0.565 | -0.438 | +0.000 | +0.562 | +0.822 | +1.017 | +1.236 |
| fall | 816.9 | 64.67 | -0.975 | -0.814 | -0.662 | -0.463 | +0.000 | +0.537 | +0.786 | +0.974 | +1.183 |
| fall | 8570 | 692.2 | -1.022 | -0.834 | -0.669 | -0.465 | +0.000 | +0.535 | +0.783 | +0.970 | +1.179 |
