# Timing error per arc class at fast_1p65V_m40C

Made by `mutad histograms` in the kit corners' run with the code of commit 242fcd1, on 2026-12-22 (see `fast_1p65V_m40C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 8460 | 2.20 | 108 | 3.65 | 539 | 1.78 |
| all | cell_fall | 8460 | 2.49 | 108 | 3.12 | 539 | 103.15 |
| all | rise_transition | 8460 | 2.40 | 108 | 3.19 | 539 | 1.34 |
| all | fall_transition | 8460 | 2.40 | 108 | 1.53 | 539 | 1.49 |
| sg13g2_o21ai_1 | cell_rise | 918 | 2.42 | 12 | 0.77 | 61 | 1.78 |
| sg13g2_o21ai_1 | cell_fall | 918 | 4.26 | 12 | 1.60 | 61 | 5.19 |
| sg13g2_o21ai_1 | rise_transition | 918 | 2.52 | 12 | 0.57 | 61 | 1.02 |
| sg13g2_o21ai_1 | fall_transition | 918 | 2.57 | 12 | 1.20 | 61 | 0.86 |
| sg13g2_a221oi_1 | cell_rise | 4386 | 2.54 | 52 | 3.65 | 273 | 1.36 |
| sg13g2_a221oi_1 | cell_fall | 4386 | 2.52 | 52 | 3.12 | 273 | 14.80 |
| sg13g2_a221oi_1 | rise_transition | 4386 | 2.77 | 52 | 3.19 | 273 | 0.87 |
| sg13g2_a221oi_1 | fall_transition | 4386 | 2.40 | 52 | 0.80 | 273 | 0.98 |
| sg13g2_mux2_1 | cell_rise | 1083 | 1.30 | 18 | 1.14 | 69 | 1.71 |
| sg13g2_mux2_1 | cell_fall | 1083 | 1.43 | 18 | 0.90 | 69 | 1.18 |
| sg13g2_mux2_1 | rise_transition | 1083 | 2.06 | 18 | 1.69 | 69 | 1.34 |
| sg13g2_mux2_1 | fall_transition | 1083 | 2.29 | 18 | 1.53 | 69 | 1.49 |
| sg13g2_xnor2_1 | cell_rise | 780 | 1.57 | 12 | 0.68 | 44 | 1.02 |
| sg13g2_xnor2_1 | cell_fall | 780 | 2.60 | 12 | 0.87 | 44 | 1.29 |
| sg13g2_xnor2_1 | rise_transition | 780 | 1.47 | 12 | 0.44 | 44 | 0.92 |
| sg13g2_xnor2_1 | fall_transition | 780 | 2.22 | 12 | 0.46 | 44 | 0.73 |
| sg13g2_nor3_1 | cell_rise | 715 | 1.33 | 6 | 0.19 | 45 | 0.56 |
| sg13g2_nor3_1 | cell_fall | 715 | 2.66 | 6 | 1.25 | 45 | 103.15 |
| sg13g2_nor3_1 | rise_transition | 715 | 1.07 | 6 | 0.37 | 45 | 0.30 |
| sg13g2_nor3_1 | fall_transition | 715 | 2.89 | 6 | 0.68 | 45 | 0.61 |
| sg13g2_buf_8 | cell_rise | 72 | 10.18 | 2 | 0.85 | 8 | 1.44 |
| sg13g2_buf_8 | cell_fall | 72 | 7.69 | 2 | 0.47 | 8 | 1.36 |
| sg13g2_buf_8 | rise_transition | 72 | 11.23 | 2 | 0.75 | 8 | 0.94 |
| sg13g2_buf_8 | fall_transition | 72 | 10.42 | 2 | 0.43 | 8 | 0.83 |
| sg13g2_inv_1 | cell_rise | 156 | 2.51 | 2 | 0.05 | 12 | 1.40 |
| sg13g2_inv_1 | cell_fall | 156 | 3.21 | 2 | 1.43 | 12 | 1.44 |
| sg13g2_inv_1 | rise_transition | 156 | 2.80 | 2 | 0.24 | 12 | 1.03 |
| sg13g2_inv_1 | fall_transition | 156 | 3.00 | 2 | 1.07 | 12 | 0.99 |
| sg13g2_nand2_1 | cell_rise | 350 | 2.28 | 4 | 1.24 | 27 | 1.33 |
| sg13g2_nand2_1 | cell_fall | 350 | 2.19 | 4 | 1.35 | 27 | 0.98 |
| sg13g2_nand2_1 | rise_transition | 350 | 2.54 | 4 | 0.86 | 27 | 0.88 |
| sg13g2_nand2_1 | fall_transition | 350 | 1.81 | 4 | 0.59 | 27 | 0.70 |
