# Grid refinement at slow_1p08V_125C

Made by `make refine` in the working tree of commit 8d3d48f, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 5282 grid points. The grid file is 72078 bytes.

The mean inv_1 fan-out-of-four delay here is 121.3 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.559, cell_fall 1.545, rise_transition 1.493, fall_transition 1.544).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1453 | 0 |
| sg13g2_a221oi_1 | 6325 | 0 |
| sg13g2_mux2_1 | 1247 | 0 |
| sg13g2_xnor2_1 | 845 | 0 |
| sg13g2_nor3_1 | 1283 | 0 |
| sg13g2_buf_8 | 85 | 0 |
| sg13g2_inv_1 | 528 | 0 |
| sg13g2_nand2_1 | 945 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 10 | 10 | 4 of 36, 3 of 12, 3 of 12, 0 of 60 | 3, 10 |
| sg13g2_o21ai_1 | A2__A10_B11 | 11 | 11 | 4 of 36, 6 of 12, 5 of 52, 1 of 52 | 4, 15 |
| sg13g2_o21ai_1 | B1__A10_A21 | 11 | 11 | 6 of 36, 9 of 24, 9 of 70, 2 of 20 | 4, 24 |
| sg13g2_o21ai_1 | B1__A11_A20 | 11 | 11 | 5 of 36, 8 of 12, 9 of 66, 1 of 36 | 4, 21 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 11 | 6 of 36, 10 of 24, 10 of 84, 1 of 22 | 5, 26 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 10 | 10 | 4 of 36, 4 of 12, 2 of 26, 0 of 46 | 3, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 9 | 10 | 4 of 36, 4 of 12, 1 of 26, 0 of 30 | 2, 9 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 10 | 4 of 36, 4 of 12, 1 of 54, 0 of 34 | 4, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 10 | 3 of 36, 3 of 12, 1 of 40, 0 of 32 | 3, 7 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 10 | 3 of 36, 3 of 12, 1 of 40, 0 of 32 | 3, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 9 | 3 of 36, 3 of 12, 0 of 54, 0 of 0 | 3, 6 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 4 of 36, 5 of 12, 3 of 26, 0 of 62 | 4, 12 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 10 | 4 of 36, 5 of 12, 3 of 26, 0 of 62 | 4, 12 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 10 | 4 of 36, 4 of 12, 3 of 12, 0 of 60 | 3, 11 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 10 | 10 | 4 of 36, 3 of 12, 2 of 26, 0 of 46 | 3, 9 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 10 | 10 | 4 of 36, 3 of 12, 2 of 26, 0 of 46 | 3, 9 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 10 | 10 | 4 of 36, 3 of 12, 2 of 26, 0 of 46 | 3, 9 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 13 | 12 | 7 of 36, 9 of 48, 9 of 64, 1 of 60 | 6, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 13 | 13 | 8 of 36, 9 of 72, 9 of 54, 1 of 64 | 6, 26 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 13 | 11 | 5 of 36, 9 of 12, 9 of 80, 1 of 56 | 6, 23 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 13 | 13 | 8 of 36, 9 of 72, 9 of 54, 1 of 64 | 6, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 14 | 13 | 8 of 36, 10 of 72, 10 of 72, 0 of 66 | 7, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 13 | 11 | 5 of 36, 9 of 12, 9 of 80, 1 of 56 | 6, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 13 | 11 | 5 of 36, 9 of 12, 9 of 80, 1 of 56 | 6, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 13 | 11 | 5 of 36, 9 of 12, 9 of 80, 1 of 56 | 6, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 11 | 5 of 36, 8 of 12, 7 of 66, 0 of 126 | 9, 20 |
| sg13g2_mux2_1 | A0__A10_S0 | 8 | 10 | 6 of 36, 7 of 24, 6 of 14, 2 of 14 | 1, 19 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 6 of 36, 5 of 24, 3 of 28, 2 of 32 | 3, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 8 | 10 | 6 of 36, 7 of 24, 6 of 14, 2 of 14 | 1, 19 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 6 of 36, 5 of 24, 3 of 28, 2 of 32 | 3, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 10 | 6 of 36, 2 of 12, 1 of 26, 0 of 30 | 2, 9 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 4 of 36, 0 of 36, 0 of 0, 0 of 0 | 2, 4 |
| sg13g2_xnor2_1 | A__B0 | 9 | 10 | 4 of 36, 3 of 12, 2 of 12, 0 of 44 | 2, 9 |
| sg13g2_xnor2_1 | A__B1 | 9 | 9 | 3 of 36, 2 of 12, 0 of 40, 0 of 0 | 2, 5 |
| sg13g2_xnor2_1 | B__A0 | 10 | 11 | 4 of 36, 6 of 12, 4 of 38, 0 of 50 | 3, 14 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 4 of 36, 3 of 12, 0 of 54, 0 of 0 | 3, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 12 | 6 of 36, 9 of 36, 1 of 76, 0 of 40 | 5, 15 |
| sg13g2_nor3_1 | B__A0_C0 | 13 | 12 | 6 of 36, 9 of 36, 2 of 76, 0 of 60 | 6, 17 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 14 | 9 of 36, 10 of 84, 10 of 76, 0 of 118 | 10, 29 |
| sg13g2_buf_8 | A | 7 | 7 | 0 of 36 | 0, 0 |
| sg13g2_inv_1 | A | 14 | 15 | 9 of 36, 11 of 84, 12 of 96, 0 of 72 | 8, 32 |
| sg13g2_nand2_1 | A__B1 | 11 | 13 | 8 of 36, 9 of 60, 9 of 68, 2 of 20 | 5, 26 |
| sg13g2_nand2_1 | B__A1 | 18 | 13 | 7 of 36, 8 of 48, 8 of 64, 0 of 194 | 12, 23 |
