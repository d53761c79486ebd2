# Library at typ_0p60V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p60V_25C.toml`, which `make refine` generated (see `refine_typ_0p60V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.60 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p60V_25C.md`. Its first and last index are moved out to span the output transitions of every cell here (architecture, Tables and grids), and the last section checks that no built transition at the last load passes the last index.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.37 | -73.54 | 0.27 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.37 | -73.15 | 0.27 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.66 | +157.87 | 0.33 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.32 | +160.74 | 0.26 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.33 | -48.99 | 0.27 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.32 | -48.43 | 0.26 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +2.20 | +41.74 | 0.44 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.42 | +41.22 | 0.48 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.37 | -200.94 | 0.27 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.46 | -78.05 | 0.29 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -2.25 | -9.72 | 0.45 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -1.18 | -4.08 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -0.88 | -56.25 | 0.18 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -0.86 | -50.58 | 0.17 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.26 | +5.13 | 0.25 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.16 | +7.35 | 0.23 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.18 | -90.08 | 0.24 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.13 | -82.65 | 0.23 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.98 | +5.66 | 0.20 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.79 | +167.97 | 0.36 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.26 | -71.40 | 0.25 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.36 | -70.84 | 0.27 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.16 | +1.64 | 0.23 | no kit tables |
| sg13g2_buf_8 | fall_transition | +2.16 | +3.21 | 0.43 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.77 | -34.04 | 0.35 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.56 | -33.33 | 0.31 | no kit tables |
| sg13g2_inv_1 | rise_transition | -1.15 | -8.44 | 0.23 | no kit tables |
| sg13g2_inv_1 | fall_transition | -1.13 | -8.68 | 0.23 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.72 | -97.44 | 0.34 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.35 | -103.81 | 0.27 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.59 | +153.21 | 0.32 | no kit tables |
| sg13g2_nand2_1 | fall_transition | -1.06 | -22.21 | 0.21 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 911 | 64 | 0 | 0 | 1, 1, 1, 0 | 27, 2 |
| sg13g2_a221oi_1 | 21 | 3476 | 257 | 0 | 0 | 1, 1, 1, 0 | 177, 14 |
| sg13g2_mux2_1 | 6 | 481 | 50 | 0 | 0 | 1, 1, 1, 0 | 40, 4 |
| sg13g2_xnor2_1 | 4 | 468 | 41 | 0 | 0 | 1, 1, 1, 0 | 27, 3 |
| sg13g2_nor3_1 | 3 | 591 | 41 | 0 | 0 | 1, 1, 1, 0 | 18, 2 |
| sg13g2_buf_8 | 1 | 80 | 9 | 0 | 0 | 1, 1, 1, 0 | 3, 1 |
| sg13g2_inv_1 | 1 | 225 | 14 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 528 | 31 | 0 | 0 | 1, 1, 1, 0 | 11, 1 |

Characterisation of the corner took 333 CPU seconds, ngspice and Python together.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (31.9 ns).
