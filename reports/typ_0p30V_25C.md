# Library at typ_0p30V_25C

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, while one or two probe scripts held other cores. Its signoff first failed only on the committed samples, which the new code changes; after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p30V_25C.toml`, which `make refine` generated (see `refine_typ_0p30V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at this supply.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.78 | -3454.04 | 0.36 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.34 | -3086.85 | 0.27 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | -0.98 | -902.39 | 0.20 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.14 | +2935.39 | 0.23 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.38 | -9916.55 | 0.28 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -0.99 | -25498.29 | 0.20 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.16 | +741.76 | 0.23 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.30 | +787.16 | 0.26 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.11 | -8695.12 | 0.22 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.48 | -9194.18 | 0.30 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.46 | +996.08 | 0.29 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.20 | +854.78 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.47 | -21740.92 | 0.29 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.96 | -19576.08 | 0.39 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.17 | +1335.73 | 0.23 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +0.95 | +2420.48 | 0.19 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.64 | -9971.35 | 0.33 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.06 | -5121.20 | 0.21 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.87 | +1043.31 | 0.17 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.40 | +1598.71 | 0.28 | no kit tables |
| sg13g2_buf_8 | cell_rise | -0.90 | -3242.13 | 0.18 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.27 | -3773.48 | 0.25 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.18 | +597.25 | 0.24 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.71 | +286.00 | 0.14 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.04 | -10377.06 | 0.21 | no kit tables |
| sg13g2_inv_1 | cell_fall | -0.59 | -10151.28 | 0.12 | no kit tables |
| sg13g2_inv_1 | rise_transition | +1.94 | +254.82 | 0.39 | no kit tables |
| sg13g2_inv_1 | fall_transition | -0.46 | -4618.51 | 0.09 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -2.17 | -4559.77 | 0.43 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.66 | -4739.90 | 0.13 | no kit tables |
| sg13g2_nand2_1 | rise_transition | -0.61 | -1631.10 | 0.12 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +0.84 | +1252.30 | 0.17 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 1073 | 80 | 0 | 0 | 1, 1, 1, 0 | 49, 4 |
| sg13g2_a221oi_1 | 21 | 3847 | 300 | 0 | 0 | 1, 1, 1, 0 | 275, 19 |
| sg13g2_mux2_1 | 6 | 683 | 65 | 0 | 0 | 1, 1, 1, 0 | 90, 8 |
| sg13g2_xnor2_1 | 4 | 623 | 49 | 0 | 0 | 1, 1, 1, 0 | 48, 4 |
| sg13g2_nor3_1 | 3 | 549 | 44 | 0 | 0 | 1, 1, 1, 0 | 25, 2 |
| sg13g2_buf_8 | 1 | 108 | 11 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |
| sg13g2_inv_1 | 1 | 450 | 26 | 0 | 0 | 1, 1, 1, 0 | 64, 4 |
| sg13g2_nand2_1 | 2 | 574 | 40 | 0 | 0 | 1, 1, 1, 0 | 17, 2 |

