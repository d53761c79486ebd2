# Grid refinement at typ_1p20V_25C

Made by `make refine` in the working tree of commit 6061e5e, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 5737 grid points. The grid file is 73817 bytes.

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1609 | 0 |
| sg13g2_a221oi_1 | 7288 | 0 |
| sg13g2_mux2_1 | 1198 | 0 |
| sg13g2_xnor2_1 | 910 | 0 |
| sg13g2_nor3_1 | 1259 | 0 |
| sg13g2_buf_8 | 85 | 0 |
| sg13g2_inv_1 | 522 | 0 |
| sg13g2_nand2_1 | 1093 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 10 | 5 of 36, 4 of 12, 4 of 12, 0 of 76 | 4, 12 |
| sg13g2_o21ai_1 | A2__A10_B11 | 11 | 11 | 5 of 36, 8 of 12, 6 of 66, 1 of 36 | 4, 18 |
| sg13g2_o21ai_1 | B1__A10_A21 | 12 | 11 | 6 of 36, 10 of 24, 10 of 84, 0 of 22 | 5, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 13 | 11 | 6 of 36, 8 of 24, 9 of 56, 0 of 72 | 6, 22 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 12 | 7 of 36, 10 of 48, 10 of 80, 0 of 22 | 5, 27 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 10 | 10 | 5 of 36, 4 of 12, 3 of 12, 0 of 60 | 3, 11 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 10 | 5 of 36, 4 of 12, 3 of 12, 0 of 60 | 3, 11 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 12 | 9 | 5 of 36, 5 of 12, 1 of 68, 0 of 16 | 5, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 4 of 36, 4 of 12, 0 of 54 | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 4 of 36, 4 of 12, 0 of 54 | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 9 | 4 of 36, 4 of 12, 0 of 68 | 4, 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 12 | 10 | 5 of 36, 6 of 12, 4 of 26, 0 of 78 | 5, 14 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 12 | 10 | 5 of 36, 6 of 12, 4 of 26, 0 of 78 | 5, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 10 | 5 of 36, 6 of 12, 4 of 26, 0 of 78 | 5, 14 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 5 of 36, 4 of 12, 3 of 26, 1 of 62 | 4, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 5 of 36, 4 of 12, 3 of 26, 1 of 62 | 4, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 5 of 36, 4 of 12, 3 of 26, 1 of 62 | 4, 12 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 13 | 13 | 8 of 36, 10 of 60, 9 of 86, 0 of 44 | 7, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 13 | 14 | 9 of 36, 10 of 72, 9 of 92, 0 of 46 | 8, 28 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 14 | 14 | 9 of 36, 10 of 72, 9 of 92, 0 of 70 | 9, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 13 | 14 | 9 of 36, 10 of 72, 9 of 92, 0 of 46 | 8, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 14 | 9 of 36, 10 of 72, 10 of 72, 0 of 68 | 8, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 14 | 9 of 36, 10 of 72, 9 of 92, 0 of 70 | 9, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 14 | 14 | 9 of 36, 10 of 72, 9 of 92, 0 of 70 | 9, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 14 | 9 of 36, 10 of 72, 9 of 92, 0 of 70 | 9, 28 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 14 | 9 of 36, 10 of 72, 8 of 92, 0 of 94 | 10, 27 |
| sg13g2_mux2_1 | A0__A10_S0 | 7 | 10 | 6 of 36, 6 of 12, 5 of 12, 0 of 12 | 0, 17 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 10 | 6 of 36, 5 of 12, 4 of 26, 1 of 30 | 2, 15 |
| sg13g2_mux2_1 | A1__A00_S1 | 7 | 10 | 6 of 36, 6 of 12, 5 of 12, 0 of 12 | 0, 17 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 10 | 6 of 36, 5 of 12, 4 of 26, 1 of 30 | 2, 15 |
| sg13g2_mux2_1 | S__A00_A11 | 11 | 10 | 6 of 36, 4 of 12, 2 of 40, 0 of 48 | 4, 12 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 4 of 36, 0 of 36, 0 of 0, 0 of 0 | 2, 4 |
| sg13g2_xnor2_1 | A__B0 | 10 | 10 | 4 of 36, 4 of 12, 3 of 12, 1 of 60 | 3, 11 |
| sg13g2_xnor2_1 | A__B1 | 9 | 10 | 3 of 36, 2 of 12, 1 of 26, 0 of 30 | 2, 6 |
| sg13g2_xnor2_1 | B__A0 | 11 | 11 | 5 of 36, 6 of 12, 6 of 38, 0 of 68 | 4, 16 |
| sg13g2_xnor2_1 | B__A1 | 9 | 9 | 4 of 36, 3 of 12, 0 of 40, 0 of 0 | 2, 7 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 10 | 6 of 36, 6 of 24, 5 of 14, 0 of 94 | 6, 16 |
| sg13g2_nor3_1 | B__A0_C0 | 14 | 13 | 8 of 36, 9 of 60, 3 of 68, 0 of 86 | 8, 19 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 14 | 9 of 36, 10 of 72, 10 of 72, 0 of 92 | 9, 29 |
| sg13g2_buf_8 | A | 7 | 7 | 0 of 36 | 0, 0 |
| sg13g2_inv_1 | A | 14 | 15 | 12 of 36, 11 of 96, 12 of 102, 3 of 50 | 11, 35 |
| sg13g2_nand2_1 | A__B1 | 12 | 15 | 12 of 36, 10 of 96, 10 of 80, 1 of 22 | 9, 32 |
| sg13g2_nand2_1 | B__A1 | 20 | 13 | 8 of 36, 10 of 60, 8 of 86, 0 of 198 | 14, 26 |

The changes in the working tree at that time were a Makefile rule for a missing grid file, documents, the pending list and a new test, none of which the refinement reads. The run took 32:17.89 of wall time and 2002 CPU seconds (user and system, from /usr/bin/time) on 8 cores, with all seven corners refined at once (three jobs each).
