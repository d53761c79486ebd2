# Timing error per arc class at slow_1p35V_125C

Made by `mutad histograms` in the run of `slow_1p35V_125C.md` (build of commit 64d2e29, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs, and the unseen columns are our unseen-point gate, whose bound is 5% or 2 ps, so a large percentage there can be a small time. The histograms are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7210 | 3.00 | 108 | 2.67 | 478 | 2.28 |
| all | cell_fall | 7210 | 3.97 | 108 | 1.95 | 478 | 2.26 |
| all | rise_transition | 7210 | 2.53 | 108 | 2.05 | 478 | 5.13 |
| all | fall_transition | 7210 | 4.11 | 108 | 2.95 | 478 | 2.82 |
| sg13g2_o21ai_1 | cell_rise | 693 | 3.56 | 12 | 0.74 | 51 | 2.12 |
| sg13g2_o21ai_1 | cell_fall | 693 | 5.22 | 12 | 1.26 | 51 | 2.13 |
| sg13g2_o21ai_1 | rise_transition | 693 | 3.49 | 12 | 1.37 | 51 | 2.14 |
| sg13g2_o21ai_1 | fall_transition | 693 | 5.84 | 12 | 1.14 | 51 | 1.95 |
| sg13g2_a221oi_1 | cell_rise | 3860 | 3.47 | 52 | 2.67 | 246 | 1.17 |
| sg13g2_a221oi_1 | cell_fall | 3860 | 4.31 | 52 | 1.95 | 246 | 1.70 |
| sg13g2_a221oi_1 | rise_transition | 3860 | 3.24 | 52 | 2.05 | 246 | 1.03 |
| sg13g2_a221oi_1 | fall_transition | 3860 | 4.99 | 52 | 2.95 | 246 | 2.06 |
| sg13g2_mux2_1 | cell_rise | 952 | 2.06 | 18 | 1.25 | 58 | 1.92 |
| sg13g2_mux2_1 | cell_fall | 952 | 1.19 | 18 | 0.55 | 58 | 2.26 |
| sg13g2_mux2_1 | rise_transition | 952 | 1.35 | 18 | 1.21 | 58 | 1.24 |
| sg13g2_mux2_1 | fall_transition | 952 | 1.46 | 18 | 0.97 | 58 | 1.77 |
| sg13g2_xnor2_1 | cell_rise | 602 | 2.18 | 12 | 1.53 | 37 | 1.69 |
| sg13g2_xnor2_1 | cell_fall | 602 | 3.25 | 12 | 0.64 | 37 | 2.14 |
| sg13g2_xnor2_1 | rise_transition | 602 | 1.23 | 12 | 1.07 | 37 | 1.49 |
| sg13g2_xnor2_1 | fall_transition | 602 | 2.45 | 12 | 0.65 | 37 | 1.20 |
| sg13g2_nor3_1 | cell_rise | 604 | 1.73 | 6 | 0.15 | 42 | 0.70 |
| sg13g2_nor3_1 | cell_fall | 604 | 4.89 | 6 | 0.73 | 42 | 1.30 |
| sg13g2_nor3_1 | rise_transition | 604 | 0.94 | 6 | 0.34 | 42 | 0.89 |
| sg13g2_nor3_1 | fall_transition | 604 | 5.85 | 6 | 0.88 | 42 | 1.21 |
| sg13g2_buf_8 | cell_rise | 49 | 8.19 | 2 | 1.99 | 6 | 2.02 |
| sg13g2_buf_8 | cell_fall | 49 | 8.80 | 2 | 1.40 | 6 | 1.55 |
| sg13g2_buf_8 | rise_transition | 49 | 8.18 | 2 | 1.93 | 6 | 5.13 |
| sg13g2_buf_8 | fall_transition | 49 | 9.45 | 2 | 0.75 | 6 | 2.82 |
| sg13g2_inv_1 | cell_rise | 154 | 3.60 | 2 | 0.18 | 13 | 2.28 |
| sg13g2_inv_1 | cell_fall | 154 | 4.86 | 2 | 0.43 | 13 | 2.20 |
| sg13g2_inv_1 | rise_transition | 154 | 3.92 | 2 | 0.48 | 13 | 2.39 |
| sg13g2_inv_1 | fall_transition | 154 | 6.37 | 2 | 1.00 | 13 | 2.56 |
| sg13g2_nand2_1 | cell_rise | 296 | 4.59 | 4 | 0.89 | 25 | 1.64 |
| sg13g2_nand2_1 | cell_fall | 296 | 4.08 | 4 | 0.85 | 25 | 1.17 |
| sg13g2_nand2_1 | rise_transition | 296 | 3.64 | 4 | 1.25 | 25 | 2.31 |
| sg13g2_nand2_1 | fall_transition | 296 | 4.05 | 4 | 0.91 | 25 | 1.43 |