Characterisation of the corner took 618 CPU seconds, ngspice and Python together.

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
| sg13g2_mux2_1 | A0 | 2.063 | 2.084 | 2.073 | 2.990 | 0.693 | - | - |
| sg13g2_mux2_1 | A1 | 2.063 | 2.084 | 2.073 | 2.990 | 0.693 | - | - |
| sg13g2_mux2_1 | S | 3.676 | 3.805 | 3.740 | 5.159 | 0.725 | - | - |
| sg13g2_xnor2_1 | A | 3.927 | 4.009 | 3.968 | 4.737 | 0.838 | - | - |
| sg13g2_xnor2_1 | B | 3.796 | 3.920 | 3.858 | 4.604 | 0.838 | - | - |
| sg13g2_nor3_1 | A | 2.229 | 2.304 | 2.267 | 3.087 | 0.734 | - | - |
| sg13g2_nor3_1 | B | 2.228 | 2.299 | 2.264 | 3.127 | 0.724 | - | - |
| sg13g2_nor3_1 | C | 2.227 | 2.203 | 2.215 | 3.237 | 0.684 | - | - |
| sg13g2_buf_8 | A | 5.580 | 5.644 | 5.612 | 7.976 | 0.704 | - | - |
| sg13g2_inv_1 | A | 2.190 | 2.176 | 2.183 | 3.179 | 0.687 | - | - |
| sg13g2_nand2_1 | A | 2.184 | 2.175 | 2.180 | 3.179 | 0.686 | - | - |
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
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 2.184 | 2.064 to 2.252 | 8570 ns, 1 fF | 2.218 | 2.036 to 2.655 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 2.163 | 2.044 to 2.520 | 8570 ns, 1 fF | 2.220 | 2.065 to 2.645 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 2.163 | 2.040 to 2.520 | 8570 ns, 1 fF | 2.220 | 2.065 to 2.647 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 2.163 | 2.040 to 2.520 | 8570 ns, 1 fF | 2.219 | 2.067 to 2.627 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 2.184 | 2.004 to 2.262 | 8570 ns, 1 fF | 2.231 | 1.982 to 2.780 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 2.183 | 1.990 to 2.264 | 8570 ns, 1 fF | 2.228 | 1.968 to 2.774 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 2.183 | 1.991 to 2.264 | 8570 ns, 1 fF | 2.228 | 1.979 to 2.724 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 2.163 | 2.015 to 2.524 | 8570 ns, 1 fF | 2.232 | 2.023 to 2.711 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 2.163 | 2.003 to 2.525 | 8570 ns, 1 fF | 2.229 | 2.008 to 2.707 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 2.162 | 2.003 to 2.524 | 8570 ns, 1 fF | 2.229 | 2.010 to 2.679 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 2.189 | 1.965 to 2.280 | 8570 ns, 1 fF | 2.168 | 1.939 to 2.906 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 2.189 | 1.951 to 2.282 | 8570 ns, 1 fF | 2.165 | 1.926 to 2.896 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 2.189 | 1.952 to 2.282 | 8570 ns, 1 fF | 2.165 | 1.973 to 2.769 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 2.189 | 1.956 to 2.282 | 8570 ns, 1 fF | 2.166 | 1.932 to 2.896 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 2.188 | 1.945 to 2.285 | 8570 ns, 1 fF | 2.163 | 1.921 to 2.886 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 2.188 | 1.945 to 2.285 | 8570 ns, 1 fF | 2.163 | 1.968 to 2.761 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 2.189 | 1.957 to 2.282 | 8570 ns, 1 fF | 2.165 | 1.979 to 2.769 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 2.188 | 1.945 to 2.285 | 8570 ns, 1 fF | 2.163 | 1.968 to 2.761 | 8570 ns, 1 fF |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 2.188 | 1.946 to 2.284 | 8570 ns, 1 fF | 2.163 | 1.997 to 2.672 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | A0__A10_S0 | 2.060 | 1.869 to 2.132 | 8570 ns, 12.2 fF | 2.084 | 1.823 to 2.583 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | A0__A11_S0 | 2.063 | 1.834 to 2.140 | 8570 ns, 1 fF | 2.072 | 1.851 to 2.507 | 8570 ns, 2.4 fF |
| sg13g2_mux2_1 | A1__A00_S1 | 2.060 | 1.868 to 2.132 | 8570 ns, 12.2 fF | 2.084 | 1.824 to 2.583 | 8570 ns, 2.4 fF |
| sg13g2_mux2_1 | A1__A01_S1 | 2.063 | 1.833 to 2.140 | 8570 ns, 1 fF | 2.072 | 1.852 to 2.507 | 8570 ns, 2.4 fF |
| sg13g2_mux2_1 | S__A00_A11 | 3.676 | 3.406 to 4.085 | 8570 ns, 1 fF | 3.805 | 3.354 to 4.803 | 8570 ns, 1 fF |
| sg13g2_mux2_1 | S__A01_A10 | 3.612 | 3.354 to 3.757 | 8570 ns, 1 fF | 3.684 | 3.300 to 4.286 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | A__B0 | 3.867 | 3.695 to 4.289 | 8570 ns, 1 fF | 4.009 | 3.629 to 4.558 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | A__B1 | 3.927 | 3.676 to 4.242 | 8570 ns, 12.2 fF | 3.913 | 3.647 to 4.368 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | B__A0 | 3.796 | 3.572 to 4.040 | 8570 ns, 1 fF | 3.785 | 3.490 to 4.377 | 8570 ns, 1 fF |
| sg13g2_xnor2_1 | B__A1 | 3.746 | 3.391 to 3.761 | 1589 ns, 1 fF | 3.920 | 3.545 to 4.468 | 8570 ns, 1 fF |
| sg13g2_nor3_1 | A__B0_C0 | 2.229 | 2.129 to 2.310 | 8570 ns, 1 fF | 2.304 | 2.033 to 2.843 | 8570 ns, 1 fF |
| sg13g2_nor3_1 | B__A0_C0 | 2.228 | 2.061 to 2.319 | 8570 ns, 1 fF | 2.299 | 1.997 to 2.875 | 8570 ns, 1 fF |
| sg13g2_nor3_1 | C__A0_B0 | 2.227 | 1.971 to 2.332 | 8570 ns, 1 fF | 2.203 | 1.945 to 2.909 | 8570 ns, 1 fF |
| sg13g2_buf_8 | A | 5.580 | 5.267 to 5.729 | 8570 ns, 1 fF | 5.644 | 5.196 to 6.985 | 8570 ns, 1 fF |
| sg13g2_inv_1 | A | 2.190 | 1.930 to 2.283 | 8570 ns, 1 fF | 2.176 | 1.863 to 3.191 | 8570 ns, 1 fF |
| sg13g2_nand2_1 | A__B1 | 2.184 | 1.929 to 2.270 | 8570 ns, 1 fF | 2.175 | 1.880 to 3.064 | 8570 ns, 1 fF |
| sg13g2_nand2_1 | B__A1 | 2.163 | 2.006 to 2.526 | 8570 ns, 1 fF | 2.175 | 2.005 to 2.854 | 8570 ns, 1 fF |

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (8570 ns).

