# Grid refinement at slow_1p08V_125C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 7139 grid points. The grid file is 90658 bytes.

The mean inv_1 fan-out-of-four delay here is 121.3 ps against 78.2 ps at nominal. The kit ships tables at this corner. Its base slews are the header's, with one more last index of 6.21 ns, because the library's slowest output transition at the last load, taken from the committed estimates, passes the kit's last index by more than 5% (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.559, cell_fall 1.545, rise_transition 1.493, fall_transition 1.544).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2378 | 0 |
| sg13g2_a221oi_1 | 9290 | 0 |
| sg13g2_mux2_1 | 1909 | 0 |
| sg13g2_xnor2_1 | 1393 | 0 |
| sg13g2_nor3_1 | 1383 | 0 |
| sg13g2_buf_8 | 190 | 0 |
| sg13g2_inv_1 | 684 | 0 |
| sg13g2_nand2_1 | 1247 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 13 | 11 | 9 of 42 (5 steep), 6 of 52 (2 steep), 2 of 34 (0 steep), 0 of 56 (0 steep) | 8, 15 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 11 | 10 of 42 (6 steep), 7 of 52 (3 steep), 5 of 34 (0 steep), 0 of 56 (0 steep) | 8, 20 |
| sg13g2_o21ai_1 | B1__A10_A21 | 15 | 14 | 12 of 42 (7 steep), 10 of 66 (2 steep), 8 of 72 (0 steep), 2 of 44 (0 steep), 0 of 72 (0 steep) | 12, 29 |
| sg13g2_o21ai_1 | B1__A11_A20 | 14 | 14 | 12 of 42 (5 steep), 9 of 66 (1 steep), 8 of 54 (0 steep), 1 of 64 (0 steep), 0 of 48 (0 steep) | 11, 27 |
| sg13g2_o21ai_1 | B1__A11_A21 | 15 | 14 | 12 of 42 (6 steep), 10 of 66 (2 steep), 8 of 72 (0 steep), 2 of 44 (0 steep), 0 of 72 (0 steep) | 12, 29 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 14 | 13 | 11 of 42 (5 steep), 6 of 80 (4 steep), 2 of 58 (0 steep), 0 of 66 (0 steep) | 10, 17 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 14 | 13 | 11 of 42 (6 steep), 6 of 80 (4 steep), 2 of 58 (0 steep), 0 of 66 (0 steep) | 10, 17 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 14 | 12 | 11 of 42 (6 steep), 6 of 80 (0 steep), 0 of 98 (0 steep), 0 of 0 (0 steep) | 10, 16 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 14 | 12 | 10 of 42 (5 steep), 5 of 78 (0 steep), 1 of 56 (0 steep), 0 of 44 (0 steep) | 9, 15 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 14 | 12 | 10 of 42 (6 steep), 5 of 78 (0 steep), 1 of 56 (0 steep), 0 of 44 (0 steep) | 9, 15 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 16 | 11 | 10 of 42 (5 steep), 5 of 78 (0 steep), 0 of 110 (0 steep), 0 of 0 (0 steep) | 11, 14 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 14 | 11 | 10 of 42 (5 steep), 7 of 40 (3 steep), 4 of 32 (0 steep), 0 of 90 (0 steep) | 10, 18 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 10 of 42 (5 steep), 7 of 40 (3 steep), 3 of 32 (0 steep), 0 of 72 (0 steep) | 9, 17 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 11 | 10 of 42 (5 steep), 6 of 40 (0 steep), 2 of 16 (0 steep), 0 of 52 (0 steep) | 7, 15 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 12 | 12 | 9 of 42 (5 steep), 5 of 66 (1 steep), 1 of 36 (0 steep), 0 of 40 (0 steep) | 7, 14 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 12 | 12 | 9 of 42 (5 steep), 5 of 66 (0 steep), 1 of 36 (0 steep), 0 of 40 (0 steep) | 7, 14 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 12 | 12 | 9 of 42 (5 steep), 5 of 66 (0 steep), 1 of 36 (0 steep), 0 of 40 (0 steep) | 7, 14 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 14 | 13 | 12 of 42 (6 steep), 10 of 52 (3 steep), 8 of 52 (0 steep), 1 of 60 (0 steep), 0 of 46 (0 steep) | 11, 27 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 12 | 12 of 42 (5 steep), 11 of 52 (3 steep), 9 of 68 (0 steep), 0 of 62 (0 steep), 0 of 0 (0 steep) | 11, 28 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 13 | 12 of 42 (5 steep), 10 of 52 (2 steep), 8 of 68 (0 steep), 1 of 82 (0 steep), 0 of 50 (0 steep) | 13, 27 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 12 | 12 of 42 (6 steep), 11 of 52 (3 steep), 9 of 68 (0 steep), 0 of 62 (0 steep), 0 of 0 (0 steep) | 11, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 12 | 12 of 42 (7 steep), 11 of 52 (3 steep), 9 of 84 (0 steep), 0 of 64 (0 steep), 0 of 0 (0 steep) | 12, 28 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 13 | 12 of 42 (6 steep), 10 of 52 (1 steep), 8 of 68 (0 steep), 1 of 62 (0 steep), 0 of 48 (0 steep) | 12, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 13 | 12 of 42 (5 steep), 10 of 52 (2 steep), 8 of 68 (0 steep), 1 of 82 (0 steep), 0 of 50 (0 steep) | 13, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 13 | 12 of 42 (6 steep), 10 of 52 (1 steep), 8 of 68 (0 steep), 1 of 62 (0 steep), 0 of 48 (0 steep) | 12, 27 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 13 | 12 of 42 (5 steep), 10 of 52 (0 steep), 7 of 68 (0 steep), 1 of 82 (0 steep), 0 of 50 (0 steep) | 13, 26 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 11 | 7 of 42 (5 steep), 8 of 26 (2 steep), 8 of 16 (0 steep), 2 of 16 (0 steep), 0 of 52 (0 steep) | 3, 25 |
| sg13g2_mux2_1 | A0__A11_S0 | 11 | 12 | 7 of 42 (4 steep), 8 of 14 (0 steep), 5 of 42 (0 steep), 1 of 34 (0 steep), 0 of 38 (0 steep) | 3, 21 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 11 | 7 of 42 (5 steep), 8 of 26 (2 steep), 8 of 16 (0 steep), 2 of 16 (0 steep), 0 of 52 (0 steep) | 3, 25 |
| sg13g2_mux2_1 | A1__A01_S1 | 11 | 12 | 7 of 42 (4 steep), 8 of 14 (0 steep), 5 of 42 (0 steep), 1 of 34 (0 steep), 0 of 38 (0 steep) | 3, 21 |
| sg13g2_mux2_1 | S__A00_A11 | 12 | 11 | 7 of 42 (6 steep), 4 of 14 (2 steep), 2 of 56 (0 steep), 0 of 54 (0 steep) | 4, 13 |
| sg13g2_mux2_1 | S__A01_A10 | 12 | 8 | 6 of 42 (7 steep), 0 of 62 (8 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 4, 6 |
| sg13g2_xnor2_1 | A__B0 | 14 | 12 | 9 of 42 (4 steep), 6 of 66 (2 steep), 3 of 36 (0 steep), 0 of 80 (0 steep) | 9, 17 |
| sg13g2_xnor2_1 | A__B1 | 13 | 9 | 6 of 42 (6 steep), 4 of 50 (6 steep), 0 of 48 (0 steep), 0 of 0 (0 steep) | 5, 10 |
| sg13g2_xnor2_1 | B__A0 | 14 | 11 | 11 of 42 (5 steep), 7 of 52 (3 steep), 5 of 34 (0 steep), 0 of 74 (0 steep) | 10, 19 |
| sg13g2_xnor2_1 | B__A1 | 13 | 9 | 7 of 42 (6 steep), 4 of 50 (0 steep), 0 of 48 (0 steep), 0 of 0 (0 steep) | 5, 11 |
| sg13g2_nor3_1 | A__B0_C0 | 14 | 11 | 12 of 42 (6 steep), 8 of 52 (4 steep), 3 of 34 (0 steep), 0 of 74 (0 steep) | 11, 19 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 12 | 12 of 42 (5 steep), 9 of 52 (4 steep), 4 of 68 (0 steep), 0 of 102 (0 steep) | 13, 21 |
| sg13g2_nor3_1 | C__A0_B0 | 15 | 12 | 12 of 42 (7 steep), 11 of 52 (3 steep), 9 of 84 (0 steep), 0 of 64 (0 steep) | 12, 28 |
| sg13g2_buf_8 | A | 10 | 9 | 7 of 42 (0 steep), 0 of 52 (0 steep) | 7, 2 |
| sg13g2_inv_1 | A | 18 | 14 | 13 of 42 (7 steep), 11 of 78 (4 steep), 11 of 58 (0 steep), 5 of 44 (0 steep), 0 of 144 (0 steep) | 15, 36 |
| sg13g2_nand2_1 | A__B1 | 17 | 13 | 12 of 42 (7 steep), 11 of 52 (3 steep), 9 of 84 (0 steep), 3 of 44 (0 steep), 0 of 92 (0 steep) | 14, 31 |
| sg13g2_nand2_1 | B__A1 | 21 | 12 | 12 of 42 (5 steep), 10 of 52 (3 steep), 8 of 84 (0 steep), 0 of 184 (0 steep) | 18, 26 |
