# Grid refinement at typ_1p20V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 5486 grid points. The grid file is 82115 bytes.

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1717 | 0 |
| sg13g2_a221oi_1 | 7158 | 0 |
| sg13g2_mux2_1 | 1384 | 0 |
| sg13g2_xnor2_1 | 1019 | 0 |
| sg13g2_nor3_1 | 1180 | 0 |
| sg13g2_buf_8 | 108 | 0 |
| sg13g2_inv_1 | 482 | 0 |
| sg13g2_nand2_1 | 988 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 10 | 6 of 36 (4 steep), 4 of 24 (2 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 4, 12 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 12 | 6 of 36 (6 steep), 7 of 24 (3 steep), 5 of 56 (0 steep), 1 of 54 (0 steep), 0 of 42 (0 steep) | 6, 19 |
| sg13g2_o21ai_1 | B1__A10_A21 | 12 | 12 | 6 of 36 (6 steep), 8 of 24 (2 steep), 8 of 42 (0 steep), 1 of 52 (0 steep), 0 of 40 (0 steep) | 5, 23 |
| sg13g2_o21ai_1 | B1__A11_A20 | 9 | 10 | 6 of 36 (3 steep), 7 of 24 (1 steep), 6 of 14 (0 steep), 0 of 30 (0 steep), 0 of 0 (0 steep) | 2, 19 |
| sg13g2_o21ai_1 | B1__A11_A21 | 13 | 12 | 6 of 36 (6 steep), 9 of 24 (1 steep), 9 of 56 (0 steep), 1 of 54 (0 steep), 0 of 42 (0 steep) | 6, 25 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 10 | 6 of 36 (5 steep), 6 of 12 (2 steep), 2 of 54 (0 steep), 0 of 50 (0 steep) | 5, 14 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 10 | 6 of 36 (5 steep), 6 of 12 (3 steep), 2 of 54 (0 steep), 0 of 50 (0 steep) | 5, 14 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 6 of 36 (5 steep), 5 of 12 (0 steep), 0 of 68 (0 steep), 0 of 0 (0 steep) | 4, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 6 of 36 (5 steep), 3 of 24 (0 steep), 0 of 42 (0 steep) | 3, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 11 | 9 | 6 of 36 (5 steep), 4 of 24 (0 steep), 0 of 56 (0 steep) | 4, 10 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 12 | 9 | 6 of 36 (5 steep), 4 of 24 (0 steep), 0 of 70 (0 steep) | 5, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 6 of 36 (4 steep), 5 of 24 (3 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 4, 14 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 11 | 10 | 6 of 36 (4 steep), 5 of 24 (3 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 4, 14 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 10 | 6 of 36 (4 steep), 5 of 24 (0 steep), 2 of 14 (0 steep), 0 of 46 (0 steep) | 3, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 10 | 10 | 6 of 36 (4 steep), 4 of 24 (1 steep), 1 of 28 (0 steep), 0 of 32 (0 steep) | 3, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 10 | 6 of 36 (4 steep), 4 of 24 (0 steep), 2 of 28 (0 steep), 0 of 48 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 10 | 10 | 6 of 36 (4 steep), 4 of 24 (0 steep), 1 of 28 (0 steep), 0 of 32 (0 steep) | 3, 11 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 13 | 11 | 6 of 36 (6 steep), 9 of 24 (2 steep), 9 of 56 (0 steep), 0 of 72 (0 steep), 0 of 0 (0 steep) | 6, 24 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 12 | 6 of 36 (6 steep), 9 of 24 (2 steep), 9 of 56 (0 steep), 1 of 72 (0 steep), 0 of 44 (0 steep) | 7, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 15 | 12 | 6 of 36 (5 steep), 9 of 24 (1 steep), 9 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 12 | 6 of 36 (6 steep), 9 of 24 (2 steep), 9 of 56 (0 steep), 1 of 72 (0 steep), 0 of 44 (0 steep) | 7, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 14 | 13 | 7 of 36 (6 steep), 9 of 48 (2 steep), 9 of 48 (0 steep), 1 of 78 (0 steep), 0 of 46 (0 steep) | 7, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 12 | 6 of 36 (5 steep), 9 of 24 (0 steep), 9 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 12 | 6 of 36 (5 steep), 9 of 24 (1 steep), 9 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 12 | 6 of 36 (5 steep), 9 of 24 (0 steep), 9 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 15 | 11 | 6 of 36 (5 steep), 9 of 24 (0 steep), 8 of 56 (0 steep), 0 of 108 (0 steep), 0 of 0 (0 steep) | 8, 23 |
| sg13g2_mux2_1 | A0__A10_S0 | 7 | 10 | 6 of 36 (5 steep), 6 of 12 (1 steep), 5 of 12 (0 steep), 0 of 12 (0 steep), 0 of 0 (0 steep) | 0, 17 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 11 | 6 of 36 (4 steep), 6 of 12 (0 steep), 4 of 12 (0 steep), 1 of 28 (0 steep), 0 of 32 (0 steep) | 2, 17 |
| sg13g2_mux2_1 | A1__A00_S1 | 7 | 10 | 6 of 36 (5 steep), 6 of 12 (1 steep), 5 of 12 (0 steep), 0 of 12 (0 steep), 0 of 0 (0 steep) | 0, 17 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 11 | 6 of 36 (4 steep), 6 of 12 (0 steep), 4 of 12 (0 steep), 1 of 28 (0 steep), 0 of 32 (0 steep) | 2, 17 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 10 | 6 of 36 (5 steep), 4 of 12 (2 steep), 1 of 40 (0 steep), 0 of 32 (0 steep) | 3, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 11 | 9 | 5 of 36 (6 steep), 1 of 48 (8 steep), 0 of 32 (0 steep), 0 of 0 (0 steep) | 4, 6 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 6 of 36 (4 steep), 4 of 24 (2 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 4, 13 |
| sg13g2_xnor2_1 | A__B1 | 10 | 9 | 6 of 36 (5 steep), 2 of 36 (5 steep), 0 of 30 (0 steep), 0 of 0 (0 steep) | 3, 8 |
| sg13g2_xnor2_1 | B__A0 | 12 | 10 | 6 of 36 (4 steep), 7 of 24 (3 steep), 4 of 42 (0 steep), 0 of 50 (0 steep) | 5, 17 |
| sg13g2_xnor2_1 | B__A1 | 10 | 9 | 6 of 36 (5 steep), 3 of 24 (0 steep), 0 of 42 (0 steep), 0 of 0 (0 steep) | 3, 9 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 10 | 6 of 36 (5 steep), 7 of 24 (4 steep), 4 of 28 (0 steep), 0 of 80 (0 steep) | 6, 17 |
| sg13g2_nor3_1 | B__A0_C0 | 13 | 11 | 6 of 36 (4 steep), 8 of 24 (3 steep), 3 of 56 (0 steep), 0 of 72 (0 steep) | 6, 17 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 13 | 7 of 36 (6 steep), 9 of 48 (2 steep), 9 of 48 (0 steep), 1 of 78 (0 steep), 0 of 46 (0 steep) | 7, 26 |
| sg13g2_buf_8 | A | 8 | 7 | 2 of 36 (0 steep), 0 of 12 (0 steep) | 2, 0 |
| sg13g2_inv_1 | A | 15 | 12 | 6 of 36 (6 steep), 10 of 24 (2 steep), 10 of 70 (0 steep), 4 of 20 (0 steep), 0 of 100 (0 steep) | 8, 30 |
| sg13g2_nand2_1 | A__B1 | 14 | 13 | 7 of 36 (6 steep), 10 of 48 (3 steep), 10 of 64 (0 steep), 1 of 60 (0 steep), 0 of 46 (0 steep) | 7, 28 |
| sg13g2_nand2_1 | B__A1 | 18 | 11 | 6 of 36 (5 steep), 9 of 24 (3 steep), 7 of 70 (0 steep), 0 of 146 (0 steep) | 11, 22 |
