# Grid refinement at fast_1p65V_m40C

Made by `make refine` in the working tree of commit 8d3d48f, with changes, on 2026-12-20. The base points of every state run first and give the window
estimates. Each level then probes the centres of the grid cells named by the level before (all
cells at level 1). A centre whose error exceeds 0.5 of 5% or 2 ps has the midpoints of its
edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along
both where neither does. Splitting stops after 3 levels.

The refined cells hold 7086 grid points. The grid file is 76976 bytes.

The mean inv_1 fan-out-of-four delay here is 37.4 ps against 78.2 ps at nominal. The kit ships tables at this corner, so the base slews are the header's own. States without estimates of their own at this corner started from the nominal estimates times the ratio of each class (cell_rise 0.4891, cell_fall 0.468, rise_transition 0.5356, fall_transition 0.5589).

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_o21ai_1 | 1912 | 0 |
| sg13g2_a221oi_1 | 9279 | 0 |
| sg13g2_mux2_1 | 1722 | 0 |
| sg13g2_xnor2_1 | 1146 | 0 |
| sg13g2_nor3_1 | 1897 | 0 |
| sg13g2_buf_8 | 156 | 0 |
| sg13g2_inv_1 | 331 | 0 |
| sg13g2_nand2_1 | 805 | 0 |

| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |
|---|---|---|---|---|---|
| sg13g2_o21ai_1 | A1__A20_B11 | 14 | 12 | 7 of 36, 8 of 48, 5 of 64, 0 of 80 | 8, 20 |
| sg13g2_o21ai_1 | A2__A10_B11 | 13 | 15 | 10 of 36, 12 of 84, 12 of 76, 5 of 68 | 10, 33 |
| sg13g2_o21ai_1 | B1__A10_A21 | 11 | 11 | 7 of 36, 8 of 24, 7 of 56, 1 of 36 | 5, 21 |
| sg13g2_o21ai_1 | B1__A11_A20 | 15 | 10 | 7 of 36, 7 of 24, 6 of 28, 0 of 112 | 9, 19 |
| sg13g2_o21ai_1 | B1__A11_A21 | 12 | 11 | 7 of 36, 10 of 24, 8 of 70, 3 of 38 | 7, 23 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 13 | 10 | 6 of 36, 7 of 24, 2 of 56, 0 of 52 | 6, 14 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 11 | 10 | 6 of 36, 7 of 24, 2 of 28, 0 of 48 | 4, 14 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 13 | 10 | 6 of 36, 6 of 24, 1 of 70, 0 of 38 | 6, 13 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 13 | 9 | 6 of 36, 5 of 24, 0 of 84 | 6, 11 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 11 | 9 | 6 of 36, 5 of 24, 0 of 56 | 4, 11 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 13 | 9 | 6 of 36, 5 of 24, 0 of 84 | 6, 11 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 12 | 10 | 6 of 36, 7 of 24, 5 of 14, 0 of 78 | 6, 16 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 13 | 11 | 6 of 36, 8 of 24, 3 of 56, 0 of 72 | 6, 17 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 11 | 10 | 6 of 36, 7 of 24, 1 of 42, 0 of 34 | 4, 13 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 12 | 11 | 6 of 36, 7 of 24, 2 of 56, 0 of 54 | 5, 15 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 13 | 13 | 8 of 36, 8 of 60, 4 of 68, 0 of 64 | 8, 20 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 13 | 12 | 7 of 36, 8 of 48, 2 of 64, 0 of 60 | 7, 17 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 15 | 17 | 15 of 36, 12 of 108, 11 of 108, 1 of 104 | 16, 37 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 14 | 17 | 16 of 36, 14 of 120, 12 of 112, 3 of 52 | 15, 40 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 15 | 17 | 15 of 36, 13 of 108, 11 of 132, 0 of 80 | 17, 37 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 14 | 17 | 16 of 36, 14 of 120, 11 of 112, 3 of 52 | 15, 39 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 13 | 17 | 18 of 36, 14 of 120, 12 of 88, 5 of 48 | 16, 42 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 16 | 17 | 17 of 36, 14 of 120, 14 of 136, 0 of 84 | 19, 43 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 15 | 17 | 15 of 36, 13 of 108, 11 of 132, 0 of 80 | 17, 37 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 16 | 17 | 17 of 36, 14 of 120, 14 of 136, 0 of 84 | 19, 43 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 17 | 16 | 16 of 36, 13 of 120, 6 of 112, 1 of 110 | 22, 32 |
| sg13g2_mux2_1 | A0__A10_S0 | 13 | 10 | 6 of 36, 6 of 24, 1 of 70, 0 of 38 | 6, 13 |
| sg13g2_mux2_1 | A0__A11_S0 | 13 | 10 | 6 of 36, 7 of 24, 1 of 70, 0 of 38 | 6, 14 |
| sg13g2_mux2_1 | A1__A00_S1 | 13 | 10 | 6 of 36, 6 of 24, 1 of 70, 0 of 38 | 6, 13 |
| sg13g2_mux2_1 | A1__A01_S1 | 13 | 10 | 6 of 36, 7 of 24, 1 of 70, 0 of 38 | 6, 14 |
| sg13g2_mux2_1 | S__A00_A11 | 12 | 9 | 6 of 36, 5 of 12, 0 of 82 | 5, 11 |
| sg13g2_mux2_1 | S__A01_A10 | 13 | 8 | 6 of 36, 0 of 84, 0 of 0 | 6, 6 |
| sg13g2_xnor2_1 | A__B0 | 13 | 10 | 6 of 36, 7 of 24, 3 of 42, 0 of 66 | 6, 16 |
| sg13g2_xnor2_1 | A__B1 | 11 | 9 | 6 of 36, 3 of 24, 0 of 56, 0 of 0 | 4, 8 |
| sg13g2_xnor2_1 | B__A0 | 11 | 13 | 8 of 36, 9 of 60, 8 of 50, 3 of 40 | 6, 24 |
| sg13g2_xnor2_1 | B__A1 | 12 | 9 | 6 of 36, 3 of 36, 0 of 58, 0 of 0 | 5, 8 |
| sg13g2_nor3_1 | A__B0_C0 | 16 | 12 | 8 of 36, 10 of 48, 5 of 64, 0 of 120 | 11, 21 |
| sg13g2_nor3_1 | B__A0_C0 | 16 | 17 | 15 of 36, 12 of 108, 8 of 108, 2 of 132 | 18, 33 |
| sg13g2_nor3_1 | C__A0_B0 | 17 | 18 | 18 of 36, 15 of 120, 15 of 112, 4 of 162 | 20, 45 |
| sg13g2_buf_8 | A | 9 | 8 | 5 of 36, 1 of 12, 0 of 26 | 6, 1 |
| sg13g2_inv_1 | A | 12 | 11 | 7 of 36, 11 of 24, 9 of 84, 0 of 22 | 6, 25 |
| sg13g2_nand2_1 | A__B1 | 13 | 13 | 9 of 36, 11 of 60, 9 of 86, 4 of 44 | 8, 28 |
| sg13g2_nand2_1 | B__A1 | 14 | 11 | 7 of 36, 8 of 24, 5 of 42, 0 of 106 | 8, 19 |
