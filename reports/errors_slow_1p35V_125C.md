# Timing error per arc class at slow_1p35V_125C

Made by `mutad histograms` in the kit corners' run with the code of commit 0d037ae, on 2026-12-22 (see `slow_1p35V_125C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6929 | 2.22 | 108 | 1.86 | 548 | 1.86 |
| all | cell_fall | 6929 | 1.69 | 108 | 1.60 | 548 | 2.23 |
| all | rise_transition | 6929 | 1.75 | 108 | 1.49 | 548 | 1.38 |
| all | fall_transition | 6929 | 1.60 | 108 | 2.95 | 548 | 1.53 |
| sg13g2_o21ai_1 | cell_rise | 799 | 2.53 | 12 | 0.64 | 64 | 1.39 |
| sg13g2_o21ai_1 | cell_fall | 799 | 4.92 | 12 | 1.17 | 64 | 1.26 |
| sg13g2_o21ai_1 | rise_transition | 799 | 1.99 | 12 | 0.72 | 64 | 0.79 |
| sg13g2_o21ai_1 | fall_transition | 799 | 2.30 | 12 | 1.00 | 64 | 0.80 |
| sg13g2_a221oi_1 | cell_rise | 3493 | 2.32 | 52 | 1.86 | 276 | 1.45 |
| sg13g2_a221oi_1 | cell_fall | 3493 | 1.62 | 52 | 1.60 | 276 | 1.73 |
| sg13g2_a221oi_1 | rise_transition | 3493 | 2.28 | 52 | 1.49 | 276 | 1.00 |
| sg13g2_a221oi_1 | fall_transition | 3493 | 1.47 | 52 | 2.95 | 276 | 1.39 |
| sg13g2_mux2_1 | cell_rise | 928 | 1.38 | 18 | 1.07 | 64 | 1.22 |
| sg13g2_mux2_1 | cell_fall | 928 | 1.29 | 18 | 0.98 | 64 | 0.91 |
| sg13g2_mux2_1 | rise_transition | 928 | 1.39 | 18 | 1.01 | 64 | 1.30 |
| sg13g2_mux2_1 | fall_transition | 928 | 1.46 | 18 | 1.03 | 64 | 1.53 |
| sg13g2_xnor2_1 | cell_rise | 655 | 1.83 | 12 | 1.50 | 45 | 1.86 |
| sg13g2_xnor2_1 | cell_fall | 655 | 1.71 | 12 | 1.22 | 45 | 2.23 |
| sg13g2_xnor2_1 | rise_transition | 655 | 0.81 | 12 | 1.05 | 45 | 1.38 |
| sg13g2_xnor2_1 | fall_transition | 655 | 1.75 | 12 | 0.88 | 45 | 0.97 |
| sg13g2_nor3_1 | cell_rise | 534 | 1.60 | 6 | 0.33 | 47 | 0.98 |
| sg13g2_nor3_1 | cell_fall | 534 | 1.95 | 6 | 0.57 | 47 | 1.67 |
| sg13g2_nor3_1 | rise_transition | 534 | 0.71 | 6 | 0.36 | 47 | 0.84 |
| sg13g2_nor3_1 | fall_transition | 534 | 2.06 | 6 | 0.46 | 47 | 0.77 |
| sg13g2_buf_8 | cell_rise | 56 | 8.09 | 2 | 1.78 | 8 | 1.50 |
| sg13g2_buf_8 | cell_fall | 56 | 9.23 | 2 | 0.86 | 8 | 1.46 |
| sg13g2_buf_8 | rise_transition | 56 | 9.39 | 2 | 0.92 | 8 | 0.90 |
| sg13g2_buf_8 | fall_transition | 56 | 10.41 | 2 | 1.28 | 8 | 1.09 |
| sg13g2_inv_1 | cell_rise | 168 | 3.09 | 2 | 0.13 | 15 | 0.98 |
| sg13g2_inv_1 | cell_fall | 168 | 2.25 | 2 | 0.16 | 15 | 0.98 |
| sg13g2_inv_1 | rise_transition | 168 | 2.70 | 2 | 0.54 | 15 | 0.76 |
| sg13g2_inv_1 | fall_transition | 168 | 2.38 | 2 | 0.40 | 15 | 0.74 |
| sg13g2_nand2_1 | cell_rise | 296 | 3.05 | 4 | 1.20 | 29 | 1.65 |
| sg13g2_nand2_1 | cell_fall | 296 | 1.64 | 4 | 0.78 | 29 | 1.33 |
| sg13g2_nand2_1 | rise_transition | 296 | 2.16 | 4 | 1.03 | 29 | 1.02 |
| sg13g2_nand2_1 | fall_transition | 296 | 1.37 | 4 | 0.79 | 29 | 0.82 |
