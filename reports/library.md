# Whole library at seven corners

These figures come from one run of `make -j8` (the whole library at seven corners, on an 8-core machine) at commit f8320a2, on 2026-12-20, with build/run, build/lib and build/signoff emptied first. Its signoff failed only on the committed samples, which `make update-samples` then renewed (commit cea1c40), and a second `make -j8` re-ran signoff and these reports on the same build, ending in SIGNOFF PASS. Signoff's arcs check passed 3,164 of 3,164 items over the seven corners, liberty 196 of 196, logic 56 of 56 and rebuilt 4 of 4, and its kit median at typ_1p20V_25C was 4.05%. The library build took 18 min 32 s of wall time and 7,138 CPU seconds (user and system of the whole `make`, from /usr/bin/time, including signoff's first run). The CPU column below counts the characterisation and unseen-point runs alone. No point needed a retry at any corner.

Made by `make OUT=build CONFIG=mutad` in commit cea1c40, on 2026-12-20, 8 cells at 7 corners, from the build of commit f8320a2 (cea1c40 changed only the committed samples). Each figure is the
worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its
error. The wall time runs from the first truth-table deck of a corner to its last unseen result.

| Corner | Slew scale | cell_rise | cell_fall | rise_transition | fall_transition | Left out |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 0.40 (-2.00%, sg13g2_nand2_1) | 0.38 (-1.88%, sg13g2_o21ai_1) | 0.34 (+1.71%, sg13g2_o21ai_1) | 0.34 (+1.72%, sg13g2_a221oi_1) | none |
| typ_1p00V_25C | 1.51 | 0.42 (-2.12%, sg13g2_nand2_1) | 0.39 (-1.94%, sg13g2_a221oi_1) | 0.57 (-2.84%, sg13g2_mux2_1) | 0.43 (-2.16%, sg13g2_mux2_1) | none |
| typ_0p80V_25C | 2.97 | 0.41 (-2.07%, sg13g2_buf_8) | 0.43 (-2.17%, sg13g2_buf_8) | 0.39 (-1.96%, sg13g2_mux2_1) | 0.69 (+3.46%, sg13g2_a221oi_1) | none |
| typ_0p60V_25C | 10.7 | 0.35 (-1.73%, sg13g2_xnor2_1) | 0.35 (-1.74%, sg13g2_mux2_1) | 0.49 (+2.47%, sg13g2_nand2_1) | 0.51 (+2.54%, sg13g2_a221oi_1) | none |
| typ_0p50V_25C | 35.3 | 0.28 (-1.42%, sg13g2_mux2_1) | 0.29 (-1.43%, sg13g2_buf_8) | 0.45 (+2.24%, sg13g2_mux2_1) | 0.39 (+1.94%, sg13g2_a221oi_1) | none |
| typ_0p40V_25C | 234 | 0.31 (-1.56%, sg13g2_a221oi_1) | 0.33 (-1.65%, sg13g2_buf_8) | 0.44 (+2.22%, sg13g2_nand2_1) | 0.54 (+2.68%, sg13g2_a221oi_1) | none |
| typ_0p30V_25C | 2480 | 0.53 (-2.67%, sg13g2_a221oi_1) | 0.37 (-1.86%, sg13g2_mux2_1) | 0.63 (+3.13%, sg13g2_a221oi_1) | 0.64 (+3.18%, sg13g2_a221oi_1) | none |

| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |
|---|---|---|---|---|---|
| typ_1p20V_25C | 5737 | 472 | 0 | 850 | 743 |
| typ_1p00V_25C | 6088 | 490 | 0 | 907 | 746 |
| typ_0p80V_25C | 6742 | 507 | 0 | 993 | 680 |
| typ_0p60V_25C | 6420 | 495 | 0 | 972 | 616 |
| typ_0p50V_25C | 5974 | 484 | 0 | 908 | 507 |
| typ_0p40V_25C | 6316 | 523 | 0 | 902 | 468 |
| typ_0p30V_25C | 8204 | 589 | 0 | 923 | 505 |

All corners: 45481 grid points, 6456 CPU seconds (ngspice and Python) and 1065 s of wall time.
