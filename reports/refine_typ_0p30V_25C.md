# Grid refinement at typ_0p30V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 8204 grid points. The grid file is 85677 bytes.

The base slews are the header's times 2480, the ratio of the mean inv_1 fan-out-of-four delay here (193776.4 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2797, cell_fall 2177, rise_transition 1126, fall_transition 2942).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 3691 | 0 |
| sg13g2_a221oi_1 | 9337 | 0 |
| sg13g2_mux2_1 | 1614 | 0 |
| sg13g2_xnor2_1 | 1338 | 0 |
| sg13g2_nor3_1 | 1623 | 0 |
| sg13g2_buf_8 | 294 | 0 |
| sg13g2_inv_1 | 986 | 0 |
| sg13g2_nand2_1 | 1575 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 15 | 13 | 16 of 36, 10 of 96, 4 of 40, 1 of 88 | 18, 21 |
| sg13g2_o21ai_1 | A2__A10_B11 | 17 | 13 | 17 of 36, 11 of 108, 9 of 62, 0 of 92 | 21, 28 |
| sg13g2_o21ai_1 | B1__A10_A21 | 22 | 16 | 22 of 36, 18 of 120, 20 of 236, 1 of 94 | 30, 49 |
| sg13g2_o21ai_1 | B1__A11_A20 | 22 | 16 | 22 of 36, 18 of 120, 20 of 236, 1 of 94 | 28, 49 |
| sg13g2_o21ai_1 | B1__A11_A21 | 22 | 16 | 22 of 36, 19 of 108, 20 of 246, 1 of 94 | 31, 48 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 13 | 12 | 12 of 36, 7 of 84, 3 of 38, 0 of 42 | 14, 16 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 13 | 12 of 36, 7 of 96, 2 of 40, 1 of 22 | 13, 16 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 14 | 13 | 12 of 36, 7 of 96, 2 of 40, 0 of 66 | 15, 15 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 14 | 10 | 12 of 36, 7 of 60, 2 of 34, 1 of 54 | 15, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 13 | 11 | 12 of 36, 6 of 72, 2 of 20, 0 of 56 | 14, 12 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 10 | 12 of 36, 5 of 72, 0 of 20, 0 of 0 | 12, 9 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 13 | 14 of 36, 10 of 108, 5 of 22, 0 of 44 | 15, 24 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 12 | 13 | 13 of 36, 9 of 108, 4 of 22, 0 of 22 | 13, 23 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 14 | 13 | 12 of 36, 9 of 96, 4 of 40, 0 of 66 | 15, 22 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 14 | 10 | 13 of 36, 9 of 72, 4 of 22, 0 of 54 | 15, 18 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 15 | 12 | 12 of 36, 9 of 84, 4 of 56, 0 of 64 | 16, 18 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 16 | 11 | 12 of 36, 7 of 72, 4 of 36, 0 of 94 | 17, 15 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 15 | 18 of 36, 11 of 108, 12 of 64, 5 of 72 | 18, 33 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 15 | 16 of 36, 11 of 96, 12 of 80, 4 of 72 | 18, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 15 | 15 of 36, 11 of 84, 9 of 96, 1 of 72 | 18, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 15 | 16 of 36, 11 of 96, 13 of 100, 3 of 76 | 19, 33 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 14 | 14 | 13 of 36, 11 of 72, 12 of 90, 4 of 70 | 16, 30 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 14 | 14 of 36, 11 of 72, 9 of 90, 2 of 70 | 17, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 14 | 15 | 15 of 36, 11 of 84, 9 of 96, 1 of 72 | 18, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 14 | 14 of 36, 11 of 72, 9 of 90, 2 of 70 | 17, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 13 | 13 of 36, 12 of 84, 8 of 94, 2 of 70 | 17, 27 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 10 | 7 of 36, 9 of 48, 6 of 18, 2 of 18 | 4, 21 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 7 of 36, 9 of 48, 8 of 18, 1 of 18 | 4, 23 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 10 | 7 of 36, 9 of 48, 6 of 18, 2 of 18 | 4, 21 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 7 of 36, 9 of 48, 8 of 18, 1 of 18 | 4, 23 |
| sg13g2_mux2_1 | S__A00_A11 | 14 | 10 | 4 of 36, 6 of 36, 1 of 72, 0 of 40 | 7, 10 |
| sg13g2_mux2_1 | S__A01_A10 | 12 | 9 | 6 of 36, 1 of 60, 0 of 34, 0 of 0 | 5, 7 |
| sg13g2_xnor2_1 | A__B0 | 13 | 11 | 16 of 36, 9 of 72, 5 of 36, 1 of 40 | 17, 20 |
| sg13g2_xnor2_1 | A__B1 | 11 | 10 | 3 of 36, 5 of 36, 1 of 30, 0 of 34 | 4, 9 |
| sg13g2_xnor2_1 | B__A0 | 15 | 13 | 17 of 36, 10 of 108, 11 of 22, 2 of 88 | 20, 29 |
| sg13g2_xnor2_1 | B__A1 | 11 | 9 | 4 of 36, 4 of 36, 0 of 44, 0 of 0 | 4, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 15 | 13 | 15 of 36, 10 of 96, 5 of 40, 1 of 88 | 19, 23 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 14 | 14 of 36, 11 of 96, 8 of 80, 0 of 72 | 18, 26 |
| sg13g2_nor3_1 | C__A0_B0 | 15 | 16 | 15 of 36, 12 of 96, 13 of 120, 3 of 78 | 18, 34 |
| sg13g2_buf_8 | A | 13 | 10 | 14 of 36, 2 of 96, 0 of 18 | 16, 3 |
| sg13g2_inv_1 | A | 23 | 17 | 23 of 36, 21 of 120, 21 of 256, 18 of 136 | 35, 51 |
| sg13g2_nand2_1 | A__B1 | 20 | 16 | 21 of 36, 17 of 120, 18 of 196, 6 of 90 | 29, 45 |
| sg13g2_nand2_1 | B__A1 | 20 | 15 | 21 of 36, 14 of 120, 16 of 132, 2 of 134 | 29, 39 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 35:18.81 of wall time and 2719 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
