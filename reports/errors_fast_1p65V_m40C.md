# Timing error per arc class at fast_1p65V_m40C

Made by `mutad histograms` in the kit corners' run with the code of commit 0d037ae, on 2026-12-22 (see `fast_1p65V_m40C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 8460 | 2.21 | 108 | 3.65 | 539 | 1.80 |
| all | cell_fall | 8460 | 2.49 | 108 | 2.89 | 539 | 103.70 |
| all | rise_transition | 8460 | 2.46 | 108 | 2.98 | 539 | 1.34 |
| all | fall_transition | 8460 | 2.48 | 108 | 1.66 | 539 | 1.50 |
| sg13g2_o21ai_1 | cell_rise | 918 | 2.44 | 12 | 0.76 | 61 | 1.80 |
| sg13g2_o21ai_1 | cell_fall | 918 | 4.25 | 12 | 1.57 | 61 | 5.05 |
| sg13g2_o21ai_1 | rise_transition | 918 | 2.55 | 12 | 0.77 | 61 | 0.99 |
| sg13g2_o21ai_1 | fall_transition | 918 | 2.66 | 12 | 1.31 | 61 | 0.90 |
| sg13g2_a221oi_1 | cell_rise | 4386 | 2.54 | 52 | 3.65 | 273 | 1.34 |
| sg13g2_a221oi_1 | cell_fall | 4386 | 2.50 | 52 | 2.89 | 273 | 10.61 |
| sg13g2_a221oi_1 | rise_transition | 4386 | 2.83 | 52 | 2.98 | 273 | 0.84 |
| sg13g2_a221oi_1 | fall_transition | 4386 | 2.48 | 52 | 0.85 | 273 | 1.01 |
| sg13g2_mux2_1 | cell_rise | 1083 | 1.30 | 18 | 1.14 | 69 | 1.71 |
| sg13g2_mux2_1 | cell_fall | 1083 | 1.44 | 18 | 0.89 | 69 | 1.18 |
| sg13g2_mux2_1 | rise_transition | 1083 | 2.15 | 18 | 1.89 | 69 | 1.34 |
| sg13g2_mux2_1 | fall_transition | 1083 | 2.37 | 18 | 1.66 | 69 | 1.50 |
| sg13g2_xnor2_1 | cell_rise | 780 | 1.58 | 12 | 0.67 | 44 | 1.02 |
| sg13g2_xnor2_1 | cell_fall | 780 | 2.60 | 12 | 0.87 | 44 | 1.28 |
| sg13g2_xnor2_1 | rise_transition | 780 | 1.50 | 12 | 0.62 | 44 | 0.90 |
| sg13g2_xnor2_1 | fall_transition | 780 | 2.33 | 12 | 0.59 | 44 | 0.76 |
| sg13g2_nor3_1 | cell_rise | 715 | 1.34 | 6 | 0.20 | 45 | 0.56 |
| sg13g2_nor3_1 | cell_fall | 715 | 2.65 | 6 | 1.24 | 45 | 103.70 |
| sg13g2_nor3_1 | rise_transition | 715 | 1.12 | 6 | 0.49 | 45 | 0.32 |
| sg13g2_nor3_1 | fall_transition | 715 | 2.94 | 6 | 0.82 | 45 | 0.55 |
| sg13g2_buf_8 | cell_rise | 72 | 10.17 | 2 | 0.86 | 8 | 1.45 |
| sg13g2_buf_8 | cell_fall | 72 | 7.72 | 2 | 0.50 | 8 | 1.37 |
| sg13g2_buf_8 | rise_transition | 72 | 11.44 | 2 | 0.54 | 8 | 0.87 |
| sg13g2_buf_8 | fall_transition | 72 | 10.68 | 2 | 0.44 | 8 | 0.92 |
| sg13g2_inv_1 | cell_rise | 156 | 2.50 | 2 | 0.04 | 12 | 1.41 |
| sg13g2_inv_1 | cell_fall | 156 | 3.18 | 2 | 1.39 | 12 | 1.45 |
| sg13g2_inv_1 | rise_transition | 156 | 2.82 | 2 | 0.27 | 12 | 1.03 |
| sg13g2_inv_1 | fall_transition | 156 | 3.05 | 2 | 1.21 | 12 | 1.09 |
| sg13g2_nand2_1 | cell_rise | 350 | 2.29 | 4 | 1.24 | 27 | 1.33 |
| sg13g2_nand2_1 | cell_fall | 350 | 2.19 | 4 | 1.32 | 27 | 0.98 |
| sg13g2_nand2_1 | rise_transition | 350 | 2.61 | 4 | 0.93 | 27 | 0.88 |
| sg13g2_nand2_1 | fall_transition | 350 | 1.84 | 4 | 0.71 | 27 | 0.60 |
