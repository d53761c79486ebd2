# Grid refinement at typ_0p30V_25C

Made by `make refine` in the working tree of commit 55f664d, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 9674 grid points. The grid file is 86424 bytes.

The mean inv_1 fan-out-of-four delay here is 193776.4 ps against 78.2 ps at nominal. The base slews are the header's times 2480, that ratio rounded to three figures, from 46.128 ns to 6218.35 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 12.7 ns and the last 8180 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2797, cell_fall 2177, rise_transition 1126, fall_transition 2942).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 4105 | 0 |
| sg13g2_a221oi_1 | 11828 | 0 |
| sg13g2_mux2_1 | 1705 | 0 |
| sg13g2_xnor2_1 | 1954 | 0 |
| sg13g2_nor3_1 | 1802 | 0 |
| sg13g2_buf_8 | 356 | 0 |
| sg13g2_inv_1 | 1029 | 0 |
| sg13g2_nand2_1 | 1698 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 16 | 14 | 16 of 36, 13 of 72, 5 of 112, 1 of 96 | 22, 23 |
| sg13g2_o21ai_1 | A2__A10_B11 | 19 | 14 | 17 of 36, 14 of 84, 11 of 136, 0 of 124 | 25, 31 |
| sg13g2_o21ai_1 | B1__A10_A21 | 23 | 16 | 22 of 36, 21 of 108, 20 of 240, 3 of 132 | 33, 49 |
| sg13g2_o21ai_1 | B1__A11_A20 | 23 | 16 | 22 of 36, 21 of 108, 20 of 240, 3 of 132 | 32, 49 |
| sg13g2_o21ai_1 | B1__A11_A21 | 24 | 16 | 22 of 36, 22 of 96, 21 of 264, 4 of 136 | 34, 49 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 15 | 14 | 13 of 36, 10 of 72, 4 of 112, 0 of 72 | 20, 18 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 14 | 13 | 13 of 36, 9 of 72, 3 of 92, 1 of 46 | 18, 17 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 13 | 13 of 36, 9 of 72, 1 of 92, 0 of 24 | 16, 14 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 14 | 13 | 13 of 36, 10 of 60, 2 of 108, 1 of 46 | 19, 16 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 13 | 13 | 13 of 36, 8 of 72, 2 of 76, 0 of 44 | 17, 14 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 13 | 13 | 13 of 36, 7 of 72, 1 of 76, 0 of 44 | 16, 12 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 14 | 14 | 14 of 36, 13 of 84, 6 of 104, 1 of 48 | 18, 25 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 15 | 14 of 36, 11 of 108, 5 of 86, 1 of 24 | 16, 24 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 15 | 15 | 13 of 36, 11 of 96, 5 of 100, 0 of 76 | 18, 23 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 15 | 13 | 14 of 36, 12 of 72, 5 of 102, 0 of 68 | 19, 22 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 16 | 14 | 13 of 36, 11 of 84, 5 of 114, 0 of 74 | 19, 21 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 17 | 13 | 13 of 36, 9 of 72, 5 of 92, 0 of 112 | 20, 18 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 17 | 17 | 18 of 36, 16 of 96, 15 of 182, 4 of 88 | 25, 39 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 17 | 16 | 16 of 36, 16 of 72, 15 of 180, 4 of 86 | 25, 37 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 16 | 15 of 36, 15 of 60, 10 of 154, 1 of 104 | 24, 30 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 17 | 16 | 16 of 36, 16 of 72, 15 of 180, 4 of 86 | 25, 37 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 16 | 14 of 36, 16 of 60, 14 of 170, 3 of 108 | 24, 35 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 15 | 15 of 36, 14 of 60, 10 of 136, 2 of 100 | 22, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 16 | 15 of 36, 15 of 60, 10 of 154, 1 of 104 | 24, 30 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 15 | 15 of 36, 14 of 60, 10 of 136, 2 of 100 | 22, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 19 | 13 | 14 of 36, 15 of 60, 9 of 136, 1 of 116 | 23, 29 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 10 | 10 of 36, 9 of 48, 7 of 18, 2 of 34 | 8, 22 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 10 of 36, 9 of 48, 8 of 18, 2 of 18 | 7, 23 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 10 of 36, 9 of 48, 7 of 18, 2 of 34 | 8, 22 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 10 of 36, 9 of 48, 8 of 18, 2 of 18 | 7, 23 |
| sg13g2_mux2_1 | S__A00_A11 | 13 | 10 | 8 of 36, 6 of 36, 1 of 58, 0 of 38 | 10, 10 |
| sg13g2_mux2_1 | S__A01_A10 | 13 | 9 | 11 of 36, 1 of 72, 0 of 36, 0 of 0 | 11, 7 |
| sg13g2_xnor2_1 | A__B0 | 14 | 16 | 16 of 36, 14 of 72, 6 of 152, 2 of 52 | 22, 26 |
| sg13g2_xnor2_1 | A__B1 | 12 | 10 | 5 of 36, 5 of 36, 2 of 30, 0 of 50 | 7, 10 |
| sg13g2_xnor2_1 | B__A0 | 19 | 16 | 17 of 36, 15 of 96, 14 of 164, 1 of 140 | 28, 36 |
| sg13g2_xnor2_1 | B__A1 | 13 | 10 | 5 of 36, 5 of 36, 1 of 58, 0 of 38 | 7, 10 |
| sg13g2_nor3_1 | A__B0_C0 | 16 | 14 | 15 of 36, 13 of 72, 6 of 112, 1 of 96 | 22, 24 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 14 | 14 of 36, 14 of 72, 9 of 128, 1 of 74 | 21, 27 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 16 | 15 of 36, 15 of 72, 13 of 164, 2 of 82 | 23, 34 |
| sg13g2_buf_8 | A | 14 | 11 | 15 of 36, 3 of 96, 0 of 58 | 18, 4 |
| sg13g2_inv_1 | A | 24 | 17 | 23 of 36, 23 of 108, 20 of 264, 18 of 164 | 40, 50 |
| sg13g2_nand2_1 | A__B1 | 21 | 16 | 21 of 36, 19 of 108, 18 of 246, 8 of 66 | 32, 46 |
| sg13g2_nand2_1 | B__A1 | 21 | 16 | 21 of 36, 17 of 108, 15 of 210, 4 of 118 | 32, 40 |
