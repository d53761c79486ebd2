# Bench speed and step cap

These figures come from runs on one 8-core machine on 2026-12-20 and 2026-12-22. Every ngspice run executes one thread (`set num_threads=1`). CPU seconds are user plus system time of a process and its ngspice children, read by `/usr/bin/time` or from the run's own resource usage.

## Bench against one process per point

`make bench` with the code of commit 0d037ae, on 2026-12-22, ran 40 points of inv_1, 20 of a221oi_1 and 20 of mux2_1 at typ_1p20V_25C three ways, while the kit configuration's build shared the machine. The points are the grid's four corners and points drawn uniform in log slew and log load with a fixed seed, cycling through one state of each a221oi_1 pin (two on C1) and through both states of mux2_1 pin S and two of pin A0. Fixed points come first where a coarse cap once missed: a221oi_1 C1 at 1.73 ns and 1 fF and at 1.263 ns and 1 fF, and mux2_1 S at 18.6 ps and 108 fF.

| Cell | Points | CPU s a point, one process | CPU s a point, a process each | Ratio | Same delays (share of bound) | Smaller cap (share of bound) |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 40 | 0.0177 | 0.1330 | 7.50 | 0.0000 | 0.020 |
| sg13g2_a221oi_1 | 20 | 0.0697 | 0.2008 | 2.88 | 0.0000 | 0.039 |
| sg13g2_mux2_1 | 20 | 0.1834 | 0.3547 | 1.93 | 0.0000 | 0.026 |

One process per point, as CharLib and libretto run, loads the models for every point, and that load costs 0.12 to 0.17 CPU seconds here. Both ways give the same delays and slews to the last printed digit. Against a run with a ten times smaller cap, the worst point of each cell uses at most 0.039 of the bound (5% or 2 ps), inside the tenth that the bench requires: +0.215 ps in rise_transition of inv_1 at 2.5074 ns and 1 fF, +0.262 ps in cell_fall of a221oi_1 C1 (A1 and B1 high) at 1.263 ns and 1 fF, and +0.085 ps in rise_transition of mux2_1 S at 0.5511 ns and 11 fF. With the code of commit 21a5143, whose crossings were linear, the same bench gave 0.049, 0.071 and 0.060.

## Step cap at the slow end of the sweep corners

At every other corner of the supply sweep, `make bench` runs points drawn in the last interval of the corner's base slews and over the whole load axis (inv_1 12, a221oi_1 9 in A1 and two C1 states, mux2_1 9 in both S states and one A0 state), and at typ_0p30V_25C also the table point inv_1 A at 8,570 ns and 1.175 fF, at the production cap and at a cap ten times smaller. Shares of the bound of the worst point, with the code of commit 07ae6de (a twentieth of the transition, linear crossings) and of commit 0d037ae (the cap that follows the least delay, cubic crossings), both on 2026-12-22. The typ_0p30V_25C run of 0d037ae used the grid that `make refine` wrote again with that code, as committed now; the other runs used the grids of 33a5332, which are also the committed ones:

| Corner | inv_1, 07ae6de | inv_1, 0d037ae | a221oi_1, 07ae6de | a221oi_1, 0d037ae | mux2_1, 07ae6de | mux2_1, 0d037ae |
|---|---|---|---|---|---|---|
| typ_1p00V_25C | 0.054 | 0.017 | 0.129 | 0.077 | 0.054 | 0.025 |
| typ_0p80V_25C | 0.054 | 0.019 | 0.048 | 0.025 | 0.053 | 0.045 |
| typ_0p60V_25C | 0.050 | 0.018 | 0.041 | 0.035 | 0.038 | 0.019 |
| typ_0p50V_25C | 0.040 | 0.016 | 0.179 | 0.064 | 0.053 | 0.053 |
| typ_0p40V_25C | 0.040 | 0.015 | 0.131 | 0.056 | 0.054 | 0.034 |
| typ_0p30V_25C | 6.858 | 0.015 | 0.051 | 0.055 | 0.037 | 0.045 |

