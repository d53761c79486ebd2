# Library at typ_0p80V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p80V_25C.toml`, which `make refine` generated (see `refine_typ_0p80V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.80 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p80V_25C.md`. Its first and last index are moved out to span the output transitions of every cell here (architecture, Tables and grids), and the last section checks that no built transition at the last load passes the last index.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.68 | -35.69 | 0.34 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.71 | -34.71 | 0.34 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.56 | +55.90 | 0.31 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.94 | +11.81 | 0.39 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.83 | -20.60 | 0.37 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.74 | -19.19 | 0.35 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.56 | +10.95 | 0.31 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.50 | +2.14 | 0.50 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.55 | -20.20 | 0.31 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.47 | -19.36 | 0.29 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -1.99 | -2.71 | 0.40 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -1.36 | -1.43 | 0.27 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.84 | -43.13 | 0.37 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.67 | -43.11 | 0.33 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.67 | +12.31 | 0.33 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.85 | +11.77 | 0.37 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.93 | -7.20 | 0.19 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.52 | -9.43 | 0.30 | no kit tables |
| sg13g2_nor3_1 | rise_transition | -1.11 | -3.12 | 0.22 | no kit tables |
| sg13g2_nor3_1 | fall_transition | -2.00 | -5.11 | 0.40 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.41 | -10.82 | 0.28 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.45 | -10.77 | 0.29 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.45 | +0.71 | 0.29 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.65 | +0.85 | 0.13 | no kit tables |
| sg13g2_inv_1 | cell_rise | -2.55 | -14.15 | 0.51 | no kit tables |
| sg13g2_inv_1 | cell_fall | -2.16 | -13.64 | 0.43 | no kit tables |
| sg13g2_inv_1 | rise_transition | -1.56 | -5.83 | 0.31 | no kit tables |
| sg13g2_inv_1 | fall_transition | -1.73 | -6.47 | 0.35 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.22 | -7.48 | 0.24 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.08 | -7.80 | 0.22 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.86 | +3.61 | 0.37 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.31 | +62.26 | 0.26 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 781 | 58 | 0 | 0 | 1, 1, 1, 0 | 24, 2 |
| sg13g2_a221oi_1 | 21 | 3894 | 273 | 0 | 0 | 1, 1, 1, 0 | 191, 14 |
| sg13g2_mux2_1 | 6 | 546 | 52 | 0 | 0 | 1, 1, 1, 0 | 46, 4 |
| sg13g2_xnor2_1 | 4 | 372 | 36 | 0 | 0 | 1, 1, 1, 0 | 21, 2 |
| sg13g2_nor3_1 | 3 | 740 | 45 | 0 | 0 | 1, 1, 1, 0 | 22, 2 |
| sg13g2_buf_8 | 1 | 63 | 8 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 272 | 16 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 374 | 28 | 0 | 0 | 1, 1, 1, 0 | 8, 1 |

Characterisation of the corner took 342 CPU seconds, ngspice and Python together.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (9.87 ns).
