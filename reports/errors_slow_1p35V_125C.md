# Timing error per arc class at slow_1p35V_125C

Made by `mutad histograms` in the kit corners' run with the code of commit 532939e, on 2026-12-21 (see `slow_1p35V_125C.md`). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs at one grid point, one point between grid points and any sharp bend per table, where the error is the distance to the nearer end of the range of ngspice values that signoff allows. The unseen columns are our unseen-point gate. The histograms themselves are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 6478 | 2.13 | 108 | 1.87 | 520 | 2.23 |
| all | cell_fall | 6478 | 1.64 | 108 | 2.58 | 520 | 2.58 |
| all | rise_transition | 6478 | 1.62 | 108 | 1.54 | 520 | 1.62 |
| all | fall_transition | 6478 | 1.51 | 108 | 3.04 | 520 | 1.54 |
| sg13g2_o21ai_1 | cell_rise | 732 | 2.40 | 12 | 0.66 | 60 | 2.07 |
| sg13g2_o21ai_1 | cell_fall | 732 | 4.65 | 12 | 1.19 | 60 | 2.06 |
| sg13g2_o21ai_1 | rise_transition | 732 | 1.83 | 12 | 0.58 | 60 | 1.49 |
| sg13g2_o21ai_1 | fall_transition | 732 | 2.19 | 12 | 0.90 | 60 | 1.44 |
| sg13g2_a221oi_1 | cell_rise | 3307 | 2.28 | 52 | 1.87 | 265 | 1.60 |
| sg13g2_a221oi_1 | cell_fall | 3307 | 1.56 | 52 | 1.61 | 265 | 2.58 |
| sg13g2_a221oi_1 | rise_transition | 3307 | 2.06 | 52 | 1.54 | 265 | 1.05 |
| sg13g2_a221oi_1 | fall_transition | 3307 | 1.42 | 52 | 3.04 | 265 | 1.44 |
| sg13g2_mux2_1 | cell_rise | 928 | 1.39 | 18 | 1.07 | 64 | 1.23 |
| sg13g2_mux2_1 | cell_fall | 928 | 1.29 | 18 | 0.99 | 64 | 0.91 |
| sg13g2_mux2_1 | rise_transition | 928 | 1.35 | 18 | 0.88 | 64 | 1.29 |
| sg13g2_mux2_1 | fall_transition | 928 | 1.40 | 18 | 0.93 | 64 | 1.54 |
| sg13g2_xnor2_1 | cell_rise | 609 | 1.64 | 12 | 1.50 | 43 | 1.55 |
| sg13g2_xnor2_1 | cell_fall | 609 | 1.56 | 12 | 0.66 | 43 | 1.68 |
| sg13g2_xnor2_1 | rise_transition | 609 | 0.69 | 12 | 0.95 | 43 | 1.09 |
| sg13g2_xnor2_1 | fall_transition | 609 | 1.55 | 12 | 0.46 | 43 | 1.25 |
| sg13g2_nor3_1 | cell_rise | 464 | 1.46 | 6 | 0.52 | 43 | 0.72 |
| sg13g2_nor3_1 | cell_fall | 464 | 1.80 | 6 | 2.58 | 43 | 1.58 |
| sg13g2_nor3_1 | rise_transition | 464 | 0.64 | 6 | 0.26 | 43 | 0.45 |
| sg13g2_nor3_1 | fall_transition | 464 | 1.88 | 6 | 1.25 | 43 | 0.75 |
| sg13g2_buf_8 | cell_rise | 56 | 8.09 | 2 | 1.78 | 8 | 1.51 |
| sg13g2_buf_8 | cell_fall | 56 | 9.23 | 2 | 0.87 | 8 | 1.46 |
| sg13g2_buf_8 | rise_transition | 56 | 9.28 | 2 | 0.77 | 8 | 0.97 |
| sg13g2_buf_8 | fall_transition | 56 | 10.32 | 2 | 1.15 | 8 | 1.17 |
| sg13g2_inv_1 | cell_rise | 110 | 3.06 | 2 | 0.46 | 10 | 1.96 |
| sg13g2_inv_1 | cell_fall | 110 | 2.22 | 2 | 0.56 | 10 | 1.96 |
| sg13g2_inv_1 | rise_transition | 110 | 2.93 | 2 | 0.47 | 10 | 1.62 |
| sg13g2_inv_1 | fall_transition | 110 | 2.47 | 2 | 0.73 | 10 | 1.43 |
| sg13g2_nand2_1 | cell_rise | 272 | 2.89 | 4 | 1.69 | 27 | 2.23 |
| sg13g2_nand2_1 | cell_fall | 272 | 1.54 | 4 | 0.79 | 27 | 1.74 |
| sg13g2_nand2_1 | rise_transition | 272 | 2.00 | 4 | 1.24 | 27 | 1.51 |
| sg13g2_nand2_1 | fall_transition | 272 | 1.20 | 4 | 0.68 | 27 | 1.41 |
