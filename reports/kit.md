# Libraries at the kit's other corners

These figures come from one run of `make -k -j8 CONFIG=kit` (all eight cells at the kit's five other shipped corners) with the code of commit 532939e, on 2026-12-21, on cores 2 to 7 of an 8-core machine, right after the whole library's run in the same build folder. It ended in SIGNOFF PASS: arcs 2,160 of 2,160 items over the five corners, liberty 140 of 140, logic 40 of 40, reference 5 of 5 and rebuilt 1 of 1, with pin capacitance not compared because the configuration names our definition. The make took 21 min 14 s of wall time and 5,867 CPU seconds (user and system of the whole `make`, from /usr/bin/time, including signoff and the lookups past the last slew index).

Made by `make OUT=build CONFIG=kit` on a build with the code of commit 532939e, on 2026-12-21, 8 cells at 5 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| slow_1p08V_125C | 1 | 0.43 (-2.13%, sg13g2_inv_1) | 0.39 (-1.93%, sg13g2_a221oi_1) | 0.46 (-2.29%, sg13g2_mux2_1) | 0.55 (-2.74%, sg13g2_mux2_1) | none |
| fast_1p32V_m40C | 1 | 0.51 (-2.57%, sg13g2_inv_1) | 0.45 (-2.27%, sg13g2_o21ai_1) | 0.36 (-1.82%, sg13g2_inv_1) | 0.37 (-1.86%, sg13g2_inv_1) | none |
| typ_1p50V_25C | 1 | 0.40 (-2.01%, sg13g2_nand2_1) | 0.47 (-2.33%, sg13g2_o21ai_1) | 0.30 (-1.76%, sg13g2_mux2_1) | 0.28 (-1.39%, sg13g2_xnor2_1) | none |
| slow_1p35V_125C | 1 | 0.45 (-2.23%, sg13g2_nand2_1) | 0.52 (-2.58%, sg13g2_a221oi_1) | 0.32 (-1.62%, sg13g2_inv_1) | 0.29 (-1.44%, sg13g2_a221oi_1) | none |
| fast_1p65V_m40C | 1 | 0.40 (-2.21%, sg13g2_nand2_1) | 0.53 (-9.37%, sg13g2_a221oi_1) | 0.23 (-1.33%, sg13g2_mux2_1) | 0.27 (-1.34%, sg13g2_xnor2_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| slow_1p08V_125C | 6624 | 534 | 0 | 1054 | 786 |
| fast_1p32V_m40C | 5486 | 477 | 0 | 983 | 693 |
| typ_1p50V_25C | 6177 | 519 | 0 | 1115 | 707 |
| slow_1p35V_125C | 5888 | 520 | 0 | 1016 | 627 |
| fast_1p65V_m40C | 6394 | 519 | 0 | 1154 | 785 |

All corners: 30569 grid points, 5322 CPU seconds (ngspice and Python) and 1104 s of wall time.
