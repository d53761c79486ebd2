# Grid refinement at typ_0p30V_25C

Made by `make refine` in commit 8787d4b, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 8096 grid points. The grid file is 85529 bytes.

The base slews are the header's times 2480, the ratio of the mean inv_1 fan-out-of-four delay here (193776.4 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2797, cell_fall 2177, rise_transition 1126, fall_transition 2942).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 682 | 0 |
| sg13g2_nand2_1 | 1113 | 0 |
| sg13g2_nor3_1 | 1163 | 0 |
| sg13g2_o21ai_1 | 2614 | 0 |
| sg13g2_a221oi_1 | 6706 | 0 |
| sg13g2_mux2_1 | 1290 | 0 |
| sg13g2_xnor2_1 | 1055 | 0 |
| sg13g2_buf_8 | 230 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 23 | 17 | 23 of 36, 21 of 82, 21 of 76, 18 of 48 | 35, 51 |
| sg13g2_nand2_1 | A__B1 | 20 | 16 | 21 of 36, 17 of 76, 18 of 54, 6 of 40 | 29, 45 |
| sg13g2_nand2_1 | B__A1 | 20 | 15 | 21 of 36, 14 of 76, 16 of 38, 2 of 40 | 29, 40 |
| sg13g2_nor3_1 | A__B0_C0 | 15 | 13 | 15 of 36, 10 of 52, 5 of 22, 0 of 16 | 19, 23 |
| sg13g2_nor3_1 | B__A0_C0 | 14 | 14 | 14 of 36, 11 of 48, 7 of 30, 0 of 16 | 17, 26 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 16 | 15 of 36, 12 of 50, 14 of 38, 2 of 32 | 19, 35 |
| sg13g2_o21ai_1 | A1__A20_B11 | 15 | 13 | 16 of 36, 10 of 56, 4 of 22, 0 of 14 | 18, 21 |
| sg13g2_o21ai_1 | A2__A10_B11 | 16 | 13 | 17 of 36, 11 of 60, 9 of 26, 0 of 22 | 19, 28 |
| sg13g2_o21ai_1 | B1__A10_A21 | 22 | 16 | 22 of 36, 18 of 80, 20 of 62, 2 of 44 | 30, 49 |
| sg13g2_o21ai_1 | B1__A11_A20 | 22 | 16 | 22 of 36, 18 of 80, 20 of 62, 1 of 44 | 28, 49 |
| sg13g2_o21ai_1 | B1__A11_A21 | 22 | 16 | 22 of 36, 19 of 74, 20 of 66, 1 of 44 | 31, 48 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 12 | 12 of 36, 7 of 42, 2 of 16, 0 of 4 | 13, 16 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 13 | 12 of 36, 7 of 46, 2 of 16, 0 of 4 | 13, 16 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 14 | 13 | 12 of 36, 7 of 46, 2 of 16, 0 of 8 | 15, 15 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 14 | 10 | 12 of 36, 7 of 32, 2 of 16, 0 of 8 | 15, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 13 | 11 | 12 of 36, 6 of 36, 2 of 12, 0 of 8 | 14, 12 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 9 | 11 of 36, 5 of 30, 0 of 10, 0 of 0 | 11, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 12 | 14 of 36, 10 of 50, 5 of 20, 0 of 12 | 15, 24 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 12 | 13 | 13 of 36, 9 of 50, 4 of 18, 0 of 8 | 13, 23 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 13 | 13 | 12 of 36, 8 of 46, 4 of 16, 0 of 12 | 14, 21 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 14 | 10 | 13 of 36, 9 of 36, 4 of 18, 0 of 12 | 15, 18 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 14 | 12 | 12 of 36, 8 of 40, 4 of 18, 0 of 12 | 15, 18 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 15 | 11 | 12 of 36, 7 of 36, 3 of 16, 0 of 12 | 16, 15 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 16 | 18 of 36, 11 of 66, 12 of 26, 4 of 28 | 18, 34 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 15 | 16 of 36, 11 of 54, 12 of 30, 4 of 28 | 18, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 13 | 15 | 15 of 36, 10 of 50, 8 of 28, 1 of 20 | 17, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 15 | 16 of 36, 11 of 54, 13 of 32, 3 of 30 | 19, 33 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 14 | 13 of 36, 10 of 42, 11 of 28, 3 of 26 | 15, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 14 | 14 of 36, 10 of 46, 8 of 28, 1 of 22 | 17, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 13 | 15 | 15 of 36, 10 of 50, 8 of 28, 1 of 20 | 17, 26 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 14 | 14 of 36, 10 of 46, 8 of 28, 1 of 22 | 17, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 13 | 13 of 36, 11 of 44, 7 of 30, 2 of 18 | 16, 25 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 10 | 7 of 36, 9 of 20, 6 of 18, 2 of 12 | 4, 21 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 7 of 36, 9 of 20, 8 of 18, 1 of 16 | 4, 23 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 10 | 7 of 36, 9 of 20, 6 of 18, 2 of 12 | 4, 21 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 7 of 36, 9 of 20, 8 of 18, 1 of 16 | 4, 23 |
| sg13g2_mux2_1 | S__A00_A11 | 13 | 10 | 4 of 36, 5 of 12, 1 of 16, 0 of 4 | 6, 10 |
| sg13g2_mux2_1 | S__A01_A10 | 12 | 9 | 6 of 36, 1 of 20, 0 of 4, 0 of 0 | 5, 7 |
| sg13g2_xnor2_1 | A__B0 | 13 | 12 | 16 of 36, 9 of 48, 5 of 20, 0 of 12 | 17, 21 |
| sg13g2_xnor2_1 | A__B1 | 11 | 10 | 3 of 36, 5 of 10, 1 of 12, 0 of 4 | 4, 9 |
| sg13g2_xnor2_1 | B__A0 | 15 | 14 | 17 of 36, 10 of 62, 11 of 20, 2 of 28 | 19, 31 |
| sg13g2_xnor2_1 | B__A1 | 11 | 9 | 4 of 36, 4 of 12, 0 of 12, 0 of 0 | 4, 8 |
| sg13g2_buf_8 | A | 13 | 10 | 14 of 36, 2 of 46, 0 of 4 | 16, 3 |

The pin jobs of this run started from the working tree just before commit 8787d4b and the stamp above was taken when they were merged. That commit differs from the tree they ran in by stricter input checks in mutad/scaling.py and mutad/grids.py and by tests, which change no simulated figure. The run took 23:26.57 of wall time and 1986 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with the six sweep corners refined at once (three jobs each).
