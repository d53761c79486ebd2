# Library at typ_0p40V_25C

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. All eight cells were characterised on the grids in `config/grids/typ_0p40V_25C.toml`, which `make refine` generated (see `refine_typ_0p40V_25C.md`). The unseen-point columns are our own gate: as many off-grid points per state as its longer axis has intervals, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit ships no tables at 0.40 V, so there is no kit median. The slew axis is the nominal one times the factor in `refine_typ_0p40V_25C.md`. Its first and last index are moved out to span the output transitions of every cell here (architecture, Tables and grids), and the last section checks that no built transition at the last load passes the last index.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | cell_rise | -1.67 | -1131.12 | 0.33 | no kit tables |
| sg13g2_o21ai_1 | cell_fall | -1.43 | -1039.49 | 0.29 | no kit tables |
| sg13g2_o21ai_1 | rise_transition | +1.92 | +128.93 | 0.38 | no kit tables |
| sg13g2_o21ai_1 | fall_transition | +1.30 | +239.29 | 0.26 | no kit tables |
| sg13g2_a221oi_1 | cell_rise | -1.51 | -1916.56 | 0.30 | no kit tables |
| sg13g2_a221oi_1 | cell_fall | -0.98 | -2835.69 | 0.20 | no kit tables |
| sg13g2_a221oi_1 | rise_transition | -2.29 | -671.74 | 0.46 | no kit tables |
| sg13g2_a221oi_1 | fall_transition | +2.30 | +391.64 | 0.46 | no kit tables |
| sg13g2_mux2_1 | cell_rise | -1.45 | -2121.55 | 0.29 | no kit tables |
| sg13g2_mux2_1 | cell_fall | -1.59 | -1976.98 | 0.32 | no kit tables |
| sg13g2_mux2_1 | rise_transition | -2.33 | -164.47 | 0.47 | no kit tables |
| sg13g2_mux2_1 | fall_transition | +1.80 | +271.95 | 0.36 | no kit tables |
| sg13g2_xnor2_1 | cell_rise | -1.11 | -1082.50 | 0.22 | no kit tables |
| sg13g2_xnor2_1 | cell_fall | -0.82 | -1646.82 | 0.16 | no kit tables |
| sg13g2_xnor2_1 | rise_transition | +2.12 | +143.96 | 0.42 | no kit tables |
| sg13g2_xnor2_1 | fall_transition | +1.74 | +278.62 | 0.35 | no kit tables |
| sg13g2_nor3_1 | cell_rise | -0.93 | -1211.81 | 0.19 | no kit tables |
| sg13g2_nor3_1 | cell_fall | -0.71 | -269.03 | 0.14 | no kit tables |
| sg13g2_nor3_1 | rise_transition | +1.36 | +148.24 | 0.27 | no kit tables |
| sg13g2_nor3_1 | fall_transition | +1.69 | +3737.52 | 0.34 | no kit tables |
| sg13g2_buf_8 | cell_rise | -1.31 | -1708.62 | 0.26 | no kit tables |
| sg13g2_buf_8 | cell_fall | -1.51 | -1666.37 | 0.30 | no kit tables |
| sg13g2_buf_8 | rise_transition | +0.88 | +115.38 | 0.18 | no kit tables |
| sg13g2_buf_8 | fall_transition | +0.98 | +152.24 | 0.20 | no kit tables |
| sg13g2_inv_1 | cell_rise | -2.41 | -2936.33 | 0.48 | no kit tables |
| sg13g2_inv_1 | cell_fall | -1.41 | -2789.27 | 0.28 | no kit tables |
| sg13g2_inv_1 | rise_transition | -1.30 | -1439.25 | 0.26 | no kit tables |
| sg13g2_inv_1 | fall_transition | -1.39 | -1593.14 | 0.28 | no kit tables |
| sg13g2_nand2_1 | cell_rise | -0.94 | -927.76 | 0.19 | no kit tables |
| sg13g2_nand2_1 | cell_fall | -0.62 | -860.92 | 0.12 | no kit tables |
| sg13g2_nand2_1 | rise_transition | +2.57 | +81.37 | 0.51 | no kit tables |
| sg13g2_nand2_1 | fall_transition | +1.55 | +628.57 | 0.31 | no kit tables |

| Cell | States | Grid points | Unseen points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |
|---|---|---|---|---|---|---|---|
| sg13g2_o21ai_1 | 5 | 1260 | 80 | 0 | 0 | 1, 1, 1, 0 | 37, 3 |
| sg13g2_a221oi_1 | 21 | 3413 | 279 | 0 | 0 | 1, 1, 1, 0 | 165, 14 |
| sg13g2_mux2_1 | 6 | 566 | 54 | 0 | 0 | 1, 1, 1, 0 | 44, 4 |
| sg13g2_xnor2_1 | 4 | 560 | 45 | 0 | 0 | 1, 1, 1, 0 | 30, 3 |
| sg13g2_nor3_1 | 3 | 630 | 43 | 0 | 0 | 1, 1, 1, 0 | 20, 2 |
| sg13g2_buf_8 | 1 | 104 | 12 | 0 | 0 | 1, 1, 1, 0 | 4, 1 |
| sg13g2_inv_1 | 1 | 300 | 19 | 0 | 0 | 1, 1, 1, 0 | 4, 0 |
| sg13g2_nand2_1 | 2 | 624 | 37 | 0 | 0 | 1, 1, 1, 0 | 13, 1 |

Characterisation of the corner took 344 CPU seconds, ngspice and Python together.

## Lookups beyond the last slew index

No output transition of the 8 cells at the last load (0.3 pF) passes the last slew index (698 ns).
