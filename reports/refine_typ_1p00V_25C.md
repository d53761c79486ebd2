# Grid refinement at typ_1p00V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 6851 grid points. The grid file is 82061 bytes.

The mean inv_1 fan-out-of-four delay here is 118.1 ps against 78.2 ps at nominal. The base slews are the header's times 1.51, that ratio rounded to three figures, from 0.028086 ns to 3.78617 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.0123 ns and the last 5.76 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 1.506, cell_fall 1.516, rise_transition 1.406, fall_transition 1.42).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2205 | 0 |
| sg13g2_a221oi_1 | 8926 | 0 |
| sg13g2_mux2_1 | 1979 | 0 |
| sg13g2_xnor2_1 | 1339 | 0 |
| sg13g2_nor3_1 | 1415 | 0 |
| sg13g2_buf_8 | 143 | 0 |
| sg13g2_inv_1 | 834 | 0 |
| sg13g2_nand2_1 | 1162 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 13 | 11 | 10 of 36 (4 steep), 6 of 36 (2 steep), 2 of 60 (0 steep), 0 of 56 (0 steep) | 10, 13 |
| sg13g2_o21ai_1 | A2__A10_B11 | 14 | 12 | 10 of 36 (5 steep), 8 of 36 (3 steep), 6 of 60 (0 steep), 1 of 56 (0 steep), 0 of 44 (0 steep) | 11, 21 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 12 | 11 of 36 (5 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 40 (0 steep), 0 of 44 (0 steep) | 12, 26 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 12 | 11 of 36 (4 steep), 10 of 36 (1 steep), 9 of 74 (0 steep), 1 of 58 (0 steep), 0 of 46 (0 steep) | 13, 26 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 12 | 11 of 36 (4 steep), 10 of 36 (1 steep), 9 of 74 (0 steep), 1 of 40 (0 steep), 0 of 44 (0 steep) | 12, 26 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 13 | 11 | 11 of 36 (5 steep), 5 of 48 (4 steep), 2 of 48 (0 steep), 0 of 56 (0 steep) | 11, 13 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 11 | 11 of 36 (5 steep), 5 of 48 (4 steep), 1 of 32 (0 steep), 0 of 36 (0 steep) | 9, 13 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 11 | 11 of 36 (5 steep), 5 of 48 (2 steep), 1 of 64 (0 steep), 0 of 40 (0 steep) | 11, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 13 | 11 | 10 of 36 (5 steep), 4 of 60 (2 steep), 1 of 50 (0 steep), 0 of 40 (0 steep) | 10, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 12 | 11 | 10 of 36 (5 steep), 4 of 60 (2 steep), 1 of 34 (0 steep), 0 of 38 (0 steep) | 9, 11 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 14 | 10 | 10 of 36 (5 steep), 4 of 60 (0 steep), 0 of 82 (0 steep), 0 of 0 (0 steep) | 11, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 17 | 11 | 11 of 36 (4 steep), 7 of 36 (3 steep), 5 of 60 (0 steep), 1 of 110 (0 steep), 0 of 20 (0 steep) | 15, 18 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 15 | 10 | 11 of 36 (5 steep), 6 of 36 (3 steep), 4 of 30 (0 steep), 1 of 82 (0 steep), 0 of 18 (0 steep) | 13, 16 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 13 | 10 | 11 of 36 (4 steep), 6 of 36 (2 steep), 3 of 30 (0 steep), 0 of 66 (0 steep), 0 of 0 (0 steep) | 11, 15 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 13 | 10 | 10 of 36 (4 steep), 5 of 36 (2 steep), 2 of 44 (0 steep), 0 of 52 (0 steep) | 10, 12 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 13 | 10 | 10 of 36 (4 steep), 5 of 36 (2 steep), 2 of 44 (0 steep), 0 of 52 (0 steep) | 10, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 13 | 10 | 10 of 36 (4 steep), 5 of 36 (0 steep), 2 of 44 (0 steep), 0 of 52 (0 steep) | 10, 12 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 12 | 12 of 36 (4 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 12 | 12 of 36 (5 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 12 | 12 of 36 (4 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 12 | 12 of 36 (5 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 12 | 12 of 36 (5 steep), 10 of 36 (3 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 12 | 12 of 36 (4 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 12 | 12 of 36 (4 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 12 | 12 of 36 (4 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 17 | 11 | 12 of 36 (4 steep), 10 of 36 (0 steep), 9 of 74 (0 steep), 1 of 94 (0 steep), 0 of 20 (0 steep) | 16, 25 |
| sg13g2_mux2_1 | A0__A10_S0 | 10 | 11 | 9 of 36 (4 steep), 7 of 24 (1 steep), 6 of 14 (0 steep), 2 of 14 (0 steep), 0 of 50 (0 steep) | 6, 21 |
| sg13g2_mux2_1 | A0__A11_S0 | 13 | 11 | 9 of 36 (4 steep), 7 of 24 (0 steep), 5 of 28 (0 steep), 3 of 32 (0 steep), 0 of 72 (0 steep) | 9, 21 |
| sg13g2_mux2_1 | A1__A00_S1 | 10 | 11 | 9 of 36 (4 steep), 7 of 24 (1 steep), 6 of 14 (0 steep), 2 of 14 (0 steep), 0 of 50 (0 steep) | 6, 21 |
| sg13g2_mux2_1 | A1__A01_S1 | 13 | 11 | 9 of 36 (4 steep), 7 of 24 (0 steep), 5 of 28 (0 steep), 3 of 32 (0 steep), 0 of 72 (0 steep) | 9, 21 |
| sg13g2_mux2_1 | S__A00_A11 | 14 | 10 | 9 of 36 (5 steep), 3 of 60 (2 steep), 2 of 34 (0 steep), 0 of 54 (0 steep) | 10, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 12 | 9 | 7 of 36 (6 steep), 1 of 60 (8 steep), 0 of 34 (0 steep), 0 of 0 (0 steep) | 7, 6 |
| sg13g2_xnor2_1 | A__B0 | 12 | 11 | 10 of 36 (4 steep), 6 of 36 (2 steep), 2 of 46 (0 steep), 0 of 54 (0 steep) | 9, 13 |
| sg13g2_xnor2_1 | A__B1 | 11 | 9 | 7 of 36 (5 steep), 3 of 48 (5 steep), 0 of 32 (0 steep), 0 of 0 (0 steep) | 6, 8 |
| sg13g2_xnor2_1 | B__A0 | 17 | 11 | 10 of 36 (4 steep), 8 of 36 (3 steep), 6 of 60 (0 steep), 0 of 128 (0 steep) | 14, 19 |
| sg13g2_xnor2_1 | B__A1 | 12 | 9 | 8 of 36 (5 steep), 3 of 36 (3 steep), 0 of 58 (0 steep), 0 of 0 (0 steep) | 7, 9 |
| sg13g2_nor3_1 | A__B0_C0 | 15 | 11 | 12 of 36 (5 steep), 9 of 36 (4 steep), 3 of 74 (0 steep), 0 of 76 (0 steep) | 14, 17 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 11 | 12 of 36 (4 steep), 9 of 36 (3 steep), 5 of 60 (0 steep), 0 of 110 (0 steep) | 15, 19 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 12 | 12 of 36 (5 steep), 10 of 36 (2 steep), 9 of 74 (0 steep), 1 of 76 (0 steep), 0 of 48 (0 steep) | 15, 26 |
| sg13g2_buf_8 | A | 9 | 7 | 10 of 36 (0 steep), 0 of 24 (0 steep) | 10, 0 |
| sg13g2_inv_1 | A | 22 | 14 | 12 of 36 (5 steep), 13 of 36 (4 steep), 12 of 120 (1 steep), 8 of 46 (0 steep), 0 of 218 (0 steep) | 23, 39 |
| sg13g2_nand2_1 | A__B1 | 15 | 14 | 11 of 36 (5 steep), 12 of 36 (3 steep), 9 of 106 (0 steep), 2 of 44 (0 steep), 0 of 72 (0 steep) | 15, 29 |
| sg13g2_nand2_1 | B__A1 | 19 | 12 | 11 of 36 (5 steep), 11 of 36 (3 steep), 8 of 90 (0 steep), 0 of 162 (0 steep) | 18, 24 |
