# Library at typ_1p50V_25C

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 64d2e29, on 2026-12-20, with no run folders of these corners beforehand. It ended in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p50V_25C.toml`. The unseen-point columns are our own gate, and the share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's typ_1p50V_25C tables, from signoff's `models/reference.typ_1p50V_25C.csv`. The same figures with signoff's arcs items are in `errors_typ_1p50V_25C.md`. The kit's slew axis is kept here, and the last section lists the cells whose output transitions at the last load pass its last index, with the error of the extrapolated lookup at one point each, measured against ngspice in the same build.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.95 | -1.24 | 0.39 | 4.05 |
| sg13g2_o21ai_1 | cell_fall | -3.86 | -1.88 | 0.77 | 4.98 |
| sg13g2_o21ai_1 | rise_transition | -1.60 | -0.94 | 0.32 | 4.22 |
| sg13g2_o21ai_1 | fall_transition | -1.47 | -0.86 | 0.29 | 5.64 |
| sg13g2_a221oi_1 | cell_rise | -1.22 | -1.16 | 0.24 | 3.78 |
| sg13g2_a221oi_1 | cell_fall | -4.50 | -1.87 | 0.90 | 4.18 |
| sg13g2_a221oi_1 | rise_transition | -1.03 | -0.79 | 0.21 | 3.94 |
| sg13g2_a221oi_1 | fall_transition | +2.85 | +0.74 | 0.37 | 5.45 |
| sg13g2_mux2_1 | cell_rise | -1.54 | -1.52 | 0.31 | 2.16 |
| sg13g2_mux2_1 | cell_fall | -1.12 | -1.44 | 0.22 | 2.11 |
| sg13g2_mux2_1 | rise_transition | -1.35 | -0.37 | 0.19 | 1.76 |
| sg13g2_mux2_1 | fall_transition | -1.53 | -0.31 | 0.16 | 1.95 |
| sg13g2_xnor2_1 | cell_rise | -1.17 | -0.68 | 0.23 | 2.63 |
| sg13g2_xnor2_1 | cell_fall | -1.55 | -1.59 | 0.31 | 3.66 |
| sg13g2_xnor2_1 | rise_transition | -1.09 | -0.52 | 0.22 | 1.99 |
| sg13g2_xnor2_1 | fall_transition | +0.94 | +2.13 | 0.19 | 2.96 |
| sg13g2_nor3_1 | cell_rise | -0.63 | -0.69 | 0.13 | 1.90 |
| sg13g2_nor3_1 | cell_fall | -2.25 | -1.07 | 0.45 | 5.13 |
| sg13g2_nor3_1 | rise_transition | +0.71 | +0.41 | 0.14 | 1.69 |
| sg13g2_nor3_1 | fall_transition | +0.94 | +0.57 | 0.19 | 6.97 |
| sg13g2_buf_8 | cell_rise | -1.44 | -2.17 | 0.29 | 7.23 |
| sg13g2_buf_8 | cell_fall | -1.33 | -3.66 | 0.27 | 7.53 |
| sg13g2_buf_8 | rise_transition | -0.98 | -0.46 | 0.20 | 7.89 |
| sg13g2_buf_8 | fall_transition | -0.93 | -0.42 | 0.19 | 8.33 |
| sg13g2_inv_1 | cell_rise | -1.94 | -1.55 | 0.39 | 3.97 |
| sg13g2_inv_1 | cell_fall | -2.40 | -1.53 | 0.48 | 5.23 |
| sg13g2_inv_1 | rise_transition | -1.23 | -1.34 | 0.25 | 5.03 |
| sg13g2_inv_1 | fall_transition | -1.17 | -1.08 | 0.23 | 7.73 |
| sg13g2_nand2_1 | cell_rise | -2.26 | -23.15 | 0.45 | 4.89 |
| sg13g2_nand2_1 | cell_fall | -1.55 | -0.64 | 0.31 | 4.17 |
| sg13g2_nand2_1 | rise_transition | -1.34 | -1.09 | 0.27 | 5.11 |
| sg13g2_nand2_1 | fall_transition | -1.69 | -0.53 | 0.26 | 4.24 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 655 | 57 | 0 | 0 | 1, 1, 1, 0 | 21, 2 |
| sg13g2_a221oi_1 | 21 | 3391 | 262 | 0 | 0 | 1, 1, 1, 0 | 162, 13 |
| sg13g2_mux2_1 | 6 | 628 | 59 | 0 | 0 | 1, 1, 1, 0 | 59, 5 |
| sg13g2_xnor2_1 | 4 | 440 | 41 | 0 | 0 | 1, 1, 1, 0 | 25, 2 |
| sg13g2_nor3_1 | 3 | 692 | 45 | 0 | 0 | 1, 1, 1, 0 | 20, 2 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 132 | 11 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_nand2_1 | 2 | 262 | 23 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |

Characterisation of the corner took 322 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at typ_1p50V_25C: 3.77%.

## Lookups beyond the last slew index

These cells' slowest output transition at the last load (0.3 pF) passes the last slew index (2.5074 ns), so a stage that such a cell drives is looked up beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation of the written table. This is a listed figure, not a gate; the share of bound is the error over 5% or 2 ps.

| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | Worst share of bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 (rise_transition) | 2.71 | 1.08 | -0.03 | +0.41 | -0.33 | +0.36 | 0.08 |
| sg13g2_nor3_1 | C__A0_B0 (rise_transition) | 2.688 | 1.07 | -0.01 | +0.23 | -0.17 | +0.21 | 0.05 |

The 2 points took 0 retries and 0 CPU seconds.
