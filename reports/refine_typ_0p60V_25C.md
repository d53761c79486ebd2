# Grid refinement at typ_0p60V_25C

Made by `make refine` in commit 8787d4b, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6267 grid points. The grid file is 67639 bytes.

The base slews are the header's times 10.7, the ratio of the mean inv_1 fan-out-of-four delay here (839.4 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 11.13, cell_fall 10.37, rise_transition 5.24, fall_transition 7.576).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 400 | 0 |
| sg13g2_nand2_1 | 856 | 0 |
| sg13g2_nor3_1 | 903 | 0 |
| sg13g2_o21ai_1 | 1596 | 0 |
| sg13g2_a221oi_1 | 5289 | 0 |
| sg13g2_mux2_1 | 807 | 0 |
| sg13g2_xnor2_1 | 764 | 0 |
| sg13g2_buf_8 | 120 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 14 | 16 | 13 of 36, 11 of 48, 12 of 26, 3 of 28 | 12, 34 |
| sg13g2_nand2_1 | A__B1 | 16 | 17 | 15 of 36, 11 of 56, 10 of 28, 1 of 28 | 15, 36 |
| sg13g2_nand2_1 | B__A1 | 15 | 17 | 13 of 36, 10 of 48, 8 of 24, 0 of 22 | 12, 31 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 13 | 11 of 36, 9 of 36, 1 of 20, 0 of 4 | 10, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 12 | 13 | 11 of 36, 9 of 36, 1 of 20, 0 of 4 | 10, 18 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 15 | 12 of 36, 10 of 42, 5 of 22, 1 of 16 | 11, 25 |
| sg13g2_o21ai_1 | A1__A20_B11 | 7 | 10 | 4 of 36, 3 of 8, 2 of 6, 0 of 4 | 0, 9 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 14 | 7 of 36, 8 of 22, 7 of 20, 0 of 18 | 5, 22 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 17 | 12 of 36, 10 of 44, 8 of 24, 1 of 22 | 10, 30 |
| sg13g2_o21ai_1 | B1__A11_A20 | 14 | 17 | 12 of 36, 10 of 44, 7 of 24, 1 of 20 | 10, 29 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 17 | 11 of 36, 10 of 40, 8 of 24, 1 of 22 | 9, 29 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 11 | 6 of 36, 6 of 22, 0 of 14 | 5, 11 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 11 | 6 of 36, 7 of 22, 0 of 18 | 6, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 11 | 6 of 36, 7 of 22, 0 of 16 | 5, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 9 | 10 | 4 of 36, 3 of 14, 0 of 6 | 2, 7 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 9 | 10 | 4 of 36, 3 of 14, 0 of 6 | 2, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 8 | 9 | 3 of 36, 2 of 8, 0 of 4 | 1, 5 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 12 | 6 of 36, 7 of 20, 1 of 16, 0 of 4 | 5, 13 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 12 | 6 of 36, 7 of 20, 1 of 16, 0 of 4 | 5, 13 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 11 | 6 of 36, 8 of 22, 0 of 18, 0 of 0 | 5, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 9 | 10 | 5 of 36, 4 of 14, 0 of 10 | 2, 9 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 9 | 10 | 5 of 36, 4 of 14, 0 of 10 | 2, 9 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 8 | 10 | 4 of 36, 3 of 12, 0 of 6 | 1, 7 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 16 | 13 of 36, 10 of 46, 5 of 24, 1 of 16 | 11, 26 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 15 | 13 of 36, 10 of 46, 5 of 22, 1 of 16 | 12, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 13 | 14 | 13 of 36, 10 of 44, 3 of 22, 1 of 10 | 12, 22 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 15 | 13 of 36, 10 of 46, 5 of 22, 1 of 16 | 12, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 15 | 12 of 36, 10 of 42, 6 of 22, 1 of 20 | 12, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 13 | 14 | 12 of 36, 10 of 40, 3 of 22, 1 of 10 | 11, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 13 | 14 | 13 of 36, 10 of 44, 3 of 22, 1 of 10 | 12, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 13 | 14 | 12 of 36, 10 of 40, 3 of 22, 1 of 10 | 11, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 14 | 16 | 12 of 36, 10 of 42, 4 of 26, 0 of 12 | 11, 25 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 9 | 6 of 36, 3 of 14, 0 of 8, 0 of 0 | 2, 9 |
| sg13g2_mux2_1 | A0__A11_S0 | 8 | 10 | 6 of 36, 2 of 14, 2 of 4, 2 of 4 | 1, 10 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 9 | 6 of 36, 3 of 14, 0 of 8, 0 of 0 | 2, 9 |
| sg13g2_mux2_1 | A1__A01_S1 | 8 | 10 | 6 of 36, 2 of 14, 2 of 4, 2 of 4 | 1, 10 |
| sg13g2_mux2_1 | S__A00_A11 | 8 | 8 | 1 of 36, 0 of 4 | 1, 1 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 9 | 11 | 5 of 36, 5 of 14, 2 of 12, 0 of 4 | 2, 12 |
| sg13g2_xnor2_1 | A__B1 | 8 | 9 | 3 of 36, 2 of 8, 0 of 4, 0 of 0 | 1, 5 |
| sg13g2_xnor2_1 | B__A0 | 12 | 15 | 8 of 36, 8 of 26, 7 of 20, 0 of 18 | 6, 23 |
| sg13g2_xnor2_1 | B__A1 | 9 | 9 | 4 of 36, 3 of 10, 0 of 8, 0 of 0 | 2, 7 |
| sg13g2_buf_8 | A | 9 | 8 | 2 of 36, 1 of 4, 0 of 4 | 3, 1 |

The pin jobs of this run started from the working tree just before commit 8787d4b and the stamp above was taken when they were merged. That commit differs from the tree they ran in by stricter input checks in mutad/scaling.py and mutad/grids.py and by tests, which change no simulated figure. The run took 23:06.04 of wall time and 1734 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with the six sweep corners refined at once (three jobs each).
