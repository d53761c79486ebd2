# Whole library at seven corners

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 242fcd1, on 2026-12-22, on cores 2 to 7 of an 8-core machine while a CI run and then `make -k -j2 CONFIG=kit` held the other two, with nothing under build/ but the virtual environment and the refinement runs beforehand; the CI samples were built again in build/ci beside its first minutes. Its signoff ended in SIGNOFF PASS: arcs 3,024 of 3,024 items over the seven corners, liberty 196 of 196, logic 56 of 56, rebuilt 4 of 4, reference 1 of 1 and the four planted faults caught, with pin capacitance not compared because the configuration names our definition (README, Sign-off). The make finished without an error in 46 min 35 s of wall time and 16,395 CPU seconds (user and system of the whole `make`, from /usr/bin/time), of which the variation stage of every arc at seven supplies took most. The CPU column below counts the characterisation and unseen-point runs alone, and the wall column counts from a corner's first deck to its last unseen result while make interleaved the corners with the variation stage. No point needed a retry at any corner. The grids hold 42,327 points, 10.1% more than the 38,449 of the grids that stopped after three levels.

Made by `make OUT=build CONFIG=mutad` on a build with the code of commit 242fcd1 (whose working tree differed only in documents), on 2026-12-22, 8 cells at 7 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 0.40 (-1.99%, sg13g2_buf_8) | 0.43 (-2.13%, sg13g2_xnor2_1) | 0.36 (-1.82%, sg13g2_xnor2_1) | 0.31 (-1.55%, sg13g2_mux2_1) | none |
| typ_1p00V_25C | 1.51 | 0.32 (-1.61%, sg13g2_buf_8) | 0.33 (-1.65%, sg13g2_a221oi_1) | 0.31 (+1.84%, sg13g2_o21ai_1) | 0.30 (+1.51%, sg13g2_nor3_1) | none |
| typ_0p80V_25C | 2.97 | 0.40 (-2.00%, sg13g2_a221oi_1) | 0.40 (-2.02%, sg13g2_a221oi_1) | 0.34 (-1.72%, sg13g2_a221oi_1) | 0.42 (+2.08%, sg13g2_a221oi_1) | none |
| typ_0p60V_25C | 10.7 | 0.45 (-2.23%, sg13g2_o21ai_1) | 0.35 (-1.77%, sg13g2_a221oi_1) | 0.37 (-1.86%, sg13g2_a221oi_1) | 0.35 (-1.73%, sg13g2_a221oi_1) | none |
| typ_0p50V_25C | 35.3 | 0.29 (-1.47%, sg13g2_nand2_1) | 0.34 (-1.68%, sg13g2_mux2_1) | 0.36 (+1.79%, sg13g2_buf_8) | 0.45 (+2.26%, sg13g2_a221oi_1) | none |
| typ_0p40V_25C | 234 | 0.39 (-1.95%, sg13g2_xnor2_1) | 0.37 (-1.85%, sg13g2_o21ai_1) | 0.45 (-2.27%, sg13g2_a221oi_1) | 0.38 (-1.92%, sg13g2_a221oi_1) | none |
| typ_0p30V_25C | 2480 | 0.41 (-2.03%, sg13g2_nand2_1) | 0.30 (-1.48%, sg13g2_mux2_1) | 0.31 (+1.53%, sg13g2_mux2_1) | 0.28 (+1.40%, sg13g2_nor3_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5486 | 478 | 0 | 450 | 2606 |
| typ_1p00V_25C | 6851 | 570 | 0 | 597 | 2601 |
| typ_0p80V_25C | 6254 | 529 | 0 | 528 | 2541 |
| typ_0p60V_25C | 5090 | 471 | 0 | 420 | 2453 |
| typ_0p50V_25C | 4674 | 450 | 0 | 360 | 2389 |
| typ_0p40V_25C | 6015 | 513 | 0 | 435 | 2326 |
| typ_0p30V_25C | 7957 | 617 | 0 | 550 | 2274 |

All corners: 42327 grid points, 3340 CPU seconds (ngspice and Python) and 2673 s of wall time.
