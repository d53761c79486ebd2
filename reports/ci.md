# CI time on 2 cores

`.ci/run` builds three fixed samples under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C), `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners) and `signoff/kit_sample.toml` (the same four cells at slow_1p08V_125C and fast_1p32V_m40C). All three libraries are built by one `make -j 2 ci-library`, so the smaller cells fill the second core while a221oi_1 holds the first. These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 59e7d93, on 2026-12-20, on an 8-core machine held to two of its cores. It ended in SIGNOFF PASS for all three configurations, with the lock check passing 2 of 2 items in each. For `nominal`, arcs passed 452 of 452 items, logic 8 of 8, liberty 28 of 28, and reference and rebuilt passed. For `sweep`, arcs passed 630 of 630, logic 24 of 24, liberty 96 of 96 and rebuilt 2 of 2, and reference had nothing to compare because the kit ships no tables at these supplies. For `kit_sample`, arcs passed 208 of 208, logic 8 of 8, liberty 32 of 32, rebuilt 1 of 1 and reference 2 of 2.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 23 |
| tests (pytest, 467 tests and one listed miss) | 30 |
| characterisation (grid and unseen runs, fan-out-of-four checks, Liberty, samples, pending check) | 454 |
| mapping (nine libraries) | 12 |
| thresholds | 1 |
| sweep fits (on-current run, fits of the four sweep cells at seven supplies) | 3 |
| signoff (three configurations) | 17 |
| report, summaries, histograms and the lookups past the last slew index | 30 |
| total | 570 |

Characterisation took 741 CPU seconds of ngspice and Python in that run: 263 for the nominal sample (5,737 grid points), 380 for the sweep sample (11,762) and 98 for the kit sample (3,141). The same flow at commit 1951430, before the sweep corners' slew axes were widened to span the library's own transitions, took 474 s in all on the same machine, with 381 s of characterisation and 221, 300 and 96 CPU seconds for the three samples (the sweep sample then had 10,684 grid points). The wider axes added 10% to the sweep sample's grid points and 27% to its CPU time, because the added points lie at the slow end, where windows are longest. The nominal sample, whose grids did not change, took 19% more CPU time in this run, which shows how much repeated runs on this machine differ.

This machine is the faster of the two kinds seen so far. At commit 8d3d48f the whole of CI took 1,299 to 1,408 s on 2 cores of the slower kind, before the kit sample was added. No run on that kind was made for this change. The estimate for that kind at commit 1951430 was about 26 minutes (its measured 1,408 s grown by the kit sample's share of characterisation). Grown again by the ratio of this run to the one at 1951430 (570 to 474 s), it gives about 31 minutes, inside the 45 that the budget keeps.
