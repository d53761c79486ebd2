# Grid refinement at fast_1p32V_m40C

Made by `make refine` in the working tree of commit 8d3d48f, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6056 grid points. The grid file is 75371 bytes.

The mean inv_1 fan-out-of-four delay here is 52.5 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 0.6747, cell_fall 0.6682, rise_transition 0.6861, fall_transition 0.7145).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1590 | 0 |
| sg13g2_a221oi_1 | 7627 | 0 |
| sg13g2_mux2_1 | 1371 | 0 |
| sg13g2_xnor2_1 | 1022 | 0 |
| sg13g2_nor3_1 | 1375 | 0 |
| sg13g2_buf_8 | 108 | 0 |
| sg13g2_inv_1 | 456 | 0 |
| sg13g2_nand2_1 | 1211 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 12 | 11 | 6 of 36, 6 of 24, 3 of 42, 0 of 70 | 5, 15 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 12 | 7 of 36, 8 of 48, 8 of 48, 3 of 58 | 6, 22 |
| sg13g2_o21ai_1 | B1__A10_A21 | 10 | 11 | 6 of 36, 8 of 24, 8 of 56, 1 of 18 | 3, 22 |
| sg13g2_o21ai_1 | B1__A11_A20 | 12 | 10 | 6 of 36, 7 of 24, 7 of 28, 0 of 64 | 5, 20 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 11 | 6 of 36, 10 of 24, 10 of 84, 0 of 22 | 5, 26 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 10 | 5 of 36, 6 of 12, 3 of 40, 0 of 64 | 5, 13 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 10 | 6 of 36, 5 of 24, 1 of 28, 1 of 32 | 3, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 6 of 36, 5 of 24, 0 of 56, 0 of 0 | 4, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 5 of 36, 4 of 12, 1 of 40, 0 of 16 | 3, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 5 of 36, 5 of 12, 0 of 54, 0 of 0 | 3, 9 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 12 | 9 | 5 of 36, 5 of 12, 0 of 82, 0 of 0 | 5, 9 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 10 | 6 of 36, 6 of 24, 5 of 14, 0 of 94 | 6, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 10 | 6 of 36, 6 of 24, 5 of 14, 0 of 94 | 6, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 10 | 6 of 36, 6 of 24, 2 of 14, 0 of 46 | 3, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 6 of 36, 5 of 24, 2 of 28, 0 of 48 | 4, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 12 | 10 | 6 of 36, 5 of 24, 3 of 28, 0 of 64 | 5, 13 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 10 | 10 | 6 of 36, 5 of 24, 1 of 28, 0 of 32 | 3, 11 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 12 | 14 | 10 of 36, 10 of 72, 9 of 92, 0 of 22 | 8, 28 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 12 | 15 | 11 of 36, 10 of 84, 9 of 98, 0 of 22 | 10, 29 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 74 | 10, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 12 | 15 | 11 of 36, 10 of 84, 9 of 98, 0 of 22 | 10, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 16 | 13 of 36, 11 of 108, 10 of 108, 0 of 24 | 12, 34 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 13 | 16 | 11 of 36, 10 of 96, 9 of 104, 0 of 50 | 10, 30 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 100 | 11, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 13 | 16 | 11 of 36, 10 of 96, 9 of 104, 0 of 50 | 10, 30 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 16 | 11 of 36, 10 of 96, 7 of 80, 0 of 132 | 14, 26 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 10 | 6 of 36, 6 of 12, 3 of 12, 0 of 60 | 3, 15 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 6 of 12, 2 of 12, 0 of 44 | 2, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 10 | 6 of 36, 6 of 12, 3 of 12, 0 of 60 | 3, 15 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 6 of 12, 2 of 12, 0 of 44 | 2, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 10 | 6 of 36, 4 of 12, 2 of 26, 0 of 46 | 3, 12 |
| sg13g2_mux2_1 | S__A01_A10 | 11 | 9 | 4 of 36, 1 of 48, 0 of 32, 0 of 0 | 4, 5 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 5 of 36, 6 of 12, 3 of 26, 0 of 62 | 4, 13 |
| sg13g2_xnor2_1 | A__B1 | 10 | 9 | 6 of 36, 3 of 36, 0 of 30, 0 of 0 | 3, 9 |
| sg13g2_xnor2_1 | B__A0 | 12 | 11 | 6 of 36, 7 of 24, 7 of 42, 0 of 70 | 5, 19 |
| sg13g2_xnor2_1 | B__A1 | 11 | 9 | 6 of 36, 3 of 24, 0 of 56, 0 of 0 | 4, 9 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 10 | 6 of 36, 7 of 24, 7 of 14, 0 of 110 | 8, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 14 | 9 of 36, 10 of 72, 5 of 72, 0 of 116 | 11, 22 |
| sg13g2_nor3_1 | C__A0_B0 | 13 | 16 | 15 of 36, 11 of 108, 10 of 108, 2 of 24 | 14, 35 |
| sg13g2_buf_8 | A | 8 | 7 | 2 of 36, 0 of 12 | 2, 0 |
| sg13g2_inv_1 | A | 13 | 14 | 11 of 36, 12 of 84, 11 of 96, 4 of 24 | 10, 32 |
| sg13g2_nand2_1 | A__B1 | 13 | 16 | 13 of 36, 11 of 108, 11 of 108, 2 of 24 | 12, 35 |
| sg13g2_nand2_1 | B__A1 | 20 | 14 | 10 of 36, 10 of 84, 9 of 76, 0 of 214 | 15, 29 |
