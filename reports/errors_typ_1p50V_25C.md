# Timing error per arc class at typ_1p50V_25C

Made by `mutad histograms` in the kit corners' run with the code of commit 532939e, on 2026-12-21 (see `typ_1p50V_25C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7055 | 2.32 | 108 | 2.41 | 519 | 2.01 |
| all | cell_fall | 7055 | 1.86 | 108 | 2.96 | 519 | 2.33 |
| all | rise_transition | 7055 | 2.15 | 108 | 1.78 | 519 | 1.76 |
| all | fall_transition | 7055 | 2.06 | 108 | 1.77 | 519 | 1.58 |
| sg13g2_o21ai_1 | cell_rise | 795 | 2.27 | 12 | 1.88 | 62 | 1.56 |
| sg13g2_o21ai_1 | cell_fall | 795 | 3.66 | 12 | 2.96 | 62 | 2.33 |
| sg13g2_o21ai_1 | rise_transition | 795 | 2.48 | 12 | 1.55 | 62 | 1.04 |
| sg13g2_o21ai_1 | fall_transition | 795 | 2.37 | 12 | 1.77 | 62 | 1.21 |
| sg13g2_a221oi_1 | cell_rise | 3807 | 2.58 | 52 | 1.21 | 268 | 1.59 |
| sg13g2_a221oi_1 | cell_fall | 3807 | 1.85 | 52 | 1.63 | 268 | 2.03 |
| sg13g2_a221oi_1 | rise_transition | 3807 | 2.55 | 52 | 0.67 | 268 | 0.94 |
| sg13g2_a221oi_1 | fall_transition | 3807 | 1.99 | 52 | 1.58 | 268 | 1.26 |
| sg13g2_mux2_1 | cell_rise | 870 | 1.65 | 18 | 0.78 | 61 | 1.66 |
| sg13g2_mux2_1 | cell_fall | 870 | 1.21 | 18 | 1.23 | 61 | 1.16 |
| sg13g2_mux2_1 | rise_transition | 870 | 1.80 | 18 | 0.38 | 61 | 1.76 |
| sg13g2_mux2_1 | fall_transition | 870 | 1.89 | 18 | 1.05 | 61 | 1.58 |
| sg13g2_xnor2_1 | cell_rise | 627 | 1.72 | 12 | 0.72 | 44 | 1.50 |
| sg13g2_xnor2_1 | cell_fall | 627 | 1.92 | 12 | 0.89 | 44 | 2.22 |
| sg13g2_xnor2_1 | rise_transition | 627 | 1.15 | 12 | 1.14 | 44 | 1.21 |
| sg13g2_xnor2_1 | fall_transition | 627 | 2.03 | 12 | 0.74 | 44 | 1.39 |
| sg13g2_nor3_1 | cell_rise | 533 | 1.44 | 6 | 0.91 | 42 | 0.86 |
| sg13g2_nor3_1 | cell_fall | 533 | 1.83 | 6 | 1.73 | 42 | 1.78 |
| sg13g2_nor3_1 | rise_transition | 533 | 0.75 | 6 | 0.33 | 42 | 0.50 |
| sg13g2_nor3_1 | fall_transition | 533 | 2.53 | 6 | 0.90 | 42 | 0.86 |
| sg13g2_buf_8 | cell_rise | 72 | 7.57 | 2 | 1.35 | 9 | 1.40 |
| sg13g2_buf_8 | cell_fall | 72 | 8.15 | 2 | 0.67 | 9 | 1.27 |
| sg13g2_buf_8 | rise_transition | 72 | 10.17 | 2 | 1.12 | 9 | 0.97 |
| sg13g2_buf_8 | fall_transition | 72 | 10.60 | 2 | 0.09 | 9 | 0.97 |
| sg13g2_inv_1 | cell_rise | 110 | 2.84 | 2 | 0.82 | 10 | 1.98 |
| sg13g2_inv_1 | cell_fall | 110 | 2.32 | 2 | 0.57 | 10 | 2.17 |
| sg13g2_inv_1 | rise_transition | 110 | 3.04 | 2 | 0.80 | 10 | 1.37 |
| sg13g2_inv_1 | fall_transition | 110 | 2.90 | 2 | 0.81 | 10 | 1.31 |
| sg13g2_nand2_1 | cell_rise | 241 | 2.82 | 4 | 2.41 | 23 | 2.01 |
| sg13g2_nand2_1 | cell_fall | 241 | 1.81 | 4 | 2.02 | 23 | 1.80 |
| sg13g2_nand2_1 | rise_transition | 241 | 2.51 | 4 | 1.78 | 23 | 1.45 |
| sg13g2_nand2_1 | fall_transition | 241 | 1.59 | 4 | 1.76 | 23 | 0.92 |
