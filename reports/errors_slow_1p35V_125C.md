# Timing error per arc class at slow_1p35V_125C

Made by `mutad histograms` in the kit corners' run with the code of commit 242fcd1, on 2026-12-22 (see `slow_1p35V_125C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6929 | 2.21 | 108 | 1.87 | 548 | 1.86 |
| all | cell_fall | 6929 | 1.69 | 108 | 1.61 | 548 | 2.22 |
| all | rise_transition | 6929 | 1.70 | 108 | 1.54 | 548 | 1.42 |
| all | fall_transition | 6929 | 1.57 | 108 | 3.04 | 548 | 1.54 |
| sg13g2_o21ai_1 | cell_rise | 799 | 2.52 | 12 | 0.66 | 64 | 1.40 |
| sg13g2_o21ai_1 | cell_fall | 799 | 4.90 | 12 | 1.19 | 64 | 1.26 |
| sg13g2_o21ai_1 | rise_transition | 799 | 2.05 | 12 | 0.62 | 64 | 0.85 |
| sg13g2_o21ai_1 | fall_transition | 799 | 2.28 | 12 | 0.90 | 64 | 0.78 |
| sg13g2_a221oi_1 | cell_rise | 3493 | 2.31 | 52 | 1.87 | 276 | 1.44 |
| sg13g2_a221oi_1 | cell_fall | 3493 | 1.62 | 52 | 1.61 | 276 | 1.82 |
| sg13g2_a221oi_1 | rise_transition | 3493 | 2.20 | 52 | 1.54 | 276 | 0.92 |
| sg13g2_a221oi_1 | fall_transition | 3493 | 1.44 | 52 | 3.04 | 276 | 1.44 |
| sg13g2_mux2_1 | cell_rise | 928 | 1.39 | 18 | 1.07 | 64 | 1.23 |
| sg13g2_mux2_1 | cell_fall | 928 | 1.29 | 18 | 0.99 | 64 | 0.91 |
| sg13g2_mux2_1 | rise_transition | 928 | 1.35 | 18 | 0.88 | 64 | 1.29 |
| sg13g2_mux2_1 | fall_transition | 928 | 1.40 | 18 | 0.93 | 64 | 1.54 |
| sg13g2_xnor2_1 | cell_rise | 655 | 1.84 | 12 | 1.50 | 45 | 1.86 |
| sg13g2_xnor2_1 | cell_fall | 655 | 1.72 | 12 | 1.25 | 45 | 2.22 |
| sg13g2_xnor2_1 | rise_transition | 655 | 0.87 | 12 | 0.95 | 45 | 1.42 |
| sg13g2_xnor2_1 | fall_transition | 655 | 1.71 | 12 | 0.74 | 45 | 0.93 |
| sg13g2_nor3_1 | cell_rise | 534 | 1.60 | 6 | 0.32 | 47 | 0.99 |
| sg13g2_nor3_1 | cell_fall | 534 | 1.95 | 6 | 0.58 | 47 | 1.67 |
| sg13g2_nor3_1 | rise_transition | 534 | 0.70 | 6 | 0.26 | 47 | 0.79 |
| sg13g2_nor3_1 | fall_transition | 534 | 2.03 | 6 | 0.49 | 47 | 0.75 |
| sg13g2_buf_8 | cell_rise | 56 | 8.09 | 2 | 1.78 | 8 | 1.51 |
| sg13g2_buf_8 | cell_fall | 56 | 9.23 | 2 | 0.87 | 8 | 1.46 |
| sg13g2_buf_8 | rise_transition | 56 | 9.28 | 2 | 0.77 | 8 | 0.97 |
| sg13g2_buf_8 | fall_transition | 56 | 10.32 | 2 | 1.15 | 8 | 1.17 |
| sg13g2_inv_1 | cell_rise | 168 | 3.09 | 2 | 0.13 | 15 | 0.98 |
| sg13g2_inv_1 | cell_fall | 168 | 2.25 | 2 | 0.14 | 15 | 1.00 |
| sg13g2_inv_1 | rise_transition | 168 | 2.65 | 2 | 0.47 | 15 | 0.77 |
| sg13g2_inv_1 | fall_transition | 168 | 2.37 | 2 | 0.33 | 15 | 0.68 |
| sg13g2_nand2_1 | cell_rise | 296 | 3.05 | 4 | 1.21 | 29 | 1.66 |
| sg13g2_nand2_1 | cell_fall | 296 | 1.64 | 4 | 0.79 | 29 | 1.32 |
| sg13g2_nand2_1 | rise_transition | 296 | 2.06 | 4 | 0.95 | 29 | 1.01 |
| sg13g2_nand2_1 | fall_transition | 296 | 1.46 | 4 | 0.68 | 29 | 0.97 |
