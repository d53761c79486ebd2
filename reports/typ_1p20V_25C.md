# Nominal library at typ_1p20V_25C

These figures come from one run of `taskset -c 0,1 bash .ci/run` on a clean clone of commit e268c73, on 2026-12-19, with an empty HOME. All eight cells were characterised on the grids in `config/grids/typ_1p20V_25C.toml`, which `make refine` generated (see `refine_typ_1p20V_25C.md`). The unseen-point columns are our own gate, the worst of one point per slew interval of every state, compared with bilinear lookup of the written table. The share of bound is the error over 5% or 2 ps, whichever is larger. The kit median is the median relative error of our entries against the kit's typ_1p20V_25C tables, taken from signoff's `models/reference.typ_1p20V_25C.csv`. The same figures with signoff's arcs items are in `errors_typ_1p20V_25C.md`.

| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | -1.79 | -0.81 | 0.36 | 5.15 |
| sg13g2_inv_1 | cell_fall | -1.65 | -0.73 | 0.33 | 6.85 |
| sg13g2_inv_1 | rise_transition | -1.38 | -0.61 | 0.28 | 6.12 |
| sg13g2_inv_1 | fall_transition | -1.36 | -0.52 | 0.26 | 8.70 |
| sg13g2_nand2_1 | cell_rise | -1.26 | -0.90 | 0.25 | 5.65 |
| sg13g2_nand2_1 | cell_fall | -1.06 | -2.54 | 0.21 | 5.06 |
| sg13g2_nand2_1 | rise_transition | -0.97 | -0.57 | 0.19 | 6.70 |
| sg13g2_nand2_1 | fall_transition | -1.00 | -0.61 | 0.20 | 5.73 |
| sg13g2_nor3_1 | cell_rise | -2.01 | -4.25 | 0.40 | 2.37 |
| sg13g2_nor3_1 | cell_fall | -1.83 | -2.87 | 0.37 | 6.84 |
| sg13g2_nor3_1 | rise_transition | -0.97 | -1.65 | 0.19 | 1.78 |
| sg13g2_nor3_1 | fall_transition | -1.81 | -2.29 | 0.36 | 8.32 |
| sg13g2_o21ai_1 | cell_rise | -1.33 | -4.07 | 0.27 | 5.90 |
| sg13g2_o21ai_1 | cell_fall | -1.76 | -4.14 | 0.35 | 6.92 |
| sg13g2_o21ai_1 | rise_transition | -1.18 | -2.75 | 0.24 | 5.50 |
| sg13g2_o21ai_1 | fall_transition | -1.34 | -2.72 | 0.27 | 7.82 |
| sg13g2_a221oi_1 | cell_rise | -2.02 | -4.25 | 0.40 | 4.49 |
| sg13g2_a221oi_1 | cell_fall | -1.44 | -2.93 | 0.29 | 5.73 |
| sg13g2_a221oi_1 | rise_transition | -1.73 | -1.63 | 0.35 | 4.40 |
| sg13g2_a221oi_1 | fall_transition | -1.63 | -1.94 | 0.33 | 7.32 |
| sg13g2_mux2_1 | cell_rise | -1.07 | -3.25 | 0.21 | 2.04 |
| sg13g2_mux2_1 | cell_fall | -1.22 | -2.88 | 0.24 | 1.78 |
| sg13g2_mux2_1 | rise_transition | -1.55 | -0.79 | 0.31 | 1.58 |
| sg13g2_mux2_1 | fall_transition | -2.71 | -0.91 | 0.46 | 3.16 |
| sg13g2_xnor2_1 | cell_rise | -1.59 | -4.11 | 0.32 | 3.28 |
| sg13g2_xnor2_1 | cell_fall | -1.49 | -4.10 | 0.30 | 4.64 |
| sg13g2_xnor2_1 | rise_transition | -1.30 | -0.96 | 0.26 | 3.29 |
| sg13g2_xnor2_1 | fall_transition | -1.38 | -2.96 | 0.28 | 4.38 |
| sg13g2_buf_8 | cell_rise | -1.72 | -2.34 | 0.34 | 8.12 |
| sg13g2_buf_8 | cell_fall | -1.69 | -2.40 | 0.34 | 8.57 |
| sg13g2_buf_8 | rise_transition | -0.85 | -0.85 | 0.17 | 9.38 |
| sg13g2_buf_8 | fall_transition | -1.01 | -0.97 | 0.20 | 9.81 |

| Cell | States | Grid points | Glitching points | Retries | Model loads (truth, grid, unseen, retries) |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 686 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_nand2_1 | 2 | 1075 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_nor3_1 | 3 | 1076 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_o21ai_1 | 5 | 1958 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_a221oi_1 | 21 | 7118 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_mux2_1 | 6 | 1429 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_xnor2_1 | 4 | 696 | 0 | 0 | 1, 1, 1, 0 |
| sg13g2_buf_8 | 1 | 49 | 0 | 0 | 1, 1, 1, 0 |

Signoff's kit median over the written library at typ_1p20V_25C: 4.81%.

All eight cells passed the unseen-point gate and are in the library. Signoff ended in SIGNOFF OPEN: arcs 452 of 452 items, logic 8 of 8, reference and rebuilt passed, and what stayed open is the six sweep corners on the pending list. The lock check was not applicable in that clone, because no shared lock lies beside it. Yosys mapped `tests/cases/mapping_design.v` onto the library in 42 cells and the SAT miter proved it equivalent. In the first run of `make`, on the kit's own 7 by 7 grid before the refined grids existed, each of the first four cells missed the unseen-point bound, by 1.51 to 3.09 times, which is why the refined grids are used.

## CI time on 2 cores

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 7 |
| tests (pytest, 109 tests) | 46 |
| characterisation (grid and unseen runs of eight cells) | 1793 |
| mapping | 1 |
| signoff | 9 |
| report and histograms | 6 |
| total | 1862 |

Characterisation dominates, and within it sg13g2_a221oi_1 sets the wall time: its 7118 grid points run in one ngspice process (one model load), at about 0.23 s a point on one core, while the other seven cells share the second core. The per-point windows come from a settling estimate per load taken over all slews, so a fast-slew point at a light load still simulates the tail of the slowest slew. An estimate per slew and load would cut that waste, and the supply sweep will need it.
