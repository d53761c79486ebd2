# Timing error per arc class at typ_1p50V_25C

Made by `mutad histograms` in the kit corners' run with the code of commit 242fcd1, on 2026-12-22 (see `typ_1p50V_25C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7486 | 2.38 | 108 | 1.65 | 538 | 2.01 |
| all | cell_fall | 7486 | 1.91 | 108 | 2.02 | 538 | 2.29 |
| all | rise_transition | 7486 | 2.25 | 108 | 1.57 | 538 | 1.76 |
| all | fall_transition | 7486 | 2.12 | 108 | 1.58 | 538 | 1.58 |
| sg13g2_o21ai_1 | cell_rise | 885 | 2.50 | 12 | 1.59 | 67 | 1.45 |
| sg13g2_o21ai_1 | cell_fall | 885 | 4.31 | 12 | 1.15 | 67 | 1.84 |
| sg13g2_o21ai_1 | rise_transition | 885 | 2.72 | 12 | 1.57 | 67 | 1.26 |
| sg13g2_o21ai_1 | fall_transition | 885 | 2.49 | 12 | 0.90 | 67 | 1.02 |
| sg13g2_a221oi_1 | cell_rise | 4004 | 2.64 | 52 | 0.99 | 276 | 1.59 |
| sg13g2_a221oi_1 | cell_fall | 4004 | 1.89 | 52 | 1.49 | 276 | 1.88 |
| sg13g2_a221oi_1 | rise_transition | 4004 | 2.61 | 52 | 0.57 | 276 | 0.94 |
| sg13g2_a221oi_1 | fall_transition | 4004 | 2.07 | 52 | 1.58 | 276 | 1.26 |
| sg13g2_mux2_1 | cell_rise | 870 | 1.65 | 18 | 0.78 | 61 | 1.66 |
| sg13g2_mux2_1 | cell_fall | 870 | 1.21 | 18 | 1.23 | 61 | 1.16 |
| sg13g2_mux2_1 | rise_transition | 870 | 1.80 | 18 | 0.38 | 61 | 1.76 |
| sg13g2_mux2_1 | fall_transition | 870 | 1.89 | 18 | 1.05 | 61 | 1.58 |
| sg13g2_xnor2_1 | cell_rise | 671 | 1.90 | 12 | 0.68 | 45 | 1.14 |
| sg13g2_xnor2_1 | cell_fall | 671 | 2.02 | 12 | 0.76 | 45 | 1.42 |
| sg13g2_xnor2_1 | rise_transition | 671 | 1.37 | 12 | 1.13 | 45 | 0.95 |
| sg13g2_xnor2_1 | fall_transition | 671 | 2.14 | 12 | 0.74 | 45 | 1.12 |
| sg13g2_nor3_1 | cell_rise | 576 | 1.55 | 6 | 0.71 | 44 | 0.65 |
| sg13g2_nor3_1 | cell_fall | 576 | 1.85 | 6 | 1.43 | 44 | 1.95 |
| sg13g2_nor3_1 | rise_transition | 576 | 0.81 | 6 | 0.53 | 44 | 0.48 |
| sg13g2_nor3_1 | fall_transition | 576 | 2.59 | 6 | 1.11 | 44 | 0.73 |
| sg13g2_buf_8 | cell_rise | 72 | 7.57 | 2 | 1.35 | 9 | 1.40 |
| sg13g2_buf_8 | cell_fall | 72 | 8.15 | 2 | 0.67 | 9 | 1.27 |
| sg13g2_buf_8 | rise_transition | 72 | 10.17 | 2 | 1.12 | 9 | 0.97 |
| sg13g2_buf_8 | fall_transition | 72 | 10.60 | 2 | 0.09 | 9 | 0.97 |
| sg13g2_inv_1 | cell_rise | 144 | 3.05 | 2 | 0.80 | 12 | 1.66 |
| sg13g2_inv_1 | cell_fall | 144 | 2.40 | 2 | 0.94 | 12 | 2.29 |
| sg13g2_inv_1 | rise_transition | 144 | 3.11 | 2 | 0.84 | 12 | 1.34 |
| sg13g2_inv_1 | fall_transition | 144 | 2.91 | 2 | 1.11 | 12 | 0.63 |
| sg13g2_nand2_1 | cell_rise | 264 | 2.97 | 4 | 1.65 | 24 | 2.01 |
| sg13g2_nand2_1 | cell_fall | 264 | 2.03 | 4 | 2.02 | 24 | 1.80 |
| sg13g2_nand2_1 | rise_transition | 264 | 2.62 | 4 | 1.54 | 24 | 1.47 |
| sg13g2_nand2_1 | fall_transition | 264 | 1.73 | 4 | 1.58 | 24 | 0.92 |
