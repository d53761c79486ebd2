# Grid refinement at typ_0p80V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 6742 grid points. The grid file is 70814 bytes.

The base slews are the header's times 2.97, the ratio of the mean inv_1 fan-out-of-four delay here (232.1 ps) to nominal (78.2 ps), rounded to three figures. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2.977, cell_fall 2.962, rise_transition 2.307, fall_transition 2.494).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2123 | 0 |
| sg13g2_a221oi_1 | 8718 | 0 |
| sg13g2_mux2_1 | 1134 | 0 |
| sg13g2_xnor2_1 | 842 | 0 |
| sg13g2_nor3_1 | 1659 | 0 |
| sg13g2_buf_8 | 106 | 0 |
| sg13g2_inv_1 | 597 | 0 |
| sg13g2_nand2_1 | 1102 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 9 | 10 | 4 of 36, 4 of 12, 2 of 12, 0 of 44 | 2, 10 |
| sg13g2_o21ai_1 | A2__A10_B11 | 12 | 11 | 5 of 36, 6 of 12, 5 of 38, 1 of 86 | 5, 16 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 16 | 10 of 36, 11 of 108, 12 of 84, 0 of 74 | 8, 33 |
| sg13g2_o21ai_1 | B1__A11_A20 | 13 | 15 | 10 of 36, 10 of 108, 11 of 62, 1 of 48 | 7, 31 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 15 | 9 of 36, 11 of 96, 12 of 80, 0 of 72 | 8, 32 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 9 | 11 | 5 of 36, 4 of 36, 1 of 14, 0 of 32 | 2, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 9 | 11 | 5 of 36, 4 of 36, 1 of 14, 0 of 32 | 2, 10 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 10 | 10 | 5 of 36, 5 of 36, 0 of 46, 0 of 0 | 3, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 8 | 9 | 4 of 36, 2 of 24, 0 of 14 | 1, 6 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 8 | 9 | 4 of 36, 3 of 24, 0 of 14 | 1, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 7 | 9 | 3 of 36, 2 of 12, 0 of 12 | 0, 5 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 10 | 12 | 7 of 36, 7 of 60, 1 of 16, 0 of 36 | 3, 15 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 13 | 7 of 36, 7 of 60, 2 of 16, 0 of 72 | 4, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 11 | 6 of 36, 7 of 60, 0 of 34, 0 of 0 | 3, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 8 | 10 | 4 of 36, 3 of 12, 1 of 12, 0 of 28 | 1, 8 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 8 | 10 | 4 of 36, 3 of 12, 1 of 12, 0 of 28 | 1, 8 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 9 | 10 | 4 of 36, 3 of 12, 1 of 26, 0 of 30 | 2, 8 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 16 | 11 of 36, 11 of 132, 10 of 46, 0 of 126 | 11, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 16 | 11 of 36, 11 of 132, 10 of 46, 0 of 126 | 11, 32 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 18 | 16 | 11 of 36, 11 of 132, 10 of 46, 1 of 178 | 12, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 16 | 11 of 36, 11 of 132, 10 of 46, 0 of 126 | 11, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 16 | 11 of 36, 11 of 132, 10 of 46, 0 of 152 | 12, 32 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 18 | 16 | 11 of 36, 11 of 132, 10 of 46, 1 of 178 | 12, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 18 | 16 | 11 of 36, 11 of 132, 10 of 46, 1 of 178 | 12, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 18 | 16 | 11 of 36, 11 of 132, 10 of 46, 1 of 178 | 12, 32 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 18 | 16 | 10 of 36, 10 of 108, 9 of 62, 1 of 200 | 12, 28 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 10 | 6 of 36, 6 of 12, 3 of 40, 2 of 16 | 2, 15 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 4 of 12, 3 of 40, 2 of 16 | 2, 13 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 10 | 6 of 36, 6 of 12, 4 of 40, 1 of 16 | 2, 16 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 4 of 12, 3 of 40, 2 of 16 | 2, 13 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 9 | 4 of 36, 1 of 36, 0 of 16 | 2, 5 |
| sg13g2_mux2_1 | S__A01_A10 | 7 | 7 | 0 of 36, 0 of 0, 0 of 0 | 0, 0 |
| sg13g2_xnor2_1 | A__B0 | 9 | 10 | 4 of 36, 3 of 12, 2 of 12, 0 of 44 | 2, 9 |
| sg13g2_xnor2_1 | A__B1 | 7 | 9 | 3 of 36, 3 of 12, 0 of 12, 0 of 0 | 0, 6 |
| sg13g2_xnor2_1 | B__A0 | 11 | 11 | 5 of 36, 6 of 12, 6 of 38, 1 of 68 | 4, 17 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 4 of 36, 3 of 12, 0 of 54, 0 of 0 | 3, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 15 | 11 of 36, 10 of 132, 1 of 22, 1 of 48 | 7, 22 |
| sg13g2_nor3_1 | B__A0_C0 | 14 | 16 | 11 of 36, 10 of 132, 2 of 22, 1 of 96 | 8, 23 |
| sg13g2_nor3_1 | C__A0_B0 | 17 | 16 | 11 of 36, 12 of 132, 8 of 92, 0 of 110 | 11, 31 |
| sg13g2_buf_8 | A | 8 | 7 | 1 of 36, 0 of 12 | 1, 0 |
| sg13g2_inv_1 | A | 15 | 16 | 11 of 36, 12 of 132, 13 of 92, 4 of 54 | 9, 36 |
| sg13g2_nand2_1 | A__B1 | 13 | 16 | 11 of 36, 11 of 120, 11 of 88, 1 of 24 | 8, 33 |
| sg13g2_nand2_1 | B__A1 | 18 | 13 | 9 of 36, 9 of 96, 8 of 20, 0 of 174 | 11, 25 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 37:53.70 of wall time and 2476 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
