# Grid refinement at typ_0p30V_25C

Made by `make refine` in the working tree of commit 0d037ae, with changes, on 2026-12-22. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. A cell with a steep edge, along which some class keeps its sign and grows
more than 3 times and by more than 20 ps, is also probed a quarter and
three quarters along that axis on its middle line, because a bend near its edge passes the
centre. Splitting goes on until no probe of a state misses. A refinement whose states still miss
after 8 levels fails, unless some class changes sign across each cell left, where the
relative part of the bound vanishes; those cells are listed at the end.

The refined cells hold 7907 grid points. The grid file is 72021 bytes.

The mean inv_1 fan-out-of-four delay here is 193776.4 ps against 78.2 ps at nominal. The base slews are the header's times 2480, that ratio rounded to three figures, from 46.128 ns to 6218.35 ns. To span the output transitions of every cell of the library here, taken from the committed estimates, the first index is 12.7 ns and the last 8570 ns (architecture, Tables and grids). States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 2797, cell_fall 2177, rise_transition 1126, fall_transition 2943).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 2866 | 0 |
| sg13g2_a221oi_1 | 10192 | 0 |
| sg13g2_mux2_1 | 1853 | 0 |
| sg13g2_xnor2_1 | 1655 | 0 |
| sg13g2_nor3_1 | 1469 | 0 |
| sg13g2_buf_8 | 254 | 0 |
| sg13g2_inv_1 | 1351 | 0 |
| sg13g2_nand2_1 | 1584 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 17 | 12 | 11 of 36 (3 steep), 9 of 48 (3 steep), 6 of 80 (0 steep), 0 of 122 (0 steep) | 15, 21 |
| sg13g2_o21ai_1 | A2__A10_B11 | 15 | 12 | 11 of 36 (4 steep), 10 of 48 (3 steep), 8 of 80 (0 steep), 0 of 82 (0 steep) | 13, 24 |
| sg13g2_o21ai_1 | B1__A10_A21 | 18 | 13 | 13 of 36 (4 steep), 12 of 60 (3 steep), 11 of 84 (0 steep), 3 of 64 (0 steep), 0 of 94 (0 steep) | 18, 30 |
| sg13g2_o21ai_1 | B1__A11_A20 | 17 | 13 | 12 of 36 (4 steep), 13 of 36 (2 steep), 11 of 104 (0 steep), 2 of 64 (0 steep), 0 of 72 (0 steep) | 18, 29 |
| sg13g2_o21ai_1 | B1__A11_A21 | 18 | 13 | 13 of 36 (3 steep), 12 of 60 (2 steep), 11 of 84 (0 steep), 3 of 64 (0 steep), 0 of 94 (0 steep) | 18, 30 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 14 | 11 | 10 of 36 (5 steep), 7 of 60 (3 steep), 4 of 54 (0 steep), 0 of 58 (0 steep) | 12, 16 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 13 | 11 | 9 of 36 (5 steep), 7 of 48 (3 steep), 4 of 50 (0 steep), 0 of 56 (0 steep) | 11, 15 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 11 | 9 of 36 (4 steep), 6 of 48 (3 steep), 2 of 50 (0 steep), 0 of 56 (0 steep) | 11, 12 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 12 | 11 | 9 of 36 (5 steep), 7 of 48 (3 steep), 2 of 50 (0 steep), 0 of 38 (0 steep) | 10, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 12 | 11 | 9 of 36 (5 steep), 6 of 48 (3 steep), 2 of 50 (0 steep), 0 of 38 (0 steep) | 10, 12 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 13 | 11 | 9 of 36 (4 steep), 6 of 48 (2 steep), 2 of 50 (0 steep), 0 of 56 (0 steep) | 11, 12 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 16 | 13 | 10 of 36 (4 steep), 9 of 48 (3 steep), 7 of 82 (0 steep), 1 of 62 (0 steep), 1 of 48 (0 steep), 0 of 24 (0 steep) | 14, 22 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 14 | 12 | 10 of 36 (4 steep), 7 of 48 (3 steep), 7 of 50 (0 steep), 1 of 56 (0 steep), 0 of 44 (0 steep), 0 of 0 (0 steep) | 11, 20 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 14 | 11 | 10 of 36 (4 steep), 7 of 48 (2 steep), 5 of 50 (0 steep), 0 of 74 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 11, 17 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 17 | 11 | 10 of 36 (5 steep), 8 of 48 (3 steep), 7 of 64 (0 steep), 0 of 112 (0 steep) | 14, 20 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 15 | 11 | 10 of 36 (5 steep), 7 of 48 (3 steep), 6 of 50 (0 steep), 0 of 92 (0 steep) | 12, 18 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 16 | 11 | 9 of 36 (5 steep), 8 of 48 (1 steep), 3 of 78 (0 steep), 0 of 78 (0 steep) | 13, 15 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 18 | 13 | 11 of 36 (4 steep), 13 of 48 (3 steep), 10 of 110 (1 steep), 3 of 46 (0 steep), 1 of 72 (0 steep), 0 of 24 (0 steep) | 18, 31 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 17 | 14 | 11 of 36 (4 steep), 12 of 48 (3 steep), 10 of 96 (1 steep), 3 of 88 (0 steep), 0 of 76 (0 steep), 0 of 0 (0 steep) | 17, 30 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 17 | 13 | 11 of 36 (3 steep), 11 of 48 (2 steep), 8 of 96 (0 steep), 1 of 84 (0 steep), 0 of 52 (0 steep), 0 of 0 (0 steep) | 17, 25 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 17 | 14 | 11 of 36 (4 steep), 12 of 48 (4 steep), 10 of 96 (1 steep), 3 of 88 (0 steep), 0 of 76 (0 steep), 0 of 0 (0 steep) | 17, 30 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 16 | 13 | 11 of 36 (4 steep), 11 of 48 (4 steep), 8 of 96 (1 steep), 3 of 44 (0 steep), 0 of 70 (0 steep), 0 of 0 (0 steep) | 16, 27 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 12 | 11 of 36 (3 steep), 10 of 48 (3 steep), 7 of 78 (0 steep), 1 of 60 (0 steep), 0 of 48 (0 steep), 0 of 0 (0 steep) | 15, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 17 | 13 | 11 of 36 (3 steep), 11 of 48 (2 steep), 8 of 96 (0 steep), 1 of 84 (0 steep), 0 of 52 (0 steep), 0 of 0 (0 steep) | 17, 25 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 12 | 11 of 36 (3 steep), 10 of 48 (3 steep), 7 of 78 (0 steep), 1 of 60 (0 steep), 0 of 48 (0 steep), 0 of 0 (0 steep) | 15, 23 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 18 | 11 | 11 of 36 (3 steep), 10 of 48 (1 steep), 7 of 64 (0 steep), 0 of 130 (0 steep), 0 of 0 (0 steep), 0 of 0 (0 steep) | 16, 22 |
| sg13g2_mux2_1 | A0__A10_S0 | 11 | 11 | 10 of 36 (4 steep), 8 of 36 (3 steep), 6 of 16 (0 steep), 1 of 32 (0 steep), 0 of 36 (0 steep) | 8, 21 |
| sg13g2_mux2_1 | A0__A11_S0 | 9 | 11 | 10 of 36 (5 steep), 7 of 24 (3 steep), 7 of 14 (0 steep), 1 of 14 (0 steep), 0 of 32 (0 steep) | 6, 21 |
| sg13g2_mux2_1 | A1__A00_S1 | 11 | 11 | 10 of 36 (4 steep), 8 of 36 (3 steep), 6 of 16 (0 steep), 1 of 32 (0 steep), 0 of 36 (0 steep) | 8, 21 |
| sg13g2_mux2_1 | A1__A01_S1 | 9 | 11 | 10 of 36 (5 steep), 7 of 24 (3 steep), 7 of 14 (0 steep), 1 of 14 (0 steep), 0 of 32 (0 steep) | 6, 21 |
| sg13g2_mux2_1 | S__A00_A11 | 13 | 9 | 10 of 36 (5 steep), 5 of 36 (4 steep), 0 of 72 (0 steep) | 10, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 14 | 9 | 11 of 36 (6 steep), 2 of 72 (10 steep), 0 of 50 (0 steep) | 12, 8 |
| sg13g2_xnor2_1 | A__B0 | 15 | 13 | 11 of 36 (5 steep), 10 of 60 (4 steep), 7 of 86 (0 steep), 0 of 88 (0 steep) | 15, 23 |
| sg13g2_xnor2_1 | A__B1 | 10 | 10 | 6 of 36 (6 steep), 4 of 36 (5 steep), 1 of 16 (0 steep), 0 of 32 (0 steep) | 5, 9 |
| sg13g2_xnor2_1 | B__A0 | 16 | 13 | 11 of 36 (5 steep), 12 of 48 (6 steep), 9 of 96 (1 steep), 1 of 64 (0 steep), 0 of 50 (0 steep) | 16, 27 |
| sg13g2_xnor2_1 | B__A1 | 12 | 10 | 7 of 36 (6 steep), 4 of 36 (5 steep), 1 of 44 (0 steep), 0 of 36 (0 steep), 0 of 0 (0 steep) | 7, 10 |
| sg13g2_nor3_1 | A__B0_C0 | 16 | 11 | 10 of 36 (5 steep), 9 of 48 (3 steep), 6 of 78 (0 steep), 0 of 78 (0 steep) | 13, 19 |
| sg13g2_nor3_1 | B__A0_C0 | 15 | 11 | 10 of 36 (4 steep), 9 of 48 (3 steep), 7 of 78 (0 steep), 0 of 60 (0 steep) | 12, 21 |
| sg13g2_nor3_1 | C__A0_B0 | 16 | 13 | 10 of 36 (4 steep), 11 of 48 (4 steep), 8 of 82 (1 steep), 3 of 42 (0 steep), 0 of 90 (0 steep) | 15, 28 |
| sg13g2_buf_8 | A | 12 | 9 | 12 of 36 (0 steep), 1 of 60 (0 steep), 0 of 34 (0 steep) | 13, 3 |
| sg13g2_inv_1 | A | 25 | 18 | 14 of 36 (5 steep), 14 of 84 (6 steep), 15 of 112 (5 steep), 13 of 72 (4 steep), 6 of 152 (4 steep), 2 of 94 (3 steep), 1 of 46 (3 steep), 1 of 46 (4 steep), 2 of 78 (8 steep) | 30, 56 |
| sg13g2_nand2_1 | A__B1 | 20 | 14 | 14 of 36 (5 steep), 13 of 84 (5 steep), 12 of 94 (3 steep), 9 of 48 (2 steep), 0 of 148 (1 steep) | 24, 39 |
| sg13g2_nand2_1 | B__A1 | 21 | 14 | 14 of 36 (6 steep), 13 of 84 (6 steep), 12 of 94 (1 steep), 5 of 92 (0 steep), 0 of 128 (0 steep) | 24, 35 |

Cells left beyond 0.5 of the bound after 8 levels, each across a sign change of a class:

| Cell | State | Slews (ns) | Loads (pF) | Share of the bound |
|---|---|---|---|---|
| sg13g2_inv_1 | A | 8230.1 to 8400.1 | 0.001 to 0.0010875 | 0.888 |
| sg13g2_inv_1 | A | 8400.1 to 8570 | 0.0010875 to 0.001175 | 19.1 |
