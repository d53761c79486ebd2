# Grid refinement at typ_0p50V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 4674 grid points. The grid file is 74886 bytes.

The mean inv_1 fan-out-of-four delay here is 2756.7 ps against 78.2 ps at nominal. The base slews are the header's times 35.3, that ratio rounded to three figures, from 0.65658 ns to 88.5112 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.243 ns and the last 96.2 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 38.38, cell_fall 32.31, rise_transition 14.99, fall_transition 23.83).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1860 | 0 |
| sg13g2_a221oi_1 | 5447 | 0 |
| sg13g2_mux2_1 | 1198 | 0 |
| sg13g2_xnor2_1 | 981 | 0 |
| sg13g2_nor3_1 | 884 | 0 |
| sg13g2_buf_8 | 144 | 0 |
| sg13g2_inv_1 | 470 | 0 |
| sg13g2_nand2_1 | 863 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 8 | 10 | 4 of 36 (4 steep), 4 of 12 (2 steep), 2 of 26 (0 steep), 0 of 14 (0 steep) | 1, 9 |
| sg13g2_o21ai_1 | A2__A10_B11 | 9 | 11 | 6 of 36 (4 steep), 4 of 24 (3 steep), 3 of 14 (0 steep), 1 of 14 (0 steep), 0 of 32 (0 steep) | 2, 13 |
| sg13g2_o21ai_1 | B1__A10_A21 | 15 | 12 | 6 of 36 (3 steep), 8 of 24 (2 steep), 7 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 20 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 12 | 6 of 36 (3 steep), 8 of 24 (2 steep), 7 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 20 |
| sg13g2_o21ai_1 | B1__A11_A21 | 15 | 12 | 6 of 36 (2 steep), 8 of 24 (1 steep), 7 of 56 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 8, 20 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 9 | 10 | 4 of 36 (5 steep), 2 of 24 (4 steep), 2 of 14 (0 steep), 0 of 30 (0 steep) | 2, 8 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 7 | 10 | 4 of 36 (6 steep), 2 of 12 (4 steep), 1 of 12 (0 steep), 0 of 12 (0 steep) | 0, 7 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 8 | 9 | 4 of 36 (6 steep), 2 of 24 (4 steep), 0 of 14 (0 steep), 0 of 0 (0 steep) | 1, 6 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 7 | 9 | 3 of 36 (5 steep), 2 of 12 (3 steep), 0 of 12 (0 steep) | 0, 5 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 7 | 9 | 3 of 36 (6 steep), 2 of 12 (3 steep), 0 of 12 (0 steep) | 0, 5 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 7 | 9 | 3 of 36 (5 steep), 2 of 12 (3 steep), 0 of 12 (0 steep) | 0, 5 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 9 | 10 | 4 of 36 (4 steep), 4 of 12 (2 steep), 1 of 26 (0 steep), 0 of 30 (0 steep) | 2, 8 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 9 | 10 | 4 of 36 (5 steep), 4 of 12 (3 steep), 1 of 26 (0 steep), 0 of 30 (0 steep) | 2, 8 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 10 | 5 of 36 (5 steep), 4 of 24 (3 steep), 1 of 28 (0 steep), 0 of 32 (0 steep) | 3, 9 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 8 | 10 | 4 of 36 (4 steep), 3 of 24 (2 steep), 1 of 14 (0 steep), 0 of 14 (0 steep) | 1, 8 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 8 | 10 | 4 of 36 (5 steep), 2 of 24 (2 steep), 1 of 14 (0 steep), 0 of 14 (0 steep) | 1, 7 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 9 | 10 | 4 of 36 (4 steep), 2 of 24 (2 steep), 1 of 14 (0 steep), 0 of 30 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 10 | 6 of 36 (3 steep), 8 of 36 (2 steep), 5 of 44 (0 steep), 0 of 84 (0 steep) | 8, 18 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 10 | 6 of 36 (3 steep), 8 of 36 (2 steep), 4 of 44 (0 steep), 0 of 68 (0 steep) | 7, 17 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 13 | 10 | 6 of 36 (3 steep), 7 of 24 (2 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 15 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 10 | 6 of 36 (3 steep), 8 of 36 (2 steep), 4 of 44 (0 steep), 0 of 68 (0 steep) | 7, 17 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 11 | 6 of 36 (3 steep), 7 of 24 (3 steep), 4 of 42 (0 steep), 0 of 84 (0 steep) | 6, 16 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (3 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 15 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 13 | 10 | 6 of 36 (3 steep), 7 of 24 (2 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 15 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (3 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 15 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 13 | 10 | 6 of 36 (4 steep), 7 of 24 (3 steep), 3 of 42 (0 steep), 0 of 66 (0 steep) | 6, 15 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 10 | 6 of 36 (4 steep), 6 of 12 (0 steep), 2 of 12 (0 steep), 0 of 44 (0 steep), 0 of 0 (0 steep) | 2, 14 |
| sg13g2_mux2_1 | A0__A11_S0 | 7 | 11 | 6 of 36 (5 steep), 6 of 12 (2 steep), 6 of 12 (0 steep), 4 of 12 (0 steep), 0 of 12 (0 steep) | 0, 22 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 10 | 6 of 36 (4 steep), 6 of 12 (0 steep), 2 of 12 (0 steep), 0 of 44 (0 steep), 0 of 0 (0 steep) | 2, 14 |
| sg13g2_mux2_1 | A1__A01_S1 | 7 | 11 | 6 of 36 (5 steep), 6 of 12 (2 steep), 6 of 12 (0 steep), 4 of 12 (0 steep), 0 of 12 (0 steep) | 0, 22 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 8 | 2 of 36 (5 steep), 0 of 36 (2 steep) | 2, 2 |
| sg13g2_mux2_1 | S__A01_A10 | 8 | 8 | 1 of 36 (6 steep), 0 of 24 (7 steep) | 1, 1 |
| sg13g2_xnor2_1 | A__B0 | 9 | 11 | 4 of 36 (4 steep), 4 of 12 (2 steep), 1 of 26 (0 steep), 1 of 14 (0 steep), 0 of 32 (0 steep) | 2, 9 |
| sg13g2_xnor2_1 | A__B1 | 10 | 9 | 4 of 36 (6 steep), 3 of 36 (7 steep), 0 of 30 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 10 | 11 | 6 of 36 (4 steep), 4 of 24 (4 steep), 4 of 14 (0 steep), 0 of 60 (0 steep) | 3, 13 |
| sg13g2_xnor2_1 | B__A1 | 9 | 10 | 5 of 36 (6 steep), 2 of 24 (5 steep), 1 of 14 (0 steep), 0 of 30 (0 steep) | 2, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 9 | 10 | 6 of 36 (5 steep), 5 of 24 (4 steep), 1 of 28 (0 steep), 0 of 16 (0 steep) | 2, 11 |
| sg13g2_nor3_1 | B__A0_C0 | 10 | 10 | 6 of 36 (4 steep), 5 of 24 (3 steep), 1 of 28 (0 steep), 0 of 32 (0 steep) | 3, 11 |
| sg13g2_nor3_1 | C__A0_B0 | 14 | 11 | 6 of 36 (3 steep), 7 of 24 (3 steep), 4 of 42 (0 steep), 1 of 84 (0 steep), 0 of 20 (0 steep) | 7, 16 |
| sg13g2_buf_8 | A | 9 | 8 | 2 of 36 (0 steep), 0 of 36 (0 steep) | 2, 1 |
| sg13g2_inv_1 | A | 16 | 11 | 6 of 36 (2 steep), 8 of 36 (2 steep), 8 of 30 (1 steep), 4 of 50 (0 steep), 0 of 94 (0 steep) | 9, 25 |
| sg13g2_nand2_1 | A__B1 | 15 | 11 | 6 of 36 (3 steep), 8 of 36 (3 steep), 7 of 30 (0 steep), 1 of 82 (0 steep), 0 of 44 (0 steep) | 8, 20 |
| sg13g2_nand2_1 | B__A1 | 15 | 11 | 6 of 36 (4 steep), 8 of 24 (4 steep), 6 of 70 (0 steep), 0 of 92 (0 steep) | 8, 18 |
