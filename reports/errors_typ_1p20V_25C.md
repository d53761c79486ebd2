# Timing error per arc class at typ_1p20V_25C

Made by `mutad histograms` in the CI run of `reports/typ_1p20V_25C.md` (commit e268c73, 2026-12-19). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 16974 | 4.07 | 108 | 4.69 | 1221 | 2.02 |
| all | cell_fall | 16974 | 5.24 | 108 | 2.63 | 1221 | 1.83 |
| all | rise_transition | 16974 | 4.02 | 108 | 4.28 | 1221 | 1.73 |
| all | fall_transition | 16974 | 6.68 | 108 | 2.16 | 1221 | 2.71 |
| sg13g2_inv_1 | cell_rise | 686 | 5.15 | 2 | 0.21 | 48 | 1.79 |
| sg13g2_inv_1 | cell_fall | 686 | 6.85 | 2 | 0.14 | 48 | 1.65 |
| sg13g2_inv_1 | rise_transition | 686 | 6.12 | 2 | 0.75 | 48 | 1.43 |
| sg13g2_inv_1 | fall_transition | 686 | 8.70 | 2 | 0.79 | 48 | 1.46 |
| sg13g2_nand2_1 | cell_rise | 1075 | 5.65 | 4 | 0.07 | 77 | 1.26 |
| sg13g2_nand2_1 | cell_fall | 1075 | 5.06 | 4 | 0.63 | 77 | 1.06 |
| sg13g2_nand2_1 | rise_transition | 1075 | 6.70 | 4 | 0.39 | 77 | 1.40 |
| sg13g2_nand2_1 | fall_transition | 1075 | 5.73 | 4 | 1.14 | 77 | 1.32 |
| sg13g2_nor3_1 | cell_rise | 1076 | 2.37 | 6 | 3.87 | 91 | 2.01 |
| sg13g2_nor3_1 | cell_fall | 1076 | 6.84 | 6 | 0.22 | 91 | 1.83 |
| sg13g2_nor3_1 | rise_transition | 1076 | 1.78 | 6 | 0.78 | 91 | 0.97 |
| sg13g2_nor3_1 | fall_transition | 1076 | 8.32 | 6 | 1.08 | 91 | 1.81 |
| sg13g2_o21ai_1 | cell_rise | 2408 | 5.90 | 12 | 1.36 | 188 | 1.33 |
| sg13g2_o21ai_1 | cell_fall | 2408 | 6.92 | 12 | 0.82 | 188 | 1.76 |
| sg13g2_o21ai_1 | rise_transition | 2408 | 5.50 | 12 | 4.28 | 188 | 1.61 |
| sg13g2_o21ai_1 | fall_transition | 2408 | 7.82 | 12 | 1.05 | 188 | 1.34 |
| sg13g2_a221oi_1 | cell_rise | 8282 | 4.49 | 52 | 4.69 | 600 | 2.02 |
| sg13g2_a221oi_1 | cell_fall | 8282 | 5.73 | 52 | 1.33 | 600 | 1.44 |
| sg13g2_a221oi_1 | rise_transition | 8282 | 4.40 | 52 | 3.43 | 600 | 1.73 |
| sg13g2_a221oi_1 | fall_transition | 8282 | 7.32 | 52 | 2.16 | 600 | 1.63 |
| sg13g2_mux2_1 | cell_rise | 2222 | 2.04 | 18 | 1.35 | 141 | 1.07 |
| sg13g2_mux2_1 | cell_fall | 2222 | 1.78 | 18 | 1.95 | 141 | 1.22 |
| sg13g2_mux2_1 | rise_transition | 2222 | 1.58 | 18 | 2.11 | 141 | 1.55 |
| sg13g2_mux2_1 | fall_transition | 2222 | 3.16 | 18 | 1.21 | 141 | 2.71 |
| sg13g2_xnor2_1 | cell_rise | 1176 | 3.28 | 12 | 0.82 | 70 | 1.59 |
| sg13g2_xnor2_1 | cell_fall | 1176 | 4.64 | 12 | 2.63 | 70 | 1.49 |
| sg13g2_xnor2_1 | rise_transition | 1176 | 3.29 | 12 | 0.72 | 70 | 1.30 |
| sg13g2_xnor2_1 | fall_transition | 1176 | 4.38 | 12 | 0.49 | 70 | 1.38 |
| sg13g2_buf_8 | cell_rise | 49 | 8.12 | 2 | 1.30 | 6 | 1.72 |
| sg13g2_buf_8 | cell_fall | 49 | 8.57 | 2 | 0.25 | 6 | 1.69 |
| sg13g2_buf_8 | rise_transition | 49 | 9.38 | 2 | 0.29 | 6 | 0.98 |
| sg13g2_buf_8 | fall_transition | 49 | 9.81 | 2 | 0.68 | 6 | 1.01 |
