# Whole library at seven corners

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit e91c6e7, on 2026-12-20, with every build folder but the virtual environment and the refinement runs emptied first. Its signoff failed only on the committed samples of nor3_1 at 0.30 V and 0.60 V, which `make update-samples` then renewed (commit 64d2e29), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. Signoff's arcs check passed 3,182 of 3,182 items over the seven corners, liberty 196 of 196, logic 56 of 56 and rebuilt 4 of 4, and its kit median at typ_1p20V_25C was 4.05%. The library build took 7 min 56 s of wall time and 2,752 CPU seconds (user and system of the whole `make`, from /usr/bin/time, including signoff's first run and the lookups past the last slew index). The CPU column below counts the characterisation and unseen-point runs alone. No point needed a retry at any corner.

Made by `make OUT=build CONFIG=mutad` in commit 64d2e29, on 2026-12-20, 8 cells at 7 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 0.40 (-2.00%, sg13g2_nand2_1) | 0.38 (-1.88%, sg13g2_o21ai_1) | 0.34 (+1.71%, sg13g2_o21ai_1) | 0.34 (+1.72%, sg13g2_a221oi_1) | none |
| typ_1p00V_25C | 1.51 | 0.42 (-2.08%, sg13g2_inv_1) | 0.38 (-1.89%, sg13g2_xnor2_1) | 0.41 (+2.03%, sg13g2_o21ai_1) | 0.42 (-2.08%, sg13g2_mux2_1) | none |
| typ_0p80V_25C | 2.97 | 0.51 (-2.55%, sg13g2_inv_1) | 0.43 (-2.16%, sg13g2_inv_1) | 0.40 (-1.99%, sg13g2_mux2_1) | 0.50 (+2.50%, sg13g2_a221oi_1) | none |
| typ_0p60V_25C | 10.7 | 0.35 (-1.77%, sg13g2_inv_1) | 0.31 (-1.56%, sg13g2_inv_1) | 0.45 (-2.25%, sg13g2_mux2_1) | 0.48 (+2.42%, sg13g2_a221oi_1) | none |
| typ_0p50V_25C | 35.3 | 0.42 (-2.11%, sg13g2_inv_1) | 0.34 (-1.68%, sg13g2_inv_1) | 0.51 (+2.55%, sg13g2_mux2_1) | 0.43 (-2.14%, sg13g2_a221oi_1) | none |
| typ_0p40V_25C | 234 | 0.48 (-2.41%, sg13g2_inv_1) | 0.32 (-1.59%, sg13g2_mux2_1) | 0.51 (+2.57%, sg13g2_nand2_1) | 0.46 (+2.30%, sg13g2_a221oi_1) | none |
| typ_0p30V_25C | 2480 | 0.55 (-2.77%, sg13g2_inv_1) | 0.54 (-2.70%, sg13g2_mux2_1) | 0.43 (+2.17%, sg13g2_o21ai_1) | 0.40 (+1.99%, sg13g2_a221oi_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5737 | 472 | 0 | 274 | 280 |
| typ_1p00V_25C | 6842 | 538 | 0 | 340 | 285 |
| typ_0p80V_25C | 7042 | 516 | 0 | 342 | 262 |
| typ_0p60V_25C | 6760 | 507 | 0 | 333 | 235 |
| typ_0p50V_25C | 6379 | 504 | 0 | 324 | 200 |
| typ_0p40V_25C | 7457 | 569 | 0 | 344 | 203 |
| typ_0p30V_25C | 9674 | 643 | 0 | 408 | 246 |

All corners: 49891 grid points, 2365 CPU seconds (ngspice and Python) and 453 s of wall time.
