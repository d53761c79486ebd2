# Library at typ_1p00V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p00V_25C.toml`, which `make refine` generated (see `refine_typ_1p00V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 1.00 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_1p00V_25C.md`. Its first and last index are moved out to span the output transitions of every cell here (architecture, Tables and grids), and the last section checks that no built transition at the last load passes the last index.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.67 | -3.34 | 0.33 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.50 | -4.29 | 0.30 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +2.03 | +1.51 | 0.41 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +2.03 | +1.40 | 0.41 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.53 | -5.93 | 0.31 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.66 | -7.26 | 0.33 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.26 | +7.18 | 0.25 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.79 | +0.68 | 0.34 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.72 | -8.14 | 0.34 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.73 | -9.32 | 0.35 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -1.61 | -2.55 | 0.32 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -2.08 | -0.98 | 0.42 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.67 | -11.52 | 0.33 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.89 | -12.36 | 0.38 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | -1.82 | -2.25 | 0.36 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.44 | +0.74 | 0.29 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.17 | -4.70 | 0.23 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.33 | -4.43 | 0.27 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.92 | +5.49 | 0.18 | no kit tables |
| sg13g2_nor3_1 | fall_transition | -0.97 | -5.14 | 0.19 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.68 | -4.04 | 0.34 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.64 | -4.00 | 0.33 | no kit tables |
| sg13g2_buf_8 | rise_transition | -0.95 | -1.39 | 0.19 | no kit tables |
| sg13g2_buf_8 | fall_transition | -0.84 | -1.19 | 0.17 | no kit tables |
| sg13g2_inv_1 | cell_rise | -2.08 | -3.96 | 0.42 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.85 | -3.93 | 0.37 | no kit tables |
| sg13g2_inv_1 | rise_transition | -1.65 | -2.70 | 0.33 | no kit tables |
| sg13g2_inv_1 | fall_transition | -1.66 | -2.57 | 0.33 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.92 | -3.40 | 0.38 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.59 | -3.45 | 0.32 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.80 | +1.99 | 0.36 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.46 | +34.25 | 0.29 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 713 | 61 | 0 | 0 | 1, 1, 1, 0 | 22, 2 |
| sg13g2_a221oi_1 | 21 | 3729 | 278 | 0 | 0 | 1, 1, 1, 0 | 180, 14 |
| sg13g2_mux2_1 | 6 | 572 | 57 | 0 | 0 | 1, 1, 1, 0 | 51, 5 |
| sg13g2_xnor2_1 | 4 | 464 | 43 | 0 | 0 | 1, 1, 1, 0 | 26, 3 |
| sg13g2_nor3_1 | 3 | 703 | 47 | 0 | 0 | 1, 1, 1, 0 | 22, 2 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 240 | 15 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 365 | 30 | 0 | 0 | 1, 1, 1, 0 | 8, 1 |

Characterisation of the corner took 340 CPU seconds, ngspice and Python together.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (5.43 ns).
