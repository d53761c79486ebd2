# CI time on 2 cores

`.ci/run` builds three fixed samples under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C), `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners) and `signoff/kit_sample.toml` (the same four cells at slow_1p08V_125C and fast_1p32V_m40C). All three libraries are built by one `make -j 2 ci-library`, so the smaller cells fill the second core while a221oi_1 holds the first. These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 1951430, on 2026-12-20, on an 8-core machine held to two of its cores. It ended in SIGNOFF PASS for all three configurations, with the lock check passing 2 of 2 items in each. For `nominal`, arcs passed 452 of 452 items, logic 8 of 8, liberty 28 of 28, and reference and rebuilt passed. For `sweep`, arcs passed 624 of 624, logic 24 of 24, liberty 96 of 96 and rebuilt 2 of 2, and reference had nothing to compare because the kit ships no tables at these supplies. For `kit_sample`, arcs passed 208 of 208, logic 8 of 8, liberty 32 of 32, rebuilt 1 of 1 and reference 2 of 2, with kit medians of 3.32% at slow_1p08V_125C and 3.76% at fast_1p32V_m40C.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 18 |
| tests (pytest, 377 tests and one listed miss) | 22 |
| characterisation (grid and unseen runs, fan-out-of-four checks, Liberty, samples, pending check) | 381 |
| mapping (nine libraries) | 10 |
| thresholds | 1 |
| sweep fits (on-current run, fits of the four sweep cells at seven supplies) | 2 |
| signoff (three configurations) | 17 |
| report, summaries and histograms | 23 |
| total | 474 |

Characterisation took 617 CPU seconds of ngspice and Python in that run: 221 for the nominal sample (5,737 grid points), 300 for the sweep sample (10,684) and 96 for the kit sample (3,141), so the kit sample is about a sixth of the stage. An earlier run of the same flow at commit 0025ad4 took 415 s in all, 334 s of it characterisation.

This machine is the faster of the two kinds seen so far. At commit 8d3d48f the whole of CI took 1,299 to 1,408 s on 2 cores of the slower kind, before the kit sample was added. No run on that kind was made for this change. Its measured 1,408 s with the characterisation stage grown by the kit sample's share (96 of 521 CPU seconds) gives an estimate of about 26 minutes, inside the 45 that the budget keeps.
