# Timing error per arc class at fast_1p65V_m40C

Made by `mutad histograms` in the run of `fast_1p65V_m40C.md` (build of commit 64d2e29, 2026-12-20). Errors are relative, ours against the reference, in percent. The kit columns compare our tables with the kit's shipped tables (signoff's reference CSV). The arcs columns are signoff's own ngspice runs, and the unseen columns are our unseen-point gate, whose bound is 5% or 2 ps, so a large percentage there can be a small time. The histograms are drawn under `build/plots/` and are not committed.

| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |
|---|---|---|---|---|---|---|---|
| all | cell_rise | 8662 | 3.56 | 108 | 3.26 | 550 | 2.97 |
| all | cell_fall | 8662 | 3.77 | 108 | 6.82 | 550 | 25.58 |
| all | rise_transition | 8662 | 3.72 | 108 | 2.16 | 550 | 1.96 |
| all | fall_transition | 8662 | 3.93 | 108 | 2.06 | 550 | 2.14 |
| sg13g2_o21ai_1 | cell_rise | 916 | 4.76 | 12 | 1.63 | 62 | 1.96 |
| sg13g2_o21ai_1 | cell_fall | 916 | 4.83 | 12 | 2.11 | 62 | 2.04 |
| sg13g2_o21ai_1 | rise_transition | 916 | 4.23 | 12 | 1.60 | 62 | 1.96 |
| sg13g2_o21ai_1 | fall_transition | 916 | 4.63 | 12 | 1.90 | 62 | 1.79 |
| sg13g2_a221oi_1 | cell_rise | 4596 | 4.22 | 52 | 3.26 | 280 | 1.53 |
| sg13g2_a221oi_1 | cell_fall | 4596 | 3.91 | 52 | 6.82 | 280 | 25.58 |
| sg13g2_a221oi_1 | rise_transition | 4596 | 4.61 | 52 | 2.16 | 280 | 1.32 |
| sg13g2_a221oi_1 | fall_transition | 4596 | 4.60 | 52 | 0.90 | 280 | 1.85 |
| sg13g2_mux2_1 | cell_rise | 1100 | 1.10 | 18 | 1.15 | 71 | 1.95 |
| sg13g2_mux2_1 | cell_fall | 1100 | 2.08 | 18 | 1.16 | 71 | 1.35 |
| sg13g2_mux2_1 | rise_transition | 1100 | 1.60 | 18 | 1.82 | 71 | 1.47 |
| sg13g2_mux2_1 | fall_transition | 1100 | 2.35 | 18 | 2.06 | 71 | 1.47 |
| sg13g2_xnor2_1 | cell_rise | 753 | 2.21 | 12 | 0.80 | 45 | 1.19 |
| sg13g2_xnor2_1 | cell_fall | 753 | 3.36 | 12 | 0.99 | 45 | 1.87 |
| sg13g2_xnor2_1 | rise_transition | 753 | 1.67 | 12 | 0.50 | 45 | 0.90 |
| sg13g2_xnor2_1 | fall_transition | 753 | 2.81 | 12 | 0.64 | 45 | 1.00 |
| sg13g2_nor3_1 | cell_rise | 770 | 2.59 | 6 | 0.24 | 48 | 0.62 |
| sg13g2_nor3_1 | cell_fall | 770 | 4.86 | 6 | 0.90 | 48 | 1.30 |
| sg13g2_nor3_1 | rise_transition | 770 | 2.30 | 6 | 0.50 | 48 | 1.51 |
| sg13g2_nor3_1 | fall_transition | 770 | 5.68 | 6 | 1.57 | 48 | 1.03 |
| sg13g2_buf_8 | cell_rise | 72 | 8.91 | 2 | 0.90 | 8 | 1.45 |
| sg13g2_buf_8 | cell_fall | 72 | 6.66 | 2 | 0.57 | 8 | 1.37 |
| sg13g2_buf_8 | rise_transition | 72 | 10.08 | 2 | 0.61 | 8 | 1.25 |
| sg13g2_buf_8 | fall_transition | 72 | 8.94 | 2 | 0.34 | 8 | 0.97 |
| sg13g2_inv_1 | cell_rise | 132 | 4.28 | 2 | 0.14 | 11 | 2.50 |
| sg13g2_inv_1 | cell_fall | 132 | 4.86 | 2 | 1.63 | 11 | 2.68 |
| sg13g2_inv_1 | rise_transition | 132 | 5.11 | 2 | 0.48 | 11 | 1.76 |
| sg13g2_inv_1 | fall_transition | 132 | 5.17 | 2 | 1.71 | 11 | 2.14 |
| sg13g2_nand2_1 | cell_rise | 323 | 4.75 | 4 | 0.91 | 25 | 2.97 |
| sg13g2_nand2_1 | cell_fall | 323 | 3.83 | 4 | 1.35 | 25 | 1.91 |
| sg13g2_nand2_1 | rise_transition | 323 | 5.91 | 4 | 1.05 | 25 | 1.78 |
| sg13g2_nand2_1 | fall_transition | 323 | 3.36 | 4 | 0.78 | 25 | 1.49 |
