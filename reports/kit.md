# Libraries at the kit's other corners

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 0d037ae, on 2026-12-22, in the whole library's build folder: `make CONFIG=kit -k -j5`, which took 11 min 51 s while other runs shared the machine and ended in SIGNOFF PASS. Its signoff passed arcs 2,160 of 2,160 items over the five corners, liberty 140 of 140, logic 40 of 40, reference 5 of 5 and rebuilt 1 of 1, with pin capacitance not compared because the configuration names our definition.

Made by `make OUT=build CONFIG=kit` in the working tree of commit 0d037ae, with changes, on 2026-12-22, 8 cells at 5 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| slow_1p08V_125C | 1 | 0.33 (-1.64%, sg13g2_o21ai_1) | 0.36 (-1.79%, sg13g2_o21ai_1) | 0.22 (-1.11%, sg13g2_xnor2_1) | 0.27 (-1.33%, sg13g2_nor3_1) | none |
| fast_1p32V_m40C | 1 | 0.33 (-1.65%, sg13g2_o21ai_1) | 0.38 (-1.92%, sg13g2_nor3_1) | 0.24 (-1.26%, sg13g2_mux2_1) | 0.23 (-1.13%, sg13g2_a221oi_1) | none |
| typ_1p50V_25C | 1 | 0.41 (-2.03%, sg13g2_nand2_1) | 0.41 (-2.30%, sg13g2_inv_1) | 0.30 (-1.75%, sg13g2_mux2_1) | 0.25 (-1.24%, sg13g2_a221oi_1) | none |
| slow_1p35V_125C | 1 | 0.37 (-1.86%, sg13g2_xnor2_1) | 0.45 (-2.23%, sg13g2_xnor2_1) | 0.28 (-1.38%, sg13g2_xnor2_1) | 0.28 (-1.39%, sg13g2_a221oi_1) | none |
| fast_1p65V_m40C | 1 | 0.34 (-1.71%, sg13g2_mux2_1) | 0.42 (-2.11%, sg13g2_a221oi_1) | 0.23 (-1.29%, sg13g2_mux2_1) | 0.26 (-1.50%, sg13g2_mux2_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| slow_1p08V_125C | 7139 | 557 | 0 | 549 | 274 |
| fast_1p32V_m40C | 5848 | 494 | 0 | 485 | 479 |
| typ_1p50V_25C | 6599 | 538 | 0 | 589 | 458 |
| slow_1p35V_125C | 6462 | 548 | 0 | 521 | 375 |
| fast_1p65V_m40C | 7000 | 539 | 0 | 581 | 309 |

All corners: 33048 grid points, 2724 CPU seconds (ngspice and Python) and 629 s of wall time.
