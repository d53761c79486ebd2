# Grid refinement at typ_0p40V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 6015 grid points. The grid file is 75144 bytes.

The mean inv_1 fan-out-of-four delay here is 18285.7 ps against 78.2 ps at nominal. The base slews are the header's times 234, that ratio rounded to three figures, from 4.3524 ns to 586.732 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 1.33 ns and the last 720 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 269.4, cell_fall 200.3, rise_transition 96.17, fall_transition 182.6).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2419 | 0 |
| sg13g2_a221oi_1 | 7157 | 0 |
| sg13g2_mux2_1 | 1322 | 0 |
| sg13g2_xnor2_1 | 1269 | 0 |
| sg13g2_nor3_1 | 1290 | 0 |
| sg13g2_buf_8 | 139 | 0 |
| sg13g2_inv_1 | 769 | 0 |
| sg13g2_nand2_1 | 1186 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 10 | 12 | 8 of 36 (4 steep), 5 of 60 (3 steep), 4 of 16 (0 steep), 0 of 36 (0 steep) | 5, 16 |
| sg13g2_o21ai_1 | A2__A10_B11 | 11 | 12 | 9 of 36 (4 steep), 7 of 60 (3 steep), 5 of 34 (0 steep), 0 of 38 (0 steep) | 7, 19 |
| sg13g2_o21ai_1 | B1__A10_A21 | 17 | 13 | 10 of 36 (3 steep), 8 of 60 (2 steep), 8 of 34 (0 steep), 3 of 98 (0 steep), 0 of 92 (0 steep) | 14, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 17 | 13 | 10 of 36 (3 steep), 8 of 60 (2 steep), 8 of 34 (0 steep), 3 of 98 (0 steep), 0 of 92 (0 steep) | 14, 26 |
| sg13g2_o21ai_1 | B1__A11_A21 | 17 | 13 | 10 of 36 (2 steep), 8 of 60 (2 steep), 8 of 34 (0 steep), 3 of 98 (0 steep), 0 of 92 (0 steep) | 14, 26 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 8 | 11 | 6 of 36 (5 steep), 4 of 48 (3 steep), 0 of 14 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 8 | 11 | 6 of 36 (5 steep), 4 of 48 (3 steep), 0 of 14 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 9 | 10 | 5 of 36 (5 steep), 3 of 48 (3 steep), 0 of 16 (0 steep) | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 8 | 11 | 6 of 36 (4 steep), 4 of 48 (2 steep), 0 of 14 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 8 | 10 | 4 of 36 (5 steep), 3 of 36 (3 steep), 0 of 14 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 8 | 10 | 4 of 36 (5 steep), 3 of 36 (2 steep), 0 of 14 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 12 | 11 | 8 of 36 (4 steep), 5 of 60 (3 steep), 3 of 18 (0 steep), 0 of 54 (0 steep), 0 of 0 (0 steep) | 7, 14 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 7 of 36 (4 steep), 4 of 48 (3 steep), 3 of 16 (0 steep), 1 of 70 (0 steep), 0 of 20 (0 steep) | 8, 13 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 12 | 7 of 36 (4 steep), 4 of 60 (2 steep), 2 of 16 (0 steep), 0 of 56 (0 steep), 0 of 0 (0 steep) | 6, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 11 | 6 of 36 (4 steep), 5 of 36 (2 steep), 2 of 30 (0 steep), 0 of 52 (0 steep) | 6, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 10 | 12 | 6 of 36 (4 steep), 4 of 48 (2 steep), 2 of 14 (0 steep), 0 of 54 (0 steep) | 5, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 8 | 11 | 6 of 36 (4 steep), 4 of 48 (2 steep), 0 of 14 (0 steep), 0 of 0 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 13 | 9 of 36 (2 steep), 8 of 60 (2 steep), 5 of 52 (0 steep), 2 of 60 (0 steep), 0 of 68 (0 steep) | 11, 22 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 15 | 12 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 2 of 56 (0 steep), 0 of 64 (0 steep) | 10, 21 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 15 | 11 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 0 of 92 (0 steep), 0 of 0 (0 steep) | 10, 19 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 12 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 2 of 56 (0 steep), 0 of 64 (0 steep) | 10, 21 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 12 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 2 of 56 (0 steep), 0 of 64 (0 steep) | 10, 21 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 15 | 11 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 0 of 92 (0 steep), 0 of 0 (0 steep) | 10, 19 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 11 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 0 of 92 (0 steep), 0 of 0 (0 steep) | 10, 19 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 15 | 11 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 0 of 92 (0 steep), 0 of 0 (0 steep) | 10, 19 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 11 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 0 of 110 (0 steep), 0 of 0 (0 steep) | 11, 19 |
| sg13g2_mux2_1 | A0__A10_S0 | 8 | 10 | 8 of 36 (4 steep), 7 of 24 (0 steep), 7 of 14 (0 steep), 0 of 14 (0 steep), 0 of 0 (0 steep) | 3, 20 |
| sg13g2_mux2_1 | A0__A11_S0 | 8 | 11 | 8 of 36 (5 steep), 7 of 24 (3 steep), 7 of 14 (0 steep), 1 of 14 (0 steep), 0 of 14 (0 steep) | 3, 21 |
| sg13g2_mux2_1 | A1__A00_S1 | 8 | 10 | 8 of 36 (4 steep), 7 of 24 (0 steep), 7 of 14 (0 steep), 0 of 14 (0 steep), 0 of 0 (0 steep) | 3, 20 |
| sg13g2_mux2_1 | A1__A01_S1 | 8 | 11 | 8 of 36 (5 steep), 7 of 24 (3 steep), 7 of 14 (0 steep), 1 of 14 (0 steep), 0 of 14 (0 steep) | 3, 21 |
| sg13g2_mux2_1 | S__A00_A11 | 11 | 8 | 7 of 36 (5 steep), 0 of 60 (5 steep) | 6, 5 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 5 of 36 (6 steep), 0 of 36 (7 steep) | 5, 1 |
| sg13g2_xnor2_1 | A__B0 | 10 | 11 | 8 of 36 (4 steep), 5 of 48 (4 steep), 4 of 16 (0 steep), 0 of 34 (0 steep) | 5, 15 |
| sg13g2_xnor2_1 | A__B1 | 11 | 10 | 3 of 36 (6 steep), 4 of 36 (6 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 4, 8 |
| sg13g2_xnor2_1 | B__A0 | 13 | 13 | 9 of 36 (4 steep), 7 of 60 (4 steep), 5 of 34 (0 steep), 1 of 58 (0 steep), 0 of 44 (0 steep) | 9, 20 |
| sg13g2_xnor2_1 | B__A1 | 10 | 10 | 5 of 36 (6 steep), 3 of 36 (6 steep), 1 of 16 (0 steep), 0 of 32 (0 steep), 0 of 0 (0 steep) | 3, 9 |
| sg13g2_nor3_1 | A__B0_C0 | 12 | 12 | 8 of 36 (4 steep), 6 of 60 (3 steep), 2 of 52 (0 steep), 0 of 40 (0 steep) | 7, 14 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 11 | 8 of 36 (4 steep), 7 of 48 (3 steep), 4 of 64 (0 steep), 0 of 94 (0 steep) | 11, 17 |
| sg13g2_nor3_1 | C__A0_B0 | 15 | 12 | 8 of 36 (3 steep), 8 of 48 (2 steep), 5 of 48 (0 steep), 2 of 56 (0 steep), 0 of 64 (0 steep) | 10, 21 |
| sg13g2_buf_8 | A | 9 | 7 | 7 of 36 (1 steep), 0 of 24 (0 steep) | 7, 0 |
| sg13g2_inv_1 | A | 19 | 15 | 11 of 36 (3 steep), 9 of 72 (2 steep), 9 of 72 (1 steep), 7 of 68 (0 steep), 0 of 180 (0 steep) | 17, 32 |
| sg13g2_nand2_1 | A__B1 | 17 | 14 | 10 of 36 (3 steep), 8 of 60 (3 steep), 9 of 34 (0 steep), 2 of 136 (0 steep), 0 of 76 (0 steep) | 14, 26 |
| sg13g2_nand2_1 | B__A1 | 16 | 13 | 10 of 36 (4 steep), 8 of 60 (4 steep), 7 of 34 (0 steep), 2 of 98 (0 steep), 0 of 70 (0 steep) | 13, 23 |
