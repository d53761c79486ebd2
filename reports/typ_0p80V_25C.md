# Library at typ_0p80V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p80V_25C.toml`, which `make refine` generated (see `refine_typ_0p80V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.80 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p80V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.44 | -2.51 | 0.29 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.22 | -2.26 | 0.24 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.72 | +1.06 | 0.34 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +2.31 | +1.98 | 0.46 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.57 | -19.78 | 0.31 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.91 | -14.11 | 0.38 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.92 | +4.33 | 0.38 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +3.46 | +2.47 | 0.69 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.27 | -18.46 | 0.25 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.39 | -26.78 | 0.28 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -1.96 | -2.96 | 0.39 | no kit tables |
| sg13g2_mux2_1 | fall_transition | -2.71 | -10.10 | 0.54 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.64 | -11.23 | 0.33 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.39 | -10.22 | 0.28 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.54 | +32.95 | 0.31 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.42 | +5.95 | 0.28 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.01 | -14.60 | 0.20 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -1.02 | -18.06 | 0.20 | no kit tables |
| sg13g2_nor3_1 | rise_transition | -0.70 | -4.81 | 0.14 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +3.38 | +1.90 | 0.68 | no kit tables |
| sg13g2_buf_8 | cell_rise | -2.07 | -23.26 | 0.41 | no kit tables |
| sg13g2_buf_8 | cell_fall | -2.17 | -22.99 | 0.43 | no kit tables |
| sg13g2_buf_8 | rise_transition | -1.26 | -1.89 | 0.25 | no kit tables |
| sg13g2_buf_8 | fall_transition | -1.06 | -1.53 | 0.21 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.57 | -2.26 | 0.31 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.49 | -2.16 | 0.30 | no kit tables |
| sg13g2_inv_1 | rise_transition | +1.55 | +0.94 | 0.31 | no kit tables |
| sg13g2_inv_1 | fall_transition | +1.64 | +0.88 | 0.33 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.66 | -7.40 | 0.33 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -1.43 | -7.59 | 0.29 | no kit tables |
| sg13g2_nand2_1 | rise_transition | -1.13 | -4.35 | 0.23 | no kit tables |
| sg13g2_nand2_1 | fall_transition | -1.05 | -3.33 | 0.21 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 851 | 63 | 0 | 0 | 1, 1, 1, 0 | 81, 5 |
| sg13g2_a221oi_1 | 21 | 3608 | 259 | 0 | 0 | 1, 1, 1, 0 | 553, 38 |
| sg13g2_mux2_1 | 6 | 490 | 50 | 0 | 0 | 1, 1, 1, 0 | 118, 11 |
| sg13g2_xnor2_1 | 4 | 364 | 36 | 0 | 0 | 1, 1, 1, 0 | 60, 6 |
| sg13g2_nor3_1 | 3 | 691 | 45 | 0 | 0 | 1, 1, 1, 0 | 61, 5 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 5, 1 |
| sg13g2_inv_1 | 1 | 240 | 15 | 0 | 0 | 1, 1, 1, 0 | 10, 1 |
| sg13g2_nand2_1 | 2 | 442 | 32 | 0 | 0 | 1, 1, 1, 0 | 33, 3 |

Characterisation of the corner took 993 CPU seconds, ngspice and Python together.
