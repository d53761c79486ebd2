# Timing error per arc class at typ_1p20V_25C

Made by `mutad histograms` in the whole library's run with the code of commit 0d037ae, on 2026-12-22 (see `typ_1p20V_25C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6676 | 2.33 | 108 | 1.71 | 478 | 1.99 |
| all | cell_fall | 6676 | 2.10 | 108 | 1.14 | 478 | 2.13 |
| all | rise_transition | 6676 | 1.98 | 108 | 1.51 | 478 | 1.83 |
| all | fall_transition | 6676 | 1.90 | 108 | 1.70 | 478 | 1.49 |
| sg13g2_o21ai_1 | cell_rise | 746 | 2.98 | 12 | 1.71 | 54 | 1.90 |
| sg13g2_o21ai_1 | cell_fall | 746 | 4.36 | 12 | 1.14 | 54 | 1.55 |
| sg13g2_o21ai_1 | rise_transition | 746 | 2.01 | 12 | 1.51 | 54 | 1.36 |
| sg13g2_o21ai_1 | fall_transition | 746 | 2.50 | 12 | 1.17 | 54 | 1.19 |
| sg13g2_a221oi_1 | cell_rise | 3384 | 2.55 | 52 | 0.97 | 240 | 1.11 |
| sg13g2_a221oi_1 | cell_fall | 3384 | 1.97 | 52 | 1.01 | 240 | 1.79 |
| sg13g2_a221oi_1 | rise_transition | 3384 | 2.48 | 52 | 0.64 | 240 | 0.87 |
| sg13g2_a221oi_1 | fall_transition | 3384 | 1.66 | 52 | 1.70 | 240 | 1.07 |
| sg13g2_mux2_1 | cell_rise | 835 | 1.08 | 18 | 1.53 | 57 | 1.35 |
| sg13g2_mux2_1 | cell_fall | 835 | 2.03 | 18 | 0.76 | 57 | 1.22 |
| sg13g2_mux2_1 | rise_transition | 835 | 1.61 | 18 | 1.04 | 57 | 0.77 |
| sg13g2_mux2_1 | fall_transition | 835 | 2.25 | 18 | 0.79 | 57 | 1.47 |
| sg13g2_xnor2_1 | cell_rise | 640 | 1.57 | 12 | 1.35 | 39 | 1.88 |
| sg13g2_xnor2_1 | cell_fall | 640 | 1.93 | 12 | 0.52 | 39 | 2.13 |
| sg13g2_xnor2_1 | rise_transition | 640 | 0.86 | 12 | 0.51 | 39 | 1.79 |
| sg13g2_xnor2_1 | fall_transition | 640 | 1.82 | 12 | 0.40 | 39 | 1.49 |
| sg13g2_nor3_1 | cell_rise | 455 | 1.66 | 6 | 0.36 | 37 | 1.20 |
| sg13g2_nor3_1 | cell_fall | 455 | 2.36 | 6 | 0.94 | 37 | 1.74 |
| sg13g2_nor3_1 | rise_transition | 455 | 0.60 | 6 | 0.38 | 37 | 0.64 |
| sg13g2_nor3_1 | fall_transition | 455 | 2.19 | 6 | 0.78 | 37 | 1.00 |
| sg13g2_buf_8 | cell_rise | 56 | 7.63 | 2 | 0.95 | 7 | 1.99 |
| sg13g2_buf_8 | cell_fall | 56 | 8.23 | 2 | 0.57 | 7 | 1.90 |
| sg13g2_buf_8 | rise_transition | 56 | 10.62 | 2 | 0.44 | 7 | 1.83 |
| sg13g2_buf_8 | fall_transition | 56 | 11.28 | 2 | 0.26 | 7 | 1.24 |
| sg13g2_inv_1 | cell_rise | 180 | 3.18 | 2 | 0.44 | 14 | 0.92 |
| sg13g2_inv_1 | cell_fall | 180 | 2.70 | 2 | 0.80 | 14 | 0.89 |
| sg13g2_inv_1 | rise_transition | 180 | 3.12 | 2 | 0.71 | 14 | 0.58 |
| sg13g2_inv_1 | fall_transition | 180 | 2.82 | 2 | 0.85 | 14 | 0.57 |
| sg13g2_nand2_1 | cell_rise | 380 | 3.04 | 4 | 0.23 | 30 | 1.05 |
| sg13g2_nand2_1 | cell_fall | 380 | 1.92 | 4 | 0.78 | 30 | 0.89 |
| sg13g2_nand2_1 | rise_transition | 380 | 3.04 | 4 | 0.17 | 30 | 0.72 |
| sg13g2_nand2_1 | fall_transition | 380 | 1.61 | 4 | 1.06 | 30 | 0.48 |
