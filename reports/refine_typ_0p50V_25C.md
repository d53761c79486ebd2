# Grid refinement at typ_0p50V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 5974 grid points. The grid file is 67060 bytes.

The base slews are the header's times 35.3, the ratio of the mean inv_1 fan-out-of-four delay here (2756.7 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 38.38, cell_fall 32.31, rise_transition 14.99, fall_transition 23.83).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2106 | 0 |
| sg13g2_a221oi_1 | 7289 | 0 |
| sg13g2_mux2_1 | 1121 | 0 |
| sg13g2_xnor2_1 | 1215 | 0 |
| sg13g2_nor3_1 | 1259 | 0 |
| sg13g2_buf_8 | 108 | 0 |
| sg13g2_inv_1 | 535 | 0 |
| sg13g2_nand2_1 | 901 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 11 | 7 of 36, 7 of 48, 5 of 48, 0 of 20 | 6, 16 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 15 | 9 of 36, 9 of 96, 7 of 58, 0 of 46 | 7, 24 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 13 | 15 of 36, 10 of 108, 8 of 22, 1 of 66 | 13, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 13 | 15 of 36, 10 of 108, 8 of 22, 1 of 88 | 14, 26 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 12 | 14 of 36, 10 of 96, 8 of 22, 1 of 62 | 13, 25 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 12 | 7 of 36, 5 of 72, 2 of 18, 0 of 38 | 6, 12 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 13 | 7 of 36, 7 of 72, 1 of 54, 0 of 20 | 6, 14 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 11 | 6 of 36, 6 of 60, 1 of 34, 0 of 20 | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 5 of 36, 5 of 36, 2 of 16, 0 of 16 | 5, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 10 | 5 of 36, 5 of 48, 0 of 32, 0 of 0 | 3, 9 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 10 | 6 of 36, 5 of 48, 0 of 32, 0 of 0 | 4, 9 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 12 | 7 of 36, 7 of 60, 1 of 34, 0 of 38 | 7, 13 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 12 | 7 of 36, 8 of 72, 0 of 54, 0 of 0 | 6, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 12 | 7 of 36, 8 of 72, 0 of 54, 0 of 0 | 6, 14 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 11 | 7 of 36, 6 of 60, 0 of 52, 0 of 0 | 6, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 9 | 5 of 36, 5 of 36, 2 of 16, 0 of 32 | 5, 8 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 5 of 36, 5 of 48, 3 of 16, 0 of 36 | 5, 9 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 13 | 10 of 36, 11 of 60, 5 of 84, 1 of 68 | 11, 21 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 12 | 11 of 36, 12 of 72, 6 of 88, 1 of 26 | 12, 23 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 12 | 11 of 36, 12 of 72, 3 of 88, 1 of 26 | 11, 21 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 12 | 11 of 36, 12 of 72, 6 of 88, 1 of 26 | 12, 23 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 13 | 11 of 36, 11 of 60, 6 of 84, 1 of 108 | 14, 22 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 13 | 11 of 36, 11 of 60, 3 of 84, 1 of 68 | 11, 20 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 14 | 12 | 11 of 36, 12 of 72, 3 of 88, 1 of 26 | 11, 21 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 13 | 11 of 36, 11 of 60, 3 of 84, 1 of 68 | 11, 20 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 13 | 12 | 11 of 36, 11 of 60, 3 of 84, 3 of 24 | 10, 20 |
| sg13g2_mux2_1 | A0__A10_S0 | 8 | 9 | 6 of 36, 7 of 24, 0 of 14, 0 of 0 | 1, 13 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 11 | 5 of 36, 7 of 12, 9 of 66, 5 of 18 | 3, 20 |
| sg13g2_mux2_1 | A1__A00_S1 | 8 | 9 | 6 of 36, 7 of 24, 0 of 14, 0 of 0 | 1, 13 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 11 | 5 of 36, 7 of 12, 9 of 66, 5 of 18 | 3, 20 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 8 | 3 of 36, 0 of 36 | 2, 3 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 12 | 13 | 8 of 36, 7 of 72, 5 of 72, 0 of 22 | 8, 18 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 3 of 36, 2 of 24, 2 of 14, 0 of 46 | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 12 | 13 | 11 of 36, 9 of 96, 5 of 20, 0 of 42 | 9, 22 |
| sg13g2_xnor2_1 | B__A1 | 10 | 10 | 3 of 36, 3 of 12, 2 of 26, 0 of 46 | 3, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 11 | 10 of 36, 9 of 84, 1 of 22, 1 of 22 | 8, 16 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 13 | 12 of 36, 10 of 84, 3 of 58, 0 of 88 | 13, 19 |
| sg13g2_nor3_1 | C__A0_B0 | 15 | 12 | 12 of 36, 10 of 60, 6 of 50, 1 of 98 | 14, 21 |
| sg13g2_buf_8 | A | 8 | 7 | 2 of 36, 0 of 12 | 2, 0 |
| sg13g2_inv_1 | A | 16 | 13 | 15 of 36, 14 of 96, 14 of 116, 5 of 30 | 15, 36 |
| sg13g2_nand2_1 | A__B1 | 15 | 14 | 16 of 36, 11 of 132, 9 of 24, 1 of 72 | 15, 30 |
| sg13g2_nand2_1 | B__A1 | 13 | 12 | 15 of 36, 10 of 96, 6 of 22, 2 of 42 | 13, 23 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 33:25.19 of wall time and 2314 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
