# Bench speed and step cap at typ_1p20V_25C

These figures come from runs on one 8-core machine on 2026-12-20. Every ngspice run executes one thread (`set num_threads=1`). CPU seconds are user plus system time of a process and its ngspice children, read by `/usr/bin/time` or from the run's own resource usage.

## Bench against one process per point

`make bench` at commit 21a5143 ran 40 points of inv_1, 20 of a221oi_1 and 20 of mux2_1 three ways. The points are the grid's four corners and points drawn uniform in log slew and log load with a fixed seed, cycling through one state of each a221oi_1 pin (two on C1) and through both states of mux2_1 pin S and two of pin A0. Fixed points come first where a coarse cap once missed: a221oi_1 C1 at 1.73 ns and 1 fF and at 1.263 ns and 1 fF, and mux2_1 S at 18.6 ps and 108 fF.

| Cell | Points | CPU s a point, one process | CPU s a point, a process each | Ratio | Same delays (share of bound) | Smaller cap (share of bound) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 40 | 0.0311 | 0.2733 | 8.79 | 0.0000 | 0.049 |
| sg13g2_a221oi_1 | 20 | 0.1779 | 0.4749 | 2.67 | 0.0000 | 0.071 |
| sg13g2_mux2_1 | 20 | 0.3163 | 0.6686 | 2.11 | 0.0000 | 0.060 |

One process per point, as CharLib and libretto run, loads the models for every point, and that load costs 0.24 to 0.35 CPU seconds. Both ways give the same delays and slews to the last printed digit. Against a run with a ten times smaller cap, the worst point of each cell uses at most 0.071 of the bound (5% or 2 ps), inside the tenth that the bench requires. The worst cases are transitions at slow or moderate slews and light loads (+0.574 ps on inv_1 at 2.3871 ns and 2 fF, +0.811 ps on a221oi_1 C1 at 1.263 ns and 1 fF, +0.192 ps on mux2_1 S at 0.5511 ns and 11 fF).

## Choice of the step rule

The cap of each transient is a fraction of its output edge's full-swing transition, and the input source carries breakpoints along the ramp and at growing gaps after it. The fraction was chosen by `mutad bench --study`, which runs the bench's points at each fraction and again with a ten times smaller cap. At commit 394891f, when both edges of a point still ran in one transient, with ten corners on the ramp and before mux2_1 and the second C1 point joined the bench, it gave:

| Fraction | inv_1 CPU s a point | inv_1 share of bound | a221oi_1 CPU s a point | a221oi_1 share of bound |
|---|---|---|---|---|
| 0.1 | 0.0284 | 0.223 | 0.0957 | 0.255 |
| 0.075 | 0.0340 | 0.098 | 0.1180 | 0.122 |
| 0.05 | 0.0303 | 0.064 | 0.1203 | 0.073 |
| 0.025 | 0.0493 | 0.016 | 0.1999 | 0.017 |

A review then found two points that a twentieth missed: a221oi_1 C1 at 1.263 ns and 1 fF (cell_fall 0.209 of the bound) and mux2_1 S at 18.6 ps and 108 fF (cell_rise 0.188), where a fast inner stage drives a slow output. The same study on the working tree of commit 2a4692f, with one transient per edge and both points in the bench, gave 0.137 for mux2_1 at a fraction of 0.035 and still 0.082 at 0.025, for 0.356 CPU s a point. More breakpoints served better than a finer cap: 20 along the ramp and more after it, at gaps from 5 ps growing 1.5 times, brought all three cells within 0.071 at a twentieth (the table above). The CPU seconds of the studies are rougher than those of the bench, because other runs shared the machine. A cubic crossing through four solver points, in place of the linear one, moved no worst case by more than 0.005 of the bound, so the error comes from the integration and not from finding the crossings. That probe, the breakpoint trials and one with the earlier cap rule were made with scripts that were not kept.

## CPU seconds of the nominal library

Commit 80e82fb and the working tree of commit 21a5143 (its code, with only documents changed) each characterised all eight cells with the same two commands per cell, `mutad characterise` and then `mutad unseen`, four cells at a time on four cores of their own. The run of 80e82fb was the earlier of the two, and other runs used the remaining cores during both. a221oi_1 of 80e82fb was run again alone on one core, because the first run of it lost its timing, and a221oi_1 of 21a5143 was also run alone, on another core, during that run. The a221oi_1 row compares those two runs. In the run of four, a221oi_1 of 21a5143 took 474.9 CPU seconds.

| Cell | Grid points, 80e82fb | Grid points, now | CPU s, 80e82fb | CPU s, now | Ratio |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 686 | 210 | 74.3 | 13.5 | 5.5 |
| sg13g2_nand2_1 | 1075 | 440 | 216.8 | 32.8 | 6.6 |
| sg13g2_nor3_1 | 1076 | 498 | 378.6 | 47.9 | 7.9 |
| sg13g2_o21ai_1 | 1958 | 618 | 604.1 | 64.6 | 9.4 |
| sg13g2_a221oi_1 | 7118 | 2927 | 3776.6 | 451.5 | 8.4 |
| sg13g2_mux2_1 | 1429 | 502 | 596.2 | 132.0 | 4.5 |
| sg13g2_xnor2_1 | 696 | 381 | 325.6 | 71.6 | 4.5 |
| sg13g2_buf_8 | 49 | 49 | 7.6 | 9.7 | 0.8 |
| corner | 14087 | 5625 | 5979.8 | 823.5 | 7.3 |

The CPU seconds include the grid run and the unseen-point run of each cell. The target was a third of the CPU seconds of commit 80e82fb and the aim a fifth, and the corner now takes 7.3 times less. Repeated runs of the same cells differ by about 10% in CPU seconds on this machine (the `make -j7` run of `typ_1p20V_25C.md` took 748 for the corner). About a factor of 2.5 comes from fewer grid points (axis-wise refinement) and the rest from cheaper points (windows and step caps per edge). mux2_1 and xnor2_1 gain least per point. The delay of mux2_1 is several output transitions long (170 ps against 27 ps at 0.33 ns and 1 fF), and the window follows the delay while the cap follows the transition. buf_8 keeps the kit's 7 by 7 grid and loses a little to the breakpoints.

Refinement itself (`make refine` at commit a08e4bb, six jobs at a time) took 1,407 CPU seconds. Its base points were sized by the estimates committed before, and a first refinement with no estimates, at the fallback window and cap, took 3,638.
