# Bench speed and step cap at typ_1p20V_25C

These figures come from runs on one 8-core machine on 2026-12-20. Every ngspice run executes one thread (`set num_threads=1`), and CPU seconds are user plus system time of the process and its ngspice children, read by `/usr/bin/time` or from the run's own resource usage.

## Bench against one process per point

`make bench` at commit 394891f ran 40 points of inv_1 and 20 of a221oi_1 three ways. The points are the grid's four corners and points drawn uniform in log slew and log load with a fixed seed, and the a221oi_1 points cycle through one state of each pin, two of them on pin C1, with the C1 point at 1.73 ns and 1 fF where a coarse cap once moved cell_fall by 3.5%.

| Cell | Points | CPU s a point, one process | CPU s a point, a process each | Ratio | Same delays (share of bound) | Smaller cap (share of bound) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 40 | 0.0382 | 0.3294 | 8.63 | 0.0000 | 0.064 |
| sg13g2_a221oi_1 | 20 | 0.1467 | 0.4835 | 3.30 | 0.0000 | 0.073 |

One process per point, as CharLib and libretto run, loads the models for every point, and that load costs 0.29 to 0.34 CPU seconds. Both ways give the same delays and slews to the last printed digit. Against a run with a ten times smaller cap, the worst point of each cell uses 0.064 and 0.073 of the bound (5% or 2 ps), inside the tenth that the bench requires. Both worst cases are fall_transition at light load (+0.145 ps on inv_1 at 0.1061 ns and 9.8 fF, +0.184 ps on a221oi_1 A1 at 0.0856 ns and 1.7 fF).

## Choice of the step fraction

`mutad bench --study 0.1,0.075,0.05,0.025` at commit 394891f ran the same points at each fraction of the estimated full-swing output transition and again with a ten times smaller cap.

| Fraction | inv_1 CPU s a point | inv_1 share of bound | a221oi_1 CPU s a point | a221oi_1 share of bound |
|---|---|---|---|---|
| 0.1 | 0.0284 | 0.223 | 0.0957 | 0.255 |
| 0.075 | 0.0340 | 0.098 | 0.1180 | 0.122 |
| 0.05 | 0.0303 | 0.064 | 0.1203 | 0.073 |
| 0.025 | 0.0493 | 0.016 | 0.1999 | 0.017 |

A twentieth is the coarsest of these fractions that keeps both cells within a tenth of the bound, so the production rule uses it. The CPU seconds of this study are rougher than those above, because other runs shared the machine. A cubic crossing through four solver points, in place of the linear one, moved no worst case by more than 0.005 of the bound, so the error comes from the integration and not from finding the crossings. That probe, and one with the earlier cap rule and without the ramp corners in which a twentieth left a221oi_1 at 0.121 of the bound (C1 cell_fall at 25 ps and 73 fF), were made with scripts that were not kept, before commit a101bf5.

## CPU seconds of the nominal library

Commit 80e82fb and the working tree of commit a101bf5 (the code of this bench, before the changes of commit 394891f, which alter no figure) each characterised all eight cells with the same command per cell, `mutad characterise` and then `mutad unseen`, four cells at a time on four cores of their own. The two runs overlapped on other cores of the machine by a few minutes. a221oi_1 was run again alone, on one core each, at the same time for both commits.

| Cell | Grid points, 80e82fb | Grid points, now | CPU s, 80e82fb | CPU s, now | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 686 | 210 | 74.3 | 9.1 | 8.1 |
| sg13g2_nand2_1 | 1075 | 336 | 216.8 | 20.7 | 10.5 |
| sg13g2_nor3_1 | 1076 | 470 | 378.6 | 43.9 | 8.6 |
| sg13g2_o21ai_1 | 1958 | 595 | 604.1 | 44.2 | 13.7 |
| sg13g2_a221oi_1 | 7118 | 2891 | A221_OLD | A221_NEW | A221_RATIO |
| sg13g2_mux2_1 | 1429 | 582 | 596.2 | 126.8 | 4.7 |
| sg13g2_xnor2_1 | 696 | 361 | 325.6 | 52.1 | 6.3 |
| sg13g2_buf_8 | 49 | 49 | 7.6 | 7.5 | 1.0 |
| corner | 14087 | 5494 | TOTAL_OLD | TOTAL_NEW | TOTAL_RATIO |

The CPU seconds include the grid run and the unseen-point run of each cell. The target was a third of the CPU seconds of commit 80e82fb and the aim a fifth. The gain comes in about equal parts from fewer grid points (axis-wise refinement, 2.6 times fewer) and from cheaper points (windows and step caps per point). mux2_1 gains least per point. Its delay is several output transitions long (170 ps against 27 ps at 0.33 ns and 1 fF), and the window follows the delay while the cap follows the transition. buf_8 keeps the kit's 7 by 7 grid and gains nothing.

Refinement itself (`make refine`, seven jobs at a time) took 3,638 CPU seconds, over half of it in the base points, which run with the fallback window and cap because no estimates exist yet.
