# Libraries at the kit's other corners

These figures come from the kit configuration's build (all eight cells at the kit's five other shipped corners) with the code of commit 242fcd1, on 2026-12-22, in the whole library's build folder: `make -k -j2 CONFIG=kit` on two cores beside the whole library's run, then, after an edit to a comment in a source file made make start some corners over, `make -k -j8 CONFIG=kit` twice; the first of those failed on two cells whose raw files also held transients of the stopped run, and the second rebuilt them and ended in SIGNOFF PASS. Its signoff passed arcs 2,160 of 2,160 items over the five corners, liberty 140 of 140, logic 40 of 40, reference 5 of 5 and rebuilt 1 of 1, with pin capacitance not compared because the configuration names our definition. The three makes shared their work, so no one wall or CPU time stands for the build; the last took 4 min 35 s.

Made by `make OUT=build CONFIG=kit` on a build with the code of commit 242fcd1 (whose working tree differed only in documents), on 2026-12-22, 8 cells at 5 corners. Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| slow_1p08V_125C | 1 | 0.33 (-1.65%, sg13g2_o21ai_1) | 0.36 (-1.78%, sg13g2_o21ai_1) | 0.23 (-1.13%, sg13g2_xnor2_1) | 0.26 (-1.28%, sg13g2_nor3_1) | none |
| fast_1p32V_m40C | 1 | 0.33 (-1.65%, sg13g2_o21ai_1) | 0.38 (-1.91%, sg13g2_nor3_1) | 0.25 (-1.29%, sg13g2_mux2_1) | 0.23 (-1.15%, sg13g2_a221oi_1) | none |
| typ_1p50V_25C | 1 | 0.40 (-2.01%, sg13g2_nand2_1) | 0.41 (-2.29%, sg13g2_inv_1) | 0.30 (-1.76%, sg13g2_mux2_1) | 0.25 (-1.26%, sg13g2_a221oi_1) | none |
| slow_1p35V_125C | 1 | 0.37 (-1.86%, sg13g2_xnor2_1) | 0.44 (-2.22%, sg13g2_xnor2_1) | 0.28 (-1.42%, sg13g2_xnor2_1) | 0.29 (-1.44%, sg13g2_a221oi_1) | none |
| fast_1p65V_m40C | 1 | 0.34 (-1.71%, sg13g2_mux2_1) | 0.42 (-2.08%, sg13g2_a221oi_1) | 0.23 (-1.33%, sg13g2_mux2_1) | 0.26 (-1.49%, sg13g2_mux2_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| slow_1p08V_125C | 7139 | 557 | 0 | 558 | 366 |
| fast_1p32V_m40C | 5848 | 494 | 0 | 453 | 761 |
| typ_1p50V_25C | 6599 | 538 | 0 | 518 | 284 |
| slow_1p35V_125C | 6462 | 548 | 0 | 498 | 269 |
| fast_1p65V_m40C | 7000 | 539 | 0 | 559 | 293 |

All corners: 33048 grid points, 2586 CPU seconds (ngspice and Python) and 1016 s of wall time.
