# Grid refinement at slow_1p35V_125C

Made by `make refine` in the working tree of commit 8d3d48f, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 5863 grid points. The grid file is 73814 bytes.

The mean inv_1 fan-out-of-four delay here is 79.4 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.024, cell_fall 1.008, rise_transition 1.055, fall_transition 1.097).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1417 | 0 |
| sg13g2_a221oi_1 | 7760 | 0 |
| sg13g2_mux2_1 | 1474 | 0 |
| sg13g2_xnor2_1 | 884 | 0 |
| sg13g2_nor3_1 | 1491 | 0 |
| sg13g2_buf_8 | 85 | 0 |
| sg13g2_inv_1 | 385 | 0 |
| sg13g2_nand2_1 | 737 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 10 | 5 of 36, 4 of 12, 4 of 12, 0 of 76 | 4, 12 |
| sg13g2_o21ai_1 | A2__A10_B11 | 11 | 11 | 5 of 36, 8 of 24, 6 of 56, 0 of 36 | 4, 18 |
| sg13g2_o21ai_1 | B1__A10_A21 | 9 | 10 | 6 of 36, 7 of 24, 7 of 28, 2 of 16 | 2, 20 |
| sg13g2_o21ai_1 | B1__A11_A20 | 12 | 10 | 6 of 36, 6 of 24, 7 of 14, 0 of 78 | 5, 18 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 11 | 6 of 36, 10 of 24, 10 of 84, 0 of 22 | 5, 26 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 10 | 9 | 5 of 36, 4 of 24, 1 of 28, 0 of 16 | 3, 9 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 9 | 5 of 36, 4 of 12, 1 of 40, 0 of 16 | 3, 9 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 12 | 9 | 5 of 36, 5 of 12, 1 of 68, 0 of 16 | 5, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 9 | 9 | 4 of 36, 4 of 12, 0 of 40 | 2, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 4 of 36, 4 of 12, 0 of 54 | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 9 | 4 of 36, 4 of 12, 0 of 68 | 4, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 12 | 10 | 5 of 36, 6 of 12, 4 of 26, 0 of 78 | 5, 14 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 12 | 10 | 5 of 36, 6 of 12, 4 of 26, 0 of 78 | 5, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 5 of 36, 6 of 12, 3 of 26, 0 of 62 | 4, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 5 of 36, 4 of 12, 4 of 12, 0 of 76 | 4, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 5 of 36, 4 of 12, 4 of 12, 0 of 76 | 4, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 9 | 10 | 5 of 36, 4 of 12, 2 of 12, 1 of 44 | 2, 11 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 13 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 48 | 10, 29 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 15 | 15 | 10 of 36, 11 of 96, 10 of 102, 0 of 76 | 12, 31 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 74 | 10, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 15 | 10 of 36, 11 of 96, 10 of 102, 0 of 76 | 12, 31 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 15 | 11 of 36, 10 of 96, 10 of 58, 3 of 72 | 11, 30 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 74 | 11, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 100 | 11, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 15 | 10 of 36, 10 of 84, 9 of 98, 0 of 74 | 11, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 18 | 15 | 10 of 36, 10 of 84, 6 of 98, 0 of 178 | 15, 26 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 10 | 6 of 36, 6 of 12, 5 of 12, 0 of 76 | 4, 17 |
| sg13g2_mux2_1 | A0__A11_S0 | 11 | 10 | 6 of 36, 5 of 12, 3 of 26, 0 of 62 | 4, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 6 of 36, 6 of 12, 5 of 12, 0 of 76 | 4, 17 |
| sg13g2_mux2_1 | A1__A01_S1 | 11 | 10 | 6 of 36, 5 of 12, 3 of 26, 0 of 62 | 4, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 11 | 10 | 6 of 36, 4 of 12, 2 of 40, 0 of 48 | 4, 12 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 4 of 36, 0 of 36, 0 of 0, 0 of 0 | 2, 4 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 4 of 36, 4 of 12, 4 of 12, 0 of 76 | 4, 11 |
| sg13g2_xnor2_1 | A__B1 | 8 | 9 | 4 of 36, 2 of 12, 0 of 26, 0 of 0 | 1, 6 |
| sg13g2_xnor2_1 | B__A0 | 10 | 11 | 5 of 36, 6 of 12, 6 of 38, 0 of 50 | 3, 16 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 4 of 36, 3 of 12, 0 of 54, 0 of 0 | 3, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 11 | 6 of 36, 8 of 24, 4 of 56, 0 of 90 | 7, 17 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 15 | 10 of 36, 10 of 84, 4 of 98, 0 of 126 | 12, 24 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 15 | 12 of 36, 11 of 96, 11 of 80, 2 of 74 | 13, 33 |
| sg13g2_buf_8 | A | 7 | 7 | 0 of 36 | 0, 0 |
| sg13g2_inv_1 | A | 14 | 11 | 6 of 36, 11 of 24, 12 of 98, 1 of 42 | 7, 29 |
| sg13g2_nand2_1 | A__B1 | 12 | 13 | 8 of 36, 10 of 60, 10 of 86, 0 of 22 | 6, 28 |
| sg13g2_nand2_1 | B__A1 | 14 | 10 | 6 of 36, 7 of 24, 5 of 28, 0 of 96 | 7, 18 |
