# Grid refinement at typ_1p50V_25C

Made by `make refine` in the working tree of commit 8d3d48f, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6256 grid points. The grid file is 75479 bytes.

The mean inv_1 fan-out-of-four delay here is 53.3 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 0.6906, cell_fall 0.6726, rise_transition 0.7442, fall_transition 0.7435).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1635 | 0 |
| sg13g2_a221oi_1 | 8194 | 0 |
| sg13g2_mux2_1 | 1483 | 0 |
| sg13g2_xnor2_1 | 1046 | 0 |
| sg13g2_nor3_1 | 1710 | 0 |
| sg13g2_buf_8 | 108 | 0 |
| sg13g2_inv_1 | 333 | 0 |
| sg13g2_nand2_1 | 662 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 14 | 10 | 6 of 36, 6 of 36, 5 of 16, 0 of 96 | 7, 17 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 12 | 8 of 36, 9 of 72, 7 of 36, 4 of 40 | 7, 23 |
| sg13g2_o21ai_1 | B1__A10_A21 | 10 | 11 | 6 of 36, 8 of 24, 8 of 56, 1 of 18 | 3, 22 |
| sg13g2_o21ai_1 | B1__A11_A20 | 14 | 10 | 6 of 36, 7 of 24, 7 of 28, 0 of 96 | 7, 20 |
| sg13g2_o21ai_1 | B1__A11_A21 | 11 | 11 | 6 of 36, 9 of 36, 10 of 46, 2 of 36 | 5, 24 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 10 | 6 of 36, 5 of 24, 1 of 42, 1 of 34 | 4, 12 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 9 | 10 | 6 of 36, 5 of 24, 1 of 14, 1 of 30 | 2, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 6 of 36, 5 of 24, 0 of 56, 0 of 0 | 4, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 11 | 9 | 5 of 36, 6 of 12, 0 of 68, 0 of 0 | 4, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 13 | 10 | 5 of 36, 6 of 12, 1 of 82, 0 of 38 | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 13 | 9 | 5 of 36, 6 of 12, 0 of 96, 0 of 0 | 6, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 12 | 10 | 6 of 36, 7 of 24, 3 of 28, 0 of 64 | 5, 15 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 6 of 36, 7 of 24, 3 of 56, 0 of 72 | 6, 15 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 11 | 6 of 36, 8 of 24, 2 of 56, 0 of 54 | 5, 15 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 6 of 36, 5 of 24, 3 of 14, 0 of 62 | 4, 14 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 11 | 6 of 36, 6 of 24, 2 of 42, 0 of 52 | 4, 14 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 12 | 11 | 6 of 36, 6 of 24, 2 of 56, 0 of 54 | 5, 14 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 12 | 15 | 12 of 36, 10 of 96, 9 of 80, 3 of 22 | 11, 30 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 13 | 16 | 15 of 36, 11 of 108, 10 of 108, 4 of 24 | 15, 35 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 16 | 14 of 36, 10 of 108, 10 of 108, 2 of 52 | 15, 34 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 13 | 16 | 15 of 36, 11 of 108, 10 of 108, 4 of 24 | 15, 35 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 16 | 15 of 36, 11 of 120, 10 of 88, 6 of 24 | 15, 35 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 16 | 14 of 36, 12 of 120, 11 of 112, 2 of 54 | 16, 37 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 14 | 16 | 14 of 36, 10 of 108, 10 of 108, 2 of 52 | 15, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 16 | 14 of 36, 12 of 120, 11 of 112, 2 of 54 | 16, 37 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 16 | 14 of 36, 11 of 108, 5 of 108, 1 of 108 | 17, 30 |
| sg13g2_mux2_1 | A0__A10_S0 | 12 | 10 | 6 of 36, 5 of 12, 2 of 54, 0 of 50 | 5, 13 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 6 of 36, 6 of 12, 2 of 26, 0 of 46 | 3, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 6 of 36, 6 of 12, 2 of 40, 0 of 48 | 4, 14 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 6 of 36, 6 of 12, 2 of 26, 0 of 46 | 3, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 10 | 6 of 36, 4 of 12, 1 of 26, 0 of 30 | 2, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 12 | 9 | 6 of 36, 1 of 60, 0 of 34, 0 of 0 | 5, 7 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 6 of 36, 5 of 24, 3 of 14, 0 of 62 | 4, 14 |
| sg13g2_xnor2_1 | A__B1 | 11 | 9 | 5 of 36, 3 of 24, 0 of 56, 0 of 0 | 4, 8 |
| sg13g2_xnor2_1 | B__A0 | 12 | 11 | 6 of 36, 8 of 36, 8 of 46, 0 of 54 | 5, 21 |
| sg13g2_xnor2_1 | B__A1 | 11 | 9 | 6 of 36, 3 of 24, 0 of 56, 0 of 0 | 4, 9 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 13 | 8 of 36, 9 of 60, 5 of 50, 0 of 106 | 9, 20 |
| sg13g2_nor3_1 | B__A0_C0 | 17 | 16 | 14 of 36, 10 of 108, 9 of 60, 0 of 188 | 18, 30 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 17 | 16 of 36, 11 of 120, 11 of 88, 7 of 76 | 17, 37 |
| sg13g2_buf_8 | A | 8 | 7 | 2 of 36, 0 of 12 | 2, 0 |
| sg13g2_inv_1 | A | 12 | 11 | 7 of 36, 11 of 24, 10 of 84, 1 of 22 | 7, 26 |
| sg13g2_nand2_1 | A__B1 | 12 | 11 | 6 of 36, 10 of 36, 10 of 74, 1 of 22 | 5, 26 |
| sg13g2_nand2_1 | B__A1 | 13 | 10 | 6 of 36, 7 of 24, 8 of 14, 0 of 94 | 7, 19 |
