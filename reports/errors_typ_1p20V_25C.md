# Timing error per arc class at typ_1p20V_25C

Made by `mutad histograms` in the whole library's run with the code of commit 532939e, on 2026-12-21 (see `typ_1p20V_25C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6217 | 2.25 | 108 | 1.82 | 458 | 2.29 |
| all | cell_fall | 6217 | 2.04 | 108 | 1.82 | 458 | 2.21 |
| all | rise_transition | 6217 | 1.87 | 108 | 1.32 | 458 | 2.18 |
| all | fall_transition | 6217 | 1.79 | 108 | 1.77 | 458 | 1.60 |
| sg13g2_o21ai_1 | cell_rise | 664 | 2.80 | 12 | 1.82 | 50 | 1.90 |
| sg13g2_o21ai_1 | cell_fall | 664 | 4.11 | 12 | 1.16 | 50 | 1.98 |
| sg13g2_o21ai_1 | rise_transition | 664 | 1.87 | 12 | 1.32 | 50 | 1.53 |
| sg13g2_o21ai_1 | fall_transition | 664 | 2.45 | 12 | 1.03 | 50 | 1.41 |
| sg13g2_a221oi_1 | cell_rise | 3194 | 2.49 | 52 | 1.07 | 232 | 1.82 |
| sg13g2_a221oi_1 | cell_fall | 3194 | 1.94 | 52 | 1.82 | 232 | 2.21 |
| sg13g2_a221oi_1 | rise_transition | 3194 | 2.39 | 52 | 0.84 | 232 | 1.08 |
| sg13g2_a221oi_1 | fall_transition | 3194 | 1.57 | 52 | 1.77 | 232 | 1.60 |
| sg13g2_mux2_1 | cell_rise | 759 | 1.03 | 18 | 1.36 | 55 | 1.85 |
| sg13g2_mux2_1 | cell_fall | 759 | 1.96 | 18 | 1.25 | 55 | 1.48 |
| sg13g2_mux2_1 | rise_transition | 759 | 1.31 | 18 | 0.64 | 55 | 2.18 |
| sg13g2_mux2_1 | fall_transition | 759 | 1.91 | 18 | 0.55 | 55 | 1.54 |
| sg13g2_xnor2_1 | cell_rise | 640 | 1.58 | 12 | 1.38 | 39 | 1.86 |
| sg13g2_xnor2_1 | cell_fall | 640 | 1.94 | 12 | 0.52 | 39 | 2.13 |
| sg13g2_xnor2_1 | rise_transition | 640 | 0.87 | 12 | 0.40 | 39 | 1.82 |
| sg13g2_xnor2_1 | fall_transition | 640 | 1.82 | 12 | 0.35 | 39 | 1.38 |
| sg13g2_nor3_1 | cell_rise | 429 | 1.56 | 6 | 0.35 | 36 | 1.03 |
| sg13g2_nor3_1 | cell_fall | 429 | 2.27 | 6 | 1.20 | 36 | 1.84 |
| sg13g2_nor3_1 | rise_transition | 429 | 0.62 | 6 | 0.47 | 36 | 0.71 |
| sg13g2_nor3_1 | fall_transition | 429 | 2.17 | 6 | 0.83 | 36 | 0.97 |
| sg13g2_buf_8 | cell_rise | 56 | 7.63 | 2 | 0.95 | 7 | 1.99 |
| sg13g2_buf_8 | cell_fall | 56 | 8.23 | 2 | 0.57 | 7 | 1.90 |
| sg13g2_buf_8 | rise_transition | 56 | 10.56 | 2 | 0.53 | 7 | 1.71 |
| sg13g2_buf_8 | fall_transition | 56 | 11.22 | 2 | 0.18 | 7 | 1.25 |
| sg13g2_inv_1 | cell_rise | 121 | 3.17 | 2 | 1.38 | 10 | 2.29 |
| sg13g2_inv_1 | cell_fall | 121 | 2.64 | 2 | 1.12 | 10 | 2.09 |
| sg13g2_inv_1 | rise_transition | 121 | 3.25 | 2 | 1.16 | 10 | 1.48 |
| sg13g2_inv_1 | fall_transition | 121 | 2.71 | 2 | 1.11 | 10 | 1.45 |
| sg13g2_nand2_1 | cell_rise | 354 | 2.98 | 4 | 0.23 | 29 | 1.84 |
| sg13g2_nand2_1 | cell_fall | 354 | 1.79 | 4 | 0.84 | 29 | 1.49 |
| sg13g2_nand2_1 | rise_transition | 354 | 2.83 | 4 | 0.22 | 29 | 1.19 |
| sg13g2_nand2_1 | fall_transition | 354 | 1.48 | 4 | 1.05 | 29 | 1.24 |
