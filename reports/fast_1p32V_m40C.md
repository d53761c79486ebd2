# Library at fast_1p32V_m40C

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 64d2e29, on 2026-12-20, with no run folders of these corners beforehand. It ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/fast_1p32V_m40C.toml`. The unseen-point columns are our own gate, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's fast_1p32V_m40C tables, from signoff's `models/reference.fast_1p32V_m40C.csv`. The same figures with signoff's arcs items are in `errors_fast_1p32V_m40C.md`. The kit's slew axis is kept here, and the last section lists the cells whose output transitions at the last load pass its last index, with the error of the extrapolated lookup at one point each, measured against ngspice in the same build.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.98 | -0.90 | 0.40 | 4.15 |
| sg13g2_o21ai_1 | cell_fall | -1.91 | -3.64 | 0.38 | 5.34 |
| sg13g2_o21ai_1 | rise_transition | -1.84 | -0.66 | 0.33 | 4.57 |
| sg13g2_o21ai_1 | fall_transition | -1.33 | -2.57 | 0.27 | 5.90 |
| sg13g2_a221oi_1 | cell_rise | -1.28 | -5.52 | 0.26 | 3.99 |
| sg13g2_a221oi_1 | cell_fall | -2.07 | -9.82 | 0.41 | 4.51 |
| sg13g2_a221oi_1 | rise_transition | +1.28 | +0.54 | 0.26 | 4.36 |
| sg13g2_a221oi_1 | fall_transition | +1.87 | +11.40 | 0.37 | 5.65 |
| sg13g2_mux2_1 | cell_rise | -1.43 | -4.39 | 0.29 | 2.09 |
| sg13g2_mux2_1 | cell_fall | -1.18 | -1.20 | 0.24 | 2.16 |
| sg13g2_mux2_1 | rise_transition | +1.84 | +0.51 | 0.25 | 1.40 |
| sg13g2_mux2_1 | fall_transition | -1.53 | -0.48 | 0.24 | 2.45 |
| sg13g2_xnor2_1 | cell_rise | -1.44 | -5.39 | 0.29 | 2.54 |
| sg13g2_xnor2_1 | cell_fall | -1.30 | -0.85 | 0.26 | 3.67 |
| sg13g2_xnor2_1 | rise_transition | -1.11 | -0.40 | 0.20 | 2.20 |
| sg13g2_xnor2_1 | fall_transition | -0.96 | -2.63 | 0.19 | 3.19 |
| sg13g2_nor3_1 | cell_rise | -1.07 | -1.69 | 0.21 | 2.27 |
| sg13g2_nor3_1 | cell_fall | -1.24 | -1.08 | 0.25 | 5.68 |
| sg13g2_nor3_1 | rise_transition | -1.06 | -1.05 | 0.21 | 2.13 |
| sg13g2_nor3_1 | fall_transition | +1.16 | +1.19 | 0.23 | 6.57 |
| sg13g2_buf_8 | cell_rise | -1.76 | -1.02 | 0.35 | 7.96 |
| sg13g2_buf_8 | cell_fall | -1.73 | -1.05 | 0.35 | 7.76 |
| sg13g2_buf_8 | rise_transition | +0.47 | +0.49 | 0.09 | 7.15 |
| sg13g2_buf_8 | fall_transition | -1.33 | -0.17 | 0.08 | 9.15 |
| sg13g2_inv_1 | cell_rise | -1.85 | -1.17 | 0.37 | 4.62 |
| sg13g2_inv_1 | cell_fall | -1.59 | -1.17 | 0.32 | 5.57 |
| sg13g2_inv_1 | rise_transition | -1.12 | -0.89 | 0.22 | 6.13 |
| sg13g2_inv_1 | fall_transition | -1.20 | -0.91 | 0.24 | 7.36 |
| sg13g2_nand2_1 | cell_rise | -2.18 | -0.86 | 0.43 | 4.93 |
| sg13g2_nand2_1 | cell_fall | -1.71 | -0.87 | 0.34 | 4.19 |
| sg13g2_nand2_1 | rise_transition | -1.81 | -0.60 | 0.30 | 6.02 |
| sg13g2_nand2_1 | fall_transition | -1.49 | -0.54 | 0.27 | 4.58 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 638 | 54 | 0 | 0 | 1, 1, 1, 0 | 20, 2 |
| sg13g2_a221oi_1 | 21 | 3124 | 251 | 0 | 0 | 1, 1, 1, 0 | 153, 12 |
| sg13g2_mux2_1 | 6 | 579 | 55 | 0 | 0 | 1, 1, 1, 0 | 55, 5 |
| sg13g2_xnor2_1 | 4 | 431 | 40 | 0 | 0 | 1, 1, 1, 0 | 24, 2 |
| sg13g2_nor3_1 | 3 | 558 | 42 | 0 | 0 | 1, 1, 1, 0 | 17, 2 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 182 | 13 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_nand2_1 | 2 | 488 | 34 | 0 | 0 | 1, 1, 1, 0 | 10, 1 |

Characterisation of the corner took 308 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at fast_1p32V_m40C: 4.08%.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (2.5074 ns).
