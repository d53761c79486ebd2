# Grid refinement at typ_1p20V_25C

Made by `make refine`. Each level probes the centres of the grid cells named by the level before
(all cells at level 1) and splits those whose error exceeds 0.5 of 5% or 2 ps.

| Cell | State | Slews | Loads | Missed per level | Points simulated | Retries |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 49 | 14 | 12 of 36, 12 of 48, 24 of 48, 0 of 96 | 899 | 0 |
| sg13g2_nand2_1 | A__B1 | 48 | 14 | 12 of 36, 12 of 48, 23 of 48, 0 of 92 | 1421 | 0 |
| sg13g2_nand2_1 | B__A1 | 31 | 13 | 9 of 36, 12 of 36, 6 of 48, 0 of 24 | 1421 | 0 |
| sg13g2_nor3_1 | A__B0_C0 | 24 | 9 | 6 of 36, 11 of 24, 0 of 44, 0 of 0 | 1483 | 0 |
| sg13g2_nor3_1 | B__A0_C0 | 25 | 11 | 8 of 36, 12 of 32, 0 of 48, 0 of 0 | 1483 | 0 |
| sg13g2_nor3_1 | C__A0_B0 | 45 | 13 | 9 of 36, 12 of 36, 20 of 48, 0 of 80 | 1483 | 0 |
| sg13g2_o21ai_1 | A1__A20_B11 | 20 | 9 | 5 of 36, 8 of 20, 0 of 32, 0 of 0 | 2768 | 0 |
| sg13g2_o21ai_1 | A2__A10_B11 | 32 | 10 | 5 of 36, 10 of 20, 10 of 40, 0 of 40 | 2768 | 0 |
| sg13g2_o21ai_1 | B1__A10_A21 | 48 | 10 | 6 of 36, 12 of 24, 23 of 48, 0 of 92 | 2768 | 0 |
| sg13g2_o21ai_1 | B1__A11_A20 | 45 | 10 | 6 of 36, 11 of 24, 21 of 44, 0 of 84 | 2768 | 0 |
| sg13g2_o21ai_1 | B1__A11_A21 | 48 | 11 | 7 of 36, 12 of 28, 23 of 48, 0 of 92 | 2768 | 0 |
