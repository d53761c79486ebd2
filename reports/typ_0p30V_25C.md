# Library at typ_0p30V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p30V_25C.toml`, which `make refine` generated (see `refine_typ_0p30V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.30 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p30V_25C.md`. Its first and last index are moved out to span the output transitions of every cell here (architecture, Tables and grids), and the last section checks that no built transition at the last load passes the last index.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.89 | -8166.93 | 0.38 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.34 | -7513.24 | 0.27 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +2.17 | +61225.50 | 0.43 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.84 | +1339.10 | 0.37 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -2.22 | -10211.25 | 0.44 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -0.98 | -9487.51 | 0.20 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | +1.79 | +1369.43 | 0.36 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +1.99 | +2021.67 | 0.40 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.77 | -24687.74 | 0.35 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -2.70 | -26460.72 | 0.54 | no kit tables |
| sg13g2_mux2_1 | rise_transition | +2.13 | +1988.24 | 0.43 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.37 | +1166.21 | 0.27 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.31 | -6047.01 | 0.26 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -0.80 | -5729.61 | 0.16 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +0.92 | +29567.14 | 0.18 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.28 | +4565.72 | 0.26 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -1.99 | -11147.09 | 0.40 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.97 | -9423.63 | 0.19 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +1.57 | +64847.53 | 0.31 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.85 | +3402.31 | 0.37 | no kit tables |
| sg13g2_buf_8 | cell_rise | -0.61 | -4136.26 | 0.12 | no kit tables |
| sg13g2_buf_8 | cell_fall | -0.77 | -4021.85 | 0.15 | no kit tables |
| sg13g2_buf_8 | rise_transition | +0.71 | +368.42 | 0.14 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.46 | +162.83 | 0.09 | no kit tables |
| sg13g2_inv_1 | cell_rise | -2.77 | -9307.30 | 0.55 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.55 | -8713.47 | 0.31 | no kit tables |
| sg13g2_inv_1 | rise_transition | -1.53 | -4322.15 | 0.31 | no kit tables |
| sg13g2_inv_1 | fall_transition | -1.41 | -4090.61 | 0.28 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -1.62 | -6979.15 | 0.32 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.91 | -7917.74 | 0.18 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +1.38 | +18461.30 | 0.28 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.23 | +1950.01 | 0.25 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 1610 | 100 | 0 | 0 | 1, 1, 1, 0 | 44, 3 |
| sg13g2_a221oi_1 | 21 | 4681 | 304 | 0 | 0 | 1, 1, 1, 0 | 208, 14 |
| sg13g2_mux2_1 | 6 | 667 | 62 | 0 | 0 | 1, 1, 1, 0 | 49, 5 |
| sg13g2_xnor2_1 | 4 | 778 | 56 | 0 | 0 | 1, 1, 1, 0 | 38, 3 |
| sg13g2_nor3_1 | 3 | 704 | 45 | 0 | 0 | 1, 1, 1, 0 | 20, 2 |
| sg13g2_buf_8 | 1 | 154 | 13 | 0 | 0 | 1, 1, 1, 0 | 5, 1 |
| sg13g2_inv_1 | 1 | 408 | 23 | 0 | 0 | 1, 1, 1, 0 | 5, 0 |
| sg13g2_nand2_1 | 2 | 672 | 40 | 0 | 0 | 1, 1, 1, 0 | 13, 1 |

Characterisation of the corner took 408 CPU seconds, ngspice and Python together.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (8180 ns).
