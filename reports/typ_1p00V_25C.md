# Library at typ_1p00V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_1p00V_25C.toml`, which `make refine` generated (see `refine_typ_1p00V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 1.00 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_1p00V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.88 | -1.92 | 0.38 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.83 | -1.78 | 0.37 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | -1.61 | -0.92 | 0.32 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | -1.51 | -0.82 | 0.30 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.80 | -9.82 | 0.36 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.94 | -9.40 | 0.39 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.58 | +1.41 | 0.32 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.67 | +0.63 | 0.32 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.99 | -7.13 | 0.40 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.72 | -4.21 | 0.34 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -2.84 | -2.86 | 0.57 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -2.16 | -0.94 | 0.43 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.27 | -5.08 | 0.25 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.21 | -4.94 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.33 | +0.51 | 0.25 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | -1.03 | -1.10 | 0.21 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.20 | -6.78 | 0.24 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.53 | -5.87 | 0.31 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +1.09 | +4.63 | 0.22 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.34 | +6.24 | 0.27 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.48 | -7.86 | 0.30 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.57 | -7.93 | 0.31 | no kit tables |
| sg13g2_buf_8 | rise_transition | +2.53 | +0.55 | 0.28 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.73 | +0.27 | 0.14 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.51 | -1.47 | 0.30 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.40 | -1.37 | 0.28 | no kit tables |
| sg13g2_inv_1 | rise_transition | -1.06 | -0.62 | 0.21 | no kit tables |
| sg13g2_inv_1 | fall_transition | -1.13 | -0.57 | 0.23 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -2.12 | -4.36 | 0.42 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.84 | -4.46 | 0.37 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +2.09 | +0.62 | 0.31 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.67 | +0.62 | 0.31 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 695 | 57 | 0 | 0 | 1, 1, 1, 0 | 71, 5 |
| sg13g2_a221oi_1 | 21 | 3192 | 247 | 0 | 0 | 1, 1, 1, 0 | 486, 34 |
| sg13g2_mux2_1 | 6 | 494 | 53 | 0 | 0 | 1, 1, 1, 0 | 120, 10 |
| sg13g2_xnor2_1 | 4 | 444 | 41 | 0 | 0 | 1, 1, 1, 0 | 73, 6 |
| sg13g2_nor3_1 | 3 | 601 | 42 | 0 | 0 | 1, 1, 1, 0 | 56, 3 |
| sg13g2_buf_8 | 1 | 49 | 6 | 0 | 0 | 1, 1, 1, 0 | 5, 1 |
| sg13g2_inv_1 | 1 | 224 | 15 | 0 | 0 | 1, 1, 1, 0 | 9, 1 |
| sg13g2_nand2_1 | 2 | 389 | 29 | 0 | 0 | 1, 1, 1, 0 | 25, 2 |

Characterisation of the corner took 907 CPU seconds, ngspice and Python together.
