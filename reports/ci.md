# CI time on 2 cores

`.ci/run` builds three fixed samples under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C), `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners) and `signoff/kit_sample.toml` (the same four cells at slow_1p08V_125C and fast_1p32V_m40C). All three libraries are built by one `make -j nproc ci-library ci-sampling`, and each corner first makes its driver waveform record. The tests run beside it, and so does the shift sampling. The variation stage runs the delvto check, the gated ten-stage chains of the four CI arcs and the stage behind a heavy load, three delay-matched pin loads, the sensitivities of the four arcs at all seven supplies, the response models of those arcs against ngspice on 100 sampled shift vectors and the tail vectors at each supply, and their worst of N. Mapping and the reports of the three configurations run side by side.

## Pin capacitance, device changes summed in delay and the worst of N (this change)

A run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 6c6021c, on 2026-12-21, on the 8-core machine held to two cores while the other six stood idle, ended in SIGNOFF PASS for nominal, sweep and kit_sample, with 1061 tests passed and 4 listed misses, and signoff's faults check caught all five planted faults of nominal, min_for_max among them:

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 38 |
| tests, characterisation and shift sampling side by side | 1,463 |
| mapping (nine libraries, three configurations side by side) | 11 |
| thresholds | 3 |
| sweep fits | 8 |
| variation (delvto check, chains, heavy stages, pin matches, sensitivities, response models and the worst of N of four arcs at seven supplies, reports) | 700 |
| signoff (three configurations, with five planted faults) | 129 |
| report | 32 |
| total | 2,384 (39.7 minutes) |

The worst of N ran last in the variation stage: its 28 records were written from 18:50:14 to 18:52:39 and its report at 18:52:41, after the last response record at 18:50:25, so it takes about 150 s of the stage's 700 s. The tests took 261 s of one core beside the characterisation, 62 s more than before this change (the planted whole-swing and min-for-max patches, the change densities against 100,000 draws and the synthetic worst-of-N arcs), and the min_for_max fault adds about 20 s to signoff.

The whole library's worst of N (`make ARCS=all worst`, 56 records of 301 arcs and supplies, every arc with a model) took 11 min 19 s of wall time and 3,751 CPU seconds on eight cores, and its response stage (`make ARCS=all response`) 38 min 27 s and 10,786 CPU seconds on six.

## Pin capacitance to the 50% crossing (the runs before it)

A run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 916bc03, on 2026-12-21, held to two cores of the 8-core machine while `make -k -j8` of the whole library and then `make -k -j8 CONFIG=kit` ran on the other six, ended in SIGNOFF PASS for nominal, sweep and kit_sample, with 1009 tests passed and 4 listed misses:

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 39 |
| tests, characterisation and shift sampling side by side | 1,354 |
| mapping (nine libraries, three configurations side by side) | 9 |
| thresholds | 3 |
| sweep fits | 7 |
| variation (delvto check, chains, heavy stages, pin matches, sensitivities and response models of four arcs at seven supplies, reports) | 575 |
| signoff (three configurations, with four planted faults) | 95 |
| report | 33 |
| total | 2,115 (35.3 minutes) |

The three delay-matched pin loads (`mutad pin-match`) took 15 ngspice CPU seconds together, and the planted whole-swing patch of `tests/test_pin_match.py` 8.5 s of the tests. The run before it, on commit 532dfa7, stopped at signoff on the committed samples, whose capacitances this change renews; its stages up to there took 53, 1,589, 13, 2, 9 and 584 s while the whole library's characterisation filled the other six cores. The two runs differ by 235 s in the characterisation stage alone, which is what the load on the other cores does to two cores of this machine, so neither figure is one of an idle machine; the run of 6c6021c above is.

## Response models (the change before)

A run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 7605a88, on 2026-12-21, on the 8-core machine held to two cores while the other six stood idle, ended in SIGNOFF PASS for nominal, sweep and kit_sample, with 968 tests passed and 4 listed misses:

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 48 |
| tests, characterisation and shift sampling side by side | 1,756 |
| mapping (nine libraries, three configurations side by side) | 12 |
| thresholds | 3 |
| sweep fits | 8 |
| variation (delvto check, chains, heavy stages, sensitivities and response models of four arcs at seven supplies, reports) | 652 |
| signoff (three configurations, with four planted faults) | 125 |
| report | 39 |
| total | 2,643 (44.1 minutes) |

The response stage is not timed on its own. Its 28 records (one per cell and supply) hold 7,196 shifted runs and 430 CPU seconds, against 458 for the sensitivities and 230 for the chains, so it is about 38% of the variation stage's simulation time, about 250 of its 652 s on two cores.

Two changes in this commit take time out. Every command now loads only the modules that it runs (`mutad/cli.py`): importing all of them took 3.6 CPU seconds a process, and a CI run starts 256 of them, against 0.2 s now. The driver records run only the input edge that makes each row's output, which gives the same record (compared field by field at typ_1p20V_25C) for 29 instead of 34 CPU seconds there.

The whole library's response stage (every arc of the eight cells at the seven supplies, 200 vectors each) ran as `make -j6 ARCS=all response` on six cores of the same machine while the other two held a CI run for all but its first six minutes: 147,882 shifted runs in 56 processes, 11,872 CPU seconds, 2,511 s of wall time, 153 runs retried (reports/response_library.md names the run).

An earlier run of commit 9e08f84, which had neither change, on the same machine held to two cores while a whole-library response run filled the other six, also passed and took 3,141 s (52.4 minutes): installs 48, tests, characterisation and sampling 2,027, mapping 36, thresholds 6, sweep fits 15, variation 766, signoff 160, report 83. The margin under 45 minutes is now about a minute on this machine, so the next change that adds CI work must take time out first.

## Driven-edge bench (two changes before)

A run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit b68c33d, on 2026-12-21, while builds of the whole library ran on the other six cores of the 8-core machine, reached these stages before it was stopped:

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 36 |
| tests, characterisation and shift sampling side by side | 1,989 |
| mapping (nine libraries, three configurations side by side) | 46 |
| thresholds | 8 |
| sweep fits | 17 |
| total to the end of the sweep fits | 2,096 (34.9 minutes) |

It was stopped in its variation stage because that commit's sample of nor3_1 at typ_0p30V_25C still had the header of the three-level inv_1 grid, so its `rebuilt` check would have failed; commit 00b108a renews the sample. The same stages took 1,929 s at 6579be6 on the ramp bench (48 + 1,814 + 47 + 7 + 13 s, the previous table below). The characterisation grew by 175 s although the new grids hold fewer points, because each corner now makes its driver waveform record first (17 to 56 CPU seconds a corner, nine corners) and its points have longer input edges. The variation stage now gates the chains of the four CI arcs at all seven supplies (about 250 CPU seconds against 32 at nominal alone, measured one chain at a time) and adds two heavy-load stages (about 2 CPU seconds each). On the ramp bench the variation, signoff and report stages took 587 s, so this change puts CI at roughly 2,096 + 587 + about 110 s on this machine with the other cores busy, about 46 minutes, just past the 45 minutes that the budget keeps. A full 2-core timing run of 00b108a with the other cores idle was not made in this session.

The run that CI's verdict stands on is a clean clone of commit 00b108a with an empty HOME and all eight cores (`make -j 8`), which took 1,050 s in all (installs 53, tests, characterisation and shift sampling 636, mapping 28, thresholds 6, sweep fits 12, variation 175, signoff 88, report 52) and ended in SIGNOFF PASS for nominal, sweep and kit_sample, with 894 tests passed and 4 listed misses. Those figures are of eight cores and say nothing of the 2-core budget.

## Ramp bench, commit 6579be6 (the previous figures)

These figures come from one run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 6579be6, on 2026-12-21, on an 8-core machine held to two of its cores while the other six stood idle. It ended in SIGNOFF PASS for all three configurations, with the lock check passing 2 of 2 items in each. For `nominal`, arcs passed 452 of 452 items, logic 8 of 8, liberty 28 of 28, reference and rebuilt passed, and the planted faults (`faults`, 4 of 4: pmos_sign, mv_as_v, mv_as_v_spread and rtn_dropped) were caught. For `sweep`, arcs passed 630 of 630, logic 24 of 24, liberty 96 of 96 and rebuilt 2 of 2. For `kit_sample`, arcs passed 208 of 208, logic 8 of 8, liberty 32 of 32, rebuilt 1 of 1 and reference 2 of 2. The tests ended with 697 passed and 3 listed misses.

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 48 |
| tests, characterisation and shift sampling side by side (grid and unseen runs, fan-out-of-four checks, Liberty, samples, pending check) | 1,814 |
| mapping (nine libraries) | 47 |
| thresholds | 7 |
| sweep fits (on-current run, fits of the four sweep cells at seven supplies) | 13 |
| variation (delvto check, four ten-stage chains, shifted runs of four arcs at seven supplies, report) | 325 |
| signoff (three configurations, with four planted faults) | 122 |
| report, summaries, histograms and the lookups past the last slew index | 140 |
| total | 2,516 (41.9 minutes) |

A clean clone of f7d6f51, whose tests ran the WID Monte Carlo of all 13 sizes, took 2,585 s. A run of c2835d1 on the same machine ran each stage alone: the tests took 170 s, the characterisation 1,668 s, the shift sampling 126 s, the variation stage 339 s and signoff 131 s, 2,696 s in all. Running the tests and the sampling beside the characterisation saved 70 s of wall time at f7d6f51. The shift sampling is about 5% of CI, most of it the kit's Monte Carlo deck of 2,600 transistors. At c2835d1 the tests of this change (then the WID Monte Carlo of every size, 1,000 draws of buf_8's output nMOS and the sampler tests) took about 70 s of one core, since the same pytest suite at f46588d ran in 100 s on one idle core of this machine against 170 s there. The Monte Carlo test now runs the sizes up to buf_8's output nMOS only.

This machine is the slower kind. The same characterisation took 384 s at commit 2e0bc02 on the machine that measured the figures before, 4.3 times less than the 1,668 s here. The run of c2835d1 less its shift sampling, the 70 s of new tests and about 30 s for the three new faults puts the CI before this change at about 41 minutes on this machine. With it, CI stays inside the 45 minutes that the budget keeps, by about 3 minutes. The next change that adds CI work must take time out elsewhere first.
