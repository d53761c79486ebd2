# CI time on 2 cores

`.ci/run` builds three fixed samples under `build/ci/` and signs each off whole: `signoff/nominal.toml` (all eight cells at typ_1p20V_25C), `signoff/sweep.toml` (inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners) and `signoff/kit_sample.toml` (the same four cells at slow_1p08V_125C and fast_1p32V_m40C). All three libraries are built by one `make -j nproc ci-library ci-sampling`, and each corner first makes its driver waveform record. The tests run beside it, and so does the shift sampling. The variation stage runs the delvto check, the gated ten-stage chains of the four CI arcs and the stage behind a heavy load, three delay-matched pin loads, the sensitivities of the four arcs at all seven supplies, the response models of those arcs against ngspice on 100 sampled shift vectors and the tail vectors at each supply, and their worst of N. Mapping and the reports of the three configurations run side by side.

## Step cap that follows the least delay, cubic crossings (this change)

A run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 953a9b2, on 2026-12-22, held to two cores of the 8-core machine while the other six stood idle, ended in SIGNOFF PASS for nominal, sweep and kit_sample, with 1111 tests passed and 1 listed miss, and signoff's faults check caught all five planted faults of nominal:

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 17 |
| tests, characterisation and shift sampling side by side | 705 |
| mapping (nine libraries, three configurations side by side) | 5 |
| thresholds | 1 |
| sweep fits | 4 |
| variation (delvto check, chains, heavy stages, pin matches, sensitivities, response models and the worst of N of four arcs at seven supplies, reports) | 334 |
| signoff (three configurations, with five planted faults) | 56 |
| report | 13 |
| total | 1,135 (18.9 minutes) |

The CI samples hold 18,608 grid points (18,658 before; the typ_0p30V_25C grid was refined again). The tests now also run inv_1 A at typ_0p30V_25C at 8,570 ns and 1.175 fF and at the held point against a ten times smaller cap, which takes about 12 s of one core. The run of the change before (below) took 1,259 s while six other cores were busy. With the factor of at least 1.9 measured there between this machine's pace today and on 2026-12-21, this run would take about 2,150 s (36 minutes) at the earlier pace. The held point of inv_1 A at 8,060.15 ns and 1.04375 fF reads cell_rise 12.177 ns in the table against 12.261 ns from ngspice (0.14 of the bound).

## Grids refined until no probe misses (the change before)

A run of `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a clean clone of commit 242fcd1, on 2026-12-22, held to two cores of the 8-core machine while `make -k -j6` of the whole library ran on the other six, ended in SIGNOFF PASS for nominal, sweep and kit_sample, with 1080 tests passed and 2 listed misses, and signoff's faults check caught all five planted faults of nominal:

| Stage | Time (s) |
|---|---|
| installs (virtual environment, pip) | 24 |
| tests, characterisation and shift sampling side by side | 780 |
| mapping (nine libraries, three configurations side by side) | 5 |
| thresholds | 1 |
| sweep fits | 3 |
| variation (delvto check, chains, heavy stages, pin matches, sensitivities, response models and the worst of N of four arcs at seven supplies, reports) | 361 |
| signoff (three configurations, with five planted faults) | 70 |
| report | 15 |
| total | 1,259 (21.0 minutes) |

The CI samples hold 18,658 grid points, against 16,729 on the grids of commit 3c1ba4d (11.5% more). The same two cores ran the change before, with fewer grid points, in 2,384 s on 2026-12-21 with the other six idle, so they ran today at least 1.9 times as fast as then, and the figure above is no measure of the slower machine; at the earlier pace, with 11.5% more characterisation, CI would take about 2,550 s (42.5 minutes). The held point of nand2_1 A at 0.30 V reads cell_rise 204.0 ns in the table against 208.2 ns from ngspice (0.41 of the bound), where it read 1.10 before.

## Pin capacitance, device changes summed in delay and the worst of N (an earlier change)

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
