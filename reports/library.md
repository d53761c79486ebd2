# Whole library at seven corners

These figures come from one run of `make -k -j8` (the whole library at seven corners) with the code of commit 532939e, on 2026-12-21, on cores 2 to 7 of an 8-core machine while a CI run held the other two, with nothing under build/ but the virtual environment and the CI samples of build/ci beforehand. Its signoff ended in SIGNOFF PASS: arcs 3,024 of 3,024 items over the seven corners, liberty 196 of 196, logic 56 of 56, rebuilt 4 of 4, reference 1 of 1 and the four planted faults caught, with pin capacitance not compared because the configuration names our definition (README, Sign-off). The make itself stopped on the chain checks and response rows that the new pin capacitance moved, and a second `make -k -j8` on the same build, run once `signoff/pending` held them, finished it in 4 min 29 s. The first took 1 h 27 min of wall time and 29,786 CPU seconds (user and system of the whole `make`, from /usr/bin/time), of which the variation stage of every arc at seven supplies took most. The CPU column below counts the characterisation and unseen-point runs alone; it is about three times that of an idle machine, because eight jobs shared six cores beside the CI run, and the wall column counts from a corner's first deck to its last unseen result while make interleaved the corners with the variation stage. No point needed a retry at any corner.

Made by `make OUT=build CONFIG=mutad` on a build with the code of commit 532939e, on 2026-12-21 (the summary itself ran at commit 916bc03 with only the pending list and documents changed), 8 cells at 7 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 0.46 (-2.29%, sg13g2_inv_1) | 0.44 (-2.21%, sg13g2_a221oi_1) | 0.44 (-2.18%, sg13g2_mux2_1) | 0.32 (-1.60%, sg13g2_a221oi_1) | none |
| typ_1p00V_25C | 1.51 | 0.49 (-2.45%, sg13g2_inv_1) | 0.46 (-2.32%, sg13g2_o21ai_1) | 0.37 (-1.87%, sg13g2_mux2_1) | 0.37 (-1.86%, sg13g2_mux2_1) | none |
| typ_0p80V_25C | 2.97 | 0.63 (-3.14%, sg13g2_nand2_1) | 0.51 (-2.55%, sg13g2_nand2_1) | 0.48 (+2.42%, sg13g2_o21ai_1) | 0.50 (-2.49%, sg13g2_mux2_1) | none |
| typ_0p60V_25C | 10.7 | 0.47 (-2.34%, sg13g2_inv_1) | 0.41 (-2.07%, sg13g2_inv_1) | 0.52 (+2.59%, sg13g2_o21ai_1) | 0.46 (+2.29%, sg13g2_a221oi_1) | none |
| typ_0p50V_25C | 35.3 | 0.38 (-1.92%, sg13g2_o21ai_1) | 0.42 (-2.10%, sg13g2_mux2_1) | 0.50 (-2.50%, sg13g2_mux2_1) | 0.45 (+2.26%, sg13g2_a221oi_1) | none |
| typ_0p40V_25C | 234 | 0.48 (-2.39%, sg13g2_o21ai_1) | 0.38 (-1.90%, sg13g2_inv_1) | 0.45 (-2.27%, sg13g2_a221oi_1) | 0.38 (-1.92%, sg13g2_a221oi_1) | none |
| typ_0p30V_25C | 2480 | 0.60 (-3.02%, sg13g2_nand2_1) | 0.45 (-2.25%, sg13g2_mux2_1) | 0.55 (+2.76%, sg13g2_a221oi_1) | 0.39 (+1.95%, sg13g2_mux2_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5065 | 458 | 0 | 874 | 4404 |
| typ_1p00V_25C | 6184 | 538 | 0 | 1137 | 4368 |
| typ_0p80V_25C | 5575 | 491 | 0 | 1043 | 4209 |
| typ_0p60V_25C | 4812 | 451 | 0 | 903 | 4036 |
| typ_0p50V_25C | 4442 | 437 | 0 | 775 | 3953 |
| typ_0p40V_25C | 5418 | 480 | 0 | 896 | 4719 |
| typ_0p30V_25C | 6953 | 567 | 0 | 1087 | 4729 |

All corners: 38449 grid points, 6717 CPU seconds (ngspice and Python) and 4744 s of wall time.
