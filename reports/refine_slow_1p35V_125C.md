# Grid refinement at slow_1p35V_125C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 6462 grid points. The grid file is 92064 bytes.

The mean inv_1 fan-out-of-four delay here is 79.4 ps against 78.2 ps at nominal. The kit ships tables at this corner. Its base slews are the header's, with one more last index of 4.25 ns, because the library's slowest output transition at the last load, taken from the committed estimates, passes the kit's last index by more than 5% (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.024, cell_fall 1.008, rise_transition 1.055, fall_transition 1.097).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2004 | 0 |
| sg13g2_a221oi_1 | 8666 | 0 |
| sg13g2_mux2_1 | 1724 | 0 |
| sg13g2_xnor2_1 | 1213 | 0 |
| sg13g2_nor3_1 | 1608 | 0 |
| sg13g2_buf_8 | 119 | 0 |
| sg13g2_inv_1 | 522 | 0 |
| sg13g2_nand2_1 | 898 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 13 | 10 | 7 of 42 (5 steep), 5 of 26 (1 steep), 4 of 16 (0 steep), 0 of 80 (0 steep) | 5, 16 |
| sg13g2_o21ai_1 | A2__A10_B11 | 14 | 12 | 7 of 42 (7 steep), 9 of 38 (6 steep), 7 of 64 (2 steep), 2 of 40 (0 steep), 0 of 44 (0 steep) | 6, 25 |
| sg13g2_o21ai_1 | B1__A10_A21 | 12 | 11 | 7 of 42 (7 steep), 8 of 26 (2 steep), 8 of 16 (0 steep), 1 of 48 (0 steep), 0 of 38 (0 steep) | 4, 24 |
| sg13g2_o21ai_1 | B1__A11_A20 | 16 | 10 | 7 of 42 (3 steep), 8 of 26 (1 steep), 7 of 16 (0 steep), 0 of 128 (0 steep), 0 of 0 (0 steep) | 8, 22 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 12 | 7 of 42 (7 steep), 9 of 26 (2 steep), 9 of 46 (0 steep), 2 of 54 (0 steep), 0 of 62 (0 steep) | 6, 27 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 12 | 10 | 7 of 42 (4 steep), 7 of 14 (2 steep), 1 of 56 (0 steep), 0 of 36 (0 steep) | 4, 15 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 13 | 10 | 7 of 42 (5 steep), 7 of 14 (2 steep), 1 of 70 (0 steep), 0 of 38 (0 steep) | 5, 15 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 7 of 42 (5 steep), 5 of 14 (0 steep), 0 of 56 (0 steep), 0 of 0 (0 steep) | 3, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 12 | 9 | 7 of 42 (4 steep), 5 of 26 (0 steep), 0 of 58 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 12 | 9 | 7 of 42 (5 steep), 5 of 26 (0 steep), 0 of 58 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 14 | 9 | 7 of 42 (4 steep), 5 of 26 (0 steep), 0 of 86 (0 steep) | 6, 12 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 10 | 7 of 42 (4 steep), 6 of 26 (3 steep), 3 of 30 (0 steep), 0 of 66 (0 steep) | 5, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 14 | 10 | 7 of 42 (4 steep), 6 of 26 (3 steep), 4 of 30 (0 steep), 0 of 82 (0 steep) | 6, 17 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 10 | 7 of 42 (4 steep), 6 of 26 (0 steep), 2 of 30 (0 steep), 0 of 50 (0 steep) | 4, 15 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 10 | 7 of 42 (4 steep), 5 of 26 (0 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 3, 13 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 13 | 10 | 7 of 42 (4 steep), 5 of 26 (0 steep), 3 of 30 (0 steep), 0 of 66 (0 steep) | 5, 15 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 10 | 7 of 42 (4 steep), 5 of 26 (0 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 3, 13 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 12 | 7 of 42 (7 steep), 10 of 38 (4 steep), 10 of 50 (1 steep), 1 of 74 (0 steep), 0 of 46 (0 steep) | 7, 28 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 17 | 13 | 8 of 42 (7 steep), 11 of 64 (6 steep), 11 of 56 (2 steep), 3 of 82 (0 steep), 0 of 72 (0 steep) | 10, 33 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 17 | 13 | 8 of 42 (7 steep), 10 of 52 (2 steep), 10 of 52 (0 steep), 1 of 120 (0 steep), 0 of 52 (0 steep) | 9, 29 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 17 | 13 | 8 of 42 (7 steep), 11 of 64 (6 steep), 11 of 56 (2 steep), 3 of 82 (0 steep), 0 of 72 (0 steep) | 10, 33 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 13 | 8 of 42 (7 steep), 11 of 64 (6 steep), 11 of 56 (2 steep), 4 of 82 (1 steep), 0 of 72 (1 steep) | 10, 34 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 13 | 8 of 42 (7 steep), 11 of 52 (3 steep), 11 of 68 (1 steep), 1 of 82 (0 steep), 0 of 50 (0 steep) | 9, 31 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 17 | 13 | 8 of 42 (7 steep), 10 of 52 (2 steep), 10 of 52 (0 steep), 1 of 120 (0 steep), 0 of 52 (0 steep) | 9, 29 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 13 | 8 of 42 (7 steep), 11 of 52 (3 steep), 11 of 68 (1 steep), 1 of 82 (0 steep), 0 of 50 (0 steep) | 9, 31 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 17 | 12 | 8 of 42 (7 steep), 10 of 52 (1 steep), 6 of 52 (0 steep), 0 of 140 (0 steep), 0 of 0 (0 steep) | 9, 24 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 10 | 7 of 42 (5 steep), 7 of 14 (1 steep), 4 of 14 (0 steep), 0 of 62 (0 steep) | 3, 18 |
| sg13g2_mux2_1 | A0__A11_S0 | 11 | 10 | 7 of 42 (4 steep), 7 of 14 (0 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 3, 17 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 7 of 42 (5 steep), 7 of 14 (1 steep), 4 of 14 (0 steep), 0 of 62 (0 steep) | 3, 18 |
| sg13g2_mux2_1 | A1__A01_S1 | 11 | 10 | 7 of 42 (4 steep), 7 of 14 (0 steep), 3 of 14 (0 steep), 0 of 62 (0 steep) | 3, 17 |
| sg13g2_mux2_1 | S__A00_A11 | 12 | 10 | 7 of 42 (5 steep), 5 of 14 (1 steep), 2 of 42 (0 steep), 0 of 50 (0 steep) | 4, 14 |
| sg13g2_mux2_1 | S__A01_A10 | 14 | 9 | 7 of 42 (7 steep), 1 of 74 (7 steep), 0 of 38 (0 steep), 0 of 0 (0 steep) | 6, 8 |
| sg13g2_xnor2_1 | A__B0 | 10 | 10 | 7 of 42 (4 steep), 5 of 26 (1 steep), 1 of 16 (0 steep), 0 of 32 (0 steep) | 2, 13 |
| sg13g2_xnor2_1 | A__B1 | 11 | 9 | 7 of 42 (6 steep), 3 of 38 (5 steep), 0 of 32 (0 steep), 0 of 0 (0 steep) | 3, 10 |
| sg13g2_xnor2_1 | B__A0 | 15 | 11 | 7 of 42 (7 steep), 8 of 26 (3 steep), 5 of 44 (0 steep), 2 of 52 (0 steep), 0 of 60 (0 steep) | 7, 22 |
| sg13g2_xnor2_1 | B__A1 | 13 | 9 | 7 of 42 (6 steep), 4 of 26 (0 steep), 0 of 72 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 5, 11 |
| sg13g2_nor3_1 | A__B0_C0 | 15 | 10 | 7 of 42 (5 steep), 8 of 26 (3 steep), 5 of 30 (0 steep), 0 of 98 (0 steep) | 7, 20 |
| sg13g2_nor3_1 | B__A0_C0 | 17 | 12 | 7 of 42 (6 steep), 10 of 26 (4 steep), 5 of 74 (0 steep), 1 of 94 (0 steep), 0 of 50 (0 steep) | 9, 23 |
| sg13g2_nor3_1 | C__A0_B0 | 18 | 14 | 9 of 42 (7 steep), 11 of 78 (6 steep), 11 of 58 (3 steep), 5 of 88 (2 steep), 0 of 100 (0 steep) | 12, 36 |
| sg13g2_buf_8 | A | 9 | 7 | 1 of 42 (0 steep), 0 of 12 (0 steep) | 1, 0 |
| sg13g2_inv_1 | A | 16 | 12 | 7 of 42 (7 steep), 10 of 26 (3 steep), 10 of 60 (0 steep), 5 of 20 (0 steep), 0 of 120 (0 steep) | 8, 32 |
| sg13g2_nand2_1 | A__B1 | 15 | 12 | 7 of 42 (7 steep), 10 of 26 (4 steep), 10 of 60 (0 steep), 2 of 56 (0 steep), 0 of 64 (0 steep) | 7, 29 |
| sg13g2_nand2_1 | B__A1 | 16 | 10 | 7 of 42 (6 steep), 8 of 26 (2 steep), 6 of 30 (0 steep), 0 of 114 (0 steep) | 8, 21 |