## Driver waveforms

16 rows per edge from 12.7 ns to 8570 ns, 9 of them added between base slews, after 7 passes of the base rows. Neighbouring rows move an entry of sg13g2_inv_1 A, sg13g2_nor3_1 A__B0_C0 by at most 0.085 of the bound (sg13g2_inv_1 A load 1 fF at 335.5 ns). Unloaded rows, where the inverter alone is slower than the slew: fall at 12.7 ns. The generator took 25 CPU seconds.

Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose edge the row is.

| Edge | Slew (ns) | Load (fF) | 2% | 5% | 10% | 20% | 50% | 80% | 90% | 95% | 98% |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rise | 12.7 | 0.982 | -0.741 | -0.693 | -0.614 | -0.464 | +0.000 | +0.536 | +0.773 | +0.952 | +1.151 |
| rise | 816.9 | 160.8 | -1.095 | -0.899 | -0.719 | -0.493 | +0.000 | +0.507 | +0.730 | +0.898 | +1.086 |
| rise | 8570 | 1699 | -1.125 | -0.911 | -0.724 | -0.494 | +0.000 | +0.506 | +0.729 | +0.896 | +1.084 |
| fall | 12.7 | 0 | -0.662 | -0.626 | -0.565 | -0.438 | +0.000 | +0.562 | +0.822 | +1.017 | +1.236 |
| fall | 816.9 | 64.67 | -0.975 | -0.814 | -0.662 | -0.463 | +0.000 | +0.537 | +0.786 | +0.974 | +1.183 |
| fall | 8570 | 696.1 | -1.019 | -0.832 | -0.668 | -0.464 | +0.000 | +0.536 | +0.783 | +0.971 | +1.180 |
