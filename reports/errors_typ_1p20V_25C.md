# Timing error per arc class at typ_1p20V_25C

Made by `mutad histograms` in the `make -j7` run of `typ_1p20V_25C.md` (commit 21a5143, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6885 | 3.37 | 108 | 1.96 | 465 | 2.19 |
| all | cell_fall | 6885 | 4.74 | 108 | 1.72 | 465 | 1.88 |
| all | rise_transition | 6885 | 3.46 | 108 | 1.39 | 465 | 3.07 |
| all | fall_transition | 6885 | 5.25 | 108 | 2.46 | 465 | 2.45 |
| sg13g2_inv_1 | cell_rise | 210 | 3.85 | 2 | 0.54 | 14 | 1.92 |
| sg13g2_inv_1 | cell_fall | 210 | 5.61 | 2 | 0.27 | 14 | 1.80 |
| sg13g2_inv_1 | rise_transition | 210 | 5.14 | 2 | 0.82 | 14 | 1.58 |
| sg13g2_inv_1 | fall_transition | 210 | 7.46 | 2 | 0.85 | 14 | 1.69 |
| sg13g2_nand2_1 | cell_rise | 440 | 4.96 | 4 | 0.10 | 33 | 2.00 |
| sg13g2_nand2_1 | cell_fall | 440 | 4.26 | 4 | 0.35 | 33 | 1.66 |
| sg13g2_nand2_1 | rise_transition | 440 | 5.96 | 4 | 0.42 | 33 | 1.19 |
| sg13g2_nand2_1 | fall_transition | 440 | 5.02 | 4 | 0.96 | 33 | 0.81 |
| sg13g2_nor3_1 | cell_rise | 498 | 2.04 | 6 | 0.23 | 37 | 1.12 |
| sg13g2_nor3_1 | cell_fall | 498 | 5.89 | 6 | 0.21 | 37 | 1.75 |
| sg13g2_nor3_1 | rise_transition | 498 | 1.26 | 6 | 0.60 | 37 | 0.94 |
| sg13g2_nor3_1 | fall_transition | 498 | 7.10 | 6 | 0.81 | 37 | 1.66 |
| sg13g2_o21ai_1 | cell_rise | 750 | 4.62 | 12 | 1.25 | 52 | 2.19 |
| sg13g2_o21ai_1 | cell_fall | 750 | 6.50 | 12 | 1.72 | 52 | 1.88 |
| sg13g2_o21ai_1 | rise_transition | 750 | 5.16 | 12 | 1.39 | 52 | 1.71 |
| sg13g2_o21ai_1 | fall_transition | 750 | 7.14 | 12 | 1.58 | 52 | 1.54 |
| sg13g2_a221oi_1 | cell_rise | 3555 | 3.79 | 52 | 0.96 | 233 | 1.34 |
| sg13g2_a221oi_1 | cell_fall | 3555 | 5.04 | 52 | 1.20 | 233 | 1.64 |
| sg13g2_a221oi_1 | rise_transition | 3555 | 3.91 | 52 | 1.06 | 233 | 1.25 |
| sg13g2_a221oi_1 | fall_transition | 3555 | 5.72 | 52 | 2.46 | 233 | 2.45 |
| sg13g2_mux2_1 | cell_rise | 792 | 1.88 | 18 | 1.96 | 54 | 1.62 |
| sg13g2_mux2_1 | cell_fall | 792 | 1.86 | 18 | 1.27 | 54 | 1.34 |
| sg13g2_mux2_1 | rise_transition | 792 | 1.45 | 18 | 0.56 | 54 | 1.23 |
| sg13g2_mux2_1 | fall_transition | 792 | 2.27 | 18 | 0.53 | 54 | 1.52 |
| sg13g2_xnor2_1 | cell_rise | 591 | 2.77 | 12 | 0.71 | 36 | 1.60 |
| sg13g2_xnor2_1 | cell_fall | 591 | 3.83 | 12 | 1.15 | 36 | 1.71 |
| sg13g2_xnor2_1 | rise_transition | 591 | 2.35 | 12 | 1.26 | 36 | 1.42 |
| sg13g2_xnor2_1 | fall_transition | 591 | 3.06 | 12 | 0.97 | 36 | 1.23 |
| sg13g2_buf_8 | cell_rise | 49 | 8.22 | 2 | 1.31 | 6 | 1.52 |
| sg13g2_buf_8 | cell_fall | 49 | 8.62 | 2 | 0.25 | 6 | 1.58 |
| sg13g2_buf_8 | rise_transition | 49 | 9.46 | 2 | 0.33 | 6 | 3.07 |
| sg13g2_buf_8 | fall_transition | 49 | 10.17 | 2 | 0.33 | 6 | 1.30 |
