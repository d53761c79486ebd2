# Timing error per arc class at fast_1p65V_m40C

Made by `mutad histograms` in the kit corners' run with the code of commit 532939e, on 2026-12-21 (see `fast_1p65V_m40C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7814 | 2.15 | 108 | 3.64 | 519 | 2.21 |
| all | cell_fall | 7814 | 2.44 | 108 | 21.18 | 519 | 9.37 |
| all | rise_transition | 7814 | 2.35 | 108 | 3.19 | 519 | 1.35 |
| all | fall_transition | 7814 | 2.37 | 108 | 1.76 | 519 | 1.49 |
| sg13g2_o21ai_1 | cell_rise | 803 | 2.24 | 12 | 1.79 | 56 | 1.84 |
| sg13g2_o21ai_1 | cell_fall | 803 | 3.44 | 12 | 2.30 | 56 | 2.00 |
| sg13g2_o21ai_1 | rise_transition | 803 | 2.39 | 12 | 1.25 | 56 | 1.26 |
| sg13g2_o21ai_1 | fall_transition | 803 | 2.48 | 12 | 1.76 | 56 | 1.25 |
| sg13g2_a221oi_1 | cell_rise | 4110 | 2.54 | 52 | 3.64 | 265 | 1.17 |
| sg13g2_a221oi_1 | cell_fall | 4110 | 2.48 | 52 | 21.18 | 265 | 9.37 |
| sg13g2_a221oi_1 | rise_transition | 4110 | 2.74 | 52 | 3.19 | 265 | 0.60 |
| sg13g2_a221oi_1 | fall_transition | 4110 | 2.37 | 52 | 0.80 | 265 | 0.97 |
| sg13g2_mux2_1 | cell_rise | 1113 | 1.30 | 18 | 1.14 | 71 | 1.92 |
| sg13g2_mux2_1 | cell_fall | 1113 | 1.42 | 18 | 0.90 | 71 | 1.30 |
| sg13g2_mux2_1 | rise_transition | 1113 | 2.06 | 18 | 1.68 | 71 | 1.35 |
| sg13g2_mux2_1 | fall_transition | 1113 | 2.28 | 18 | 1.53 | 71 | 1.49 |
| sg13g2_xnor2_1 | cell_rise | 680 | 1.44 | 12 | 0.68 | 42 | 1.16 |
| sg13g2_xnor2_1 | cell_fall | 680 | 2.55 | 12 | 0.87 | 42 | 1.83 |
| sg13g2_xnor2_1 | rise_transition | 680 | 1.29 | 12 | 0.42 | 42 | 0.91 |
| sg13g2_xnor2_1 | fall_transition | 680 | 2.14 | 12 | 0.46 | 42 | 1.34 |
| sg13g2_nor3_1 | cell_rise | 619 | 1.24 | 6 | 0.17 | 42 | 0.56 |
| sg13g2_nor3_1 | cell_fall | 619 | 2.60 | 6 | 1.25 | 42 | 1.50 |
| sg13g2_nor3_1 | rise_transition | 619 | 0.89 | 6 | 0.34 | 42 | 0.36 |
| sg13g2_nor3_1 | fall_transition | 619 | 2.89 | 6 | 0.72 | 42 | 0.61 |
| sg13g2_buf_8 | cell_rise | 72 | 10.18 | 2 | 0.85 | 8 | 1.44 |
| sg13g2_buf_8 | cell_fall | 72 | 7.69 | 2 | 0.47 | 8 | 1.36 |
| sg13g2_buf_8 | rise_transition | 72 | 11.23 | 2 | 0.75 | 8 | 0.94 |
| sg13g2_buf_8 | fall_transition | 72 | 10.42 | 2 | 0.43 | 8 | 0.83 |
| sg13g2_inv_1 | cell_rise | 121 | 2.38 | 2 | 0.20 | 10 | 2.08 |
| sg13g2_inv_1 | cell_fall | 121 | 3.17 | 2 | 1.60 | 10 | 1.96 |
| sg13g2_inv_1 | rise_transition | 121 | 2.76 | 2 | 0.57 | 10 | 1.19 |
| sg13g2_inv_1 | fall_transition | 121 | 2.87 | 2 | 1.58 | 10 | 1.06 |
| sg13g2_nand2_1 | cell_rise | 296 | 2.23 | 4 | 1.20 | 25 | 2.21 |
| sg13g2_nand2_1 | cell_fall | 296 | 2.18 | 4 | 1.35 | 25 | 1.21 |
| sg13g2_nand2_1 | rise_transition | 296 | 2.43 | 4 | 0.86 | 25 | 0.93 |
| sg13g2_nand2_1 | fall_transition | 296 | 1.65 | 4 | 0.57 | 25 | 1.07 |
