# Library at typ_0p30V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p30V_25C.toml`, which `make refine` generated (see `refine_typ_0p30V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.30 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p30V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.89 | -8166.93 | 0.38 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.34 | -7513.24 | 0.27 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.69 | +5326.78 | 0.34 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.44 | +4760.10 | 0.29 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -2.67 | -15855.95 | 0.53 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.10 | -14331.69 | 0.22 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +3.13 | +1957.69 | 0.63 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +3.18 | +1988.89 | 0.64 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.46 | -18486.92 | 0.29 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.86 | -17331.45 | 0.37 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +1.27 | +1733.30 | 0.25 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +2.47 | +1748.43 | 0.49 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -2.15 | -11518.50 | 0.43 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -1.22 | -13000.58 | 0.24 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.67 | +46568.97 | 0.33 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.36 | +3791.88 | 0.27 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.99 | -11147.09 | 0.40 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.93 | -10128.65 | 0.19 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +0.96 | +2661.75 | 0.19 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.48 | +3402.53 | 0.30 | no kit tables |
| sg13g2_buf_8 | cell_rise | -0.59 | -9685.34 | 0.12 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.00 | -9968.84 | 0.20 | no kit tables |
| sg13g2_buf_8 | rise_transition | -0.82 | -2338.60 | 0.16 | no kit tables |
| sg13g2_buf_8 | fall_transition | -0.62 | -1619.95 | 0.12 | no kit tables |
| sg13g2_inv_1 | cell_rise | -2.05 | -5571.18 | 0.41 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.17 | -5366.03 | 0.23 | no kit tables |
| sg13g2_inv_1 | rise_transition | +2.10 | +533.45 | 0.42 | no kit tables |
| sg13g2_inv_1 | fall_transition | -0.98 | -2329.35 | 0.20 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.61 | -6195.54 | 0.32 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.88 | -5596.39 | 0.18 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.49 | +878.27 | 0.30 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +0.87 | +2447.14 | 0.17 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 1472 | 93 | 0 | 0 | 1, 1, 1, 0 | 106, 8 |
| sg13g2_a221oi_1 | 21 | 3751 | 275 | 0 | 0 | 1, 1, 1, 0 | 461, 31 |
| sg13g2_mux2_1 | 6 | 648 | 60 | 0 | 0 | 1, 1, 1, 0 | 123, 13 |
| sg13g2_xnor2_1 | 4 | 547 | 46 | 0 | 0 | 1, 1, 1, 0 | 71, 6 |
| sg13g2_nor3_1 | 3 | 645 | 43 | 0 | 0 | 1, 1, 1, 0 | 43, 5 |
| sg13g2_buf_8 | 1 | 130 | 12 | 0 | 0 | 1, 1, 1, 0 | 9, 2 |
| sg13g2_inv_1 | 1 | 391 | 22 | 0 | 0 | 1, 1, 1, 0 | 12, 1 |
| sg13g2_nand2_1 | 2 | 620 | 38 | 0 | 0 | 1, 1, 1, 0 | 31, 3 |

Characterisation of the corner took 923 CPU seconds, ngspice and Python together.
