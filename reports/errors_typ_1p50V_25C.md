# Timing error per arc class at typ_1p50V_25C

Made by `mutad histograms` in the run of `typ_1p50V_25C.md` (build of commit 64d2e29, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs, and the unseen columns are our unseen-point gate, whose bound is 5% or 2 ps, so a large percentage there can be a small time. The histograms are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7694 | 3.29 | 108 | 2.47 | 505 | 2.26 |
| all | cell_fall | 7694 | 4.05 | 108 | 1.44 | 505 | 4.50 |
| all | rise_transition | 7694 | 3.33 | 108 | 1.98 | 505 | 1.84 |
| all | fall_transition | 7694 | 4.59 | 108 | 3.78 | 505 | 2.85 |
| sg13g2_o21ai_1 | cell_rise | 795 | 4.05 | 12 | 1.13 | 57 | 1.95 |
| sg13g2_o21ai_1 | cell_fall | 795 | 4.98 | 12 | 0.66 | 57 | 3.86 |
| sg13g2_o21ai_1 | rise_transition | 795 | 4.22 | 12 | 1.13 | 57 | 1.60 |
| sg13g2_o21ai_1 | fall_transition | 795 | 5.64 | 12 | 0.72 | 57 | 1.95 |
| sg13g2_a221oi_1 | cell_rise | 4127 | 3.78 | 52 | 1.21 | 262 | 1.22 |
| sg13g2_a221oi_1 | cell_fall | 4127 | 4.18 | 52 | 1.44 | 262 | 4.50 |
| sg13g2_a221oi_1 | rise_transition | 4127 | 3.94 | 52 | 1.22 | 262 | 1.03 |
| sg13g2_a221oi_1 | fall_transition | 4127 | 5.45 | 52 | 3.78 | 262 | 2.85 |
| sg13g2_mux2_1 | cell_rise | 948 | 2.16 | 18 | 1.16 | 59 | 1.54 |
| sg13g2_mux2_1 | cell_fall | 948 | 2.11 | 18 | 0.54 | 59 | 1.12 |
| sg13g2_mux2_1 | rise_transition | 948 | 1.76 | 18 | 0.51 | 59 | 1.35 |
| sg13g2_mux2_1 | fall_transition | 948 | 1.95 | 18 | 1.46 | 59 | 1.53 |
| sg13g2_xnor2_1 | cell_rise | 682 | 2.63 | 12 | 0.79 | 41 | 1.17 |
| sg13g2_xnor2_1 | cell_fall | 682 | 3.66 | 12 | 1.28 | 41 | 1.55 |
| sg13g2_xnor2_1 | rise_transition | 682 | 1.99 | 12 | 0.88 | 41 | 1.09 |
| sg13g2_xnor2_1 | fall_transition | 682 | 2.96 | 12 | 0.78 | 41 | 0.94 |
| sg13g2_nor3_1 | cell_rise | 692 | 1.90 | 6 | 0.68 | 45 | 0.63 |
| sg13g2_nor3_1 | cell_fall | 692 | 5.13 | 6 | 0.61 | 45 | 2.25 |
| sg13g2_nor3_1 | rise_transition | 692 | 1.69 | 6 | 1.33 | 45 | 0.71 |
| sg13g2_nor3_1 | fall_transition | 692 | 6.97 | 6 | 1.11 | 45 | 1.00 |
| sg13g2_buf_8 | cell_rise | 56 | 7.23 | 2 | 0.63 | 7 | 1.44 |
| sg13g2_buf_8 | cell_fall | 56 | 7.53 | 2 | 0.36 | 7 | 1.33 |
| sg13g2_buf_8 | rise_transition | 56 | 7.89 | 2 | 0.43 | 7 | 1.20 |
| sg13g2_buf_8 | fall_transition | 56 | 8.33 | 2 | 0.43 | 7 | 0.98 |
| sg13g2_inv_1 | cell_rise | 132 | 3.97 | 2 | 0.72 | 11 | 1.94 |
| sg13g2_inv_1 | cell_fall | 132 | 5.23 | 2 | 0.51 | 11 | 2.40 |
| sg13g2_inv_1 | rise_transition | 132 | 5.03 | 2 | 0.82 | 11 | 1.23 |
| sg13g2_inv_1 | fall_transition | 132 | 7.73 | 2 | 1.01 | 11 | 1.17 |
| sg13g2_nand2_1 | cell_rise | 262 | 4.89 | 4 | 2.47 | 23 | 2.26 |
| sg13g2_nand2_1 | cell_fall | 262 | 4.17 | 4 | 1.32 | 23 | 1.55 |
| sg13g2_nand2_1 | rise_transition | 262 | 5.11 | 4 | 1.98 | 23 | 1.84 |
| sg13g2_nand2_1 | fall_transition | 262 | 4.24 | 4 | 1.44 | 23 | 1.69 |
