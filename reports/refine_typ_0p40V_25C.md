# Grid refinement at typ_0p40V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6316 grid points. The grid file is 62869 bytes.

The base slews are the header's times 234, the ratio of the mean inv_1 fan-out-of-four delay here (18285.7 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 269.4, cell_fall 200.3, rise_transition 96.17, fall_transition 182.6).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2543 | 0 |
| sg13g2_a221oi_1 | 7355 | 0 |
| sg13g2_mux2_1 | 1269 | 0 |
| sg13g2_xnor2_1 | 1129 | 0 |
| sg13g2_nor3_1 | 1333 | 0 |
| sg13g2_buf_8 | 194 | 0 |
| sg13g2_inv_1 | 643 | 0 |
| sg13g2_nand2_1 | 1251 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 12 | 11 | 10 of 36, 8 of 60, 5 of 50, 0 of 22 | 9, 18 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 11 | 11 of 36, 10 of 72, 8 of 36, 0 of 40 | 11, 22 |
| sg13g2_o21ai_1 | B1__A10_A21 | 17 | 13 | 16 of 36, 14 of 84, 12 of 130, 3 of 52 | 17, 34 |
| sg13g2_o21ai_1 | B1__A11_A20 | 19 | 14 | 16 of 36, 15 of 84, 12 of 168, 3 of 80 | 20, 35 |
| sg13g2_o21ai_1 | B1__A11_A21 | 18 | 13 | 16 of 36, 14 of 84, 12 of 146, 1 of 54 | 19, 33 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 10 | 8 of 36, 7 of 48, 0 of 48, 0 of 0 | 9, 9 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 9 | 6 of 36, 7 of 36, 0 of 44, 0 of 0 | 7, 8 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 6 of 36, 6 of 36, 1 of 30, 0 of 16 | 7, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 11 | 9 | 8 of 36, 6 of 48, 0 of 32, 0 of 0 | 8, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 11 | 9 | 7 of 36, 5 of 48, 1 of 18, 0 of 16 | 7, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 9 | 7 of 36, 5 of 48, 0 of 18, 0 of 0 | 7, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 9 of 36, 8 of 60, 0 of 34 | 10, 12 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 10 | 8 of 36, 8 of 60, 0 of 34 | 9, 12 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 8 of 36, 8 of 60, 0 of 34 | 8, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 12 | 10 | 10 of 36, 7 of 60, 0 of 50 | 12, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 9 of 36, 6 of 60, 0 of 34 | 9, 10 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 9 of 36, 6 of 60, 0 of 34 | 9, 10 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 12 | 11 of 36, 13 of 60, 10 of 116, 1 of 48 | 15, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 12 | 11 of 36, 13 of 60, 10 of 116, 1 of 48 | 15, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 11 | 11 of 36, 12 of 60, 6 of 82, 1 of 62 | 14, 22 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 12 | 11 of 36, 13 of 60, 10 of 116, 1 of 48 | 15, 27 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 12 | 11 of 36, 13 of 60, 10 of 116, 1 of 48 | 15, 27 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 12 | 11 of 36, 13 of 60, 5 of 116, 1 of 48 | 14, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 11 | 11 of 36, 12 of 60, 6 of 82, 1 of 62 | 14, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 12 | 11 of 36, 13 of 60, 5 of 116, 1 of 48 | 14, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 13 | 11 of 36, 13 of 72, 5 of 124, 1 of 50 | 14, 23 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 10 | 6 of 36, 8 of 36, 9 of 30, 0 of 18 | 3, 23 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 8 of 36, 8 of 16, 3 of 16 | 2, 22 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 10 | 6 of 36, 8 of 36, 9 of 30, 0 of 18 | 3, 23 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 8 of 36, 8 of 16, 3 of 16 | 2, 22 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 9 | 3 of 36, 2 of 24, 0 of 42 | 3, 5 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 12 | 11 | 12 of 36, 8 of 72, 5 of 36, 0 of 22 | 13, 18 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 3 of 36, 2 of 24, 2 of 14, 0 of 46 | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 13 | 11 | 13 of 36, 9 of 72, 6 of 20, 0 of 56 | 13, 20 |
| sg13g2_xnor2_1 | B__A1 | 9 | 10 | 3 of 36, 4 of 12, 1 of 26, 0 of 30 | 3, 6 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 10 | 11 of 36, 10 of 72, 3 of 22, 0 of 54 | 13, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 12 | 11 of 36, 12 of 60, 4 of 102, 1 of 66 | 15, 20 |
| sg13g2_nor3_1 | C__A0_B0 | 15 | 13 | 12 of 36, 13 of 72, 9 of 124, 2 of 28 | 15, 27 |
| sg13g2_buf_8 | A | 11 | 8 | 5 of 36, 1 of 48, 0 of 14 | 6, 1 |
| sg13g2_inv_1 | A | 18 | 14 | 17 of 36, 16 of 84, 16 of 184, 10 of 34 | 23, 38 |
| sg13g2_nand2_1 | A__B1 | 18 | 15 | 17 of 36, 16 of 108, 15 of 186, 3 of 34 | 21, 40 |
| sg13g2_nand2_1 | B__A1 | 17 | 13 | 18 of 36, 13 of 84, 8 of 114, 2 of 72 | 21, 29 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 33:31.06 of wall time and 2303 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
