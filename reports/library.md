# Whole library at seven corners

These figures come from one run of `make -k -j6` (the whole library at seven corners) with the code of commit 0d037ae and the typ_0p30V_25C grid that `make refine` wrote with that code, on 2026-12-22, in the build folder where the kit configuration had just been built, on six cores of an 8-core machine while one or two probe scripts held others. Its signoff first failed only on the committed samples, which the new code changes (rebuilt 1 of 4); after `make update-samples` a second `make -k -j6` ran signoff alone and ended in SIGNOFF PASS: arcs 3,024 of 3,024 items over the seven corners, liberty 196 of 196, logic 56 of 56, rebuilt 4 of 4, reference 1 of 1 and the four planted faults caught, with pin capacitance not compared because the configuration names our definition (README, Sign-off). The first make took 45 min 16 s of wall time and 16,184 CPU seconds (user and system of the whole `make`, from /usr/bin/time), of which the variation stage of every arc at seven supplies took most. The CPU column below counts the characterisation and unseen-point runs alone, and the wall column counts from a corner's first deck to its last unseen result while make interleaved the corners with the variation stage. No point needed a retry at any corner. The grids hold 42,277 points; the typ_0p30V_25C grid, refined again with the new step cap, has 7,907 against 7,957 before.

Made by `make OUT=build CONFIG=mutad` in the working tree of commit 0d037ae, with changes, on 2026-12-22, 8 cells at 7 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 0.40 (-1.99%, sg13g2_buf_8) | 0.43 (-2.13%, sg13g2_xnor2_1) | 0.36 (-1.79%, sg13g2_xnor2_1) | 0.30 (-1.49%, sg13g2_xnor2_1) | none |
| typ_1p00V_25C | 1.51 | 0.32 (-1.62%, sg13g2_buf_8) | 0.33 (-1.66%, sg13g2_a221oi_1) | 0.29 (+1.76%, sg13g2_o21ai_1) | 0.29 (+1.46%, sg13g2_nor3_1) | none |
| typ_0p80V_25C | 2.97 | 0.40 (-1.98%, sg13g2_a221oi_1) | 0.40 (-2.01%, sg13g2_a221oi_1) | 0.34 (-1.68%, sg13g2_a221oi_1) | 0.41 (+2.03%, sg13g2_a221oi_1) | none |
| typ_0p60V_25C | 10.7 | 0.44 (-2.22%, sg13g2_o21ai_1) | 0.36 (-1.78%, sg13g2_a221oi_1) | 0.38 (-1.89%, sg13g2_a221oi_1) | 0.34 (-1.70%, sg13g2_nor3_1) | none |
| typ_0p50V_25C | 35.3 | 0.29 (-1.47%, sg13g2_nand2_1) | 0.34 (-1.69%, sg13g2_mux2_1) | 0.36 (+1.81%, sg13g2_buf_8) | 0.46 (+2.29%, sg13g2_a221oi_1) | none |
| typ_0p40V_25C | 234 | 0.39 (-1.94%, sg13g2_xnor2_1) | 0.37 (-1.83%, sg13g2_o21ai_1) | 0.43 (-2.14%, sg13g2_a221oi_1) | 0.38 (-1.91%, sg13g2_a221oi_1) | none |
| typ_0p30V_25C | 2480 | 0.43 (-2.17%, sg13g2_nand2_1) | 0.39 (-1.96%, sg13g2_xnor2_1) | 0.39 (+1.94%, sg13g2_inv_1) | 0.28 (+1.40%, sg13g2_nor3_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5486 | 478 | 0 | 382 | 2607 |
| typ_1p00V_25C | 6851 | 570 | 0 | 529 | 2603 |
| typ_0p80V_25C | 6254 | 529 | 0 | 477 | 2551 |
| typ_0p60V_25C | 5090 | 471 | 0 | 396 | 2473 |
| typ_0p50V_25C | 4674 | 450 | 0 | 337 | 2411 |
| typ_0p40V_25C | 6015 | 513 | 0 | 427 | 2358 |
| typ_0p30V_25C | 7907 | 615 | 0 | 618 | 2304 |

All corners: 42277 grid points, 3165 CPU seconds (ngspice and Python) and 2665 s of wall time.
