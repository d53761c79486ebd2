# Timing error per arc class at slow_1p08V_125C

Made by `mutad histograms` in the kit corners' run with the code of commit 242fcd1, on 2026-12-22 (see `slow_1p08V_125C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7336 | 1.68 | 108 | 4.82 | 557 | 1.65 |
| all | cell_fall | 7336 | 1.61 | 108 | 1.69 | 557 | 1.78 |
| all | rise_transition | 7336 | 1.37 | 108 | 1.94 | 557 | 1.13 |
| all | fall_transition | 7336 | 1.38 | 108 | 1.63 | 557 | 1.28 |
| sg13g2_o21ai_1 | cell_rise | 914 | 2.19 | 12 | 1.05 | 65 | 1.65 |
| sg13g2_o21ai_1 | cell_fall | 914 | 3.98 | 12 | 1.69 | 65 | 1.78 |
| sg13g2_o21ai_1 | rise_transition | 914 | 1.70 | 12 | 0.38 | 65 | 0.95 |
| sg13g2_o21ai_1 | fall_transition | 914 | 2.39 | 12 | 1.63 | 65 | 0.90 |
| sg13g2_a221oi_1 | cell_rise | 3690 | 1.75 | 52 | 4.82 | 274 | 1.37 |
| sg13g2_a221oi_1 | cell_fall | 3690 | 1.47 | 52 | 1.43 | 274 | 1.65 |
| sg13g2_a221oi_1 | rise_transition | 3690 | 1.61 | 52 | 1.94 | 274 | 1.00 |
| sg13g2_a221oi_1 | fall_transition | 3690 | 1.17 | 52 | 1.20 | 274 | 1.14 |
| sg13g2_mux2_1 | cell_rise | 908 | 1.13 | 18 | 1.08 | 64 | 1.46 |
| sg13g2_mux2_1 | cell_fall | 908 | 1.63 | 18 | 0.77 | 64 | 1.40 |
| sg13g2_mux2_1 | rise_transition | 908 | 1.21 | 18 | 1.08 | 64 | 1.01 |
| sg13g2_mux2_1 | fall_transition | 908 | 1.74 | 18 | 0.93 | 64 | 1.05 |
| sg13g2_xnor2_1 | cell_rise | 726 | 1.24 | 12 | 1.25 | 50 | 1.35 |
| sg13g2_xnor2_1 | cell_fall | 726 | 1.59 | 12 | 1.37 | 50 | 1.36 |
| sg13g2_xnor2_1 | rise_transition | 726 | 0.79 | 12 | 1.46 | 50 | 1.13 |
| sg13g2_xnor2_1 | fall_transition | 726 | 1.29 | 12 | 0.79 | 50 | 1.26 |
| sg13g2_nor3_1 | cell_rise | 444 | 0.96 | 6 | 0.76 | 42 | 1.26 |
| sg13g2_nor3_1 | cell_fall | 444 | 1.74 | 6 | 0.81 | 42 | 1.51 |
| sg13g2_nor3_1 | rise_transition | 444 | 0.44 | 6 | 0.48 | 42 | 0.84 |
| sg13g2_nor3_1 | fall_transition | 444 | 1.23 | 6 | 1.18 | 42 | 1.28 |
| sg13g2_buf_8 | cell_rise | 72 | 8.29 | 2 | 0.44 | 9 | 1.51 |
| sg13g2_buf_8 | cell_fall | 72 | 9.14 | 2 | 0.69 | 9 | 1.58 |
| sg13g2_buf_8 | rise_transition | 72 | 9.51 | 2 | 0.60 | 9 | 0.78 |
| sg13g2_buf_8 | fall_transition | 72 | 9.67 | 2 | 0.16 | 9 | 0.69 |
| sg13g2_inv_1 | cell_rise | 196 | 2.60 | 2 | 0.26 | 17 | 1.24 |
| sg13g2_inv_1 | cell_fall | 196 | 1.92 | 2 | 0.15 | 17 | 1.21 |
| sg13g2_inv_1 | rise_transition | 196 | 2.29 | 2 | 0.26 | 17 | 0.74 |
| sg13g2_inv_1 | fall_transition | 196 | 1.82 | 2 | 0.27 | 17 | 0.70 |
| sg13g2_nand2_1 | cell_rise | 386 | 2.51 | 4 | 1.02 | 36 | 1.06 |
| sg13g2_nand2_1 | cell_fall | 386 | 1.61 | 4 | 0.58 | 36 | 0.91 |
| sg13g2_nand2_1 | rise_transition | 386 | 1.53 | 4 | 0.95 | 36 | 0.80 |
| sg13g2_nand2_1 | fall_transition | 386 | 1.04 | 4 | 0.40 | 36 | 0.66 |
