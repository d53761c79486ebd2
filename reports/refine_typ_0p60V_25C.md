# Grid refinement at typ_0p60V_25C

Made by `make refine` in the working tree of commit 55f664d, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6760 grid points. The grid file is 67979 bytes.

The mean inv_1 fan-out-of-four delay here is 839.4 ps against 78.2 ps at nominal. The base slews are the header's times 10.7, that ratio rounded to three figures, from 0.19902 ns to 26.8292 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.0849 ns and the last 31.9 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 11.13, cell_fall 10.37, rise_transition 5.24, fall_transition 7.576).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2279 | 0 |
| sg13g2_a221oi_1 | 8487 | 0 |
| sg13g2_mux2_1 | 1081 | 0 |
| sg13g2_xnor2_1 | 1128 | 0 |
| sg13g2_nor3_1 | 1466 | 0 |
| sg13g2_buf_8 | 174 | 0 |
| sg13g2_inv_1 | 561 | 0 |
| sg13g2_nand2_1 | 1314 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 8 | 10 | 6 of 36, 4 of 24, 2 of 14, 0 of 14 | 3, 10 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 13 | 8 of 36, 8 of 48, 7 of 48, 0 of 76 | 7, 21 |
| sg13g2_o21ai_1 | B1__A10_A21 | 15 | 15 | 13 of 36, 10 of 96, 9 of 80, 1 of 96 | 13, 30 |
| sg13g2_o21ai_1 | B1__A11_A20 | 16 | 15 | 13 of 36, 10 of 96, 9 of 80, 1 of 120 | 14, 30 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 15 | 12 of 36, 10 of 96, 8 of 60, 3 of 92 | 11, 28 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 10 | 7 of 36, 6 of 60, 0 of 50 | 6, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 10 | 7 of 36, 7 of 60, 0 of 50 | 7, 11 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 10 | 7 of 36, 7 of 60, 0 of 34 | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 11 | 10 | 6 of 36, 4 of 60, 1 of 18, 0 of 18 | 5, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 11 | 10 | 6 of 36, 4 of 60, 1 of 18, 0 of 18 | 5, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 10 | 6 of 36, 3 of 60, 0 of 18, 0 of 0 | 4, 7 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 12 | 8 of 36, 7 of 60, 1 of 34, 0 of 38 | 8, 13 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 12 | 8 of 36, 7 of 60, 1 of 34, 0 of 38 | 8, 13 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 7 of 36, 8 of 60, 0 of 34, 0 of 0 | 7, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 10 | 10 | 7 of 36, 5 of 48, 0 of 32, 0 of 0 | 5, 10 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 10 | 10 | 7 of 36, 5 of 48, 0 of 32, 0 of 0 | 5, 10 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 11 | 7 of 36, 4 of 60, 1 of 18, 0 of 36 | 5, 10 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 15 | 13 of 36, 11 of 84, 7 of 114, 0 of 100 | 15, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 14 | 13 of 36, 11 of 84, 7 of 94, 0 of 96 | 16, 26 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 14 | 13 of 36, 11 of 84, 5 of 94, 0 of 96 | 16, 24 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 14 | 13 of 36, 11 of 84, 7 of 94, 0 of 96 | 16, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 15 | 14 of 36, 11 of 96, 8 of 100, 0 of 124 | 18, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 15 | 14 of 36, 11 of 96, 5 of 100, 0 of 100 | 17, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 14 | 13 of 36, 11 of 84, 5 of 94, 0 of 96 | 16, 24 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 15 | 14 of 36, 11 of 96, 5 of 100, 0 of 100 | 17, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 15 | 14 of 36, 10 of 96, 6 of 80, 0 of 120 | 16, 26 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 9 | 6 of 36, 3 of 24, 0 of 28, 0 of 0 | 2, 9 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 11 | 7 of 36, 3 of 48, 7 of 16, 2 of 16 | 2, 17 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 9 | 6 of 36, 3 of 24, 0 of 28, 0 of 0 | 2, 9 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 11 | 7 of 36, 3 of 48, 7 of 16, 2 of 16 | 2, 17 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 8 | 2 of 36, 0 of 36 | 2, 2 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 10 | 11 | 8 of 36, 6 of 48, 3 of 32, 0 of 18 | 6, 14 |
| sg13g2_xnor2_1 | A__B1 | 9 | 10 | 3 of 36, 2 of 24, 1 of 14, 0 of 30 | 2, 6 |
| sg13g2_xnor2_1 | B__A0 | 12 | 14 | 10 of 36, 8 of 60, 7 of 50, 0 of 80 | 9, 22 |
| sg13g2_xnor2_1 | B__A1 | 10 | 10 | 4 of 36, 3 of 24, 1 of 28, 0 of 32 | 3, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 12 | 11 of 36, 9 of 72, 2 of 36, 1 of 60 | 12, 17 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 13 | 12 of 36, 11 of 72, 2 of 90, 0 of 68 | 15, 19 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 15 | 13 of 36, 11 of 96, 6 of 100, 0 of 100 | 15, 26 |
| sg13g2_buf_8 | A | 10 | 8 | 3 of 36, 1 of 24, 0 of 28 | 4, 1 |
| sg13g2_inv_1 | A | 15 | 15 | 15 of 36, 12 of 120, 12 of 88, 4 of 52 | 14, 37 |
| sg13g2_nand2_1 | A__B1 | 16 | 16 | 16 of 36, 10 of 108, 10 of 62, 3 of 148 | 17, 33 |
| sg13g2_nand2_1 | B__A1 | 17 | 16 | 14 of 36, 10 of 108, 9 of 84, 0 of 152 | 16, 30 |
