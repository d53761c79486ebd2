# Grid refinement at typ_1p20V_25C

Made by `make refine` in the working tree of commit a08e4bb, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 5625 grid points. The grid file is 73729 bytes.

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 374 | 0 |
| sg13g2_nand2_1 | 725 | 0 |
| sg13g2_nor3_1 | 852 | 0 |
| sg13g2_o21ai_1 | 1206 | 0 |
| sg13g2_a221oi_1 | 5151 | 0 |
| sg13g2_mux2_1 | 1034 | 0 |
| sg13g2_xnor2_1 | 680 | 0 |
| sg13g2_buf_8 | 85 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 14 | 15 | 12 of 36, 11 of 42, 12 of 32, 3 of 26 | 11, 35 |
| sg13g2_nand2_1 | A__B1 | 12 | 15 | 12 of 36, 10 of 42, 10 of 26, 1 of 20 | 9, 32 |
| sg13g2_nand2_1 | B__A1 | 20 | 13 | 8 of 36, 10 of 24, 8 of 30, 0 of 32 | 14, 26 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 10 | 6 of 36, 6 of 14, 4 of 12, 0 of 16 | 5, 16 |
| sg13g2_nor3_1 | B__A0_C0 | 14 | 13 | 8 of 36, 9 of 24, 3 of 24, 0 of 12 | 8, 19 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 14 | 9 of 36, 10 of 28, 10 of 28, 0 of 26 | 9, 29 |
| sg13g2_o21ai_1 | A1__A20_B11 | 10 | 10 | 5 of 36, 4 of 10, 3 of 8, 0 of 12 | 3, 12 |
| sg13g2_o21ai_1 | A2__A10_B11 | 10 | 11 | 5 of 36, 7 of 10, 6 of 22, 1 of 14 | 3, 18 |
| sg13g2_o21ai_1 | B1__A10_A21 | 12 | 11 | 6 of 36, 10 of 14, 10 of 34, 0 of 20 | 5, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 12 | 11 | 6 of 36, 8 of 14, 8 of 24, 0 of 20 | 5, 22 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 12 | 7 of 36, 10 of 20, 10 of 30, 0 of 20 | 5, 27 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 9 | 10 | 5 of 36, 4 of 10, 2 of 8, 0 of 8 | 2, 11 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 9 | 10 | 5 of 36, 4 of 10, 2 of 8, 0 of 8 | 2, 11 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 5 of 36, 5 of 10, 0 of 18, 0 of 0 | 4, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 4 of 36, 4 of 8, 0 of 14 | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 4 of 36, 4 of 8, 0 of 14 | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 9 | 4 of 36, 4 of 8, 0 of 16 | 4, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 5 of 36, 5 of 10, 4 of 10, 0 of 16 | 4, 14 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 10 | 5 of 36, 5 of 10, 4 of 10, 0 of 16 | 4, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 5 of 36, 5 of 10, 4 of 10, 0 of 16 | 4, 14 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 5 of 36, 4 of 10, 3 of 10, 0 of 12 | 4, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 5 of 36, 4 of 10, 3 of 10, 0 of 12 | 4, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 5 of 36, 4 of 10, 3 of 10, 0 of 12 | 4, 12 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 13 | 13 | 8 of 36, 10 of 24, 9 of 30, 0 of 20 | 7, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 13 | 14 | 9 of 36, 10 of 28, 9 of 30, 0 of 20 | 8, 28 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 14 | 9 of 36, 10 of 28, 9 of 30, 0 of 22 | 9, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 13 | 14 | 9 of 36, 10 of 28, 9 of 30, 0 of 20 | 8, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 14 | 9 of 36, 10 of 28, 10 of 28, 0 of 24 | 8, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 14 | 9 of 36, 10 of 28, 9 of 30, 0 of 22 | 9, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 14 | 14 | 9 of 36, 10 of 28, 9 of 30, 0 of 22 | 9, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 14 | 9 of 36, 10 of 28, 9 of 30, 0 of 22 | 9, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 14 | 9 of 36, 10 of 28, 8 of 30, 0 of 22 | 10, 27 |
| sg13g2_mux2_1 | A0__A10_S0 | 7 | 10 | 6 of 36, 6 of 12, 5 of 12, 0 of 10 | 0, 17 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 5 of 12, 4 of 12, 1 of 10 | 2, 15 |
| sg13g2_mux2_1 | A1__A00_S1 | 7 | 10 | 6 of 36, 6 of 12, 5 of 12, 0 of 10 | 0, 17 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 5 of 12, 4 of 12, 1 of 10 | 2, 15 |
| sg13g2_mux2_1 | S__A00_A11 | 11 | 10 | 6 of 36, 4 of 12, 2 of 12, 0 of 8 | 4, 12 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 4 of 36, 0 of 12, 0 of 0, 0 of 0 | 2, 4 |
| sg13g2_xnor2_1 | A__B0 | 10 | 10 | 4 of 36, 4 of 8, 3 of 8, 0 of 12 | 3, 11 |
| sg13g2_xnor2_1 | A__B1 | 9 | 10 | 3 of 36, 2 of 6, 1 of 6, 0 of 4 | 2, 6 |
| sg13g2_xnor2_1 | B__A0 | 10 | 11 | 5 of 36, 6 of 10, 5 of 16, 0 of 14 | 3, 16 |
| sg13g2_xnor2_1 | B__A1 | 9 | 9 | 4 of 36, 3 of 8, 0 of 10, 0 of 0 | 2, 7 |
| sg13g2_buf_8 | A | 7 | 7 | 0 of 36 | 0, 0 |
