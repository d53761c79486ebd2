# Grid refinement at typ_1p00V_25C

Made by `make refine` in the working tree of commit 55f664d, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6842 grid points. The grid file is 73405 bytes.

The mean inv_1 fan-out-of-four delay here is 118.1 ps against 78.2 ps at nominal. The base slews are the header's times 1.51, that ratio rounded to three figures, from 0.028086 ns to 3.78617 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.0116 ns and the last 5.43 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.506, cell_fall 1.516, rise_transition 1.406, fall_transition 1.42).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1841 | 0 |
| sg13g2_a221oi_1 | 9411 | 0 |
| sg13g2_mux2_1 | 1401 | 0 |
| sg13g2_xnor2_1 | 1118 | 0 |
| sg13g2_nor3_1 | 1779 | 0 |
| sg13g2_buf_8 | 116 | 0 |
| sg13g2_inv_1 | 618 | 0 |
| sg13g2_nand2_1 | 941 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 13 | 10 | 10 of 36, 5 of 36, 3 of 30, 1 of 66 | 11, 13 |
| sg13g2_o21ai_1 | A2__A10_B11 | 14 | 11 | 10 of 36, 8 of 24, 9 of 56, 0 of 90 | 12, 21 |
| sg13g2_o21ai_1 | B1__A10_A21 | 13 | 11 | 11 of 36, 10 of 36, 11 of 74, 2 of 40 | 11, 27 |
| sg13g2_o21ai_1 | B1__A11_A20 | 13 | 11 | 11 of 36, 10 of 36, 11 of 88, 2 of 24 | 11, 27 |
| sg13g2_o21ai_1 | B1__A11_A21 | 13 | 11 | 11 of 36, 11 of 36, 11 of 88, 1 of 24 | 11, 28 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 10 | 10 of 36, 6 of 24, 2 of 28, 0 of 48 | 9, 13 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 10 | 10 of 36, 6 of 24, 2 of 28, 0 of 48 | 9, 13 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 10 | 10 of 36, 6 of 24, 1 of 70, 0 of 38 | 11, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 10 | 9 of 36, 4 of 24, 1 of 28, 0 of 32 | 8, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 10 | 9 of 36, 4 of 24, 1 of 28, 0 of 32 | 8, 9 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 12 | 9 | 9 of 36, 4 of 24, 0 of 70, 0 of 0 | 10, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 14 | 10 | 10 of 36, 6 of 24, 6 of 14, 0 of 110 | 12, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 14 | 10 | 10 of 36, 6 of 24, 6 of 14, 0 of 110 | 12, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 10 of 36, 6 of 24, 3 of 14, 1 of 62 | 9, 14 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 10 of 36, 5 of 24, 2 of 28, 0 of 48 | 9, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 10 of 36, 5 of 24, 2 of 28, 0 of 48 | 9, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 9 of 36, 5 of 24, 2 of 28, 0 of 48 | 9, 11 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 18 | 15 | 13 of 36, 13 of 84, 13 of 114, 1 of 148 | 17, 34 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 19 | 15 | 13 of 36, 13 of 84, 13 of 114, 1 of 172 | 19, 34 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 17 | 14 | 13 of 36, 12 of 84, 11 of 96, 0 of 120 | 16, 31 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 19 | 15 | 13 of 36, 13 of 84, 13 of 114, 1 of 172 | 19, 34 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 19 | 15 | 13 of 36, 13 of 84, 13 of 114, 1 of 172 | 19, 34 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 18 | 15 | 14 of 36, 13 of 108, 12 of 106, 0 of 130 | 17, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 17 | 14 | 13 of 36, 12 of 84, 11 of 96, 0 of 120 | 16, 31 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 18 | 15 | 14 of 36, 13 of 108, 12 of 106, 0 of 130 | 17, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 14 | 13 of 36, 11 of 84, 11 of 96, 0 of 72 | 14, 29 |
| sg13g2_mux2_1 | A0__A10_S0 | 8 | 10 | 8 of 36, 7 of 24, 6 of 14, 2 of 14 | 3, 19 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 8 of 36, 6 of 24, 4 of 42, 2 of 18 | 5, 16 |
| sg13g2_mux2_1 | A1__A00_S1 | 8 | 10 | 8 of 36, 7 of 24, 6 of 14, 2 of 14 | 3, 19 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 8 of 36, 6 of 24, 4 of 42, 2 of 18 | 5, 16 |
| sg13g2_mux2_1 | S__A00_A11 | 14 | 10 | 8 of 36, 3 of 60, 2 of 34, 0 of 54 | 9, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 5 of 36, 0 of 36, 0 of 0, 0 of 0 | 4, 2 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 9 of 36, 5 of 24, 3 of 14, 0 of 62 | 9, 12 |
| sg13g2_xnor2_1 | A__B1 | 9 | 9 | 4 of 36, 3 of 24, 0 of 28, 0 of 0 | 3, 6 |
| sg13g2_xnor2_1 | B__A0 | 15 | 11 | 10 of 36, 8 of 24, 8 of 56, 0 of 108 | 13, 20 |
| sg13g2_xnor2_1 | B__A1 | 12 | 9 | 5 of 36, 4 of 24, 0 of 70, 0 of 0 | 6, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 15 | 13 | 13 of 36, 10 of 84, 3 of 58, 1 of 88 | 13, 21 |
| sg13g2_nor3_1 | B__A0_C0 | 17 | 14 | 13 of 36, 11 of 84, 5 of 78, 0 of 142 | 16, 23 |
| sg13g2_nor3_1 | C__A0_B0 | 18 | 15 | 13 of 36, 13 of 84, 12 of 114, 1 of 148 | 17, 33 |
| sg13g2_buf_8 | A | 8 | 7 | 6 of 36, 0 of 12 | 6, 0 |
| sg13g2_inv_1 | A | 16 | 15 | 14 of 36, 14 of 84, 14 of 132, 5 of 80 | 16, 37 |
| sg13g2_nand2_1 | A__B1 | 13 | 12 | 11 of 36, 12 of 36, 11 of 104, 2 of 24 | 12, 29 |
| sg13g2_nand2_1 | B__A1 | 19 | 11 | 11 of 36, 10 of 36, 11 of 74, 0 of 148 | 17, 26 |
