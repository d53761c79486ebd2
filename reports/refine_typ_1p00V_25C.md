# Grid refinement at typ_1p00V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6088 grid points. The grid file is 73122 bytes.

The base slews are the header's times 1.51, the ratio of the mean inv_1 fan-out-of-four delay here (118.1 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.506, cell_fall 1.516, rise_transition 1.406, fall_transition 1.42).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1729 | 0 |
| sg13g2_a221oi_1 | 7808 | 0 |
| sg13g2_mux2_1 | 1168 | 0 |
| sg13g2_xnor2_1 | 1041 | 0 |
| sg13g2_nor3_1 | 1474 | 0 |
| sg13g2_buf_8 | 85 | 0 |
| sg13g2_inv_1 | 557 | 0 |
| sg13g2_nand2_1 | 981 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 12 | 11 | 5 of 36, 5 of 24, 2 of 56, 1 of 54 | 5, 12 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 11 | 5 of 36, 7 of 12, 8 of 52, 0 of 88 | 6, 19 |
| sg13g2_o21ai_1 | B1__A10_A21 | 12 | 11 | 6 of 36, 10 of 24, 10 of 84, 1 of 22 | 5, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 12 | 11 | 6 of 36, 9 of 24, 10 of 70, 2 of 38 | 5, 24 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 13 | 8 of 36, 10 of 60, 10 of 86, 1 of 22 | 6, 28 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 10 | 10 | 5 of 36, 5 of 12, 2 of 26, 0 of 46 | 3, 12 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 10 | 5 of 36, 5 of 12, 2 of 26, 1 of 46 | 3, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 12 | 10 | 5 of 36, 5 of 12, 1 of 68, 0 of 36 | 5, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 9 | 10 | 4 of 36, 3 of 12, 1 of 26, 0 of 30 | 2, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 9 | 10 | 4 of 36, 3 of 12, 1 of 26, 0 of 30 | 2, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 9 | 4 of 36, 3 of 12, 0 of 54, 0 of 0 | 3, 7 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 14 | 11 | 5 of 36, 6 of 12, 6 of 38, 0 of 122 | 7, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 5 of 36, 6 of 12, 5 of 38, 0 of 104 | 6, 15 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 10 | 5 of 36, 5 of 12, 3 of 12, 1 of 60 | 3, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 10 | 10 | 5 of 36, 4 of 12, 2 of 26, 0 of 46 | 3, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 10 | 10 | 5 of 36, 4 of 12, 2 of 26, 0 of 46 | 3, 11 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 10 | 10 | 4 of 36, 4 of 12, 2 of 26, 0 of 46 | 3, 10 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 14 | 9 of 36, 11 of 96, 11 of 80, 1 of 96 | 9, 31 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 14 | 9 of 36, 11 of 96, 11 of 80, 1 of 96 | 9, 31 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 13 | 9 of 36, 10 of 96, 10 of 40, 0 of 66 | 7, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 14 | 9 of 36, 11 of 96, 11 of 80, 1 of 96 | 9, 31 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 14 | 9 of 36, 11 of 96, 11 of 80, 1 of 96 | 9, 31 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 17 | 14 | 10 of 36, 11 of 120, 11 of 44, 0 of 120 | 10, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 14 | 13 | 9 of 36, 10 of 96, 10 of 40, 0 of 66 | 7, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 17 | 14 | 10 of 36, 11 of 120, 11 of 44, 0 of 120 | 10, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 13 | 13 | 9 of 36, 9 of 96, 10 of 20, 1 of 64 | 6, 27 |
| sg13g2_mux2_1 | A0__A10_S0 | 7 | 10 | 6 of 36, 6 of 12, 5 of 12, 2 of 12 | 0, 17 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 5 of 12, 3 of 40, 2 of 16 | 2, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 7 | 10 | 6 of 36, 6 of 12, 5 of 12, 2 of 12 | 0, 17 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 5 of 12, 3 of 40, 2 of 16 | 2, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 11 | 10 | 6 of 36, 1 of 48, 1 of 18, 0 of 34 | 4, 8 |
| sg13g2_mux2_1 | S__A01_A10 | 8 | 8 | 2 of 36, 0 of 24, 0 of 0, 0 of 0 | 1, 2 |
| sg13g2_xnor2_1 | A__B0 | 10 | 11 | 4 of 36, 5 of 12, 2 of 38, 0 of 50 | 3, 11 |
| sg13g2_xnor2_1 | A__B1 | 9 | 10 | 3 of 36, 2 of 12, 1 of 26, 0 of 30 | 2, 6 |
| sg13g2_xnor2_1 | B__A0 | 14 | 11 | 5 of 36, 7 of 12, 7 of 52, 0 of 106 | 7, 18 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 4 of 36, 3 of 12, 0 of 54, 0 of 0 | 3, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 13 | 9 of 36, 9 of 96, 3 of 20, 0 of 86 | 7, 20 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 13 | 9 of 36, 10 of 96, 3 of 40, 0 of 88 | 8, 22 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 14 | 10 of 36, 11 of 96, 10 of 80, 1 of 96 | 10, 31 |
| sg13g2_buf_8 | A | 7 | 7 | 0 of 36 | 0, 0 |
| sg13g2_inv_1 | A | 14 | 16 | 13 of 36, 12 of 120, 13 of 112, 5 of 26 | 11, 38 |
| sg13g2_nand2_1 | A__B1 | 12 | 14 | 9 of 36, 10 of 72, 10 of 92, 1 of 22 | 7, 29 |
| sg13g2_nand2_1 | B__A1 | 17 | 13 | 8 of 36, 10 of 60, 8 of 86, 0 of 132 | 11, 26 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 34:18.83 of wall time and 2291 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
