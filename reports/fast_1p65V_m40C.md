# Library at fast_1p65V_m40C

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 64d2e29, on 2026-12-20, with no run folders of these corners beforehand. It ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/fast_1p65V_m40C.toml`. The unseen-point columns are our own gate, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's fast_1p65V_m40C tables, from signoff's `models/reference.fast_1p65V_m40C.csv`. The same figures with signoff's arcs items are in `errors_fast_1p65V_m40C.md`. The kit's slew axis is kept here, and the last section lists the cells whose output transitions at the last load pass its last index, with the error of the extrapolated lookup at one point each, measured against ngspice in the same build.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.96 | -5.77 | 0.39 | 4.76 |
| sg13g2_o21ai_1 | cell_fall | -2.04 | -5.56 | 0.41 | 4.83 |
| sg13g2_o21ai_1 | rise_transition | -1.14 | -0.69 | 0.23 | 4.23 |
| sg13g2_o21ai_1 | fall_transition | +1.67 | +0.41 | 0.21 | 4.63 |
| sg13g2_a221oi_1 | cell_rise | -1.53 | -2.11 | 0.31 | 4.22 |
| sg13g2_a221oi_1 | cell_fall | +7.97 | -1.18 | 0.59 | 3.91 |
| sg13g2_a221oi_1 | rise_transition | -1.32 | -0.56 | 0.26 | 4.61 |
| sg13g2_a221oi_1 | fall_transition | +1.85 | +0.63 | 0.31 | 4.60 |
| sg13g2_mux2_1 | cell_rise | -1.95 | -2.27 | 0.39 | 1.10 |
| sg13g2_mux2_1 | cell_fall | -1.35 | -2.24 | 0.27 | 2.08 |
| sg13g2_mux2_1 | rise_transition | -1.39 | -0.51 | 0.25 | 1.60 |
| sg13g2_mux2_1 | fall_transition | -1.47 | -0.53 | 0.26 | 2.35 |
| sg13g2_xnor2_1 | cell_rise | -1.19 | -0.99 | 0.24 | 2.21 |
| sg13g2_xnor2_1 | cell_fall | -1.87 | -0.78 | 0.37 | 3.36 |
| sg13g2_xnor2_1 | rise_transition | -0.90 | -1.86 | 0.18 | 1.67 |
| sg13g2_xnor2_1 | fall_transition | -1.00 | -0.51 | 0.20 | 2.81 |
| sg13g2_nor3_1 | cell_rise | -0.62 | -0.66 | 0.12 | 2.59 |
| sg13g2_nor3_1 | cell_fall | -1.30 | -0.53 | 0.26 | 4.86 |
| sg13g2_nor3_1 | rise_transition | -1.51 | -0.64 | 0.30 | 2.30 |
| sg13g2_nor3_1 | fall_transition | +0.81 | +0.33 | 0.16 | 5.68 |
| sg13g2_buf_8 | cell_rise | -1.45 | -1.63 | 0.29 | 8.91 |
| sg13g2_buf_8 | cell_fall | -1.37 | -1.66 | 0.27 | 6.66 |
| sg13g2_buf_8 | rise_transition | -0.91 | -0.34 | 0.17 | 10.08 |
| sg13g2_buf_8 | fall_transition | -0.97 | -0.35 | 0.18 | 8.94 |
| sg13g2_inv_1 | cell_rise | -2.50 | -0.72 | 0.36 | 4.28 |
| sg13g2_inv_1 | cell_fall | -2.68 | -0.72 | 0.36 | 4.86 |
| sg13g2_inv_1 | rise_transition | -1.42 | -0.52 | 0.26 | 5.11 |
| sg13g2_inv_1 | fall_transition | -1.74 | -0.63 | 0.31 | 5.17 |
| sg13g2_nand2_1 | cell_rise | -2.97 | -0.99 | 0.49 | 4.75 |
| sg13g2_nand2_1 | cell_fall | -1.91 | -0.96 | 0.38 | 3.83 |
| sg13g2_nand2_1 | rise_transition | -1.63 | -0.76 | 0.33 | 5.91 |
| sg13g2_nand2_1 | fall_transition | -1.49 | -0.72 | 0.30 | 3.36 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 766 | 62 | 0 | 0 | 1, 1, 1, 0 | 24, 2 |
| sg13g2_a221oi_1 | 21 | 3811 | 280 | 0 | 0 | 1, 1, 1, 0 | 183, 13 |
| sg13g2_mux2_1 | 6 | 732 | 71 | 0 | 0 | 1, 1, 1, 0 | 68, 6 |
| sg13g2_xnor2_1 | 4 | 480 | 45 | 0 | 0 | 1, 1, 1, 0 | 28, 3 |
| sg13g2_nor3_1 | 3 | 770 | 48 | 0 | 0 | 1, 1, 1, 0 | 23, 2 |
| sg13g2_buf_8 | 1 | 72 | 8 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 132 | 11 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_nand2_1 | 2 | 323 | 25 | 0 | 0 | 1, 1, 1, 0 | 7, 1 |

Characterisation of the corner took 365 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at fast_1p65V_m40C: 3.75%.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (2.5074 ns).
