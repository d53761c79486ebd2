# Timing error per arc class at fast_1p32V_m40C

Made by `mutad histograms` in the kit corners' run with the code of commit 0d037ae, on 2026-12-22 (see `fast_1p32V_m40C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7158 | 2.35 | 108 | 1.24 | 494 | 2.33 |
| all | cell_fall | 7158 | 2.22 | 108 | 2.24 | 494 | 2.19 |
| all | rise_transition | 7158 | 2.31 | 108 | 1.29 | 494 | 1.53 |
| all | fall_transition | 7158 | 2.26 | 108 | 4.10 | 494 | 1.71 |
| sg13g2_o21ai_1 | cell_rise | 853 | 2.59 | 12 | 1.10 | 59 | 1.65 |
| sg13g2_o21ai_1 | cell_fall | 853 | 4.07 | 12 | 1.84 | 59 | 1.64 |
| sg13g2_o21ai_1 | rise_transition | 853 | 2.58 | 12 | 1.29 | 59 | 1.23 |
| sg13g2_o21ai_1 | fall_transition | 853 | 2.40 | 12 | 1.54 | 59 | 1.08 |
| sg13g2_a221oi_1 | cell_rise | 3559 | 2.60 | 52 | 1.24 | 245 | 1.25 |
| sg13g2_a221oi_1 | cell_fall | 3559 | 2.11 | 52 | 2.24 | 245 | 1.80 |
| sg13g2_a221oi_1 | rise_transition | 3559 | 2.71 | 52 | 1.17 | 245 | 0.94 |
| sg13g2_a221oi_1 | fall_transition | 3559 | 2.07 | 52 | 4.10 | 245 | 1.13 |
| sg13g2_mux2_1 | cell_rise | 957 | 1.13 | 18 | 0.62 | 60 | 1.15 |
| sg13g2_mux2_1 | cell_fall | 957 | 1.90 | 18 | 1.42 | 60 | 1.09 |
| sg13g2_mux2_1 | rise_transition | 957 | 1.57 | 18 | 0.71 | 60 | 1.53 |
| sg13g2_mux2_1 | fall_transition | 957 | 2.45 | 18 | 1.65 | 60 | 1.71 |
| sg13g2_xnor2_1 | cell_rise | 651 | 1.59 | 12 | 1.13 | 39 | 1.21 |
| sg13g2_xnor2_1 | cell_fall | 651 | 2.30 | 12 | 0.69 | 39 | 1.37 |
| sg13g2_xnor2_1 | rise_transition | 651 | 1.20 | 12 | 1.29 | 39 | 1.07 |
| sg13g2_xnor2_1 | fall_transition | 651 | 2.29 | 12 | 0.37 | 39 | 0.95 |
| sg13g2_nor3_1 | cell_rise | 491 | 1.76 | 6 | 0.57 | 39 | 1.20 |
| sg13g2_nor3_1 | cell_fall | 491 | 2.66 | 6 | 1.02 | 39 | 1.92 |
| sg13g2_nor3_1 | rise_transition | 491 | 0.79 | 6 | 0.56 | 39 | 0.69 |
| sg13g2_nor3_1 | fall_transition | 491 | 2.55 | 6 | 0.62 | 39 | 0.98 |
| sg13g2_buf_8 | cell_rise | 72 | 7.79 | 2 | 0.44 | 8 | 1.40 |
| sg13g2_buf_8 | cell_fall | 72 | 8.09 | 2 | 1.00 | 8 | 1.44 |
| sg13g2_buf_8 | rise_transition | 72 | 10.03 | 2 | 0.24 | 8 | 1.19 |
| sg13g2_buf_8 | fall_transition | 72 | 11.17 | 2 | 0.43 | 8 | 1.14 |
| sg13g2_inv_1 | cell_rise | 192 | 2.99 | 2 | 0.78 | 15 | 2.33 |
| sg13g2_inv_1 | cell_fall | 192 | 2.73 | 2 | 0.78 | 15 | 2.19 |
| sg13g2_inv_1 | rise_transition | 192 | 3.51 | 2 | 0.65 | 15 | 1.03 |
| sg13g2_inv_1 | fall_transition | 192 | 3.21 | 2 | 0.88 | 15 | 1.47 |
| sg13g2_nand2_1 | cell_rise | 383 | 2.64 | 4 | 0.52 | 29 | 1.14 |
| sg13g2_nand2_1 | cell_fall | 383 | 1.99 | 4 | 0.73 | 29 | 0.99 |
| sg13g2_nand2_1 | rise_transition | 383 | 3.17 | 4 | 0.80 | 29 | 0.89 |
| sg13g2_nand2_1 | fall_transition | 383 | 1.74 | 4 | 0.56 | 29 | 0.86 |
