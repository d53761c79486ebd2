# CI time on 2 cores

`.ci/run` builds the two fixed samples of the specification's CI part under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C) and `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners). Both libraries are built by one `make -j 2 ci-library`, so the sweep cells fill the second core while a221oi_1 holds the first. These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit c22d1fd, on 2026-12-20, on an 8-core machine held to two of its cores. It ended in SIGNOFF PASS for both configurations, with the lock check passing 2 of 2 items in each. For `nominal`, arcs passed 452 of 452 items, logic 8 of 8, liberty 28 of 28, and reference and rebuilt passed. For `sweep`, arcs passed 624 of 624, logic 24 of 24, liberty 96 of 96 and rebuilt 2 of 2, and reference had nothing to compare because the kit ships no tables at these supplies.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 42 |
| tests (pytest, 333 tests and one listed miss) | 78 |
| characterisation (grid and unseen runs, fan-out-of-four checks, Liberty, samples, pending check) | 1104 |
| mapping (seven libraries) | 24 |
| thresholds | 3 |
| sweep fits (on-current run, fits of the four sweep cells at seven supplies) | 8 |
| signoff (both configurations) | 47 |
| report, summaries and histograms | 36 |
| total | 1342 |

The sweep sample holds 10,684 grid points over its six corners and took 1,191 CPU seconds with its unseen points in the run of f4f8c1e, about 200 a corner. The nominal sample holds 5,737 grid points. The run is 22 minutes, inside the 45 that the budget keeps. The run of commit f4f8c1e before the sweep fits took 1,393 s. This machine ran a221oi_1 of commit 80e82fb at 0.49 CPU seconds a point, the slower of the two kinds seen, so a run on the other kind should be faster, not slower.

The run before the sweep sample was added took 628 s in all at commit 67a7f61, 504 s of it characterisation.
