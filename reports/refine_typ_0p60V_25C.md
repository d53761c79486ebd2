# Grid refinement at typ_0p60V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6420 grid points. The grid file is 67734 bytes.

The base slews are the header's times 10.7, the ratio of the mean inv_1 fan-out-of-four delay here (839.4 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 11.13, cell_fall 10.37, rise_transition 5.24, fall_transition 7.576).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2506 | 0 |
| sg13g2_a221oi_1 | 7492 | 0 |
| sg13g2_mux2_1 | 963 | 0 |
| sg13g2_xnor2_1 | 1020 | 0 |
| sg13g2_nor3_1 | 1405 | 0 |
| sg13g2_buf_8 | 150 | 0 |
| sg13g2_inv_1 | 549 | 0 |
| sg13g2_nand2_1 | 1302 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 7 | 10 | 4 of 36, 3 of 12, 2 of 12, 0 of 12 | 0, 9 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 14 | 7 of 36, 8 of 60, 7 of 50, 0 of 80 | 5, 22 |
| sg13g2_o21ai_1 | B1__A10_A21 | 15 | 17 | 12 of 36, 10 of 120, 9 of 64, 1 of 128 | 11, 31 |
| sg13g2_o21ai_1 | B1__A11_A20 | 16 | 17 | 12 of 36, 10 of 120, 9 of 64, 1 of 156 | 12, 31 |
| sg13g2_o21ai_1 | B1__A11_A21 | 15 | 17 | 11 of 36, 10 of 120, 9 of 64, 1 of 128 | 10, 30 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 11 | 6 of 36, 6 of 72, 0 of 54 | 5, 11 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 11 | 6 of 36, 7 of 72, 0 of 54 | 6, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 11 | 6 of 36, 7 of 72, 0 of 36 | 5, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 10 | 4 of 36, 3 of 48, 1 of 16, 0 of 18 | 3, 7 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 10 | 4 of 36, 3 of 48, 1 of 16, 0 of 18 | 3, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 9 | 10 | 4 of 36, 2 of 48, 0 of 16, 0 of 0 | 2, 6 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 12 | 6 of 36, 7 of 60, 1 of 34, 0 of 38 | 5, 13 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 13 | 7 of 36, 7 of 72, 1 of 36, 0 of 40 | 6, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 11 | 6 of 36, 8 of 72, 0 of 36, 0 of 0 | 5, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 9 | 10 | 5 of 36, 4 of 36, 0 of 30, 0 of 0 | 2, 9 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 9 | 10 | 5 of 36, 4 of 36, 0 of 30, 0 of 0 | 2, 9 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 10 | 11 | 5 of 36, 3 of 48, 1 of 16, 0 of 34 | 3, 9 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 15 | 13 of 36, 10 of 96, 5 of 60, 1 of 92 | 12, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 14 | 13 of 36, 10 of 96, 5 of 40, 1 of 88 | 13, 24 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 13 | 14 | 13 of 36, 10 of 96, 3 of 40, 1 of 66 | 12, 22 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 14 | 13 of 36, 10 of 96, 5 of 40, 1 of 88 | 13, 24 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 14 | 12 of 36, 10 of 96, 6 of 40, 1 of 110 | 13, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 13 | 15 | 13 of 36, 10 of 108, 3 of 42, 1 of 68 | 12, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 13 | 14 | 13 of 36, 10 of 96, 3 of 40, 1 of 66 | 12, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 13 | 15 | 13 of 36, 10 of 108, 3 of 42, 1 of 68 | 12, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 13 | 16 | 13 of 36, 10 of 108, 3 of 62, 1 of 70 | 11, 24 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 9 | 6 of 36, 3 of 24, 0 of 28, 0 of 0 | 2, 9 |
| sg13g2_mux2_1 | A0__A11_S0 | 8 | 10 | 6 of 36, 2 of 24, 6 of 14, 2 of 14 | 1, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 9 | 6 of 36, 3 of 24, 0 of 28, 0 of 0 | 2, 9 |
| sg13g2_mux2_1 | A1__A01_S1 | 8 | 10 | 6 of 36, 2 of 24, 6 of 14, 2 of 14 | 1, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 8 | 8 | 1 of 36, 0 of 24 | 1, 1 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 9 | 11 | 5 of 36, 5 of 36, 2 of 30, 0 of 16 | 2, 12 |
| sg13g2_xnor2_1 | A__B1 | 8 | 9 | 3 of 36, 2 of 24, 0 of 14, 0 of 0 | 1, 5 |
| sg13g2_xnor2_1 | B__A0 | 12 | 15 | 8 of 36, 8 of 72, 7 of 52, 0 of 84 | 6, 23 |
| sg13g2_xnor2_1 | B__A1 | 9 | 9 | 4 of 36, 3 of 24, 0 of 28, 0 of 0 | 2, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 13 | 11 of 36, 9 of 84, 2 of 38, 0 of 64 | 11, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 14 | 13 | 11 of 36, 10 of 84, 2 of 58, 0 of 66 | 12, 20 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 16 | 12 of 36, 10 of 120, 5 of 44, 1 of 96 | 11, 26 |
| sg13g2_buf_8 | A | 9 | 8 | 2 of 36, 1 of 12, 0 of 26 | 3, 1 |
| sg13g2_inv_1 | A | 14 | 16 | 14 of 36, 12 of 132, 12 of 92, 3 of 26 | 11, 37 |
| sg13g2_nand2_1 | A__B1 | 16 | 17 | 15 of 36, 11 of 120, 10 of 88, 1 of 132 | 15, 36 |
| sg13g2_nand2_1 | B__A1 | 15 | 17 | 14 of 36, 10 of 120, 8 of 64, 1 of 128 | 13, 32 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 34:25.71 of wall time and 2352 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
