# Timing error per arc class at typ_1p20V_25C

Made by `mutad histograms` in the run of `typ_1p20V_25C.md` (build of commit e91c6e7, reports at commit 64d2e29, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7038 | 3.25 | 108 | 1.96 | 472 | 2.00 |
| all | cell_fall | 7038 | 4.71 | 108 | 1.94 | 472 | 1.88 |
| all | rise_transition | 7038 | 3.36 | 108 | 1.53 | 472 | 3.07 |
| all | fall_transition | 7038 | 5.16 | 108 | 2.46 | 472 | 1.72 |
| sg13g2_o21ai_1 | cell_rise | 793 | 4.27 | 12 | 1.25 | 54 | 1.47 |
| sg13g2_o21ai_1 | cell_fall | 793 | 6.13 | 12 | 1.72 | 54 | 1.88 |
| sg13g2_o21ai_1 | rise_transition | 793 | 5.09 | 12 | 1.39 | 54 | 1.71 |
| sg13g2_o21ai_1 | fall_transition | 793 | 6.87 | 12 | 1.58 | 54 | 1.54 |
| sg13g2_a221oi_1 | cell_rise | 3633 | 3.67 | 52 | 0.96 | 237 | 1.83 |
| sg13g2_a221oi_1 | cell_fall | 3633 | 5.02 | 52 | 1.20 | 237 | 1.75 |
| sg13g2_a221oi_1 | rise_transition | 3633 | 3.83 | 52 | 1.06 | 237 | 1.25 |
| sg13g2_a221oi_1 | fall_transition | 3633 | 5.62 | 52 | 2.46 | 237 | 1.72 |
| sg13g2_mux2_1 | cell_rise | 792 | 1.88 | 18 | 1.96 | 54 | 1.62 |
| sg13g2_mux2_1 | cell_fall | 792 | 1.86 | 18 | 1.27 | 54 | 1.34 |
| sg13g2_mux2_1 | rise_transition | 792 | 1.45 | 18 | 0.56 | 54 | 1.23 |
| sg13g2_mux2_1 | fall_transition | 792 | 2.27 | 18 | 0.53 | 54 | 1.52 |
| sg13g2_xnor2_1 | cell_rise | 613 | 2.65 | 12 | 1.71 | 36 | 1.70 |
| sg13g2_xnor2_1 | cell_fall | 613 | 3.82 | 12 | 1.94 | 36 | 1.85 |
| sg13g2_xnor2_1 | rise_transition | 613 | 2.31 | 12 | 1.53 | 36 | 1.64 |
| sg13g2_xnor2_1 | fall_transition | 613 | 3.05 | 12 | 1.21 | 36 | 1.30 |
| sg13g2_nor3_1 | cell_rise | 508 | 2.02 | 6 | 0.21 | 38 | 1.12 |
| sg13g2_nor3_1 | cell_fall | 508 | 5.81 | 6 | 0.21 | 38 | 1.75 |
| sg13g2_nor3_1 | rise_transition | 508 | 1.25 | 6 | 0.60 | 38 | 0.94 |
| sg13g2_nor3_1 | fall_transition | 508 | 7.03 | 6 | 0.81 | 38 | 1.66 |
| sg13g2_buf_8 | cell_rise | 49 | 8.22 | 2 | 1.31 | 6 | 1.52 |
| sg13g2_buf_8 | cell_fall | 49 | 8.62 | 2 | 0.25 | 6 | 1.58 |
| sg13g2_buf_8 | rise_transition | 49 | 9.46 | 2 | 0.33 | 6 | 3.07 |
| sg13g2_buf_8 | fall_transition | 49 | 10.17 | 2 | 0.33 | 6 | 1.30 |
| sg13g2_inv_1 | cell_rise | 210 | 3.85 | 2 | 0.54 | 14 | 1.92 |
| sg13g2_inv_1 | cell_fall | 210 | 5.61 | 2 | 0.27 | 14 | 1.80 |
| sg13g2_inv_1 | rise_transition | 210 | 5.14 | 2 | 0.82 | 14 | 1.58 |
| sg13g2_inv_1 | fall_transition | 210 | 7.46 | 2 | 0.85 | 14 | 1.69 |
| sg13g2_nand2_1 | cell_rise | 440 | 4.96 | 4 | 0.10 | 33 | 2.00 |
| sg13g2_nand2_1 | cell_fall | 440 | 4.26 | 4 | 0.35 | 33 | 1.66 |
| sg13g2_nand2_1 | rise_transition | 440 | 5.96 | 4 | 0.42 | 33 | 1.19 |
| sg13g2_nand2_1 | fall_transition | 440 | 5.02 | 4 | 0.96 | 33 | 0.81 |
