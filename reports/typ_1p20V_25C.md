# Nominal library at typ_1p20V_25C

These figures come from one run of `taskset -c 0,1 bash .ci/run` on a clean clone of commit 79eaee3, on 2026-12-19, with an empty HOME. The cells were characterised on the grids in `config/grids/typ_1p20V_25C.toml`, which `make refine` generated (see `refine_typ_1p20V_25C.md`). The unseen-point columns are our own gate, the worst of one point per slew interval of every state, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's typ_1p20V_25C tables, taken from signoff's `models/reference.typ_1p20V_25C.csv`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | -1.79 | -0.81 | 0.36 | 5.15 |
| sg13g2_inv_1 | cell_fall | -1.65 | -0.73 | 0.33 | 6.85 |
| sg13g2_inv_1 | rise_transition | -1.38 | -0.61 | 0.28 | 6.12 |
| sg13g2_inv_1 | fall_transition | -1.36 | -0.52 | 0.26 | 8.70 |
| sg13g2_nand2_1 | cell_rise | -1.25 | -0.90 | 0.25 | 5.65 |
| sg13g2_nand2_1 | cell_fall | -1.06 | -2.54 | 0.21 | 5.06 |
| sg13g2_nand2_1 | rise_transition | -0.97 | -0.57 | 0.19 | 6.70 |
| sg13g2_nand2_1 | fall_transition | -1.00 | -0.61 | 0.20 | 5.73 |
| sg13g2_nor3_1 | cell_rise | -1.98 | -4.19 | 0.40 | 2.39 |
| sg13g2_nor3_1 | cell_fall | -1.83 | -2.87 | 0.37 | 6.84 |
| sg13g2_nor3_1 | rise_transition | -0.99 | -1.69 | 0.20 | 1.78 |
| sg13g2_nor3_1 | fall_transition | -1.81 | -2.29 | 0.36 | 8.32 |
| sg13g2_o21ai_1 | cell_rise | -1.32 | -4.07 | 0.26 | 5.89 |
| sg13g2_o21ai_1 | cell_fall | -1.76 | -4.14 | 0.35 | 6.92 |
| sg13g2_o21ai_1 | rise_transition | -1.19 | -2.76 | 0.24 | 5.48 |
| sg13g2_o21ai_1 | fall_transition | -1.34 | -2.72 | 0.27 | 7.82 |

| Cell | States | Grid points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 686 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_nand2_1 | 2 | 1075 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_nor3_1 | 3 | 1076 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_o21ai_1 | 5 | 1958 | 0 | 0 | 1, 1, 1, 0 |

Signoff's kit median over the written library at typ_1p20V_25C: 5.66%.

All four cells passed the unseen-point gate and are in the library. Signoff ended in SIGNOFF OPEN, with the arcs check at 105 of 105 items and the reference check passed. What stayed open is the four cells and six corners not built yet, each on the pending list. On the kit's own 7 by 7 grid (commit 9ee8be4) every one of the four cells missed the unseen-point bound, worst by 1.02 to 3.09 times, which is why the refined grids are used.

## CI time on 2 cores

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 8 |
| tests (pytest, 73 tests) | 37 |
| characterisation (grid and unseen runs of four cells) | 468 |
| signoff | 4 |
| report | 0 |
| total | 517 |

Characterisation dominates. The cells ran 686 (inv_1), 1075 (nand2_1), 1076 (nor3_1) and 1958 (o21ai_1) grid points, so sg13g2_o21ai_1 alone set most of the wall time on two cores.
