# Timing error per arc class at fast_1p32V_m40C

Made by `mutad histograms` in the kit corners' run with the code of commit 532939e, on 2026-12-21 (see `fast_1p32V_m40C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6775 | 2.28 | 108 | 2.60 | 477 | 2.57 |
| all | cell_fall | 6775 | 2.19 | 108 | 2.26 | 477 | 2.27 |
| all | rise_transition | 6775 | 2.16 | 108 | 2.02 | 477 | 1.82 |
| all | fall_transition | 6775 | 2.21 | 108 | 4.18 | 477 | 1.86 |
| sg13g2_o21ai_1 | cell_rise | 752 | 2.43 | 12 | 2.07 | 55 | 2.13 |
| sg13g2_o21ai_1 | cell_fall | 752 | 3.55 | 12 | 2.02 | 55 | 2.27 |
| sg13g2_o21ai_1 | rise_transition | 752 | 2.25 | 12 | 1.86 | 55 | 1.65 |
| sg13g2_o21ai_1 | fall_transition | 752 | 2.30 | 12 | 1.49 | 55 | 1.60 |
| sg13g2_a221oi_1 | cell_rise | 3479 | 2.58 | 52 | 1.34 | 242 | 1.24 |
| sg13g2_a221oi_1 | cell_fall | 3479 | 2.09 | 52 | 2.26 | 242 | 1.77 |
| sg13g2_a221oi_1 | rise_transition | 3479 | 2.60 | 52 | 1.02 | 242 | 0.94 |
| sg13g2_a221oi_1 | fall_transition | 3479 | 2.04 | 52 | 4.18 | 242 | 1.15 |
| sg13g2_mux2_1 | cell_rise | 957 | 1.12 | 18 | 0.63 | 60 | 1.16 |
| sg13g2_mux2_1 | cell_fall | 957 | 1.89 | 18 | 1.42 | 60 | 1.08 |
| sg13g2_mux2_1 | rise_transition | 957 | 1.48 | 18 | 0.66 | 60 | 1.55 |
| sg13g2_mux2_1 | fall_transition | 957 | 2.34 | 18 | 1.48 | 60 | 1.74 |
| sg13g2_xnor2_1 | cell_rise | 609 | 1.51 | 12 | 1.84 | 38 | 1.35 |
| sg13g2_xnor2_1 | cell_fall | 609 | 2.23 | 12 | 0.55 | 38 | 1.36 |
| sg13g2_xnor2_1 | rise_transition | 609 | 1.07 | 12 | 1.57 | 38 | 1.12 |
| sg13g2_xnor2_1 | fall_transition | 609 | 2.22 | 12 | 0.34 | 38 | 1.02 |
| sg13g2_nor3_1 | cell_rise | 464 | 1.67 | 6 | 0.57 | 38 | 1.24 |
| sg13g2_nor3_1 | cell_fall | 464 | 2.58 | 6 | 1.04 | 38 | 2.11 |
| sg13g2_nor3_1 | rise_transition | 464 | 0.71 | 6 | 0.45 | 38 | 0.75 |
| sg13g2_nor3_1 | fall_transition | 464 | 2.56 | 6 | 0.54 | 38 | 1.19 |
| sg13g2_buf_8 | cell_rise | 72 | 7.79 | 2 | 0.44 | 8 | 1.40 |
| sg13g2_buf_8 | cell_fall | 72 | 8.09 | 2 | 0.99 | 8 | 1.45 |
| sg13g2_buf_8 | rise_transition | 72 | 9.91 | 2 | 0.18 | 8 | 1.16 |
| sg13g2_buf_8 | fall_transition | 72 | 11.08 | 2 | 0.58 | 8 | 1.10 |
| sg13g2_inv_1 | cell_rise | 121 | 2.97 | 2 | 2.60 | 10 | 2.57 |
| sg13g2_inv_1 | cell_fall | 121 | 2.75 | 2 | 0.90 | 10 | 2.27 |
| sg13g2_inv_1 | rise_transition | 121 | 3.37 | 2 | 0.89 | 10 | 1.82 |
| sg13g2_inv_1 | fall_transition | 121 | 3.25 | 2 | 0.87 | 10 | 1.86 |
| sg13g2_nand2_1 | cell_rise | 321 | 2.59 | 4 | 2.59 | 26 | 1.75 |
| sg13g2_nand2_1 | cell_fall | 321 | 1.87 | 4 | 0.24 | 26 | 1.39 |
| sg13g2_nand2_1 | rise_transition | 321 | 3.04 | 4 | 2.02 | 26 | 1.09 |
| sg13g2_nand2_1 | fall_transition | 321 | 1.60 | 4 | 0.66 | 26 | 0.98 |
