# Grid refinement at fast_1p65V_m40C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses. A refinement whose states still miss
after 8 levels fails, unless some class changes sign across each cell left, where the
relative part of the bound vanishes; those cells are listed at the end.

The refined cells hold 7000 grid points. The grid file is 85351 bytes.

The mean inv_1 fan-out-of-four delay here is 37.4 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 0.4891, cell_fall 0.468, rise_transition 0.5356, fall_transition 0.5589).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2087 | 0 |
| sg13g2_a221oi_1 | 9671 | 0 |
| sg13g2_mux2_1 | 1765 | 0 |
| sg13g2_xnor2_1 | 1257 | 0 |
| sg13g2_nor3_1 | 1910 | 0 |
| sg13g2_buf_8 | 156 | 0 |
| sg13g2_inv_1 | 419 | 0 |
| sg13g2_nand2_1 | 934 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 10 | 6 of 36 (6 steep), 6 of 36 (2 steep), 4 of 16 (1 steep), 0 of 48 (0 steep) | 4, 16 |
| sg13g2_o21ai_1 | A2__A10_B11 | 16 | 15 | 9 of 36 (6 steep), 12 of 60 (4 steep), 10 of 86 (4 steep), 3 of 66 (8 steep), 0 of 102 (3 steep) | 12, 33 |
| sg13g2_o21ai_1 | B1__A10_A21 | 11 | 12 | 6 of 36 (6 steep), 8 of 24 (1 steep), 7 of 42 (0 steep), 1 of 34 (0 steep), 0 of 38 (0 steep) | 4, 22 |
| sg13g2_o21ai_1 | B1__A11_A20 | 14 | 10 | 6 of 36 (2 steep), 7 of 24 (0 steep), 6 of 14 (0 steep), 0 of 110 (0 steep), 0 of 0 (0 steep) | 7, 19 |
| sg13g2_o21ai_1 | B1__A11_A21 | 13 | 12 | 6 of 36 (6 steep), 9 of 24 (3 steep), 8 of 56 (1 steep), 2 of 36 (0 steep), 0 of 60 (0 steep) | 6, 25 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 10 | 6 of 36 (5 steep), 6 of 24 (1 steep), 2 of 42 (0 steep), 0 of 50 (0 steep) | 5, 14 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 12 | 10 | 6 of 36 (5 steep), 6 of 24 (1 steep), 2 of 42 (0 steep), 0 of 50 (0 steep) | 5, 14 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 10 | 6 of 36 (3 steep), 6 of 24 (0 steep), 1 of 70 (0 steep), 0 of 38 (0 steep) | 6, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 12 | 9 | 6 of 36 (3 steep), 4 of 24 (0 steep), 0 of 70 (0 steep) | 5, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 13 | 9 | 6 of 36 (3 steep), 5 of 24 (0 steep), 0 of 84 (0 steep) | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 12 | 9 | 6 of 36 (3 steep), 4 of 24 (0 steep), 0 of 70 (0 steep) | 5, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 10 | 6 of 36 (3 steep), 7 of 24 (1 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (1 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 9 | 6 of 36 (3 steep), 6 of 24 (0 steep), 0 of 70 (0 steep), 0 of 0 (0 steep) | 5, 12 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 11 | 6 of 36 (5 steep), 6 of 24 (0 steep), 2 of 42 (0 steep), 0 of 52 (0 steep) | 4, 14 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 12 | 11 | 7 of 36 (5 steep), 6 of 48 (2 steep), 4 of 16 (0 steep), 0 of 70 (0 steep) | 6, 17 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 6 of 36 (3 steep), 6 of 36 (0 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 4, 13 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 15 | 11 of 36 (6 steep), 10 of 84 (5 steep), 9 of 56 (3 steep), 2 of 68 (3 steep), 0 of 76 (1 steep) | 12, 31 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 15 | 17 | 13 of 36 (6 steep), 12 of 96 (5 steep), 13 of 102 (5 steep), 2 of 100 (7 steep), 0 of 28 (0 steep) | 14, 38 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 15 | 16 | 13 of 36 (6 steep), 11 of 96 (5 steep), 10 of 80 (4 steep), 1 of 74 (4 steep), 0 of 54 (1 steep) | 15, 33 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 17 | 17 | 13 of 36 (6 steep), 12 of 96 (5 steep), 13 of 102 (4 steep), 2 of 100 (7 steep), 0 of 88 (1 steep) | 16, 38 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 17 | 13 of 36 (6 steep), 13 of 96 (6 steep), 13 of 102 (6 steep), 3 of 74 (7 steep), 0 of 116 (5 steep) | 16, 40 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 17 | 13 of 36 (6 steep), 11 of 96 (4 steep), 11 of 80 (5 steep), 1 of 96 (5 steep), 0 of 56 (3 steep) | 15, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 16 | 13 of 36 (6 steep), 11 of 96 (5 steep), 10 of 80 (4 steep), 1 of 74 (4 steep), 0 of 54 (1 steep) | 15, 33 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 17 | 13 of 36 (6 steep), 11 of 96 (4 steep), 11 of 80 (5 steep), 1 of 96 (5 steep), 0 of 56 (3 steep) | 15, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 14 | 13 of 36 (6 steep), 10 of 108 (4 steep), 6 of 20 (2 steep), 0 of 140 (3 steep), 0 of 0 (0 steep) | 16, 27 |
| sg13g2_mux2_1 | A0__A10_S0 | 12 | 10 | 6 of 36 (4 steep), 6 of 24 (0 steep), 1 of 56 (0 steep), 0 of 36 (0 steep) | 5, 13 |
| sg13g2_mux2_1 | A0__A11_S0 | 13 | 10 | 6 of 36 (3 steep), 7 of 24 (0 steep), 1 of 70 (0 steep), 0 of 38 (0 steep) | 6, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (0 steep), 1 of 70 (0 steep), 0 of 38 (0 steep) | 6, 14 |
| sg13g2_mux2_1 | A1__A01_S1 | 12 | 10 | 6 of 36 (3 steep), 6 of 24 (0 steep), 1 of 56 (0 steep), 0 of 36 (0 steep) | 5, 13 |
| sg13g2_mux2_1 | S__A00_A11 | 12 | 9 | 6 of 36 (4 steep), 5 of 12 (1 steep), 0 of 82 (0 steep) | 5, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 13 | 9 | 6 of 36 (6 steep), 1 of 72 (1 steep), 0 of 36 (0 steep) | 6, 7 |
| sg13g2_xnor2_1 | A__B0 | 10 | 10 | 6 of 36 (2 steep), 5 of 24 (0 steep), 2 of 14 (0 steep), 0 of 46 (0 steep) | 3, 13 |
| sg13g2_xnor2_1 | A__B1 | 12 | 9 | 6 of 36 (5 steep), 4 of 24 (2 steep), 0 of 70 (0 steep), 0 of 0 (0 steep) | 5, 9 |
| sg13g2_xnor2_1 | B__A0 | 14 | 13 | 7 of 36 (6 steep), 9 of 48 (4 steep), 7 of 48 (2 steep), 3 of 38 (1 steep), 0 of 86 (0 steep) | 8, 26 |
| sg13g2_xnor2_1 | B__A1 | 12 | 9 | 6 of 36 (5 steep), 3 of 36 (0 steep), 0 of 58 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 5, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 11 | 8 of 36 (5 steep), 8 of 48 (3 steep), 4 of 32 (0 steep), 0 of 90 (0 steep) | 9, 19 |
| sg13g2_nor3_1 | B__A0_C0 | 17 | 16 | 13 of 36 (6 steep), 10 of 96 (5 steep), 9 of 58 (3 steep), 1 of 150 (2 steep), 0 of 58 (1 steep) | 16, 31 |
| sg13g2_nor3_1 | C__A0_B0 | 17 | 17 | 15 of 36 (6 steep), 13 of 108 (6 steep), 14 of 84 (7 steep), 2 of 100 (7 steep), 0 of 88 (2 steep) | 17, 42 |
| sg13g2_buf_8 | A | 9 | 8 | 5 of 36 (0 steep), 1 of 12 (0 steep), 0 of 26 (0 steep) | 6, 1 |
| sg13g2_inv_1 | A | 13 | 12 | 7 of 36 (6 steep), 9 of 24 (3 steep), 8 of 56 (0 steep), 2 of 36 (0 steep), 0 of 60 (0 steep) | 7, 25 |
| sg13g2_nand2_1 | A__B1 | 15 | 14 | 9 of 36 (6 steep), 10 of 60 (5 steep), 9 of 68 (3 steep), 4 of 42 (2 steep), 0 of 94 (0 steep) | 10, 31 |
| sg13g2_nand2_1 | B__A1 | 14 | 10 | 7 of 36 (6 steep), 7 of 24 (1 steep), 6 of 14 (0 steep), 0 of 110 (0 steep) | 8, 19 |
