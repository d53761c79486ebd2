# Grid refinement at typ_0p40V_25C

Made by `make refine` in the working tree of commit 55f664d, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 7457 grid points. The grid file is 63417 bytes.

The mean inv_1 fan-out-of-four delay here is 18285.7 ps against 78.2 ps at nominal. The base slews are the header's times 234, that ratio rounded to three figures, from 4.3524 ns to 586.732 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 1.33 ns and the last 698 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 269.4, cell_fall 200.3, rise_transition 96.17, fall_transition 182.6).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 3151 | 0 |
| sg13g2_a221oi_1 | 8515 | 0 |
| sg13g2_mux2_1 | 1416 | 0 |
| sg13g2_xnor2_1 | 1384 | 0 |
| sg13g2_nor3_1 | 1581 | 0 |
| sg13g2_buf_8 | 254 | 0 |
| sg13g2_inv_1 | 756 | 0 |
| sg13g2_nand2_1 | 1568 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 12 | 12 | 13 of 36, 8 of 72, 5 of 54, 0 of 22 | 13, 19 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 12 | 14 of 36, 10 of 84, 8 of 38, 1 of 42 | 15, 23 |
| sg13g2_o21ai_1 | B1__A10_A21 | 20 | 16 | 18 of 36, 16 of 108, 14 of 208, 1 of 90 | 24, 39 |
| sg13g2_o21ai_1 | B1__A11_A20 | 20 | 16 | 18 of 36, 16 of 108, 13 of 208, 1 of 90 | 25, 38 |
| sg13g2_o21ai_1 | B1__A11_A21 | 20 | 16 | 18 of 36, 16 of 108, 13 of 208, 1 of 90 | 25, 38 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 9 | 9 of 36, 7 of 36, 0 of 44, 0 of 0 | 11, 8 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 9 | 8 of 36, 7 of 36, 0 of 44, 0 of 0 | 10, 8 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 8 of 36, 6 of 36, 1 of 30, 0 of 16 | 10, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 12 | 10 | 9 of 36, 7 of 48, 0 of 64, 0 of 0 | 11, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 12 | 10 | 8 of 36, 6 of 48, 1 of 50, 0 of 18 | 10, 9 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 10 | 8 of 36, 6 of 48, 0 of 50, 0 of 0 | 9, 9 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 11 | 10 of 36, 9 of 48, 1 of 64, 1 of 40 | 13, 13 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 10 of 36, 8 of 60, 2 of 34, 0 of 56 | 13, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 11 | 10 of 36, 8 of 60, 1 of 34, 0 of 38 | 12, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 13 | 10 | 10 of 36, 8 of 48, 0 of 78 | 13, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 12 | 11 | 10 of 36, 7 of 60, 0 of 68 | 12, 11 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 12 | 11 | 10 of 36, 7 of 60, 0 of 68 | 12, 11 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 17 | 12 | 14 of 36, 13 of 60, 10 of 116, 0 of 68 | 19, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 17 | 12 | 14 of 36, 13 of 60, 10 of 116, 0 of 68 | 19, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 18 | 12 | 14 of 36, 13 of 60, 7 of 116, 0 of 88 | 20, 24 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 17 | 12 | 14 of 36, 13 of 60, 10 of 116, 0 of 68 | 19, 27 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 13 | 14 of 36, 14 of 60, 10 of 136, 0 of 72 | 20, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 18 | 13 | 14 of 36, 13 of 72, 7 of 124, 0 of 94 | 20, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 18 | 12 | 14 of 36, 13 of 60, 7 of 116, 0 of 88 | 20, 24 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 18 | 13 | 14 of 36, 13 of 72, 7 of 124, 0 of 94 | 20, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 17 | 13 | 14 of 36, 12 of 84, 6 of 94, 0 of 92 | 19, 24 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 10 | 7 of 36, 9 of 48, 10 of 32, 0 of 20 | 5, 25 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 7 of 36, 9 of 48, 9 of 18, 3 of 18 | 4, 24 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 7 of 36, 9 of 48, 10 of 32, 0 of 20 | 5, 25 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 7 of 36, 9 of 48, 9 of 18, 3 of 18 | 4, 24 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 9 | 5 of 36, 1 of 36, 0 of 30 | 5, 4 |
| sg13g2_mux2_1 | S__A01_A10 | 8 | 7 | 3 of 36, 0 of 12, 0 of 0 | 3, 0 |
| sg13g2_xnor2_1 | A__B0 | 14 | 12 | 13 of 36, 9 of 72, 7 of 72, 0 of 44 | 16, 21 |
| sg13g2_xnor2_1 | A__B1 | 11 | 10 | 3 of 36, 3 of 36, 2 of 16, 0 of 48 | 4, 8 |
| sg13g2_xnor2_1 | B__A0 | 14 | 13 | 14 of 36, 11 of 72, 7 of 76, 1 of 66 | 17, 23 |
| sg13g2_xnor2_1 | B__A1 | 10 | 10 | 3 of 36, 5 of 24, 1 of 28, 0 of 32 | 4, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 15 | 12 | 13 of 36, 11 of 84, 4 of 60, 0 of 64 | 16, 21 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 14 | 13 of 36, 13 of 72, 4 of 128, 1 of 50 | 17, 22 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 15 | 15 of 36, 14 of 84, 9 of 152, 1 of 54 | 20, 29 |
| sg13g2_buf_8 | A | 13 | 8 | 10 of 36, 2 of 36, 1 of 42, 0 of 14 | 13, 2 |
| sg13g2_inv_1 | A | 20 | 15 | 19 of 36, 18 of 84, 17 of 222, 11 of 62 | 28, 41 |
| sg13g2_nand2_1 | A__B1 | 21 | 16 | 18 of 36, 19 of 96, 17 of 240, 1 of 92 | 28, 42 |
| sg13g2_nand2_1 | B__A1 | 18 | 16 | 18 of 36, 17 of 84, 9 of 212, 2 of 60 | 25, 33 |
