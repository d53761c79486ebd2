# Grid refinement at typ_1p50V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 6599 grid points. The grid file is 93720 bytes.

The mean inv_1 fan-out-of-four delay here is 53.3 ps against 78.2 ps at nominal. The kit ships tables at this corner. Its base slews are the header's, with one more last index of 2.9 ns, because the library's slowest output transition at the last load, taken from the committed estimates, passes the kit's last index by more than 5% (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 0.6906, cell_fall 0.6726, rise_transition 0.7442, fall_transition 0.7435).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2103 | 0 |
| sg13g2_a221oi_1 | 9299 | 0 |
| sg13g2_mux2_1 | 1614 | 0 |
| sg13g2_xnor2_1 | 1201 | 0 |
| sg13g2_nor3_1 | 1645 | 0 |
| sg13g2_buf_8 | 170 | 0 |
| sg13g2_inv_1 | 428 | 0 |
| sg13g2_nand2_1 | 769 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 14 | 11 | 7 of 42 (6 steep), 7 of 26 (0 steep), 3 of 60 (0 steep), 0 of 74 (0 steep) | 6, 17 |
| sg13g2_o21ai_1 | A2__A10_B11 | 14 | 12 | 8 of 42 (6 steep), 10 of 64 (6 steep), 8 of 36 (2 steep), 4 of 40 (2 steep), 0 of 44 (1 steep) | 7, 30 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 11 | 7 of 42 (7 steep), 8 of 26 (3 steep), 8 of 16 (0 steep), 2 of 64 (0 steep), 0 of 58 (0 steep) | 6, 25 |
| sg13g2_o21ai_1 | B1__A11_A20 | 16 | 10 | 7 of 42 (3 steep), 8 of 26 (0 steep), 7 of 16 (0 steep), 0 of 128 (0 steep), 0 of 0 (0 steep) | 8, 22 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 11 | 7 of 42 (7 steep), 9 of 38 (5 steep), 9 of 18 (1 steep), 2 of 50 (0 steep), 0 of 58 (0 steep) | 6, 27 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 14 | 10 | 7 of 42 (4 steep), 8 of 26 (2 steep), 1 of 72 (0 steep), 0 of 40 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 14 | 10 | 7 of 42 (4 steep), 8 of 26 (2 steep), 1 of 72 (0 steep), 0 of 40 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 9 | 7 of 42 (4 steep), 6 of 26 (0 steep), 0 of 72 (0 steep), 0 of 0 (0 steep) | 5, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 12 | 9 | 7 of 42 (4 steep), 5 of 26 (0 steep), 0 of 58 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 12 | 9 | 7 of 42 (4 steep), 5 of 26 (0 steep), 0 of 58 (0 steep) | 4, 12 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 13 | 9 | 7 of 42 (4 steep), 4 of 26 (0 steep), 0 of 72 (0 steep) | 5, 11 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 14 | 10 | 7 of 42 (4 steep), 8 of 26 (2 steep), 3 of 44 (0 steep), 0 of 68 (0 steep) | 6, 18 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 14 | 10 | 7 of 42 (6 steep), 8 of 26 (2 steep), 3 of 44 (0 steep), 0 of 68 (0 steep) | 6, 18 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 10 | 7 of 42 (4 steep), 7 of 26 (0 steep), 2 of 30 (0 steep), 0 of 50 (0 steep) | 4, 16 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 12 | 10 | 7 of 42 (4 steep), 6 of 26 (0 steep), 2 of 30 (0 steep), 0 of 50 (0 steep) | 4, 15 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 13 | 11 | 7 of 42 (6 steep), 7 of 26 (0 steep), 2 of 60 (0 steep), 0 of 56 (0 steep) | 5, 16 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 12 | 10 | 7 of 42 (4 steep), 6 of 26 (0 steep), 2 of 30 (0 steep), 0 of 50 (0 steep) | 4, 15 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 14 | 9 of 42 (7 steep), 11 of 78 (6 steep), 11 of 58 (3 steep), 3 of 66 (2 steep), 0 of 50 (0 steep) | 9, 34 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 15 | 15 | 11 of 42 (7 steep), 11 of 92 (6 steep), 11 of 60 (3 steep), 4 of 70 (3 steep), 0 of 52 (2 steep) | 11, 37 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 15 | 13 | 9 of 42 (7 steep), 11 of 66 (4 steep), 11 of 72 (2 steep), 0 of 88 (0 steep), 0 of 0 (0 steep) | 9, 31 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 15 | 11 of 42 (7 steep), 11 of 92 (6 steep), 11 of 60 (3 steep), 4 of 70 (3 steep), 0 of 52 (2 steep) | 11, 37 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 17 | 15 | 11 of 42 (6 steep), 11 of 92 (6 steep), 11 of 60 (3 steep), 6 of 70 (3 steep), 0 of 104 (5 steep) | 13, 39 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 15 | 11 of 42 (7 steep), 11 of 92 (5 steep), 11 of 60 (3 steep), 1 of 70 (2 steep), 0 of 52 (1 steep) | 11, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 13 | 9 of 42 (7 steep), 11 of 66 (4 steep), 11 of 72 (2 steep), 0 of 88 (0 steep), 0 of 0 (0 steep) | 9, 31 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 15 | 11 of 42 (7 steep), 11 of 92 (5 steep), 11 of 60 (3 steep), 1 of 70 (2 steep), 0 of 52 (1 steep) | 11, 34 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 20 | 14 | 10 of 42 (7 steep), 11 of 92 (3 steep), 8 of 60 (1 steep), 0 of 214 (0 steep), 0 of 0 (0 steep) | 15, 29 |
| sg13g2_mux2_1 | A0__A10_S0 | 12 | 10 | 7 of 42 (4 steep), 8 of 26 (2 steep), 1 of 44 (0 steep), 0 of 36 (0 steep) | 4, 16 |
| sg13g2_mux2_1 | A0__A11_S0 | 10 | 10 | 7 of 42 (3 steep), 8 of 26 (0 steep), 1 of 16 (0 steep), 0 of 32 (0 steep) | 2, 16 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 10 | 7 of 42 (4 steep), 8 of 26 (2 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 3, 16 |
| sg13g2_mux2_1 | A1__A01_S1 | 10 | 10 | 7 of 42 (3 steep), 8 of 26 (0 steep), 1 of 16 (0 steep), 0 of 32 (0 steep) | 2, 16 |
| sg13g2_mux2_1 | S__A00_A11 | 10 | 9 | 7 of 42 (5 steep), 6 of 14 (1 steep), 0 of 42 (0 steep) | 2, 13 |
| sg13g2_mux2_1 | S__A01_A10 | 14 | 9 | 7 of 42 (7 steep), 1 of 74 (7 steep), 0 of 38 (0 steep) | 6, 8 |
| sg13g2_xnor2_1 | A__B0 | 11 | 10 | 7 of 42 (3 steep), 6 of 26 (1 steep), 2 of 16 (0 steep), 0 of 48 (0 steep) | 3, 15 |
| sg13g2_xnor2_1 | A__B1 | 13 | 9 | 7 of 42 (5 steep), 3 of 38 (3 steep), 0 of 60 (0 steep), 0 of 0 (0 steep) | 5, 9 |
| sg13g2_xnor2_1 | B__A0 | 13 | 11 | 7 of 42 (7 steep), 9 of 38 (5 steep), 6 of 32 (0 steep), 1 of 36 (0 steep), 0 of 40 (0 steep) | 5, 23 |
| sg13g2_xnor2_1 | B__A1 | 12 | 9 | 7 of 42 (5 steep), 3 of 26 (0 steep), 0 of 58 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 4, 9 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 11 | 7 of 42 (6 steep), 9 of 26 (3 steep), 4 of 46 (0 steep), 0 of 90 (0 steep) | 6, 20 |
| sg13g2_nor3_1 | B__A0_C0 | 17 | 13 | 10 of 42 (7 steep), 10 of 92 (5 steep), 9 of 20 (2 steep), 0 of 152 (0 steep) | 12, 29 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 15 | 11 of 42 (6 steep), 11 of 92 (6 steep), 11 of 60 (3 steep), 6 of 70 (2 steep), 0 of 78 (2 steep) | 12, 39 |
| sg13g2_buf_8 | A | 10 | 8 | 4 of 42 (0 steep), 1 of 12 (0 steep), 0 of 28 (0 steep) | 5, 1 |
| sg13g2_inv_1 | A | 13 | 12 | 7 of 42 (7 steep), 10 of 26 (4 steep), 10 of 60 (0 steep), 2 of 20 (0 steep), 0 of 60 (0 steep) | 5, 29 |
| sg13g2_nand2_1 | A__B1 | 13 | 12 | 7 of 42 (7 steep), 10 of 26 (4 steep), 10 of 60 (0 steep), 1 of 38 (0 steep), 0 of 42 (0 steep) | 5, 28 |
| sg13g2_nand2_1 | B__A1 | 13 | 10 | 7 of 42 (7 steep), 8 of 26 (2 steep), 7 of 16 (0 steep), 0 of 80 (0 steep) | 5, 22 |
