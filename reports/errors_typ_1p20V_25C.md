# Timing error per arc class at typ_1p20V_25C

Made by `mutad histograms` in the whole library's run with the code of commit 242fcd1, on 2026-12-22 (see `typ_1p20V_25C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6676 | 2.32 | 108 | 1.72 | 478 | 1.99 |
| all | cell_fall | 6676 | 2.10 | 108 | 1.17 | 478 | 2.13 |
| all | rise_transition | 6676 | 1.94 | 108 | 1.40 | 478 | 1.82 |
| all | fall_transition | 6676 | 1.85 | 108 | 1.77 | 478 | 1.55 |
| sg13g2_o21ai_1 | cell_rise | 746 | 2.99 | 12 | 1.72 | 54 | 1.88 |
| sg13g2_o21ai_1 | cell_fall | 746 | 4.35 | 12 | 1.17 | 54 | 1.57 |
| sg13g2_o21ai_1 | rise_transition | 746 | 1.98 | 12 | 1.40 | 54 | 1.29 |
| sg13g2_o21ai_1 | fall_transition | 746 | 2.54 | 12 | 1.11 | 54 | 1.15 |
| sg13g2_a221oi_1 | cell_rise | 3384 | 2.55 | 52 | 0.97 | 240 | 1.13 |
| sg13g2_a221oi_1 | cell_fall | 3384 | 1.96 | 52 | 1.01 | 240 | 1.81 |
| sg13g2_a221oi_1 | rise_transition | 3384 | 2.42 | 52 | 0.50 | 240 | 0.90 |
| sg13g2_a221oi_1 | fall_transition | 3384 | 1.62 | 52 | 1.77 | 240 | 1.06 |
| sg13g2_mux2_1 | cell_rise | 835 | 1.06 | 18 | 1.54 | 57 | 1.35 |
| sg13g2_mux2_1 | cell_fall | 835 | 2.02 | 18 | 0.76 | 57 | 1.23 |
| sg13g2_mux2_1 | rise_transition | 835 | 1.50 | 18 | 0.96 | 57 | 0.84 |
| sg13g2_mux2_1 | fall_transition | 835 | 2.18 | 18 | 0.65 | 57 | 1.55 |
| sg13g2_xnor2_1 | cell_rise | 640 | 1.58 | 12 | 1.38 | 39 | 1.86 |
| sg13g2_xnor2_1 | cell_fall | 640 | 1.94 | 12 | 0.52 | 39 | 2.13 |
| sg13g2_xnor2_1 | rise_transition | 640 | 0.87 | 12 | 0.40 | 39 | 1.82 |
| sg13g2_xnor2_1 | fall_transition | 640 | 1.82 | 12 | 0.31 | 39 | 1.37 |
| sg13g2_nor3_1 | cell_rise | 455 | 1.69 | 6 | 0.36 | 37 | 1.20 |
| sg13g2_nor3_1 | cell_fall | 455 | 2.36 | 6 | 0.94 | 37 | 1.73 |
| sg13g2_nor3_1 | rise_transition | 455 | 0.65 | 6 | 0.31 | 37 | 0.74 |
| sg13g2_nor3_1 | fall_transition | 455 | 2.18 | 6 | 0.69 | 37 | 0.94 |
| sg13g2_buf_8 | cell_rise | 56 | 7.63 | 2 | 0.95 | 7 | 1.99 |
| sg13g2_buf_8 | cell_fall | 56 | 8.22 | 2 | 0.57 | 7 | 1.90 |
| sg13g2_buf_8 | rise_transition | 56 | 10.56 | 2 | 0.41 | 7 | 1.71 |
| sg13g2_buf_8 | fall_transition | 56 | 11.22 | 2 | 0.18 | 7 | 1.25 |
| sg13g2_inv_1 | cell_rise | 180 | 3.18 | 2 | 0.45 | 14 | 0.93 |
| sg13g2_inv_1 | cell_fall | 180 | 2.71 | 2 | 0.80 | 14 | 0.89 |
| sg13g2_inv_1 | rise_transition | 180 | 3.08 | 2 | 0.60 | 14 | 0.60 |
| sg13g2_inv_1 | fall_transition | 180 | 2.71 | 2 | 0.76 | 14 | 0.55 |
| sg13g2_nand2_1 | cell_rise | 380 | 3.04 | 4 | 0.23 | 30 | 1.05 |
| sg13g2_nand2_1 | cell_fall | 380 | 1.93 | 4 | 0.79 | 30 | 0.89 |
| sg13g2_nand2_1 | rise_transition | 380 | 2.95 | 4 | 0.19 | 30 | 0.77 |
| sg13g2_nand2_1 | fall_transition | 380 | 1.58 | 4 | 0.98 | 30 | 0.53 |
