# Grid refinement at typ_0p50V_25C

Made by `make refine` in the working tree of commit 55f664d, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6379 grid points. The grid file is 67211 bytes.

The mean inv_1 fan-out-of-four delay here is 2756.7 ps against 78.2 ps at nominal. The base slews are the header's times 35.3, that ratio rounded to three figures, from 0.65658 ns to 88.5112 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.243 ns and the last 93.1 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 38.38, cell_fall 32.31, rise_transition 14.99, fall_transition 23.83).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2108 | 0 |
| sg13g2_a221oi_1 | 7774 | 0 |
| sg13g2_mux2_1 | 1337 | 0 |
| sg13g2_xnor2_1 | 1242 | 0 |
| sg13g2_nor3_1 | 1482 | 0 |
| sg13g2_buf_8 | 108 | 0 |
| sg13g2_inv_1 | 677 | 0 |
| sg13g2_nand2_1 | 875 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 11 | 8 of 36, 7 of 48, 5 of 48, 0 of 20 | 7, 16 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 15 | 9 of 36, 9 of 96, 7 of 58, 0 of 46 | 7, 24 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 13 | 15 of 36, 10 of 108, 8 of 42, 1 of 46 | 13, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 13 | 15 of 36, 10 of 108, 8 of 42, 1 of 68 | 14, 26 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 12 | 14 of 36, 10 of 96, 8 of 40, 1 of 44 | 13, 25 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 9 | 7 of 36, 5 of 48, 1 of 18, 0 of 16 | 6, 9 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 11 | 7 of 36, 7 of 48, 1 of 50, 0 of 20 | 6, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 6 of 36, 6 of 36, 1 of 30, 0 of 16 | 6, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 7 of 36, 5 of 36, 2 of 16, 0 of 16 | 7, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 11 | 7 of 36, 5 of 60, 0 of 34, 0 of 0 | 5, 10 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 11 | 7 of 36, 5 of 60, 0 of 34, 0 of 0 | 5, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 7 of 36, 7 of 36, 1 of 30, 0 of 34 | 7, 11 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 10 | 7 of 36, 8 of 48, 0 of 50, 0 of 0 | 6, 12 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 7 of 36, 8 of 48, 0 of 50, 0 of 0 | 6, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 7 of 36, 6 of 48, 0 of 50, 0 of 0 | 6, 10 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 6 of 36, 5 of 48, 2 of 16, 0 of 36 | 6, 9 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 11 | 7 of 36, 5 of 60, 3 of 16, 0 of 40 | 7, 10 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 14 | 11 of 36, 11 of 72, 5 of 90, 0 of 92 | 13, 22 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 15 | 13 | 12 of 36, 12 of 84, 6 of 94, 0 of 48 | 14, 24 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 13 | 12 of 36, 12 of 84, 4 of 94, 0 of 70 | 14, 23 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 13 | 12 of 36, 12 of 84, 6 of 94, 0 of 48 | 14, 24 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 14 | 13 of 36, 11 of 72, 6 of 90, 0 of 114 | 16, 23 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 14 | 13 of 36, 11 of 72, 4 of 90, 0 of 114 | 15, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 13 | 12 of 36, 12 of 84, 4 of 94, 0 of 70 | 14, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 14 | 13 of 36, 11 of 72, 4 of 90, 0 of 114 | 15, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 12 | 12 of 36, 11 of 60, 5 of 84, 2 of 64 | 13, 22 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 10 | 6 of 36, 7 of 24, 1 of 14, 0 of 30 | 2, 14 |
| sg13g2_mux2_1 | A0__A11_S0 | 11 | 12 | 6 of 36, 8 of 36, 10 of 76, 5 of 20 | 4, 23 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 10 | 6 of 36, 7 of 24, 1 of 14, 0 of 30 | 2, 14 |
| sg13g2_mux2_1 | A1__A01_S1 | 11 | 12 | 6 of 36, 8 of 36, 10 of 76, 5 of 20 | 4, 23 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 8 | 3 of 36, 0 of 36 | 2, 3 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 12 | 14 | 9 of 36, 7 of 84, 5 of 76, 0 of 22 | 9, 19 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 3 of 36, 2 of 24, 2 of 14, 0 of 46 | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 12 | 13 | 11 of 36, 9 of 96, 5 of 20, 0 of 42 | 9, 22 |
| sg13g2_xnor2_1 | B__A1 | 10 | 10 | 3 of 36, 3 of 12, 2 of 26, 0 of 46 | 3, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 13 | 12 of 36, 9 of 108, 1 of 22, 1 of 22 | 10, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 14 | 13 of 36, 10 of 96, 3 of 60, 1 of 94 | 14, 20 |
| sg13g2_nor3_1 | C__A0_B0 | 17 | 14 | 14 of 36, 11 of 72, 6 of 90, 0 of 136 | 18, 23 |
| sg13g2_buf_8 | A | 8 | 7 | 2 of 36, 0 of 12 | 2, 0 |
| sg13g2_inv_1 | A | 19 | 14 | 15 of 36, 15 of 96, 16 of 174, 3 of 58 | 19, 39 |
| sg13g2_nand2_1 | A__B1 | 14 | 12 | 16 of 36, 11 of 108, 8 of 24, 3 of 44 | 14, 27 |
| sg13g2_nand2_1 | B__A1 | 14 | 13 | 16 of 36, 10 of 108, 7 of 42, 0 of 46 | 15, 25 |
