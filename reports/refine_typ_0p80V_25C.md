# Grid refinement at typ_0p80V_25C

Made by `make refine` in commit 8787d4b, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6681 grid points. The grid file is 70748 bytes.

The base slews are the header's times 2.97, the ratio of the mean inv_1 fan-out-of-four delay here (232.1 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2.977, cell_fall 2.962, rise_transition 2.307, fall_transition 2.494).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 419 | 0 |
| sg13g2_nand2_1 | 741 | 0 |
| sg13g2_nor3_1 | 1103 | 0 |
| sg13g2_o21ai_1 | 1470 | 0 |
| sg13g2_a221oi_1 | 5953 | 0 |
| sg13g2_mux2_1 | 958 | 0 |
| sg13g2_xnor2_1 | 664 | 0 |
| sg13g2_buf_8 | 96 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 15 | 16 | 11 of 36, 12 of 42, 13 of 30, 4 of 28 | 9, 36 |
| sg13g2_nand2_1 | A__B1 | 13 | 16 | 12 of 36, 11 of 44, 11 of 28, 1 of 22 | 9, 34 |
| sg13g2_nand2_1 | B__A1 | 17 | 13 | 9 of 36, 9 of 32, 8 of 18, 0 of 28 | 10, 26 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 15 | 11 of 36, 10 of 42, 1 of 20, 0 of 4 | 7, 22 |
| sg13g2_nor3_1 | B__A0_C0 | 14 | 16 | 11 of 36, 10 of 42, 2 of 20, 0 of 8 | 8, 23 |
| sg13g2_nor3_1 | C__A0_B0 | 17 | 16 | 11 of 36, 12 of 42, 8 of 30, 0 of 22 | 11, 31 |
| sg13g2_o21ai_1 | A1__A20_B11 | 9 | 10 | 4 of 36, 4 of 8, 2 of 8, 0 of 8 | 2, 10 |
| sg13g2_o21ai_1 | A2__A10_B11 | 11 | 10 | 5 of 36, 5 of 10, 4 of 10, 0 of 16 | 4, 14 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 16 | 10 of 36, 11 of 36, 12 of 28, 0 of 28 | 8, 33 |
| sg13g2_o21ai_1 | B1__A11_A20 | 12 | 15 | 10 of 36, 10 of 36, 10 of 24, 1 of 20 | 6, 30 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 15 | 9 of 36, 11 of 32, 12 of 28, 0 of 28 | 8, 32 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 9 | 11 | 5 of 36, 4 of 14, 1 of 8, 0 of 4 | 2, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 9 | 11 | 5 of 36, 4 of 14, 1 of 8, 0 of 4 | 2, 10 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 10 | 10 | 5 of 36, 5 of 14, 0 of 14, 0 of 0 | 3, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 8 | 9 | 4 of 36, 2 of 10, 0 of 4 | 1, 6 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 8 | 9 | 4 of 36, 3 of 10, 0 of 6 | 1, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 7 | 9 | 3 of 36, 2 of 6, 0 of 4 | 0, 5 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 10 | 12 | 7 of 36, 7 of 22, 1 of 14, 0 of 4 | 3, 15 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 13 | 7 of 36, 7 of 22, 2 of 14, 0 of 8 | 4, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 9 | 11 | 6 of 36, 6 of 20, 0 of 12, 0 of 0 | 2, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 8 | 10 | 4 of 36, 3 of 8, 1 of 6, 0 of 4 | 1, 8 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 8 | 10 | 4 of 36, 3 of 8, 1 of 6, 0 of 4 | 1, 8 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 9 | 10 | 4 of 36, 3 of 8, 1 of 8, 0 of 4 | 2, 8 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 16 | 11 of 36, 11 of 42, 10 of 24, 0 of 28 | 11, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 16 | 11 of 36, 11 of 42, 10 of 24, 0 of 28 | 11, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 18 | 16 | 11 of 36, 11 of 42, 10 of 24, 1 of 32 | 12, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 16 | 11 of 36, 11 of 42, 10 of 24, 0 of 28 | 11, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 16 | 11 of 36, 11 of 42, 10 of 24, 0 of 30 | 12, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 18 | 16 | 11 of 36, 11 of 42, 10 of 24, 1 of 32 | 12, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 18 | 16 | 11 of 36, 11 of 42, 10 of 24, 1 of 32 | 12, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 18 | 16 | 11 of 36, 11 of 42, 10 of 24, 1 of 32 | 12, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 18 | 16 | 10 of 36, 10 of 36, 9 of 26, 1 of 30 | 12, 29 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 10 | 6 of 36, 6 of 12, 4 of 16, 2 of 8 | 2, 16 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 4 of 12, 3 of 12, 2 of 6 | 2, 13 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 10 | 6 of 36, 6 of 12, 4 of 16, 1 of 8 | 2, 16 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 4 of 12, 3 of 12, 2 of 6 | 2, 13 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 9 | 4 of 36, 1 of 12, 0 of 2 | 2, 5 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 9 | 10 | 4 of 36, 3 of 8, 2 of 6, 0 of 8 | 2, 9 |
| sg13g2_xnor2_1 | A__B1 | 7 | 9 | 3 of 36, 3 of 6, 0 of 6, 0 of 0 | 0, 6 |
| sg13g2_xnor2_1 | B__A0 | 11 | 11 | 5 of 36, 6 of 10, 6 of 16, 0 of 18 | 4, 17 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 4 of 36, 3 of 8, 0 of 12, 0 of 0 | 3, 7 |
| sg13g2_buf_8 | A | 8 | 7 | 1 of 36, 0 of 2 | 1, 0 |

The pin jobs of this run started from the working tree just before commit 8787d4b and the stamp above was taken when they were merged. That commit differs from the tree they ran in by stricter input checks in mutad/scaling.py and mutad/grids.py and by tests, which change no simulated figure. The run took 24:28.61 of wall time and 1784 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with the six sweep corners refined at once (three jobs each).
