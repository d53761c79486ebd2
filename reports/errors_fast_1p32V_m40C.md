# Timing error per arc class at fast_1p32V_m40C

Made by `mutad histograms` in the kit corners' run with the code of commit 242fcd1, on 2026-12-22 (see `fast_1p32V_m40C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7158 | 2.35 | 108 | 1.24 | 494 | 2.33 |
| all | cell_fall | 7158 | 2.22 | 108 | 2.26 | 494 | 2.19 |
| all | rise_transition | 7158 | 2.27 | 108 | 1.17 | 494 | 1.55 |
| all | fall_transition | 7158 | 2.22 | 108 | 4.17 | 494 | 1.74 |
| sg13g2_o21ai_1 | cell_rise | 853 | 2.60 | 12 | 1.11 | 59 | 1.65 |
| sg13g2_o21ai_1 | cell_fall | 853 | 4.07 | 12 | 1.87 | 59 | 1.65 |
| sg13g2_o21ai_1 | rise_transition | 853 | 2.52 | 12 | 1.17 | 59 | 1.30 |
| sg13g2_o21ai_1 | fall_transition | 853 | 2.42 | 12 | 1.45 | 59 | 1.11 |
| sg13g2_a221oi_1 | cell_rise | 3559 | 2.60 | 52 | 1.24 | 245 | 1.24 |
| sg13g2_a221oi_1 | cell_fall | 3559 | 2.10 | 52 | 2.26 | 245 | 1.80 |
| sg13g2_a221oi_1 | rise_transition | 3559 | 2.64 | 52 | 1.04 | 245 | 0.97 |
| sg13g2_a221oi_1 | fall_transition | 3559 | 2.02 | 52 | 4.17 | 245 | 1.15 |
| sg13g2_mux2_1 | cell_rise | 957 | 1.12 | 18 | 0.63 | 60 | 1.16 |
| sg13g2_mux2_1 | cell_fall | 957 | 1.89 | 18 | 1.43 | 60 | 1.08 |
| sg13g2_mux2_1 | rise_transition | 957 | 1.47 | 18 | 0.65 | 60 | 1.55 |
| sg13g2_mux2_1 | fall_transition | 957 | 2.34 | 18 | 1.49 | 60 | 1.74 |
| sg13g2_xnor2_1 | cell_rise | 651 | 1.59 | 12 | 1.16 | 39 | 1.21 |
| sg13g2_xnor2_1 | cell_fall | 651 | 2.30 | 12 | 0.68 | 39 | 1.35 |
| sg13g2_xnor2_1 | rise_transition | 651 | 1.21 | 12 | 1.16 | 39 | 1.13 |
| sg13g2_xnor2_1 | fall_transition | 651 | 2.26 | 12 | 0.37 | 39 | 1.02 |
| sg13g2_nor3_1 | cell_rise | 491 | 1.76 | 6 | 0.57 | 39 | 1.20 |
| sg13g2_nor3_1 | cell_fall | 491 | 2.63 | 6 | 1.04 | 39 | 1.91 |
| sg13g2_nor3_1 | rise_transition | 491 | 0.81 | 6 | 0.45 | 39 | 0.66 |
| sg13g2_nor3_1 | fall_transition | 491 | 2.50 | 6 | 0.54 | 39 | 1.06 |
| sg13g2_buf_8 | cell_rise | 72 | 7.79 | 2 | 0.43 | 8 | 1.39 |
| sg13g2_buf_8 | cell_fall | 72 | 8.09 | 2 | 0.99 | 8 | 1.45 |
| sg13g2_buf_8 | rise_transition | 72 | 9.91 | 2 | 0.18 | 8 | 1.18 |
| sg13g2_buf_8 | fall_transition | 72 | 11.08 | 2 | 0.58 | 8 | 1.10 |
| sg13g2_inv_1 | cell_rise | 192 | 2.98 | 2 | 0.82 | 15 | 2.33 |
| sg13g2_inv_1 | cell_fall | 192 | 2.73 | 2 | 0.79 | 15 | 2.19 |
| sg13g2_inv_1 | rise_transition | 192 | 3.47 | 2 | 0.51 | 15 | 1.06 |
| sg13g2_inv_1 | fall_transition | 192 | 3.17 | 2 | 0.79 | 15 | 1.56 |
| sg13g2_nand2_1 | cell_rise | 383 | 2.64 | 4 | 0.58 | 29 | 1.13 |
| sg13g2_nand2_1 | cell_fall | 383 | 1.97 | 4 | 0.74 | 29 | 0.99 |
| sg13g2_nand2_1 | rise_transition | 383 | 3.10 | 4 | 0.66 | 29 | 0.91 |
| sg13g2_nand2_1 | fall_transition | 383 | 1.72 | 4 | 0.44 | 29 | 0.82 |
