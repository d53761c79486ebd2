# Library at typ_0p50V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p50V_25C.toml`, which `make refine` generated (see `refine_typ_0p50V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.50 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p50V_25C.md`. Its first and last index are moved out to span the output transitions of every cell here (architecture, Tables and grids), and the last section checks that no built transition at the last load passes the last index.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.29 | -200.41 | 0.26 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.18 | -351.87 | 0.24 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.80 | +460.86 | 0.36 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.13 | +485.56 | 0.23 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.05 | -222.81 | 0.21 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -1.11 | -244.22 | 0.22 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -2.34 | -124.51 | 0.47 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | -2.14 | -115.12 | 0.43 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.42 | -109.18 | 0.28 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.64 | -312.47 | 0.33 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +2.55 | +32.77 | 0.51 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.36 | +17.44 | 0.27 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -0.65 | -97.21 | 0.13 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -0.50 | -141.07 | 0.10 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +1.26 | +67.97 | 0.25 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +0.74 | +31.06 | 0.15 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.51 | -161.84 | 0.10 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.68 | -135.15 | 0.14 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +1.11 | +115.19 | 0.22 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.65 | +101.89 | 0.33 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.48 | -569.93 | 0.30 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.65 | -554.46 | 0.33 | no kit tables |
| sg13g2_buf_8 | rise_transition | +1.98 | +12.23 | 0.40 | no kit tables |
| sg13g2_buf_8 | fall_transition | +1.38 | +75.47 | 0.28 | no kit tables |
| sg13g2_inv_1 | cell_rise | -2.11 | -234.55 | 0.42 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.68 | -222.12 | 0.34 | no kit tables |
| sg13g2_inv_1 | rise_transition | +1.61 | +407.18 | 0.32 | no kit tables |
| sg13g2_inv_1 | fall_transition | +1.36 | +448.23 | 0.27 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -0.91 | -176.17 | 0.18 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.70 | -168.96 | 0.14 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.87 | +470.67 | 0.37 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.70 | +127.61 | 0.34 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 846 | 64 | 0 | 0 | 1, 1, 1, 0 | 26, 2 |
| sg13g2_a221oi_1 | 21 | 3168 | 250 | 0 | 0 | 1, 1, 1, 0 | 162, 13 |
| sg13g2_mux2_1 | 6 | 565 | 54 | 0 | 0 | 1, 1, 1, 0 | 48, 5 |
| sg13g2_xnor2_1 | 4 | 524 | 43 | 0 | 0 | 1, 1, 1, 0 | 30, 3 |
| sg13g2_nor3_1 | 3 | 604 | 42 | 0 | 0 | 1, 1, 1, 0 | 19, 2 |
| sg13g2_buf_8 | 1 | 56 | 7 | 0 | 0 | 1, 1, 1, 0 | 2, 0 |
| sg13g2_inv_1 | 1 | 266 | 18 | 0 | 0 | 1, 1, 1, 0 | 3, 0 |
| sg13g2_nand2_1 | 2 | 350 | 26 | 0 | 0 | 1, 1, 1, 0 | 8, 1 |

Characterisation of the corner took 324 CPU seconds, ngspice and Python together.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (93.1 ns).
