# Library at slow_1p08V_125C

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 64d2e29, on 2026-12-20, with no run folders of these corners beforehand. It ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/slow_1p08V_125C.toml`. The unseen-point columns are our own gate, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's slow_1p08V_125C tables, from signoff's `models/reference.slow_1p08V_125C.csv`. The same figures with signoff's arcs items are in `errors_slow_1p08V_125C.md`. The kit's slew axis is kept here, and the last section lists the cells whose output transitions at the last load pass its last index, with the error of the extrapolated lookup at one point each, measured against ngspice in the same build.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.57 | -4.21 | 0.31 | 3.53 |
| sg13g2_o21ai_1 | cell_fall | -1.85 | -6.87 | 0.37 | 5.65 |
| sg13g2_o21ai_1 | rise_transition | +1.90 | +1.78 | 0.38 | 4.44 |
| sg13g2_o21ai_1 | fall_transition | +1.60 | +1.86 | 0.32 | 6.17 |
| sg13g2_a221oi_1 | cell_rise | -1.66 | -4.67 | 0.33 | 3.16 |
| sg13g2_a221oi_1 | cell_fall | -2.19 | -3.73 | 0.44 | 5.01 |
| sg13g2_a221oi_1 | rise_transition | +1.46 | +1.21 | 0.29 | 3.39 |
| sg13g2_a221oi_1 | fall_transition | +5.08 | +1.16 | 0.58 | 5.47 |
| sg13g2_mux2_1 | cell_rise | -1.23 | -3.87 | 0.25 | 1.99 |
| sg13g2_mux2_1 | cell_fall | -1.33 | -4.70 | 0.27 | 1.75 |
| sg13g2_mux2_1 | rise_transition | +1.16 | +0.57 | 0.23 | 1.20 |
| sg13g2_mux2_1 | fall_transition | -1.63 | -0.89 | 0.33 | 1.79 |
| sg13g2_xnor2_1 | cell_rise | -1.81 | -3.13 | 0.36 | 2.46 |
| sg13g2_xnor2_1 | cell_fall | -1.50 | -2.33 | 0.30 | 3.70 |
| sg13g2_xnor2_1 | rise_transition | -1.29 | -1.16 | 0.26 | 1.61 |
| sg13g2_xnor2_1 | fall_transition | +0.88 | +1.72 | 0.18 | 2.42 |
| sg13g2_nor3_1 | cell_rise | -0.88 | -3.64 | 0.18 | 1.71 |
| sg13g2_nor3_1 | cell_fall | -1.02 | -3.27 | 0.20 | 5.90 |
| sg13g2_nor3_1 | rise_transition | -0.67 | -2.27 | 0.13 | 0.92 |
| sg13g2_nor3_1 | fall_transition | +3.69 | +0.97 | 0.48 | 6.17 |
| sg13g2_buf_8 | cell_rise | -2.24 | -7.30 | 0.45 | 9.32 |
| sg13g2_buf_8 | cell_fall | -2.23 | -7.34 | 0.45 | 9.43 |
| sg13g2_buf_8 | rise_transition | -2.21 | -1.48 | 0.44 | 9.47 |
| sg13g2_buf_8 | fall_transition | -2.11 | -1.39 | 0.42 | 9.53 |
| sg13g2_inv_1 | cell_rise | -1.39 | -3.53 | 0.28 | 4.10 |
| sg13g2_inv_1 | cell_fall | -1.23 | -3.49 | 0.25 | 5.86 |
| sg13g2_inv_1 | rise_transition | -0.82 | -2.50 | 0.16 | 5.36 |
| sg13g2_inv_1 | fall_transition | -0.92 | -2.71 | 0.18 | 6.92 |
| sg13g2_nand2_1 | cell_rise | -1.57 | -2.26 | 0.31 | 4.28 |
| sg13g2_nand2_1 | cell_fall | -1.35 | -2.28 | 0.27 | 3.78 |
| sg13g2_nand2_1 | rise_transition | -1.21 | -1.34 | 0.24 | 5.22 |
| sg13g2_nand2_1 | fall_transition | +1.31 | +11.64 | 0.26 | 4.54 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 595 | 50 | 0 | 0 | 1, 1, 1, 0 | 19, 2 |
| sg13g2_a221oi_1 | 21 | 2634 | 223 | 0 | 0 | 1, 1, 1, 0 | 130, 11 |
| sg13g2_mux2_1 | 6 | 522 | 53 | 0 | 0 | 1, 1, 1, 0 | 40, 4 |
| sg13g2_xnor2_1 | 4 | 371 | 36 | 0 | 0 | 1, 1, 1, 0 | 20, 2 |
| sg13g2_nor3_1 | 3 | 524 | 38 | 0 | 0 | 1, 1, 1, 0 | 16, 1 |
| sg13g2_buf_8 | 1 | 49 | 6 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 210 | 14 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 377 | 29 | 0 | 0 | 1, 1, 1, 0 | 8, 1 |

Characterisation of the corner took 260 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at slow_1p08V_125C: 3.68%.

## Lookups beyond the last slew index

These cells' slowest output transition at the last load (0.3 pF) passes the last slew index (2.5074 ns), so a stage that such a cell drives is looked up beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation of the written table. This is a listed figure, not a gate; the share of bound is the error over 5% or 2 ps.

| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | Worst share of bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 (rise_transition) | 4.407 | 1.76 | +0.06 | +0.00 | -1.68 | -3.79 | 0.76 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 (rise_transition) | 5.722 | 2.28 | -0.16 | +4.68 | -2.56 | -14.05 | 2.81 |
| sg13g2_xnor2_1 | A__B0 (rise_transition) | 3.789 | 1.51 | +0.00 | +0.01 | -1.53 | -2.20 | 0.44 |
| sg13g2_nor3_1 | A__B0_C0 (rise_transition) | 5.672 | 2.26 | -0.11 | +5.16 | -1.93 | -13.66 | 2.73 |
| sg13g2_nand2_1 | A__B1 (fall_transition) | 2.721 | 1.09 | +0.00 | -0.01 | -0.42 | -0.22 | 0.08 |

The 5 points took 0 retries and 1 CPU seconds.
