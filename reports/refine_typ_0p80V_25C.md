# Grid refinement at typ_0p80V_25C

Made by `make refine` in the working tree of commit 55f664d, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 7042 grid points. The grid file is 70953 bytes.

The mean inv_1 fan-out-of-four delay here is 232.1 ps against 78.2 ps at nominal. The base slews are the header's times 2.97, that ratio rounded to three figures, from 0.055242 ns to 7.44698 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.0237 ns and the last 9.87 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2.977, cell_fall 2.962, rise_transition 2.307, fall_transition 2.494).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1993 | 0 |
| sg13g2_a221oi_1 | 9581 | 0 |
| sg13g2_mux2_1 | 1312 | 0 |
| sg13g2_xnor2_1 | 879 | 0 |
| sg13g2_nor3_1 | 1803 | 0 |
| sg13g2_buf_8 | 137 | 0 |
| sg13g2_inv_1 | 686 | 0 |
| sg13g2_nand2_1 | 947 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 10 | 10 | 9 of 36, 5 of 24, 2 of 14, 0 of 46 | 8, 11 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 10 | 10 of 36, 6 of 24, 5 of 14, 1 of 78 | 10, 16 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 14 | 13 of 36, 10 of 84, 12 of 58, 3 of 88 | 12, 30 |
| sg13g2_o21ai_1 | B1__A11_A20 | 13 | 13 | 13 of 36, 10 of 84, 11 of 76, 2 of 24 | 11, 29 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 14 | 13 of 36, 10 of 84, 12 of 58, 4 of 88 | 13, 30 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 9 | 10 | 10 of 36, 5 of 48, 0 of 16 | 7, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 9 | 10 | 10 of 36, 5 of 48, 0 of 16 | 7, 10 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 10 | 10 of 36, 6 of 48, 0 of 48 | 9, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 9 | 10 | 7 of 36, 3 of 48, 0 of 16 | 5, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 9 | 10 | 7 of 36, 4 of 48, 0 of 16 | 5, 9 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 8 | 10 | 6 of 36, 3 of 36, 0 of 14 | 4, 7 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 12 | 11 | 11 of 36, 7 of 48, 3 of 16, 0 of 70 | 10, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 12 | 11 of 36, 7 of 48, 4 of 16, 0 of 104 | 11, 17 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 11 | 10 of 36, 7 of 48, 1 of 32, 0 of 36 | 9, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 9 | 10 | 8 of 36, 4 of 24, 1 of 14, 0 of 30 | 6, 9 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 9 | 11 | 8 of 36, 4 of 36, 1 of 14, 0 of 32 | 6, 10 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 9 | 10 | 8 of 36, 4 of 36, 0 of 30, 0 of 0 | 6, 9 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 17 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 152 | 17, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 17 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 152 | 17, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 20 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 230 | 19, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 17 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 152 | 17, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 18 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 178 | 18, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 19 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 204 | 18, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 20 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 230 | 19, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 19 | 16 | 15 of 36, 11 of 120, 11 of 66, 3 of 204 | 18, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 19 | 16 | 14 of 36, 11 of 96, 10 of 120, 1 of 182 | 18, 30 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 10 | 8 of 36, 7 of 24, 4 of 42, 3 of 18 | 5, 17 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 8 of 36, 5 of 24, 4 of 42, 3 of 18 | 5, 15 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 10 | 8 of 36, 7 of 24, 4 of 42, 2 of 18 | 5, 17 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 8 of 36, 5 of 24, 4 of 42, 3 of 18 | 5, 15 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 9 | 7 of 36, 1 of 48, 0 of 18 | 6, 5 |
| sg13g2_mux2_1 | S__A01_A10 | 8 | 7 | 3 of 36, 0 of 12, 0 of 0 | 3, 0 |
| sg13g2_xnor2_1 | A__B0 | 10 | 10 | 7 of 36, 4 of 24, 2 of 14, 0 of 46 | 6, 10 |
| sg13g2_xnor2_1 | A__B1 | 8 | 9 | 5 of 36, 2 of 24, 0 of 14, 0 of 0 | 3, 5 |
| sg13g2_xnor2_1 | B__A0 | 11 | 10 | 10 of 36, 6 of 24, 6 of 14, 1 of 62 | 9, 17 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 5 of 36, 2 of 24, 0 of 42, 0 of 0 | 4, 6 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 14 | 15 of 36, 11 of 120, 0 of 88 | 13, 21 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 16 | 15 of 36, 11 of 120, 2 of 88, 0 of 104 | 15, 23 |
| sg13g2_nor3_1 | C__A0_B0 | 18 | 16 | 15 of 36, 12 of 120, 9 of 110, 3 of 138 | 17, 31 |
| sg13g2_buf_8 | A | 9 | 7 | 7 of 36, 0 of 24 | 7, 0 |
| sg13g2_inv_1 | A | 16 | 17 | 15 of 36, 14 of 120, 14 of 132, 5 of 84 | 16, 38 |
| sg13g2_nand2_1 | A__B1 | 13 | 14 | 14 of 36, 11 of 96, 11 of 80, 4 of 24 | 12, 31 |
| sg13g2_nand2_1 | B__A1 | 16 | 12 | 13 of 36, 9 of 84, 7 of 20, 1 of 120 | 14, 24 |
