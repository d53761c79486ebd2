# Timing error per arc class at slow_1p08V_125C

Made by `mutad histograms` in the run of `slow_1p08V_125C.md` (build of commit 64d2e29, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs, and the unseen columns are our unseen-point gate, whose bound is 5% or 2 ps, so a large percentage there can be a small time. The histograms are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6469 | 2.88 | 108 | 4.92 | 449 | 2.24 |
| all | cell_fall | 6469 | 4.52 | 108 | 1.62 | 449 | 2.23 |
| all | rise_transition | 6469 | 2.70 | 108 | 3.15 | 449 | 2.21 |
| all | fall_transition | 6469 | 4.70 | 108 | 1.61 | 449 | 5.08 |
| sg13g2_o21ai_1 | cell_rise | 716 | 3.53 | 12 | 1.61 | 50 | 1.57 |
| sg13g2_o21ai_1 | cell_fall | 716 | 5.65 | 12 | 1.25 | 50 | 1.85 |
| sg13g2_o21ai_1 | rise_transition | 716 | 4.44 | 12 | 1.81 | 50 | 1.90 |
| sg13g2_o21ai_1 | fall_transition | 716 | 6.17 | 12 | 1.61 | 50 | 1.60 |
| sg13g2_a221oi_1 | cell_rise | 3210 | 3.16 | 52 | 4.92 | 223 | 1.66 |
| sg13g2_a221oi_1 | cell_fall | 3210 | 5.01 | 52 | 1.62 | 223 | 2.19 |
| sg13g2_a221oi_1 | rise_transition | 3210 | 3.39 | 52 | 3.15 | 223 | 1.46 |
| sg13g2_a221oi_1 | fall_transition | 3210 | 5.47 | 52 | 1.59 | 223 | 5.08 |
| sg13g2_mux2_1 | cell_rise | 812 | 1.99 | 18 | 2.08 | 53 | 1.23 |
| sg13g2_mux2_1 | cell_fall | 812 | 1.75 | 18 | 1.32 | 53 | 1.33 |
| sg13g2_mux2_1 | rise_transition | 812 | 1.20 | 18 | 2.89 | 53 | 1.16 |
| sg13g2_mux2_1 | fall_transition | 812 | 1.79 | 18 | 0.37 | 53 | 1.63 |
| sg13g2_xnor2_1 | cell_rise | 571 | 2.46 | 12 | 1.06 | 36 | 1.81 |
| sg13g2_xnor2_1 | cell_fall | 571 | 3.70 | 12 | 0.93 | 36 | 1.50 |
| sg13g2_xnor2_1 | rise_transition | 571 | 1.61 | 12 | 1.18 | 36 | 1.29 |
| sg13g2_xnor2_1 | fall_transition | 571 | 2.42 | 12 | 0.32 | 36 | 0.88 |
| sg13g2_nor3_1 | cell_rise | 524 | 1.71 | 6 | 0.93 | 38 | 0.88 |
| sg13g2_nor3_1 | cell_fall | 524 | 5.90 | 6 | 0.66 | 38 | 1.02 |
| sg13g2_nor3_1 | rise_transition | 524 | 0.92 | 6 | 0.62 | 38 | 0.67 |
| sg13g2_nor3_1 | fall_transition | 524 | 6.17 | 6 | 0.99 | 38 | 3.69 |
| sg13g2_buf_8 | cell_rise | 49 | 9.32 | 2 | 1.51 | 6 | 2.24 |
| sg13g2_buf_8 | cell_fall | 49 | 9.43 | 2 | 0.32 | 6 | 2.23 |
| sg13g2_buf_8 | rise_transition | 49 | 9.47 | 2 | 0.53 | 6 | 2.21 |
| sg13g2_buf_8 | fall_transition | 49 | 9.53 | 2 | 0.12 | 6 | 2.11 |
| sg13g2_inv_1 | cell_rise | 210 | 4.10 | 2 | 0.17 | 14 | 1.39 |
| sg13g2_inv_1 | cell_fall | 210 | 5.86 | 2 | 0.18 | 14 | 1.23 |
| sg13g2_inv_1 | rise_transition | 210 | 5.36 | 2 | 0.45 | 14 | 0.82 |
| sg13g2_inv_1 | fall_transition | 210 | 6.92 | 2 | 0.36 | 14 | 0.92 |
| sg13g2_nand2_1 | cell_rise | 377 | 4.28 | 4 | 0.45 | 29 | 1.57 |
| sg13g2_nand2_1 | cell_fall | 377 | 3.78 | 4 | 0.17 | 29 | 1.35 |
| sg13g2_nand2_1 | rise_transition | 377 | 5.22 | 4 | 0.75 | 29 | 1.21 |
| sg13g2_nand2_1 | fall_transition | 377 | 4.54 | 4 | 0.58 | 29 | 1.31 |
