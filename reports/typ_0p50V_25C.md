# Library at typ_0p50V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p50V_25C.toml`, which `make refine` generated (see `refine_typ_0p50V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.50 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p50V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.29 | -200.41 | 0.26 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.09 | -321.46 | 0.22 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.66 | +415.01 | 0.33 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.06 | +110.48 | 0.21 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -0.96 | -228.92 | 0.19 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -0.95 | -283.71 | 0.19 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -1.98 | -57.56 | 0.40 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.94 | +49.30 | 0.39 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.42 | -109.18 | 0.28 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.31 | -426.87 | 0.26 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +2.24 | +98.03 | 0.45 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.36 | +17.44 | 0.27 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -0.65 | -97.21 | 0.13 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -0.47 | -87.20 | 0.09 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.26 | +67.97 | 0.25 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | -0.73 | -39.28 | 0.15 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.84 | -221.65 | 0.17 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.75 | -197.76 | 0.15 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.66 | +11.56 | 0.13 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.18 | +381.63 | 0.24 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.28 | -483.68 | 0.26 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.43 | -469.48 | 0.29 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.98 | +12.23 | 0.40 | no kit tables |
| sg13g2_buf_8 | fall_transition | +1.28 | +69.57 | 0.26 | no kit tables |
| sg13g2_inv_1 | cell_rise | -0.67 | -18.20 | 0.13 | no kit tables |
| sg13g2_inv_1 | cell_fall | -0.60 | -17.75 | 0.12 | no kit tables |
| sg13g2_inv_1 | rise_transition | +1.77 | +444.36 | 0.35 | no kit tables |
| sg13g2_inv_1 | fall_transition | +1.66 | +13.28 | 0.33 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -0.78 | -108.35 | 0.16 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.58 | -108.21 | 0.12 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.80 | +43.33 | 0.36 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.26 | +31.89 | 0.25 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 846 | 64 | 0 | 0 | 1, 1, 1, 0 | 86, 7 |
| sg13g2_a221oi_1 | 21 | 2994 | 241 | 0 | 0 | 1, 1, 1, 0 | 446, 39 |
| sg13g2_mux2_1 | 6 | 485 | 50 | 0 | 0 | 1, 1, 1, 0 | 122, 12 |
| sg13g2_xnor2_1 | 4 | 512 | 42 | 0 | 0 | 1, 1, 1, 0 | 88, 8 |
| sg13g2_nor3_1 | 3 | 507 | 39 | 0 | 0 | 1, 1, 1, 0 | 49, 4 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 6, 1 |
| sg13g2_inv_1 | 1 | 208 | 15 | 0 | 0 | 1, 1, 1, 0 | 9, 1 |
| sg13g2_nand2_1 | 2 | 366 | 26 | 0 | 0 | 1, 1, 1, 0 | 28, 3 |

Characterisation of the corner took 908 CPU seconds, ngspice and Python together.
