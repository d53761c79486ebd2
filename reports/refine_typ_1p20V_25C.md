# Grid refinement at typ_1p20V_25C

Made by `make refine` in the working tree of commit 3b12804, with changes, on 2026-12-19. Each level probes the centres of the grid cells named by the level
before (all cells at level 1) and splits those whose error exceeds 0.5 of 5% or 2 ps.

| Cell | Points simulated | Retried points |
|---|---|---|
| sg13g2_inv_1 | 899 | 0 |
| sg13g2_nand2_1 | 1421 | 0 |
| sg13g2_nor3_1 | 1483 | 0 |
| sg13g2_o21ai_1 | 2768 | 0 |
| sg13g2_a221oi_1 | 9797 | 3 |
| sg13g2_mux2_1 | 2063 | 0 |
| sg13g2_xnor2_1 | 1023 | 0 |
| sg13g2_buf_8 | 85 | 0 |

| Cell | State | Slews | Loads | Missed per level |
|---|---|---|---|---|
| sg13g2_inv_1 | A | 49 | 14 | 12 of 36, 12 of 48, 24 of 48, 0 of 96 |
| sg13g2_nand2_1 | A__B1 | 48 | 14 | 12 of 36, 12 of 48, 23 of 48, 0 of 92 |
| sg13g2_nand2_1 | B__A1 | 31 | 13 | 9 of 36, 12 of 36, 6 of 48, 0 of 24 |
| sg13g2_nor3_1 | A__B0_C0 | 24 | 9 | 6 of 36, 11 of 24, 0 of 44 |
| sg13g2_nor3_1 | B__A0_C0 | 25 | 11 | 8 of 36, 12 of 32, 0 of 48 |
| sg13g2_nor3_1 | C__A0_B0 | 45 | 13 | 9 of 36, 12 of 36, 20 of 48, 0 of 80 |
| sg13g2_o21ai_1 | A1__A20_B11 | 20 | 9 | 5 of 36, 8 of 20, 0 of 32 |
| sg13g2_o21ai_1 | A2__A10_B11 | 32 | 10 | 5 of 36, 10 of 20, 10 of 40, 0 of 40 |
| sg13g2_o21ai_1 | B1__A10_A21 | 48 | 10 | 6 of 36, 12 of 24, 23 of 48, 0 of 92 |
| sg13g2_o21ai_1 | B1__A11_A20 | 45 | 10 | 6 of 36, 11 of 24, 21 of 44, 0 of 84 |
| sg13g2_o21ai_1 | B1__A11_A21 | 48 | 11 | 7 of 36, 12 of 28, 23 of 48, 0 of 92 |
| sg13g2_a221oi_1 | A1__A21_B10_B20_C10 | 21 | 9 | 5 of 36, 9 of 20, 0 of 36 |
| sg13g2_a221oi_1 | A1__A21_B10_B21_C10 | 20 | 9 | 5 of 36, 8 of 20, 0 of 32 |
| sg13g2_a221oi_1 | A1__A21_B11_B20_C10 | 20 | 9 | 5 of 36, 8 of 20, 0 of 32 |
| sg13g2_a221oi_1 | A2__A11_B10_B20_C10 | 16 | 9 | 4 of 36, 5 of 16, 0 of 20 |
| sg13g2_a221oi_1 | A2__A11_B10_B21_C10 | 15 | 9 | 4 of 36, 4 of 16, 0 of 16 |
| sg13g2_a221oi_1 | A2__A11_B11_B20_C10 | 13 | 9 | 4 of 36, 2 of 16, 0 of 8 |
| sg13g2_a221oi_1 | B1__A10_A20_B21_C10 | 22 | 9 | 5 of 36, 10 of 20, 0 of 40 |
| sg13g2_a221oi_1 | B1__A10_A21_B21_C10 | 22 | 9 | 5 of 36, 10 of 20, 0 of 40 |
| sg13g2_a221oi_1 | B1__A11_A20_B21_C10 | 22 | 9 | 5 of 36, 10 of 20, 0 of 40 |
| sg13g2_a221oi_1 | B2__A10_A20_B11_C10 | 19 | 9 | 5 of 36, 7 of 20, 0 of 28 |
| sg13g2_a221oi_1 | B2__A10_A21_B11_C10 | 19 | 9 | 5 of 36, 7 of 20, 0 of 28 |
| sg13g2_a221oi_1 | B2__A11_A20_B11_C10 | 18 | 9 | 5 of 36, 6 of 20, 0 of 24 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B20 | 47 | 12 | 8 of 36, 12 of 32, 22 of 48, 0 of 88 |
| sg13g2_a221oi_1 | C1__A10_A20_B10_B21 | 47 | 13 | 9 of 36, 12 of 36, 22 of 48, 0 of 88 |
| sg13g2_a221oi_1 | C1__A10_A20_B11_B20 | 42 | 13 | 9 of 36, 12 of 36, 17 of 48, 0 of 68 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B20 | 47 | 13 | 9 of 36, 12 of 36, 22 of 48, 0 of 88 |
| sg13g2_a221oi_1 | C1__A10_A21_B10_B21 | 47 | 13 | 9 of 36, 12 of 36, 22 of 48, 0 of 88 |
| sg13g2_a221oi_1 | C1__A10_A21_B11_B20 | 42 | 13 | 9 of 36, 12 of 36, 17 of 48, 0 of 68 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B20 | 41 | 13 | 9 of 36, 12 of 36, 16 of 48, 0 of 64 |
| sg13g2_a221oi_1 | C1__A11_A20_B10_B21 | 42 | 13 | 9 of 36, 12 of 36, 17 of 48, 0 of 68 |
| sg13g2_a221oi_1 | C1__A11_A20_B11_B20 | 39 | 13 | 9 of 36, 12 of 36, 14 of 48, 0 of 56 |
| sg13g2_mux2_1 | A0__A10_S0 | 27 | 10 | 6 of 36, 12 of 24, 2 of 48, 0 of 8 |
| sg13g2_mux2_1 | A0__A11_S0 | 32 | 10 | 6 of 36, 11 of 24, 8 of 44, 0 of 32 |
| sg13g2_mux2_1 | A1__A00_S1 | 27 | 10 | 6 of 36, 12 of 24, 2 of 48, 0 of 8 |
| sg13g2_mux2_1 | A1__A01_S1 | 32 | 10 | 6 of 36, 11 of 24, 8 of 44, 0 of 32 |
| sg13g2_mux2_1 | S__A00_A11 | 17 | 9 | 6 of 36, 4 of 24, 0 of 16 |
| sg13g2_mux2_1 | S__A01_A10 | 12 | 8 | 5 of 36, 0 of 20, 0 of 0 |
| sg13g2_xnor2_1 | A__B0 | 20 | 9 | 5 of 36, 8 of 20, 0 of 32 |
| sg13g2_xnor2_1 | A__B1 | 12 | 9 | 3 of 36, 2 of 12, 0 of 8 |
| sg13g2_xnor2_1 | B__A0 | 30 | 10 | 5 of 36, 10 of 20, 8 of 40, 0 of 32 |
| sg13g2_xnor2_1 | B__A1 | 12 | 9 | 4 of 36, 1 of 16, 0 of 4, 0 of 0 |
| sg13g2_buf_8 | A | 7 | 7 | 0 of 36 |
