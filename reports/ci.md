# CI time on 2 cores

`.ci/run` builds the two fixed samples of the specification's CI part under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C) and `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners). Both libraries are built by one `make -j 2 ci-library`, so the sweep cells fill the second core while a221oi_1 holds the first. These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit f4f8c1e, on 2026-12-20, on an 8-core machine held to two of its cores. It ended in SIGNOFF PASS for both configurations. For `nominal`, arcs passed 452 of 452 items, logic 8 of 8, liberty 28 of 28, and reference and rebuilt passed. For `sweep`, arcs passed 624 of 624, logic 24 of 24, liberty 96 of 96 and rebuilt 2 of 2, and reference had nothing to compare because the kit ships no tables at these supplies. The lock check had nothing to compare in the clone.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 40 |
| tests (pytest, 247 tests and one listed miss) | 69 |
| characterisation (grid and unseen runs, fan-out-of-four checks, Liberty, samples, pending check) | 1185 |
| mapping (seven libraries) | 18 |
| thresholds | 3 |
| signoff (both configurations) | 45 |
| report, summaries and histograms | 33 |
| total | 1393 |

The sweep sample holds 10,684 grid points over its six corners and took 1,191 CPU seconds with its unseen points, about 200 a corner. The nominal sample holds 5,737 grid points. The run is 23 minutes, inside the 45 that the budget keeps. This machine ran a221oi_1 of commit 80e82fb at 0.49 CPU seconds a point, the slower of the two kinds seen, so a run on the other kind should be faster, not slower.

The run before the sweep sample was added took 628 s in all at commit 67a7f61, 504 s of it characterisation.
