# Grid refinement at typ_0p80V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 6254 grid points. The grid file is 79030 bytes.

The mean inv_1 fan-out-of-four delay here is 232.1 ps against 78.2 ps at nominal. The base slews are the header's times 2.97, that ratio rounded to three figures, from 0.055242 ns to 7.44698 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.0245 ns and the last 10.5 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2.977, cell_fall 2.962, rise_transition 2.307, fall_transition 2.494).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2009 | 0 |
| sg13g2_a221oi_1 | 8059 | 0 |
| sg13g2_mux2_1 | 1918 | 0 |
| sg13g2_xnor2_1 | 1166 | 0 |
| sg13g2_nor3_1 | 1297 | 0 |
| sg13g2_buf_8 | 139 | 0 |
| sg13g2_inv_1 | 701 | 0 |
| sg13g2_nand2_1 | 994 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 11 | 9 of 36 (4 steep), 5 of 48 (3 steep), 2 of 16 (0 steep), 0 of 52 (0 steep) | 7, 13 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 10 | 9 of 36 (4 steep), 6 of 36 (3 steep), 4 of 30 (0 steep), 0 of 66 (0 steep) | 9, 15 |
| sg13g2_o21ai_1 | B1__A10_A21 | 15 | 11 | 10 of 36 (3 steep), 8 of 36 (2 steep), 6 of 30 (0 steep), 4 of 34 (0 steep), 0 of 92 (0 steep) | 12, 23 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 11 | 10 of 36 (3 steep), 8 of 36 (1 steep), 6 of 30 (0 steep), 4 of 34 (0 steep), 0 of 92 (0 steep) | 12, 22 |
| sg13g2_o21ai_1 | B1__A11_A21 | 15 | 12 | 11 of 36 (2 steep), 8 of 48 (1 steep), 6 of 32 (0 steep), 4 of 36 (0 steep), 0 of 100 (0 steep) | 13, 24 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 10 | 9 | 8 of 36 (5 steep), 6 of 24 (3 steep), 0 of 42 (0 steep) | 6, 10 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 9 | 9 of 36 (6 steep), 5 of 36 (4 steep), 0 of 30 (0 steep) | 6, 10 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 12 | 9 | 8 of 36 (6 steep), 6 of 24 (3 steep), 0 of 70 (0 steep) | 8, 10 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 10 | 11 | 9 of 36 (5 steep), 4 of 72 (4 steep), 0 of 18 (0 steep) | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 11 | 9 of 36 (6 steep), 4 of 72 (5 steep), 0 of 18 (0 steep) | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 11 | 11 | 9 of 36 (5 steep), 3 of 72 (0 steep), 0 of 36 (0 steep) | 7, 10 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 13 | 11 | 9 of 36 (5 steep), 6 of 48 (3 steep), 3 of 32 (0 steep), 0 of 72 (0 steep) | 9, 15 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 9 of 36 (5 steep), 6 of 48 (4 steep), 3 of 32 (0 steep), 0 of 72 (0 steep) | 9, 15 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 12 | 11 | 9 of 36 (5 steep), 6 of 48 (3 steep), 2 of 32 (0 steep), 0 of 54 (0 steep) | 8, 14 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 11 | 11 | 9 of 36 (4 steep), 4 of 60 (3 steep), 1 of 18 (0 steep), 0 of 36 (0 steep) | 7, 11 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 11 | 12 | 9 of 36 (5 steep), 4 of 72 (3 steep), 1 of 18 (0 steep), 0 of 38 (0 steep) | 7, 12 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 11 | 11 | 9 of 36 (5 steep), 4 of 72 (0 steep), 0 of 36 (0 steep), 0 of 0 (0 steep) | 7, 11 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 16 | 12 | 12 of 36 (3 steep), 8 of 48 (2 steep), 7 of 32 (0 steep), 2 of 90 (0 steep), 0 of 66 (0 steep), 0 of 0 (0 steep) | 15, 24 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 13 | 12 of 36 (4 steep), 8 of 48 (2 steep), 6 of 32 (0 steep), 2 of 72 (0 steep), 1 of 64 (0 steep), 0 of 50 (0 steep) | 15, 24 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 17 | 11 | 11 of 36 (4 steep), 8 of 48 (2 steep), 7 of 32 (0 steep), 0 of 144 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 15, 22 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 15 | 12 | 12 of 36 (4 steep), 8 of 48 (2 steep), 6 of 32 (0 steep), 2 of 72 (0 steep), 0 of 64 (0 steep), 0 of 0 (0 steep) | 14, 23 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 15 | 12 | 12 of 36 (4 steep), 8 of 48 (3 steep), 6 of 32 (0 steep), 2 of 72 (0 steep), 0 of 64 (0 steep), 0 of 0 (0 steep) | 14, 23 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 17 | 11 | 11 of 36 (4 steep), 8 of 48 (2 steep), 7 of 32 (0 steep), 0 of 144 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 15, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 17 | 11 | 11 of 36 (4 steep), 8 of 48 (2 steep), 7 of 32 (0 steep), 0 of 144 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 15, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 17 | 11 | 11 of 36 (4 steep), 8 of 48 (2 steep), 7 of 32 (0 steep), 0 of 144 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 15, 22 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 17 | 11 | 11 of 36 (4 steep), 8 of 48 (1 steep), 6 of 32 (0 steep), 1 of 126 (0 steep), 0 of 20 (0 steep), 0 of 0 (0 steep) | 15, 21 |
| sg13g2_mux2_1 | A0__A10_S0 | 12 | 11 | 9 of 36 (4 steep), 7 of 24 (1 steep), 5 of 28 (0 steep), 3 of 16 (0 steep), 0 of 70 (0 steep), 0 of 0 (0 steep) | 8, 21 |
| sg13g2_mux2_1 | A0__A11_S0 | 12 | 12 | 9 of 36 (4 steep), 8 of 36 (0 steep), 4 of 44 (0 steep), 3 of 20 (0 steep), 1 of 20 (0 steep), 0 of 40 (0 steep) | 8, 22 |
| sg13g2_mux2_1 | A1__A00_S1 | 12 | 11 | 9 of 36 (4 steep), 7 of 24 (1 steep), 5 of 28 (0 steep), 3 of 16 (0 steep), 0 of 70 (0 steep), 0 of 0 (0 steep) | 8, 21 |
| sg13g2_mux2_1 | A1__A01_S1 | 12 | 12 | 9 of 36 (4 steep), 8 of 36 (0 steep), 4 of 44 (0 steep), 3 of 20 (0 steep), 1 of 20 (0 steep), 0 of 40 (0 steep) | 8, 22 |
| sg13g2_mux2_1 | S__A00_A11 | 12 | 9 | 9 of 36 (5 steep), 1 of 72 (1 steep), 0 of 22 (0 steep) | 8, 7 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 5 of 36 (6 steep), 0 of 36 (6 steep), 0 of 0 (0 steep) | 5, 1 |
| sg13g2_xnor2_1 | A__B0 | 12 | 11 | 9 of 36 (4 steep), 4 of 60 (3 steep), 2 of 18 (0 steep), 0 of 54 (0 steep) | 8, 12 |
| sg13g2_xnor2_1 | A__B1 | 10 | 9 | 7 of 36 (6 steep), 2 of 48 (6 steep), 0 of 18 (0 steep), 0 of 0 (0 steep) | 5, 7 |
| sg13g2_xnor2_1 | B__A0 | 14 | 10 | 9 of 36 (4 steep), 6 of 36 (3 steep), 4 of 30 (0 steep), 0 of 82 (0 steep) | 10, 15 |
| sg13g2_xnor2_1 | B__A1 | 11 | 9 | 8 of 36 (5 steep), 2 of 36 (4 steep), 0 of 44 (0 steep), 0 of 0 (0 steep) | 6, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 13 | 11 | 11 of 36 (5 steep), 8 of 48 (4 steep), 2 of 48 (0 steep), 0 of 56 (0 steep) | 11, 16 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 11 | 11 of 36 (5 steep), 8 of 48 (3 steep), 4 of 48 (0 steep), 0 of 92 (0 steep) | 13, 18 |
| sg13g2_nor3_1 | C__A0_B0 | 15 | 12 | 12 of 36 (4 steep), 8 of 48 (3 steep), 6 of 32 (0 steep), 1 of 90 (0 steep), 0 of 46 (0 steep) | 14, 22 |
| sg13g2_buf_8 | A | 9 | 7 | 8 of 36 (0 steep), 0 of 24 (0 steep) | 8, 0 |
| sg13g2_inv_1 | A | 20 | 13 | 12 of 36 (3 steep), 10 of 48 (2 steep), 11 of 80 (1 steep), 6 of 62 (0 steep), 0 of 158 (0 steep) | 19, 34 |
| sg13g2_nand2_1 | A__B1 | 16 | 13 | 11 of 36 (3 steep), 9 of 48 (2 steep), 8 of 64 (0 steep), 3 of 60 (0 steep), 0 of 90 (0 steep) | 14, 26 |
| sg13g2_nand2_1 | B__A1 | 15 | 11 | 11 of 36 (4 steep), 8 of 48 (3 steep), 6 of 32 (0 steep), 0 of 108 (0 steep) | 13, 20 |
