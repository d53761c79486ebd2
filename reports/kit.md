# Libraries at the kit's other corners

These figures come from one run of `make CONFIG=kit -j8` (all eight cells at the kit's five other shipped corners, on an 8-core machine) at commit 9b9347c, on 2026-12-20, with no build/run, build/lib or build/signoff beforehand. Its signoff failed only on the rebuilt check, because the nor3_1 sample of slow_1p08V_125C was not committed yet. `make CONFIG=kit update-samples` then wrote it (commit 0025ad4), and a second `make CONFIG=kit -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. Signoff's arcs check passed 2,260 of 2,260 items over the five corners, liberty 140 of 140, logic 40 of 40, reference 5 of 5 and rebuilt 1 of 1. The first make took 3 min 26 s of wall time and 1,177 CPU seconds (user and system of the whole `make`, from /usr/bin/time, including signoff's first run).

The kit ships tables at these corners, so each keeps the kit's slew axis, and its grid was refined with `make CONFIG=kit refine CORNER=...` (see `refine_CORNER.md`). The kit median is signoff's reference figure, the median relative error of all our delay and slew entries against the kit's tables of that corner. The arc class columns are the medians of the same comparison per class, from `mutad histograms` (`errors_CORNER.md`). The specification's limit is 25% for plain netlists.

| Corner | Kit median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) |
|---|---|---|---|---|---|
| slow_1p08V_125C | 3.68 | 2.88 | 4.52 | 2.70 | 4.70 |
| fast_1p32V_m40C | 4.08 | 3.50 | 4.33 | 3.77 | 4.97 |
| typ_1p50V_25C | 3.77 | 3.29 | 4.05 | 3.33 | 4.59 |
| slow_1p35V_125C | 3.35 | 3.00 | 3.97 | 2.53 | 4.11 |
| fast_1p65V_m40C | 3.75 | 3.56 | 3.77 | 3.72 | 3.93 |

No arc class has a median above 10% at any corner. Per cell, one class does: buf_8 rise_transition at fast_1p65V_m40C (10.08% over 72 entries).

## Unseen points and cost

Made by `make OUT=build CONFIG=kit` in commit 9b9347c, on 2026-12-20, 8 cells at 5 corners. Each figure is the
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
| slow_1p08V_125C | 5282 | 449 | 0 | 174 | 106 |
| fast_1p32V_m40C | 6056 | 496 | 0 | 199 | 110 |
| typ_1p50V_25C | 6256 | 505 | 0 | 202 | 123 |
| slow_1p35V_125C | 5863 | 478 | 0 | 184 | 112 |
| fast_1p65V_m40C | 7086 | 550 | 0 | 229 | 130 |

All corners: 30543 grid points, 988 CPU seconds (ngspice and Python) and 195 s of wall time.
