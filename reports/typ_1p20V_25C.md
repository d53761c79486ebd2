# Nominal library at typ_1p20V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p20V_25C.toml`, which `make refine` generated (see `refine_typ_1p20V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's typ_1p20V_25C tables, taken from signoff's `models/reference.typ_1p20V_25C.csv`. The same figures with signoff's arcs items are in `errors_typ_1p20V_25C.md`. The kit's slew axis is kept here, as the requirements ask, and the last section lists the cells whose output transitions at the last load pass its last index, with the error of the extrapolated lookup at one point each, measured against ngspice in the same build.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.47 | -1.39 | 0.29 | 4.27 |
| sg13g2_o21ai_1 | cell_fall | -1.88 | -2.80 | 0.38 | 6.13 |
| sg13g2_o21ai_1 | rise_transition | +1.71 | +2.93 | 0.34 | 5.09 |
| sg13g2_o21ai_1 | fall_transition | +1.54 | +2.93 | 0.31 | 6.87 |
| sg13g2_a221oi_1 | cell_rise | -1.83 | -3.48 | 0.37 | 3.67 |
| sg13g2_a221oi_1 | cell_fall | -1.75 | -3.06 | 0.35 | 5.02 |
| sg13g2_a221oi_1 | rise_transition | -1.25 | -1.39 | 0.25 | 3.83 |
| sg13g2_a221oi_1 | fall_transition | +1.72 | +2.27 | 0.34 | 5.62 |
| sg13g2_mux2_1 | cell_rise | -1.62 | -4.54 | 0.32 | 1.88 |
| sg13g2_mux2_1 | cell_fall | -1.34 | -4.30 | 0.27 | 1.86 |
| sg13g2_mux2_1 | rise_transition | -1.23 | -0.46 | 0.23 | 1.45 |
| sg13g2_mux2_1 | fall_transition | -1.52 | -0.88 | 0.30 | 2.27 |
| sg13g2_xnor2_1 | cell_rise | -1.70 | -4.32 | 0.34 | 2.65 |
| sg13g2_xnor2_1 | cell_fall | -1.85 | -4.05 | 0.37 | 3.82 |
| sg13g2_xnor2_1 | rise_transition | -1.64 | -3.54 | 0.33 | 2.31 |
| sg13g2_xnor2_1 | fall_transition | -1.30 | -2.06 | 0.26 | 3.05 |
| sg13g2_nor3_1 | cell_rise | -1.12 | -2.28 | 0.22 | 2.02 |
| sg13g2_nor3_1 | cell_fall | -1.75 | -2.24 | 0.35 | 5.81 |
| sg13g2_nor3_1 | rise_transition | -0.94 | -1.70 | 0.19 | 1.25 |
| sg13g2_nor3_1 | fall_transition | +1.66 | +1.86 | 0.33 | 7.03 |
| sg13g2_buf_8 | cell_rise | -1.52 | -3.67 | 0.30 | 8.22 |
| sg13g2_buf_8 | cell_fall | -1.58 | -3.77 | 0.32 | 8.62 |
| sg13g2_buf_8 | rise_transition | +3.07 | +0.58 | 0.29 | 9.46 |
| sg13g2_buf_8 | fall_transition | -1.30 | -0.71 | 0.26 | 10.17 |
| sg13g2_inv_1 | cell_rise | -1.92 | -1.11 | 0.38 | 3.85 |
| sg13g2_inv_1 | cell_fall | -1.80 | -1.04 | 0.36 | 5.61 |
| sg13g2_inv_1 | rise_transition | -1.58 | -0.74 | 0.32 | 5.14 |
| sg13g2_inv_1 | fall_transition | -1.69 | -0.69 | 0.34 | 7.46 |
| sg13g2_nand2_1 | cell_rise | -2.00 | -0.96 | 0.40 | 4.96 |
| sg13g2_nand2_1 | cell_fall | -1.66 | -0.95 | 0.33 | 4.26 |
| sg13g2_nand2_1 | rise_transition | -1.14 | -0.61 | 0.23 | 5.96 |
| sg13g2_nand2_1 | fall_transition | -0.81 | -1.16 | 0.16 | 5.02 |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 650 | 54 | 0 | 0 | 1, 1, 1, 0 | 20, 2 |
| sg13g2_a221oi_1 | 21 | 2986 | 237 | 0 | 0 | 1, 1, 1, 0 | 140, 12 |
| sg13g2_mux2_1 | 6 | 502 | 54 | 0 | 0 | 1, 1, 1, 0 | 41, 4 |
| sg13g2_xnor2_1 | 4 | 392 | 36 | 0 | 0 | 1, 1, 1, 0 | 21, 2 |
| sg13g2_nor3_1 | 3 | 508 | 38 | 0 | 0 | 1, 1, 1, 0 | 15, 1 |
| sg13g2_buf_8 | 1 | 49 | 6 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 210 | 14 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 440 | 33 | 0 | 0 | 1, 1, 1, 0 | 9, 1 |

Characterisation of the corner took 274 CPU seconds, ngspice and Python together.

Signoff's kit median over the written library at typ_1p20V_25C: 4.05%.

## Lookups beyond the last slew index

These cells' slowest output transition at the last load (0.3 pF) passes the last slew index (2.5074 ns), so a stage that such a cell drives is looked up beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation of the written table. This is a listed figure, not a gate; the share of bound is the error over 5% or 2 ps.

| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | Worst share of bound |
|---|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 (rise_transition) | 2.924 | 1.17 | +0.00 | +0.16 | -0.29 | -0.68 | 0.14 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 (rise_transition) | 3.695 | 1.47 | -0.02 | +0.83 | -1.26 | -2.74 | 0.55 |
| sg13g2_nor3_1 | A__B0_C0 (rise_transition) | 3.665 | 1.46 | -0.06 | +3.38 | -1.17 | -2.63 | 0.68 |

The 3 points took 0 retries and 1 CPU seconds.
