# Timing error per arc class at slow_1p08V_125C

Made by `mutad histograms` in the kit corners' run with the code of commit 532939e, on 2026-12-21 (see `slow_1p08V_125C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6803 | 1.54 | 108 | 4.91 | 534 | 2.13 |
| all | cell_fall | 6803 | 1.55 | 108 | 2.18 | 534 | 1.93 |
| all | rise_transition | 6803 | 1.26 | 108 | 3.10 | 534 | 2.29 |
| all | fall_transition | 6803 | 1.30 | 108 | 1.91 | 534 | 2.74 |
| sg13g2_o21ai_1 | cell_rise | 788 | 1.89 | 12 | 1.05 | 60 | 1.94 |
| sg13g2_o21ai_1 | cell_fall | 788 | 3.52 | 12 | 2.18 | 60 | 1.78 |
| sg13g2_o21ai_1 | rise_transition | 788 | 1.60 | 12 | 0.64 | 60 | 1.19 |
| sg13g2_o21ai_1 | fall_transition | 788 | 2.13 | 12 | 1.91 | 60 | 0.99 |
| sg13g2_a221oi_1 | cell_rise | 3512 | 1.66 | 52 | 4.91 | 268 | 1.61 |
| sg13g2_a221oi_1 | cell_fall | 3512 | 1.45 | 52 | 1.72 | 268 | 1.93 |
| sg13g2_a221oi_1 | rise_transition | 3512 | 1.49 | 52 | 3.10 | 268 | 1.01 |
| sg13g2_a221oi_1 | fall_transition | 3512 | 1.10 | 52 | 1.20 | 268 | 1.14 |
| sg13g2_mux2_1 | cell_rise | 770 | 0.97 | 18 | 1.06 | 60 | 2.02 |
| sg13g2_mux2_1 | cell_fall | 770 | 1.56 | 18 | 0.92 | 60 | 1.88 |
| sg13g2_mux2_1 | rise_transition | 770 | 1.12 | 18 | 1.28 | 60 | 2.29 |
| sg13g2_mux2_1 | fall_transition | 770 | 1.66 | 18 | 0.95 | 60 | 2.74 |
| sg13g2_xnor2_1 | cell_rise | 726 | 1.24 | 12 | 1.25 | 50 | 1.35 |
| sg13g2_xnor2_1 | cell_fall | 726 | 1.58 | 12 | 1.37 | 50 | 1.36 |
| sg13g2_xnor2_1 | rise_transition | 726 | 0.79 | 12 | 1.46 | 50 | 1.13 |
| sg13g2_xnor2_1 | fall_transition | 726 | 1.29 | 12 | 0.79 | 50 | 1.26 |
| sg13g2_nor3_1 | cell_rise | 444 | 0.96 | 6 | 0.76 | 42 | 1.26 |
| sg13g2_nor3_1 | cell_fall | 444 | 1.74 | 6 | 0.81 | 42 | 1.51 |
| sg13g2_nor3_1 | rise_transition | 444 | 0.44 | 6 | 0.50 | 42 | 0.84 |
| sg13g2_nor3_1 | fall_transition | 444 | 1.24 | 6 | 1.18 | 42 | 1.28 |
| sg13g2_buf_8 | cell_rise | 72 | 8.29 | 2 | 0.45 | 9 | 1.51 |
| sg13g2_buf_8 | cell_fall | 72 | 9.14 | 2 | 0.69 | 9 | 1.58 |
| sg13g2_buf_8 | rise_transition | 72 | 9.51 | 2 | 0.62 | 9 | 0.78 |
| sg13g2_buf_8 | fall_transition | 72 | 9.67 | 2 | 0.16 | 9 | 0.69 |
| sg13g2_inv_1 | cell_rise | 143 | 2.36 | 2 | 0.43 | 12 | 2.13 |
| sg13g2_inv_1 | cell_fall | 143 | 1.85 | 2 | 0.27 | 12 | 1.87 |
| sg13g2_inv_1 | rise_transition | 143 | 2.29 | 2 | 0.48 | 12 | 0.90 |
| sg13g2_inv_1 | fall_transition | 143 | 1.94 | 2 | 0.33 | 12 | 1.57 |
| sg13g2_nand2_1 | cell_rise | 348 | 2.42 | 4 | 0.98 | 33 | 1.88 |
| sg13g2_nand2_1 | cell_fall | 348 | 1.50 | 4 | 0.42 | 33 | 1.52 |
| sg13g2_nand2_1 | rise_transition | 348 | 1.53 | 4 | 0.86 | 33 | 1.32 |
| sg13g2_nand2_1 | fall_transition | 348 | 0.96 | 4 | 0.41 | 33 | 1.23 |
