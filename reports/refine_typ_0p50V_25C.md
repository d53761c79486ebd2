# Grid refinement at typ_0p50V_25C

Made by `make refine` in commit 8787d4b, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 5779 grid points. The grid file is 66971 bytes.

The base slews are the header's times 35.3, the ratio of the mean inv_1 fan-out-of-four delay here (2756.7 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 38.38, cell_fall 32.31, rise_transition 14.99, fall_transition 23.83).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 427 | 0 |
| sg13g2_nand2_1 | 683 | 0 |
| sg13g2_nor3_1 | 830 | 0 |
| sg13g2_o21ai_1 | 1577 | 0 |
| sg13g2_a221oi_1 | 5061 | 0 |
| sg13g2_mux2_1 | 923 | 0 |
| sg13g2_xnor2_1 | 911 | 0 |
| sg13g2_buf_8 | 100 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 16 | 14 | 15 of 36, 14 of 52, 14 of 42, 5 of 28 | 15, 37 |
| sg13g2_nand2_1 | A__B1 | 14 | 14 | 16 of 36, 11 of 62, 8 of 22, 1 of 18 | 14, 31 |
| sg13g2_nand2_1 | B__A1 | 13 | 12 | 15 of 36, 10 of 50, 6 of 20, 1 of 12 | 13, 23 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 11 | 10 of 36, 9 of 34, 1 of 18, 0 of 2 | 8, 16 |
| sg13g2_nor3_1 | B__A0_C0 | 12 | 13 | 12 of 36, 9 of 38, 1 of 22, 0 of 4 | 10, 17 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 12 | 12 of 36, 9 of 34, 5 of 20, 0 of 18 | 13, 19 |
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 13 | 7 of 36, 7 of 24, 5 of 18, 0 of 10 | 6, 18 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 14 | 8 of 36, 9 of 28, 7 of 22, 0 of 14 | 6, 23 |
| sg13g2_o21ai_1 | B1__A10_A21 | 13 | 14 | 15 of 36, 10 of 54, 7 of 20, 1 of 16 | 12, 27 |
| sg13g2_o21ai_1 | B1__A11_A20 | 14 | 14 | 15 of 36, 10 of 54, 7 of 20, 1 of 18 | 13, 27 |
| sg13g2_o21ai_1 | B1__A11_A21 | 13 | 13 | 14 of 36, 10 of 48, 7 of 20, 1 of 16 | 12, 25 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 11 | 12 | 7 of 36, 5 of 24, 2 of 10, 0 of 4 | 6, 12 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 12 | 7 of 36, 6 of 24, 2 of 12, 0 of 4 | 6, 13 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 10 | 11 | 6 of 36, 5 of 20, 1 of 10, 0 of 2 | 5, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 5 of 36, 5 of 14, 2 of 10, 0 of 4 | 5, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 4 of 36, 5 of 10, 0 of 14, 0 of 0 | 4, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 10 | 9 | 5 of 36, 5 of 12, 0 of 14, 0 of 0 | 5, 7 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 12 | 7 of 36, 7 of 22, 2 of 16, 0 of 6 | 7, 14 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 12 | 7 of 36, 8 of 24, 0 of 20, 0 of 0 | 6, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 12 | 7 of 36, 8 of 24, 0 of 20, 0 of 0 | 6, 14 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 11 | 7 of 36, 5 of 24, 1 of 10, 0 of 2 | 5, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 10 | 9 | 5 of 36, 5 of 14, 1 of 10, 0 of 2 | 4, 8 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 10 | 10 | 4 of 36, 5 of 10, 2 of 14, 0 of 4 | 4, 8 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 13 | 13 | 10 of 36, 10 of 30, 4 of 28, 0 of 12 | 10, 19 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 13 | 13 | 11 of 36, 10 of 32, 5 of 28, 0 of 14 | 11, 20 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 13 | 12 | 11 of 36, 11 of 34, 2 of 30, 0 of 4 | 10, 19 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 13 | 12 | 11 of 36, 11 of 34, 5 of 30, 0 of 10 | 11, 21 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 13 | 11 of 36, 10 of 32, 5 of 28, 0 of 18 | 13, 20 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 13 | 13 | 11 of 36, 10 of 32, 2 of 28, 0 of 8 | 10, 18 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 13 | 12 | 11 of 36, 11 of 34, 2 of 30, 0 of 4 | 10, 19 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 13 | 13 | 11 of 36, 10 of 32, 2 of 28, 0 of 8 | 10, 18 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 12 | 12 | 11 of 36, 10 of 32, 3 of 28, 2 of 6 | 9, 19 |
| sg13g2_mux2_1 | A0__A10_S0 | 8 | 9 | 6 of 36, 7 of 14, 0 of 14, 0 of 0 | 1, 13 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 11 | 5 of 36, 6 of 10, 5 of 18, 3 of 10 | 2, 15 |
| sg13g2_mux2_1 | A1__A00_S1 | 8 | 9 | 6 of 36, 7 of 14, 0 of 14, 0 of 0 | 1, 13 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 11 | 5 of 36, 6 of 10, 5 of 18, 3 of 10 | 2, 15 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 8 | 3 of 36, 0 of 10 | 2, 3 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 12 | 13 | 8 of 36, 7 of 28, 5 of 20, 0 of 10 | 8, 18 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 3 of 36, 2 of 8, 2 of 4, 0 of 8 | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 12 | 15 | 10 of 36, 9 of 36, 5 of 22, 0 of 12 | 8, 23 |
| sg13g2_xnor2_1 | B__A1 | 10 | 10 | 3 of 36, 3 of 6, 2 of 8, 0 of 8 | 3, 8 |
| sg13g2_buf_8 | A | 8 | 7 | 2 of 36, 0 of 4 | 2, 0 |

The pin jobs of this run started from the working tree just before commit 8787d4b and the stamp above was taken when they were merged. That commit differs from the tree they ran in by stricter input checks in mutad/scaling.py and mutad/grids.py and by tests, which change no simulated figure. The run took 22:21.00 of wall time and 1752 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with the six sweep corners refined at once (three jobs each).
