# Timing error per arc class at typ_1p50V_25C

Made by `mutad histograms` in the kit corners' run with the code of commit 0d037ae, on 2026-12-22 (see `typ_1p50V_25C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7486 | 2.38 | 108 | 1.63 | 538 | 2.03 |
| all | cell_fall | 7486 | 1.92 | 108 | 2.01 | 538 | 2.30 |
| all | rise_transition | 7486 | 2.27 | 108 | 1.67 | 538 | 1.75 |
| all | fall_transition | 7486 | 2.17 | 108 | 1.67 | 538 | 1.61 |
| sg13g2_o21ai_1 | cell_rise | 885 | 2.51 | 12 | 1.57 | 67 | 1.43 |
| sg13g2_o21ai_1 | cell_fall | 885 | 4.30 | 12 | 1.13 | 67 | 1.84 |
| sg13g2_o21ai_1 | rise_transition | 885 | 2.73 | 12 | 1.67 | 67 | 1.19 |
| sg13g2_o21ai_1 | fall_transition | 885 | 2.52 | 12 | 1.01 | 67 | 1.06 |
| sg13g2_a221oi_1 | cell_rise | 4004 | 2.64 | 52 | 0.99 | 276 | 1.59 |
| sg13g2_a221oi_1 | cell_fall | 4004 | 1.89 | 52 | 1.50 | 276 | 2.01 |
| sg13g2_a221oi_1 | rise_transition | 4004 | 2.67 | 52 | 0.66 | 276 | 0.98 |
| sg13g2_a221oi_1 | fall_transition | 4004 | 2.11 | 52 | 1.50 | 276 | 1.24 |
| sg13g2_mux2_1 | cell_rise | 870 | 1.64 | 18 | 0.79 | 61 | 1.66 |
| sg13g2_mux2_1 | cell_fall | 870 | 1.22 | 18 | 1.22 | 61 | 1.16 |
| sg13g2_mux2_1 | rise_transition | 870 | 1.87 | 18 | 0.55 | 61 | 1.75 |
| sg13g2_mux2_1 | fall_transition | 870 | 1.95 | 18 | 1.18 | 61 | 1.61 |
| sg13g2_xnor2_1 | cell_rise | 671 | 1.91 | 12 | 0.67 | 45 | 1.12 |
| sg13g2_xnor2_1 | cell_fall | 671 | 2.01 | 12 | 0.76 | 45 | 1.42 |
| sg13g2_xnor2_1 | rise_transition | 671 | 1.38 | 12 | 1.29 | 45 | 0.89 |
| sg13g2_xnor2_1 | fall_transition | 671 | 2.20 | 12 | 0.63 | 45 | 1.10 |
| sg13g2_nor3_1 | cell_rise | 576 | 1.55 | 6 | 0.71 | 44 | 0.65 |
| sg13g2_nor3_1 | cell_fall | 576 | 1.85 | 6 | 1.42 | 44 | 1.89 |
| sg13g2_nor3_1 | rise_transition | 576 | 0.84 | 6 | 0.64 | 44 | 0.42 |
| sg13g2_nor3_1 | fall_transition | 576 | 2.65 | 6 | 1.22 | 44 | 0.70 |
| sg13g2_buf_8 | cell_rise | 72 | 7.57 | 2 | 1.35 | 9 | 1.40 |
| sg13g2_buf_8 | cell_fall | 72 | 8.14 | 2 | 0.67 | 9 | 1.27 |
| sg13g2_buf_8 | rise_transition | 72 | 10.30 | 2 | 1.23 | 9 | 0.94 |
| sg13g2_buf_8 | fall_transition | 72 | 10.67 | 2 | 0.22 | 9 | 0.88 |
| sg13g2_inv_1 | cell_rise | 144 | 3.06 | 2 | 0.78 | 12 | 1.64 |
| sg13g2_inv_1 | cell_fall | 144 | 2.40 | 2 | 0.92 | 12 | 2.30 |
| sg13g2_inv_1 | rise_transition | 144 | 3.09 | 2 | 0.94 | 12 | 1.31 |
| sg13g2_inv_1 | fall_transition | 144 | 2.98 | 2 | 1.19 | 12 | 0.62 |
| sg13g2_nand2_1 | cell_rise | 264 | 2.98 | 4 | 1.63 | 24 | 2.03 |
| sg13g2_nand2_1 | cell_fall | 264 | 2.01 | 4 | 2.01 | 24 | 1.80 |
| sg13g2_nand2_1 | rise_transition | 264 | 2.65 | 4 | 1.67 | 24 | 1.45 |
| sg13g2_nand2_1 | fall_transition | 264 | 1.79 | 4 | 1.67 | 24 | 0.97 |
