# CI time on 2 cores

`.ci/run` builds the fixed sample of `signoff/nominal.toml` (all eight cells at typ_1p20V_25C) under `build/ci/` and signs it off. These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 47335b1, on 2026-12-20, on an 8-core machine held to two of its cores. It ended in SIGNOFF PASS for `nominal`: arcs 452 of 452 items, logic 8 of 8, liberty 28 of 28, and reference, rebuilt and lock passed.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 42 |
| tests (pytest, 177 tests) | 62 |
| characterisation (grid and unseen runs of eight cells, Liberty, pending check) | 599 |
| mapping | 2 |
| thresholds | 3 |
| signoff | 24 |
| report and histograms | 20 |
| total | 752 |

sg13g2_a221oi_1 sets the characterisation time. Its 2,927 grid points run in one ngspice process on one core, about 450 CPU seconds with its unseen points, while the other seven cells share the second core. Commit 80e82fb took 2,073 s in all on the machine that built it and 5,068 s on a slower machine of the same kind, where a221oi_1 ran at about 0.5 CPU seconds a point. This machine ran a221oi_1 of 80e82fb at 0.49 CPU seconds a point (3,469 CPU seconds for its 7,118 grid points in the run of `bench.md`), so it is of the slower sort, and the run above should hold on the slowest machines seen so far, well inside the 45 minutes that the budget keeps.

A second run the same way on commit 5589431, which changed a comment and an import in the bench, took 703 s in all: 41 installs, 56 tests, 561 characterisation, 2 mapping, 3 thresholds, 21 signoff and 19 report, again ending in SIGNOFF PASS.
