# Library at typ_0p40V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p40V_25C.toml`, which `make refine` generated (see `refine_typ_0p40V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.40 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p40V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.22 | -2518.91 | 0.24 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.07 | -2445.26 | 0.21 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +2.20 | +730.86 | 0.44 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.66 | +335.15 | 0.33 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.56 | -2776.46 | 0.31 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.27 | -2589.47 | 0.25 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -2.03 | -532.30 | 0.41 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.68 | +135.28 | 0.54 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.45 | -2121.55 | 0.29 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.36 | -1801.41 | 0.27 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -1.72 | -137.81 | 0.34 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.51 | +88.35 | 0.30 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.27 | -2759.59 | 0.25 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -0.92 | -2602.98 | 0.18 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.86 | +125.63 | 0.37 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.07 | +127.82 | 0.21 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.80 | -559.83 | 0.16 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.67 | -536.39 | 0.13 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.90 | +197.80 | 0.18 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.50 | +198.27 | 0.30 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.41 | -2063.23 | 0.28 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.65 | -2006.69 | 0.33 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.40 | +73.38 | 0.28 | no kit tables |
| sg13g2_buf_8 | fall_transition | +1.11 | +190.41 | 0.22 | no kit tables |
| sg13g2_inv_1 | cell_rise | -1.32 | -306.42 | 0.26 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.07 | -291.32 | 0.21 | no kit tables |
| sg13g2_inv_1 | rise_transition | +2.00 | +3026.28 | 0.40 | no kit tables |
| sg13g2_inv_1 | fall_transition | +1.62 | +194.65 | 0.32 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.41 | -1440.65 | 0.28 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.91 | -1317.76 | 0.18 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +2.22 | +3243.98 | 0.44 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.24 | +424.02 | 0.25 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 996 | 74 | 0 | 0 | 1, 1, 1, 0 | 98, 6 |
| sg13g2_a221oi_1 | 21 | 2978 | 255 | 0 | 0 | 1, 1, 1, 0 | 424, 33 |
| sg13g2_mux2_1 | 6 | 519 | 51 | 0 | 0 | 1, 1, 1, 0 | 126, 11 |
| sg13g2_xnor2_1 | 4 | 465 | 41 | 0 | 0 | 1, 1, 1, 0 | 80, 7 |
| sg13g2_nor3_1 | 3 | 527 | 42 | 0 | 0 | 1, 1, 1, 0 | 51, 5 |
| sg13g2_buf_8 | 1 | 88 | 10 | 0 | 0 | 1, 1, 1, 0 | 10, 1 |
| sg13g2_inv_1 | 1 | 252 | 17 | 0 | 0 | 1, 1, 1, 0 | 11, 1 |
| sg13g2_nand2_1 | 2 | 491 | 33 | 0 | 0 | 1, 1, 1, 0 | 34, 2 |

Characterisation of the corner took 902 CPU seconds, ngspice and Python together.
