# Grid refinement at typ_0p40V_25C

Made by `make refine` in commit 8787d4b, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6092 grid points. The grid file is 62706 bytes.

The base slews are the header's times 234, the ratio of the mean inv_1 fan-out-of-four delay here (18285.7 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 269.4, cell_fall 200.3, rise_transition 96.17, fall_transition 182.6).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 478 | 0 |
| sg13g2_nand2_1 | 880 | 0 |
| sg13g2_nor3_1 | 927 | 0 |
| sg13g2_o21ai_1 | 1850 | 0 |
| sg13g2_a221oi_1 | 5310 | 0 |
| sg13g2_mux2_1 | 1115 | 0 |
| sg13g2_xnor2_1 | 845 | 2 |
| sg13g2_buf_8 | 136 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 18 | 14 | 17 of 36, 16 of 50, 16 of 54, 9 of 32 | 23, 38 |
| sg13g2_nand2_1 | A__B1 | 18 | 15 | 17 of 36, 16 of 56, 15 of 50, 3 of 30 | 21, 40 |
| sg13g2_nand2_1 | B__A1 | 16 | 13 | 17 of 36, 13 of 48, 7 of 38, 2 of 16 | 19, 27 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 10 | 11 of 36, 10 of 32, 3 of 20, 0 of 10 | 12, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 12 | 11 of 36, 11 of 34, 5 of 30, 0 of 16 | 15, 21 |
| sg13g2_nor3_1 | C__A0_B0 | 13 | 13 | 12 of 36, 11 of 40, 7 of 30, 1 of 14 | 12, 24 |
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 11 | 10 of 36, 7 of 30, 6 of 16, 0 of 12 | 8, 18 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 11 | 11 of 36, 10 of 34, 7 of 22, 0 of 14 | 10, 22 |
| sg13g2_o21ai_1 | B1__A10_A21 | 17 | 13 | 16 of 36, 14 of 48, 12 of 42, 3 of 26 | 17, 34 |
| sg13g2_o21ai_1 | B1__A11_A20 | 19 | 14 | 16 of 36, 15 of 48, 12 of 48, 3 of 28 | 20, 35 |
| sg13g2_o21ai_1 | B1__A11_A21 | 18 | 13 | 16 of 36, 14 of 48, 12 of 44, 1 of 26 | 19, 33 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 10 | 9 | 7 of 36, 6 of 18, 0 of 14 | 7, 8 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 9 | 6 of 36, 6 of 16, 0 of 14 | 6, 8 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 10 | 9 | 6 of 36, 6 of 16, 0 of 14 | 6, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 8 of 36, 5 of 22, 0 of 10 | 7, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 7 of 36, 5 of 20, 0 of 10 | 6, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 9 | 7 of 36, 5 of 20, 0 of 10 | 7, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 9 of 36, 8 of 26, 0 of 18 | 10, 12 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 10 | 8 of 36, 8 of 26, 0 of 18 | 9, 12 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 8 of 36, 8 of 26, 0 of 18 | 8, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 12 | 10 | 10 of 36, 7 of 28, 0 of 18 | 11, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 9 of 36, 6 of 28, 0 of 14 | 9, 10 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 9 of 36, 6 of 28, 0 of 14 | 9, 10 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 12 | 11 of 36, 12 of 30, 9 of 36, 0 of 20 | 14, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 15 | 12 | 11 of 36, 12 of 30, 9 of 36, 0 of 20 | 13, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 15 | 12 | 11 of 36, 11 of 34, 5 of 30, 0 of 14 | 13, 21 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 12 | 11 of 36, 12 of 30, 9 of 36, 0 of 20 | 13, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 12 | 11 of 36, 12 of 30, 9 of 36, 0 of 20 | 13, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 12 | 11 of 36, 11 of 34, 5 of 30, 0 of 14 | 13, 21 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 12 | 11 of 36, 11 of 34, 5 of 30, 0 of 14 | 13, 21 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 12 | 11 of 36, 11 of 34, 5 of 30, 0 of 14 | 13, 21 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 13 | 11 of 36, 12 of 34, 4 of 36, 0 of 10 | 13, 21 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 10 | 6 of 36, 8 of 16, 9 of 18, 0 of 18 | 3, 23 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 8 of 16, 8 of 16, 3 of 16 | 2, 22 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 10 | 6 of 36, 8 of 16, 9 of 18, 0 of 18 | 3, 23 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 8 of 16, 8 of 16, 3 of 16 | 2, 22 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 9 | 3 of 36, 2 of 8, 0 of 8 | 3, 5 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 11 | 11 | 12 of 36, 7 of 36, 5 of 14, 0 of 10 | 12, 17 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 3 of 36, 2 of 8, 2 of 4, 0 of 8 | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 12 | 11 | 13 of 36, 9 of 38, 5 of 18, 0 of 12 | 12, 20 |
| sg13g2_xnor2_1 | B__A1 | 9 | 10 | 3 of 36, 4 of 6, 1 of 10, 0 of 4 | 3, 6 |
| sg13g2_buf_8 | A | 10 | 8 | 5 of 36, 0 of 14 | 5, 1 |

The pin jobs of this run started from the working tree just before commit 8787d4b and the stamp above was taken when they were merged. That commit differs from the tree they ran in by stricter input checks in mutad/scaling.py and mutad/grids.py and by tests, which change no simulated figure. The run took 22:31.44 of wall time and 1779 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with the six sweep corners refined at once (three jobs each).
