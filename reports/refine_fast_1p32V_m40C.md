# Grid refinement at fast_1p32V_m40C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 5848 grid points. The grid file is 83702 bytes.

The mean inv_1 fan-out-of-four delay here is 52.5 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 0.6747, cell_fall 0.6682, rise_transition 0.6861, fall_transition 0.7145).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1835 | 0 |
| sg13g2_a221oi_1 | 7473 | 0 |
| sg13g2_mux2_1 | 1598 | 0 |
| sg13g2_xnor2_1 | 1045 | 0 |
| sg13g2_nor3_1 | 1271 | 0 |
| sg13g2_buf_8 | 154 | 0 |
| sg13g2_inv_1 | 516 | 0 |
| sg13g2_nand2_1 | 1008 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 12 | 10 | 6 of 36 (4 steep), 5 of 24 (1 steep), 3 of 28 (0 steep), 0 of 64 (0 steep) | 5, 14 |
| sg13g2_o21ai_1 | A2__A10_B11 | 14 | 12 | 6 of 36 (6 steep), 9 of 36 (4 steep), 6 of 60 (1 steep), 2 of 38 (0 steep), 0 of 62 (0 steep) | 7, 23 |
| sg13g2_o21ai_1 | B1__A10_A21 | 11 | 11 | 6 of 36 (6 steep), 7 of 24 (1 steep), 7 of 14 (0 steep), 2 of 30 (0 steep), 0 of 52 (0 steep) | 4, 22 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 10 | 6 of 36 (2 steep), 7 of 24 (0 steep), 7 of 14 (0 steep), 0 of 126 (0 steep), 0 of 0 (0 steep) | 8, 20 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 12 | 6 of 36 (6 steep), 8 of 24 (2 steep), 8 of 42 (0 steep), 2 of 34 (0 steep), 0 of 58 (0 steep) | 5, 24 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 10 | 6 of 36 (5 steep), 5 of 24 (2 steep), 2 of 42 (0 steep), 0 of 50 (0 steep) | 5, 13 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 10 | 6 of 36 (5 steep), 5 of 24 (3 steep), 1 of 42 (0 steep), 0 of 34 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 6 of 36 (4 steep), 5 of 24 (0 steep), 0 of 56 (0 steep), 0 of 0 (0 steep) | 4, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 9 | 6 of 36 (4 steep), 4 of 24 (0 steep), 0 of 42 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 9 | 6 of 36 (4 steep), 4 of 24 (0 steep), 0 of 42 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 12 | 9 | 6 of 36 (4 steep), 4 of 24 (0 steep), 0 of 70 (0 steep) | 5, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 10 | 6 of 36 (5 steep), 7 of 24 (2 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (2 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 6 of 36 (3 steep), 6 of 24 (0 steep), 1 of 42 (0 steep), 0 of 34 (0 steep) | 4, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 6 of 36 (3 steep), 5 of 24 (0 steep), 1 of 42 (0 steep), 0 of 34 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 12 | 10 | 6 of 36 (3 steep), 5 of 24 (0 steep), 3 of 28 (0 steep), 0 of 64 (0 steep) | 5, 14 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 6 of 36 (3 steep), 5 of 24 (0 steep), 1 of 42 (0 steep), 0 of 34 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 12 | 6 of 36 (6 steep), 9 of 24 (1 steep), 9 of 56 (0 steep), 1 of 72 (0 steep), 0 of 44 (0 steep) | 7, 25 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 13 | 13 | 7 of 36 (6 steep), 9 of 48 (2 steep), 9 of 48 (0 steep), 1 of 58 (0 steep), 0 of 44 (0 steep) | 6, 26 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 11 | 6 of 36 (6 steep), 9 of 24 (0 steep), 9 of 56 (0 steep), 0 of 126 (0 steep), 0 of 0 (0 steep) | 9, 24 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 13 | 7 of 36 (6 steep), 9 of 48 (2 steep), 9 of 48 (0 steep), 1 of 78 (0 steep), 0 of 46 (0 steep) | 7, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 13 | 8 of 36 (6 steep), 10 of 60 (3 steep), 10 of 68 (0 steep), 0 of 64 (0 steep), 0 of 0 (0 steep) | 8, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 14 | 14 | 8 of 36 (6 steep), 9 of 60 (1 steep), 9 of 50 (0 steep), 1 of 84 (0 steep), 0 of 48 (0 steep) | 8, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 11 | 6 of 36 (6 steep), 9 of 24 (0 steep), 9 of 56 (0 steep), 0 of 108 (0 steep), 0 of 0 (0 steep) | 8, 24 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 14 | 14 | 8 of 36 (6 steep), 9 of 60 (1 steep), 9 of 50 (0 steep), 1 of 84 (0 steep), 0 of 48 (0 steep) | 8, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 12 | 7 of 36 (5 steep), 9 of 48 (0 steep), 6 of 48 (0 steep), 0 of 138 (0 steep), 0 of 0 (0 steep) | 9, 22 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 10 | 6 of 36 (4 steep), 6 of 12 (0 steep), 4 of 12 (0 steep), 0 of 76 (0 steep) | 4, 16 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 6 of 36 (3 steep), 7 of 24 (0 steep), 2 of 14 (0 steep), 0 of 46 (0 steep) | 3, 15 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 6 of 36 (4 steep), 7 of 24 (1 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 4, 16 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 6 of 36 (3 steep), 7 of 24 (0 steep), 2 of 14 (0 steep), 0 of 46 (0 steep) | 3, 15 |
| sg13g2_mux2_1 | S__A00_A11 | 11 | 10 | 6 of 36 (4 steep), 5 of 12 (1 steep), 2 of 40 (0 steep), 0 of 48 (0 steep) | 4, 13 |
| sg13g2_mux2_1 | S__A01_A10 | 13 | 9 | 6 of 36 (6 steep), 1 of 72 (0 steep), 0 of 36 (0 steep), 0 of 0 (0 steep) | 6, 7 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 6 of 36 (3 steep), 5 of 24 (1 steep), 2 of 28 (0 steep), 0 of 48 (0 steep) | 4, 13 |
| sg13g2_xnor2_1 | A__B1 | 10 | 9 | 6 of 36 (5 steep), 3 of 36 (4 steep), 0 of 30 (0 steep), 0 of 0 (0 steep) | 3, 8 |
| sg13g2_xnor2_1 | B__A0 | 11 | 11 | 6 of 36 (5 steep), 7 of 24 (2 steep), 4 of 28 (0 steep), 1 of 32 (0 steep), 0 of 36 (0 steep) | 4, 18 |
| sg13g2_xnor2_1 | B__A1 | 11 | 9 | 6 of 36 (5 steep), 3 of 24 (0 steep), 0 of 56 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 4, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (3 steep), 5 of 14 (0 steep), 0 of 94 (0 steep) | 6, 18 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 11 | 6 of 36 (5 steep), 9 of 24 (2 steep), 5 of 56 (0 steep), 0 of 108 (0 steep) | 8, 20 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 14 | 8 of 36 (6 steep), 10 of 60 (3 steep), 10 of 68 (0 steep), 1 of 64 (0 steep), 0 of 48 (0 steep) | 9, 29 |
| sg13g2_buf_8 | A | 9 | 8 | 4 of 36 (0 steep), 1 of 12 (0 steep), 0 of 26 (0 steep) | 5, 1 |
| sg13g2_inv_1 | A | 16 | 12 | 6 of 36 (6 steep), 10 of 24 (3 steep), 10 of 70 (0 steep), 5 of 20 (0 steep), 0 of 120 (0 steep) | 9, 31 |
| sg13g2_nand2_1 | A__B1 | 14 | 14 | 8 of 36 (6 steep), 10 of 60 (4 steep), 10 of 68 (1 steep), 3 of 42 (0 steep), 0 of 70 (0 steep) | 9, 31 |
| sg13g2_nand2_1 | B__A1 | 17 | 11 | 6 of 36 (5 steep), 8 of 24 (2 steep), 8 of 42 (0 steep), 0 of 160 (0 steep) | 10, 22 |
