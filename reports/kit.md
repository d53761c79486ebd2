# Libraries at the kit's other corners

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 64d2e29, on 2026-12-20, with no run folders of these corners beforehand. It ended in SIGNOFF PASS. Signoff's arcs check passed 2,260 of 2,260 items over the five corners, liberty 140 of 140, logic 40 of 40, reference 5 of 5 and rebuilt 1 of 1. The make took 6 min 19 s of wall time and 1,866 CPU seconds (user and system of the whole `make`, from /usr/bin/time, including signoff and the lookups past the last slew index).

Made by `make OUT=build CONFIG=kit` in the working tree of commit 64d2e29, with changes, on 2026-12-20, 8 cells at 5 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| slow_1p08V_125C | 1 | 0.45 (-2.24%, sg13g2_buf_8) | 0.45 (-2.23%, sg13g2_buf_8) | 0.44 (-2.21%, sg13g2_buf_8) | 0.58 (+5.08%, sg13g2_a221oi_1) | none |
| fast_1p32V_m40C | 1 | 0.43 (-2.18%, sg13g2_nand2_1) | 0.41 (-2.07%, sg13g2_a221oi_1) | 0.33 (-1.84%, sg13g2_o21ai_1) | 0.37 (+1.87%, sg13g2_a221oi_1) | none |
| typ_1p50V_25C | 1 | 0.45 (-2.26%, sg13g2_nand2_1) | 0.90 (-4.50%, sg13g2_a221oi_1) | 0.32 (-1.60%, sg13g2_o21ai_1) | 0.37 (+2.85%, sg13g2_a221oi_1) | none |
| slow_1p35V_125C | 1 | 0.42 (-2.12%, sg13g2_o21ai_1) | 0.45 (-2.26%, sg13g2_mux2_1) | 0.43 (-2.14%, sg13g2_o21ai_1) | 0.39 (-1.95%, sg13g2_o21ai_1) | none |
| fast_1p65V_m40C | 1 | 0.49 (-2.97%, sg13g2_nand2_1) | 0.59 (+7.97%, sg13g2_a221oi_1) | 0.33 (-1.63%, sg13g2_nand2_1) | 0.31 (-1.74%, sg13g2_inv_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| slow_1p08V_125C | 5282 | 449 | 0 | 260 | 174 |
| fast_1p32V_m40C | 6056 | 496 | 0 | 308 | 207 |
| typ_1p50V_25C | 6256 | 505 | 0 | 322 | 200 |
| slow_1p35V_125C | 5863 | 478 | 0 | 295 | 181 |
| fast_1p65V_m40C | 7086 | 550 | 0 | 365 | 212 |

All corners: 30543 grid points, 1550 CPU seconds (ngspice and Python) and 321 s of wall time.
