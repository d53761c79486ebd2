# Library at typ_0p60V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p60V_25C.toml`, which `make refine` generated (see `refine_typ_0p60V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.60 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p60V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.26 | -39.98 | 0.25 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.27 | -169.00 | 0.25 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.76 | +100.30 | 0.35 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +2.05 | +7.72 | 0.41 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -0.90 | -34.73 | 0.18 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.02 | -38.34 | 0.20 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -1.87 | -24.09 | 0.37 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.54 | +6.30 | 0.51 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.54 | -101.91 | 0.31 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.74 | -106.90 | 0.35 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +2.30 | +19.05 | 0.46 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -1.18 | -4.08 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.73 | -143.70 | 0.35 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.46 | -144.17 | 0.29 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.85 | +6.67 | 0.37 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +2.36 | +29.69 | 0.47 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.79 | -58.28 | 0.16 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.80 | -55.65 | 0.16 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.82 | +12.77 | 0.16 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.32 | +19.73 | 0.26 | no kit tables |
| sg13g2_buf_8 | cell_rise | -0.86 | -30.73 | 0.17 | no kit tables |
| sg13g2_buf_8 | cell_fall | -0.95 | -32.52 | 0.19 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.26 | +1.88 | 0.25 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.68 | +1.11 | 0.14 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.47 | -50.94 | 0.29 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.25 | -49.17 | 0.25 | no kit tables |
| sg13g2_inv_1 | rise_transition | +0.67 | +34.36 | 0.13 | no kit tables |
| sg13g2_inv_1 | fall_transition | +0.91 | +47.17 | 0.18 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.19 | -7.81 | 0.24 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.32 | -22.83 | 0.06 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +2.47 | +5.11 | 0.49 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.85 | +6.99 | 0.37 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 1020 | 70 | 0 | 0 | 1, 1, 1, 0 | 105, 7 |
| sg13g2_a221oi_1 | 21 | 3135 | 243 | 0 | 0 | 1, 1, 1, 0 | 490, 39 |
| sg13g2_mux2_1 | 6 | 435 | 47 | 0 | 0 | 1, 1, 1, 0 | 112, 11 |
| sg13g2_xnor2_1 | 4 | 432 | 40 | 0 | 0 | 1, 1, 1, 0 | 77, 7 |
| sg13g2_nor3_1 | 3 | 575 | 40 | 0 | 0 | 1, 1, 1, 0 | 61, 5 |
| sg13g2_buf_8 | 1 | 72 | 8 | 0 | 0 | 1, 1, 1, 0 | 8, 1 |
| sg13g2_inv_1 | 1 | 224 | 15 | 0 | 0 | 1, 1, 1, 0 | 9, 1 |
| sg13g2_nand2_1 | 2 | 527 | 32 | 0 | 0 | 1, 1, 1, 0 | 35, 3 |

Characterisation of the corner took 972 CPU seconds, ngspice and Python together.
