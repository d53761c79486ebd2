# Timing error per arc class at slow_1p08V_125C

Made by `mutad histograms` in the kit corners' run with the code of commit 0d037ae, on 2026-12-22 (see `slow_1p08V_125C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 7336 | 1.68 | 108 | 4.84 | 557 | 1.64 |
| all | cell_fall | 7336 | 1.61 | 108 | 1.68 | 557 | 1.79 |
| all | rise_transition | 7336 | 1.41 | 108 | 1.75 | 557 | 1.11 |
| all | fall_transition | 7336 | 1.41 | 108 | 1.73 | 557 | 1.33 |
| sg13g2_o21ai_1 | cell_rise | 914 | 2.19 | 12 | 1.03 | 65 | 1.64 |
| sg13g2_o21ai_1 | cell_fall | 914 | 3.98 | 12 | 1.68 | 65 | 1.79 |
| sg13g2_o21ai_1 | rise_transition | 914 | 1.66 | 12 | 0.49 | 65 | 0.91 |
| sg13g2_o21ai_1 | fall_transition | 914 | 2.41 | 12 | 1.73 | 65 | 0.86 |
| sg13g2_a221oi_1 | cell_rise | 3690 | 1.76 | 52 | 4.84 | 274 | 1.35 |
| sg13g2_a221oi_1 | cell_fall | 3690 | 1.47 | 52 | 1.42 | 274 | 1.61 |
| sg13g2_a221oi_1 | rise_transition | 3690 | 1.67 | 52 | 1.75 | 274 | 1.02 |
| sg13g2_a221oi_1 | fall_transition | 3690 | 1.19 | 52 | 1.28 | 274 | 1.12 |
| sg13g2_mux2_1 | cell_rise | 908 | 1.13 | 18 | 1.07 | 64 | 1.45 |
| sg13g2_mux2_1 | cell_fall | 908 | 1.63 | 18 | 0.77 | 64 | 1.40 |
| sg13g2_mux2_1 | rise_transition | 908 | 1.27 | 18 | 1.15 | 64 | 1.05 |
| sg13g2_mux2_1 | fall_transition | 908 | 1.81 | 18 | 1.04 | 64 | 1.01 |
| sg13g2_xnor2_1 | cell_rise | 726 | 1.24 | 12 | 1.23 | 50 | 1.38 |
| sg13g2_xnor2_1 | cell_fall | 726 | 1.59 | 12 | 1.36 | 50 | 1.35 |
| sg13g2_xnor2_1 | rise_transition | 726 | 0.75 | 12 | 1.57 | 50 | 1.11 |
| sg13g2_xnor2_1 | fall_transition | 726 | 1.34 | 12 | 0.92 | 50 | 1.19 |
| sg13g2_nor3_1 | cell_rise | 444 | 0.96 | 6 | 0.76 | 42 | 1.25 |
| sg13g2_nor3_1 | cell_fall | 444 | 1.73 | 6 | 0.77 | 42 | 1.53 |
| sg13g2_nor3_1 | rise_transition | 444 | 0.43 | 6 | 0.54 | 42 | 0.93 |
| sg13g2_nor3_1 | fall_transition | 444 | 1.23 | 6 | 1.28 | 42 | 1.33 |
| sg13g2_buf_8 | cell_rise | 72 | 8.29 | 2 | 0.44 | 9 | 1.51 |
| sg13g2_buf_8 | cell_fall | 72 | 9.14 | 2 | 0.69 | 9 | 1.58 |
| sg13g2_buf_8 | rise_transition | 72 | 9.61 | 2 | 0.74 | 9 | 0.79 |
| sg13g2_buf_8 | fall_transition | 72 | 9.75 | 2 | 0.21 | 9 | 0.72 |
| sg13g2_inv_1 | cell_rise | 196 | 2.61 | 2 | 0.25 | 17 | 1.24 |
| sg13g2_inv_1 | cell_fall | 196 | 1.90 | 2 | 0.28 | 17 | 1.22 |
| sg13g2_inv_1 | rise_transition | 196 | 2.38 | 2 | 0.37 | 17 | 0.66 |
| sg13g2_inv_1 | fall_transition | 196 | 1.91 | 2 | 0.36 | 17 | 0.74 |
| sg13g2_nand2_1 | cell_rise | 386 | 2.52 | 4 | 1.00 | 36 | 1.08 |
| sg13g2_nand2_1 | cell_fall | 386 | 1.61 | 4 | 0.58 | 36 | 0.88 |
| sg13g2_nand2_1 | rise_transition | 386 | 1.57 | 4 | 1.05 | 36 | 0.78 |
| sg13g2_nand2_1 | fall_transition | 386 | 1.01 | 4 | 0.51 | 36 | 0.64 |
