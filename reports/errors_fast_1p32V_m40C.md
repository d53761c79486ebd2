# Timing error per arc class at fast_1p32V_m40C

Made by `mutad histograms` in the run of `fast_1p32V_m40C.md` (build of commit 64d2e29, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs, and the unseen columns are our unseen-point gate, whose bound is 5% or 2 ps, so a large percentage there can be a small time. The histograms are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7345 | 3.50 | 108 | 2.31 | 496 | 2.18 |
| all | cell_fall | 7345 | 4.33 | 108 | 1.63 | 496 | 2.07 |
| all | rise_transition | 7345 | 3.77 | 108 | 1.50 | 496 | 1.84 |
| all | fall_transition | 7345 | 4.97 | 108 | 1.69 | 496 | 2.12 |
| sg13g2_o21ai_1 | cell_rise | 758 | 4.15 | 12 | 1.31 | 54 | 1.98 |
| sg13g2_o21ai_1 | cell_fall | 758 | 5.34 | 12 | 1.63 | 54 | 1.91 |
| sg13g2_o21ai_1 | rise_transition | 758 | 4.57 | 12 | 0.94 | 54 | 1.84 |
| sg13g2_o21ai_1 | fall_transition | 758 | 5.90 | 12 | 1.69 | 54 | 1.67 |
| sg13g2_a221oi_1 | cell_rise | 3771 | 3.99 | 52 | 1.42 | 251 | 1.28 |
| sg13g2_a221oi_1 | cell_fall | 3771 | 4.51 | 52 | 1.59 | 251 | 2.07 |
| sg13g2_a221oi_1 | rise_transition | 3771 | 4.36 | 52 | 1.05 | 251 | 1.28 |
| sg13g2_a221oi_1 | fall_transition | 3771 | 5.65 | 52 | 1.42 | 251 | 2.12 |
| sg13g2_mux2_1 | cell_rise | 859 | 2.09 | 18 | 1.85 | 55 | 1.43 |
| sg13g2_mux2_1 | cell_fall | 859 | 2.16 | 18 | 1.05 | 55 | 1.18 |
| sg13g2_mux2_1 | rise_transition | 859 | 1.40 | 18 | 1.50 | 55 | 1.84 |
| sg13g2_mux2_1 | fall_transition | 859 | 2.45 | 18 | 0.81 | 55 | 1.53 |
| sg13g2_xnor2_1 | cell_rise | 673 | 2.54 | 12 | 1.48 | 40 | 1.44 |
| sg13g2_xnor2_1 | cell_fall | 673 | 3.67 | 12 | 0.26 | 40 | 1.30 |
| sg13g2_xnor2_1 | rise_transition | 673 | 2.20 | 12 | 1.45 | 40 | 1.11 |
| sg13g2_xnor2_1 | fall_transition | 673 | 3.19 | 12 | 0.55 | 40 | 0.96 |
| sg13g2_nor3_1 | cell_rise | 558 | 2.27 | 6 | 0.76 | 42 | 1.07 |
| sg13g2_nor3_1 | cell_fall | 558 | 5.68 | 6 | 0.94 | 42 | 1.24 |
| sg13g2_nor3_1 | rise_transition | 558 | 2.13 | 6 | 0.67 | 42 | 1.06 |
| sg13g2_nor3_1 | fall_transition | 558 | 6.57 | 6 | 0.73 | 42 | 1.16 |
| sg13g2_buf_8 | cell_rise | 56 | 7.96 | 2 | 0.33 | 7 | 1.76 |
| sg13g2_buf_8 | cell_fall | 56 | 7.76 | 2 | 1.45 | 7 | 1.73 |
| sg13g2_buf_8 | rise_transition | 56 | 7.15 | 2 | 0.20 | 7 | 0.89 |
| sg13g2_buf_8 | fall_transition | 56 | 9.15 | 2 | 1.11 | 7 | 1.33 |
| sg13g2_inv_1 | cell_rise | 182 | 4.62 | 2 | 2.31 | 13 | 1.85 |
| sg13g2_inv_1 | cell_fall | 182 | 5.57 | 2 | 0.33 | 13 | 1.59 |
| sg13g2_inv_1 | rise_transition | 182 | 6.13 | 2 | 1.34 | 13 | 1.42 |
| sg13g2_inv_1 | fall_transition | 182 | 7.36 | 2 | 0.80 | 13 | 1.21 |
| sg13g2_nand2_1 | cell_rise | 488 | 4.93 | 4 | 0.43 | 34 | 2.18 |
| sg13g2_nand2_1 | cell_fall | 488 | 4.19 | 4 | 0.48 | 34 | 1.71 |
| sg13g2_nand2_1 | rise_transition | 488 | 6.02 | 4 | 0.68 | 34 | 1.81 |
| sg13g2_nand2_1 | fall_transition | 488 | 4.58 | 4 | 0.87 | 34 | 1.49 |
