# Library at slow_1p35V_125C

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 64d2e29, on 2026-12-20, with no run folders of these corners beforehand. It ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/slow_1p35V_125C.toml`. The unseen-point columns are our own gate, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's slow_1p35V_125C tables, from signoff's `models/reference.slow_1p35V_125C.csv`. The same figures with signoff's arcs items are in `errors_slow_1p35V_125C.md`. The kit's slew axis is kept here, and the last section lists the cells whose output transitions at the last load pass its last index, with the error of the extrapolated lookup at one point each, measured against ngspice in the same build.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -2.12 | -1.33 | 0.42 | 3.56 |
| sg13g2_o21ai_1 | cell_fall | -2.13 | -1.26 | 0.43 | 5.22 |
| sg13g2_o21ai_1 | rise_transition | -2.14 | -1.00 | 0.43 | 3.49 |
| sg13g2_o21ai_1 | fall_transition | -1.95 | -0.86 | 0.39 | 5.84 |
| sg13g2_a221oi_1 | cell_rise | -1.17 | -2.81 | 0.23 | 3.47 |
| sg13g2_a221oi_1 | cell_fall | -1.70 | -4.43 | 0.34 | 4.31 |
| sg13g2_a221oi_1 | rise_transition | +1.03 | +3.45 | 0.21 | 3.24 |
| sg13g2_a221oi_1 | fall_transition | +1.67 | +25.90 | 0.33 | 4.99 |
| sg13g2_mux2_1 | cell_rise | -1.92 | -2.96 | 0.38 | 2.06 |
| sg13g2_mux2_1 | cell_fall | -2.26 | -4.05 | 0.45 | 1.19 |
| sg13g2_mux2_1 | rise_transition | -1.24 | -0.58 | 0.25 | 1.35 |
| sg13g2_mux2_1 | fall_transition | -1.77 | -0.79 | 0.35 | 1.46 |
| sg13g2_xnor2_1 | cell_rise | -1.69 | -5.15 | 0.34 | 2.18 |
| sg13g2_xnor2_1 | cell_fall | -2.14 | -4.93 | 0.43 | 3.25 |
| sg13g2_xnor2_1 | rise_transition | -1.49 | -3.94 | 0.30 | 1.23 |
| sg13g2_xnor2_1 | fall_transition | -1.20 | -2.37 | 0.24 | 2.45 |
| sg13g2_nor3_1 | cell_rise | -0.70 | -1.62 | 0.14 | 1.73 |
| sg13g2_nor3_1 | cell_fall | -1.30 | -9.71 | 0.26 | 4.89 |
| sg13g2_nor3_1 | rise_transition | -0.89 | -1.07 | 0.18 | 0.94 |
| sg13g2_nor3_1 | fall_transition | +1.21 | +1.06 | 0.24 | 5.85 |
| sg13g2_buf_8 | cell_rise | -2.02 | -1.41 | 0.40 | 8.19 |
| sg13g2_buf_8 | cell_fall | -1.55 | -1.17 | 0.31 | 8.80 |
| sg13g2_buf_8 | rise_transition | +5.13 | +0.83 | 0.42 | 8.18 |
| sg13g2_buf_8 | fall_transition | +2.82 | +0.47 | 0.24 | 9.45 |
| sg13g2_inv_1 | cell_rise | -2.28 | -0.85 | 0.42 | 3.60 |
| sg13g2_inv_1 | cell_fall | -2.20 | -0.78 | 0.39 | 4.86 |
| sg13g2_inv_1 | rise_transition | -2.20 | -0.61 | 0.30 | 3.92 |
| sg13g2_inv_1 | fall_transition | -2.08 | -0.49 | 0.24 | 6.37 |
| sg13g2_nand2_1 | cell_rise | -1.52 | -1.35 | 0.30 | 4.59 |
| sg13g2_nand2_1 | cell_fall | -1.17 | -6.21 | 0.23 | 4.08 |
| sg13g2_nand2_1 | rise_transition | +2.31 | +0.54 | 0.27 | 3.64 |
| sg13g2_nand2_1 | fall_transition | +1.15 | +0.95 | 0.23 | 4.05 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 573 | 51 | 0 | 0 | 1, 1, 1, 0 | 18, 2 |
| sg13g2_a221oi_1 | 21 | 3183 | 246 | 0 | 0 | 1, 1, 1, 0 | 154, 12 |
| sg13g2_mux2_1 | 6 | 622 | 58 | 0 | 0 | 1, 1, 1, 0 | 51, 4 |
| sg13g2_xnor2_1 | 4 | 382 | 37 | 0 | 0 | 1, 1, 1, 0 | 21, 2 |
| sg13g2_nor3_1 | 3 | 604 | 42 | 0 | 0 | 1, 1, 1, 0 | 18, 1 |
| sg13g2_buf_8 | 1 | 49 | 6 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 154 | 13 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_nand2_1 | 2 | 296 | 25 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |

Characterisation of the corner took 295 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at slow_1p35V_125C: 3.35%.

## Lookups beyond the last slew index

These cells' slowest output transition at the last load (0.3 pF) passes the last slew index (2.5074 ns), so a stage that such a cell drives is looked up beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation of the written table. This is a listed figure, not a gate; the share of bound is the error over 5% or 2 ps.

| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | Worst share of bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 (rise_transition) | 3.069 | 1.22 | -0.04 | +0.25 | -0.38 | -0.77 | 0.15 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 (rise_transition) | 3.898 | 1.55 | -0.19 | +1.42 | -1.34 | -2.98 | 0.60 |
| sg13g2_xnor2_1 | B__A0 (rise_transition) | 2.657 | 1.06 | -0.01 | +0.02 | -0.14 | -0.21 | 0.04 |
| sg13g2_nor3_1 | A__B0_C0 (rise_transition) | 3.862 | 1.54 | -0.23 | +4.53 | -1.23 | -2.71 | 0.91 |

The 4 points took 0 retries and 1 CPU seconds.
