# CI time on 2 cores

`.ci/run` builds three fixed samples under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C), `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners) and `signoff/kit_sample.toml` (the same four cells at slow_1p08V_125C and fast_1p32V_m40C). All three libraries are built by one `make -j 2 ci-library`, so the smaller cells fill the second core while a221oi_1 holds the first. The variation stage then runs the delvto check, the ten-stage chains and the sensitivities of four arcs (inv_1 A, nand2_1 A with B high, nor3_1 A with B and C low, xnor2_1 A with B low) at all seven supplies. These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 2e0bc02, on 2026-12-20, on an 8-core machine held to two of its cores, while a whole-library build ran on the other six. It ended in SIGNOFF PASS for all three configurations, with the lock check passing 2 of 2 items in each. For `nominal`, arcs passed 452 of 452 items, logic 8 of 8, liberty 28 of 28, reference and rebuilt passed, and the planted pMOS sign fault (`faults`, 1 of 1) was caught. For `sweep`, arcs passed 630 of 630, logic 24 of 24, liberty 96 of 96 and rebuilt 2 of 2, and reference had nothing to compare because the kit ships no tables at these supplies. For `kit_sample`, arcs passed 208 of 208, logic 8 of 8, liberty 32 of 32, rebuilt 1 of 1 and reference 2 of 2.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 17 |
| tests (pytest, 587 tests and two listed misses) | 33 |
| characterisation (grid and unseen runs, fan-out-of-four checks, Liberty, samples, pending check) | 384 |
| mapping (nine libraries) | 11 |
| thresholds | 2 |
| sweep fits (on-current run, fits of the four sweep cells at seven supplies) | 3 |
| variation (delvto check, four ten-stage chains, 6,734 shifted runs of four arcs at seven supplies, report) | 78 |
| signoff (three configurations, with the planted fault) | 30 |
| report, summaries, histograms and the lookups past the last slew index | 30 |
| total | 588 |

The variation stage is 13% of the total. Its sensitivity runs took 108 CPU seconds of ngspice and Python. The previous measurement, at commit 59e7d93 without the variation stage, took 570 s in all on the same machine with 454 s of characterisation, so the new stage costs about as much as two runs of the same characterisation differ. Runs on clean clones of the two commits before, dc210b1 and 33985f2, took 612 s and 580 s with 78 s and 76 s of variation.

This machine is the faster of the two kinds seen so far. At commit 8d3d48f the whole of CI took 1,299 to 1,408 s on 2 cores of the slower kind, before the kit sample was added. No run on that kind was made for this change. The estimate for that kind at commit 1951430 was about 26 minutes (its measured 1,408 s grown by the kit sample's share of characterisation). Grown by the ratio of this run to the one at 1951430 (588 to 474 s), it gives about 32 minutes, inside the 45 that the budget keeps.
