# Grid refinement at typ_0p60V_25C

Made by `make refine` in the working tree of commit 3c1ba4d, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses, and a refinement whose states still
miss after 8 levels fails.

The refined cells hold 5090 grid points. The grid file is 75773 bytes.

The mean inv_1 fan-out-of-four delay here is 839.4 ps against 78.2 ps at nominal. The base slews are the header's times 10.7, that ratio rounded to three figures, from 0.19902 ns to 26.8292 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 0.085 ns and the last 33.1 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 11.13, cell_fall 10.37, rise_transition 5.24, fall_transition 7.576).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1844 | 0 |
| sg13g2_a221oi_1 | 6376 | 0 |
| sg13g2_mux2_1 | 1268 | 0 |
| sg13g2_xnor2_1 | 938 | 0 |
| sg13g2_nor3_1 | 951 | 0 |
| sg13g2_buf_8 | 135 | 0 |
| sg13g2_inv_1 | 550 | 0 |
| sg13g2_nand2_1 | 887 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 11 | 10 | 6 of 36 (4 steep), 4 of 48 (4 steep), 2 of 18 (0 steep), 0 of 34 (0 steep) | 4, 11 |
| sg13g2_o21ai_1 | A2__A10_B11 | 10 | 10 | 6 of 36 (4 steep), 5 of 36 (3 steep), 3 of 16 (0 steep), 0 of 32 (0 steep) | 3, 13 |
| sg13g2_o21ai_1 | B1__A10_A21 | 14 | 12 | 8 of 36 (3 steep), 8 of 60 (2 steep), 6 of 34 (0 steep), 1 of 78 (0 steep), 0 of 22 (0 steep) | 9, 21 |
| sg13g2_o21ai_1 | B1__A11_A20 | 14 | 12 | 8 of 36 (3 steep), 8 of 60 (2 steep), 6 of 34 (0 steep), 1 of 78 (0 steep), 0 of 22 (0 steep) | 9, 21 |
| sg13g2_o21ai_1 | B1__A11_A21 | 14 | 12 | 8 of 36 (2 steep), 8 of 60 (1 steep), 6 of 34 (0 steep), 1 of 78 (0 steep), 0 of 22 (0 steep) | 9, 21 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 8 | 9 | 4 of 36 (6 steep), 4 of 24 (3 steep), 0 of 14 (0 steep), 0 of 0 (0 steep) | 1, 8 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 10 | 9 | 5 of 36 (6 steep), 5 of 36 (5 steep), 0 of 30 (0 steep), 0 of 0 (0 steep) | 3, 9 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 11 | 9 | 5 of 36 (6 steep), 4 of 36 (4 steep), 1 of 30 (0 steep), 0 of 16 (0 steep) | 4, 9 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 9 | 10 | 3 of 36 (6 steep), 3 of 24 (3 steep), 1 of 14 (0 steep), 0 of 30 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 10 | 10 | 4 of 36 (6 steep), 3 of 36 (4 steep), 1 of 16 (0 steep), 0 of 32 (0 steep) | 3, 8 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 9 | 10 | 4 of 36 (6 steep), 2 of 24 (3 steep), 1 of 14 (0 steep), 0 of 30 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 11 | 10 | 6 of 36 (5 steep), 5 of 36 (4 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 4, 11 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 10 | 9 | 6 of 36 (5 steep), 5 of 36 (4 steep), 0 of 30 (0 steep), 0 of 0 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 10 | 9 | 5 of 36 (5 steep), 6 of 24 (3 steep), 0 of 42 (0 steep), 0 of 0 (0 steep) | 3, 10 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 9 | 9 | 4 of 36 (5 steep), 4 of 36 (2 steep), 0 of 16 (0 steep) | 2, 8 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 9 | 9 | 4 of 36 (5 steep), 3 of 36 (3 steep), 0 of 16 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 9 | 9 | 4 of 36 (5 steep), 3 of 36 (2 steep), 0 of 16 (0 steep) | 2, 7 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 10 | 6 of 36 (3 steep), 8 of 36 (2 steep), 5 of 44 (0 steep), 1 of 68 (0 steep), 0 of 18 (0 steep) | 8, 18 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 16 | 10 | 6 of 36 (3 steep), 8 of 36 (2 steep), 5 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 18 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (2 steep), 4 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 17 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 16 | 10 | 6 of 36 (3 steep), 8 of 36 (3 steep), 5 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 18 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (3 steep), 5 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 18 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (3 steep), 4 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 17 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (2 steep), 4 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 17 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (3 steep), 4 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 17 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (2 steep), 4 of 44 (0 steep), 1 of 84 (0 steep), 0 of 18 (0 steep) | 9, 17 |
| sg13g2_mux2_1 | A0__A10_S0 | 9 | 9 | 6 of 36 (4 steep), 3 of 24 (0 steep), 0 of 28 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 2, 9 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 12 | 7 of 36 (5 steep), 5 of 36 (0 steep), 6 of 14 (0 steep), 3 of 14 (0 steep), 0 of 34 (0 steep) | 3, 21 |
| sg13g2_mux2_1 | A1__A00_S1 | 9 | 9 | 6 of 36 (4 steep), 3 of 24 (0 steep), 0 of 28 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 2, 9 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 12 | 7 of 36 (5 steep), 5 of 36 (0 steep), 6 of 14 (0 steep), 3 of 14 (0 steep), 0 of 34 (0 steep) | 3, 21 |
| sg13g2_mux2_1 | S__A00_A11 | 9 | 8 | 2 of 36 (5 steep), 0 of 36 (0 steep) | 2, 2 |
| sg13g2_mux2_1 | S__A01_A10 | 9 | 8 | 2 of 36 (6 steep), 0 of 36 (0 steep) | 2, 2 |
| sg13g2_xnor2_1 | A__B0 | 10 | 10 | 4 of 36 (4 steep), 4 of 24 (2 steep), 3 of 14 (0 steep), 1 of 30 (0 steep), 0 of 18 (0 steep) | 3, 11 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 3 of 36 (6 steep), 3 of 24 (4 steep), 1 of 28 (0 steep), 0 of 32 (0 steep), 0 of 0 (0 steep) | 3, 7 |
| sg13g2_xnor2_1 | B__A0 | 10 | 10 | 6 of 36 (4 steep), 6 of 36 (4 steep), 3 of 30 (0 steep), 0 of 18 (0 steep) | 3, 14 |
| sg13g2_xnor2_1 | B__A1 | 8 | 9 | 4 of 36 (6 steep), 2 of 24 (4 steep), 0 of 14 (0 steep), 0 of 0 (0 steep) | 1, 6 |
| sg13g2_nor3_1 | A__B0_C0 | 11 | 10 | 6 of 36 (5 steep), 6 of 36 (4 steep), 1 of 30 (0 steep), 0 of 34 (0 steep) | 4, 12 |
| sg13g2_nor3_1 | B__A0_C0 | 11 | 9 | 6 of 36 (5 steep), 7 of 36 (4 steep), 0 of 44 (0 steep) | 4, 12 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 10 | 6 of 36 (4 steep), 8 of 36 (3 steep), 6 of 44 (0 steep), 0 of 100 (0 steep) | 9, 18 |
| sg13g2_buf_8 | A | 9 | 7 | 6 of 36 (0 steep), 0 of 24 (0 steep) | 6, 0 |
| sg13g2_inv_1 | A | 16 | 13 | 8 of 36 (2 steep), 8 of 60 (2 steep), 8 of 34 (1 steep), 4 of 58 (0 steep), 0 of 110 (0 steep) | 11, 27 |
| sg13g2_nand2_1 | A__B1 | 15 | 13 | 8 of 36 (3 steep), 8 of 60 (2 steep), 7 of 34 (0 steep), 1 of 98 (0 steep), 0 of 48 (0 steep) | 10, 22 |
| sg13g2_nand2_1 | B__A1 | 13 | 11 | 7 of 36 (4 steep), 8 of 48 (3 steep), 5 of 48 (0 steep), 1 of 38 (0 steep), 0 of 20 (0 steep) | 7, 19 |