With 07ae6de the fixed point read cell_rise +856 ps off the smaller cap (a cell_rise of 2.49 ns, so 6.86 times the bound), and a221oi_1 C1 with A1 and B1 high at 1 fF missed the tenth in fall_transition at 0.50 V (-121 ps at 50.45 ns) and 0.40 V (-662 ps at 341.05 ns) and in cell_fall at 1.00 V (+2.0 ps at 2.278 ns). With 0d037ae the worst points are a221oi_1 C1 cell_fall at 1.00 V (+1.7 ps at 5.76 ns and 1 fF) and fall_transition at 0.50 V (-43 ps at 50.45 ns and 1 fF). At typ_0p30V_25C the inv_1 points cost 0.31 CPU s each against 0.045 before, because the points inside the base cell where cell_rise changes sign run at caps about a hundred times finer.

## Choice of the step rule

The cap of each transient is a fraction of its output edge's full-swing transition, and the input source carries breakpoints along the ramp and at growing gaps after it. The fraction was chosen by `mutad bench --study`, which runs the bench's points at each fraction and again with a ten times smaller cap. At commit 394891f, when both edges of a point still ran in one transient, with ten corners on the ramp and before mux2_1 and the second C1 point joined the bench, it gave:

| Fraction | inv_1 CPU s a point | inv_1 share of bound | a221oi_1 CPU s a point | a221oi_1 share of bound |
|---|---|---|---|---|
| 0.1 | 0.0284 | 0.223 | 0.0957 | 0.255 |
| 0.075 | 0.0340 | 0.098 | 0.1180 | 0.122 |
| 0.05 | 0.0303 | 0.064 | 0.1203 | 0.073 |
| 0.025 | 0.0493 | 0.016 | 0.1999 | 0.017 |

A review then found two points that a twentieth missed: a221oi_1 C1 at 1.263 ns and 1 fF (cell_fall 0.209 of the bound) and mux2_1 S at 18.6 ps and 108 fF (cell_rise 0.188), where a fast inner stage drives a slow output. The same study on the working tree of commit 2a4692f, with one transient per edge and both points in the bench, gave 0.137 for mux2_1 at a fraction of 0.035 and still 0.082 at 0.025, for 0.356 CPU s a point. More breakpoints served better than a finer cap: 20 along the ramp and more after it, at gaps from 5 ps growing 1.5 times, brought all three cells within 0.071 at a twentieth (the table above). The CPU seconds of the studies are rougher than those of the bench, because other runs shared the machine. In that probe a cubic crossing through four solver points moved no worst case by more than 0.005 of the bound. The probe, the breakpoint trials and one with the earlier cap rule were made with scripts that were not kept. The linear crossing did make most of the error at the slow end of the sweep corners and at the driven-edge point a221oi_1 C1 (A1 and B1 high) at 1.263 ns and 1 fF, which read fall delay 133.85 ps at the production cap against 132.72 ps at a tenth of it (0.17 of the bound) and reads 132.98 ps with the cubic (0.039), so crossings are now found on that cubic. The cap itself was also too coarse where a delay is small against its output transition: inv_1 A at typ_0p30V_25C, 8,570 ns and 1.175 fF read cell_rise 3.354 ns at a twentieth of the transition, 2.497 ns at a tenth of that cap and 2.485 ns at a fiftieth. Its error, 4.3e-4 of the full-swing transition, falls with the square of the cap down to about a tenth of it, so the cap now shrinks where the least delay that the estimates allow around a point has a bound below about 0.009 of that transition (README, Bench). Below about 1 ns the remaining error at that point falls only in proportion to the cap, about 1.7 ps per ns (cell_rise 2.4857 ns at 1.04 ns, 2.4869 at a third of it, 2.4875 at a thirtieth and a hundredth), which passes a tenth of the bound only within about 0.35 ns of zero delay (no table point of the committed grid lies that close: the nearest reads 2.49 ns, and every table point from 7,210.5 ns and up to 1.35 fF stays within 0.015 of the bound of a cap thirty times finer).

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
