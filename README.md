# MUTAD

MUTAD characterises combinational cells of the IHP SG13G2 standard-cell library with ngspice and writes Liberty timing models from those runs. Its aim is low-voltage sign-off that includes within-die threshold spread and random telegraph noise, and the worst of many parallel paths. It builds libraries of eight cells at the nominal corner (typ_1p20V_25C), at six lower supplies down to 0.30 V, below the devices' threshold, and at the kit's five other shipped corners: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_nor3_1, sg13g2_o21ai_1, sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xnor2_1 and sg13g2_buf_8. ABC needs the inverter and the two-input NAND to map anything, which is why those two are characterised beside the six cells of the requirements. Everything that is not built yet stands in `signoff/pending`.

## Commands

On a fresh machine of this project's kind, these two commands do all set-up themselves:

| Command | What it does |
|---|---|
| `make` | characterises every cell at every corner, writes `build/lib/CORNER.lib`, maps a small design with each library, runs `signoff run signoff/mutad.toml`, runs the variation stage on every arc at all seven supplies and writes the reports and error histograms under `build/` |
| `make test` | runs the tests (pytest) |

Make creates `build/venv` (with the system's packages) and installs the package and its Python dependencies there. `make -j N` runs one ngspice process per cell and corner in parallel. The corners and cells come from the configuration's locked limits file (`CONFIG=mutad` by default). These targets are used less often:

| Target | What it does |
|---|---|
| `make CONFIG=kit` | the same for the kit's five other shipped corners (`signoff/kit.toml`), where our tables are compared with the kit's |
| `make ci` | builds the three samples that CI signs off under `build/ci/` (all eight cells at typ_1p20V_25C, inv_1, nand2_1, nor3_1 and xnor2_1 at the six sweep corners, and the same four cells at slow_1p08V_125C and fast_1p32V_m40C) and runs `signoff run` on `signoff/nominal.toml`, `signoff/sweep.toml` and `signoff/kit_sample.toml`; `.ci/run` does the same stage by stage |
| `make refine CORNER=typ_0p30V_25C` | generator that rewrites `config/grids/CORNER.toml` and `reports/refine_CORNER.md` (nominal by default); `CELLS=sg13g2_inv_1` refines one cell and keeps the others' grids |
| `make bench` | runs a fixed list of inv_1, a221oi_1 and mux2_1 points three ways at nominal, and points at the slow end of every other corner of the supply sweep at the production cap and at a cap ten times smaller, and writes `build/reports/bench_CORNER.md` (see `reports/bench.md`) |
| `make variation` | the delvto check, the chain points and the per-transistor sensitivities of every arc at the seven supplies, the chain check and `build/reports/sensitivities.CONFIG.md` (see `reports/sensitivities.md`); the WID sigma of every device size against the kit's Monte Carlo, the sampler check, the shift vectors of every cell and supply and `build/reports/variation_params.CONFIG.md` (see `reports/variation_params.md`); the response models against full ngspice on the same shift vectors and `build/reports/response.CONFIG.md` (see `reports/response.md`); the worst of N paths and `build/reports/worst_of_n.CONFIG.md` (see `reports/worst_of_n.md`); `ARCS=ci` keeps the four arcs that CI runs |
| `make response` | the response part of `make variation` alone: per cell and supply one ngspice process runs each arc's device-curve points, sampled vectors (100 per arc and supply with `ARCS=ci`, 200 otherwise) and tail vectors at the chain point, and the report chooses each arc's model and holds the nominal gate |
| `make sampling` | the shift-sampling part of `make variation` alone: the WID check, the sampler check, the shift vectors and their report |
| `make worst` | the worst-of-N part of `make variation` alone: per cell and supply, the worst of N paths of every arc with a chosen response model, WID alone and with RTN, its checks, `build/reports/worst_of_n.CONFIG.md` (see `reports/worst_of_n.md`) and a plot under `build/plots/` |
| `make update-samples` | copies the one-cell libraries of the configuration (nor3_1 and o21ai_1 at nominal, nor3_1 at 0.60 V, 0.30 V and slow_1p08V_125C) into `samples/`, which signoff holds to the fresh build |

`make refine` is run when the models, cells or corners change, and its output is committed. A corner outside the specification is refined with its configuration, as in `make CONFIG=kit refine CORNER=slow_1p08V_125C`. Every build target takes `OUT=DIR` for its build root (`build` by default).

The tools come from the machine image: ngspice 45, OpenSTA and Yosys (used by signoff), Python 3.11 and the IHP kit under `$PDK_ROOT`. The flow sets `PDK=ihp-sg13g2` itself, because the machine's default points at another kit.

## Sign-off

The project needs the command `signoff`, which is installed on the machine. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. Each configuration includes the specification's part of its name, a locked copy that is never edited.

| Configuration | Cells | Corners | Built under | Run by |
|---|---|---|---|---|
| `signoff/mutad.toml` | all eight | all seven | `build/` | `make` |
| `signoff/nominal.toml` | all eight | typ_1p20V_25C | `build/ci/` | CI, `make ci` |
| `signoff/sweep.toml` | inv_1, nand2_1, nor3_1, xnor2_1 | the six sweep corners | `build/ci/` | CI, `make ci` |
| `signoff/kit.toml` | all eight | slow_1p08V_125C, fast_1p32V_m40C, typ_1p50V_25C, slow_1p35V_125C, fast_1p65V_m40C | `build/` | `make CONFIG=kit` |
| `signoff/kit_sample.toml` | inv_1, nand2_1, nor3_1, xnor2_1 | slow_1p08V_125C, fast_1p32V_m40C | `build/ci/` | CI, `make ci` |

CI also runs the mapping check on every library it wrote, the thresholds, the unseen-point gate, the sweep fits of its four sweep cells at all seven supplies (`make OUT=build/ci CONFIG=sweep sweep-fits`) and the variation stage on four arcs at all seven supplies (`make OUT=build/ci CONFIG=sweep ARCS=ci variation`). The kit ships tables at typ_1p20V_25C and at the five corners of `signoff/kit.limits.toml`, and signoff compares our tables with the kit's at each of them. The sweep corners have no kit tables.

Every configuration names our definition of pin capacitance with `[models] differs`, so signoff prints its capacitance items as not compared. signoff compares pin capacitance only roughly, within a factor of 1.35 of its own charge over the whole swing, and ours is the charge to the input's 50% crossing (see Flow). inv_1 A, whose one state leaves no range of side inputs to fall into, is 1.36 to 1.46 times apart by that measure (3.748 against 2.728 fF at nominal, 3.203 against 2.201 fF at 0.40 V), while every other pin of the CI build lay inside the factor. Our own checks stand in for the comparison: `mutad pin-match` and the chain checks.

`signoff/pending` holds one row per figure not yet met and per part of the requirements not yet built. Rows keyed `mutad:liberty:CELL/CORNER/present` list a cell that is left out, with its measured error. Rows keyed `project:PART` list a part that does not exist yet. An accuracy gate never stands on the list: `make pending` fails on a row that names signoff's `arcs` or `reference` checks, our unseen-point gate or any own gate (`mutad:gate:...`), and on a cell that was left out without its row.

## Flow

| Stage | Module | Output |
|---|---|---|
| Kit | `mutad/kit.py` | header attributes of the kit's typ_1p20V_25C Liberty, cell netlists, areas from the LEF |
| Cell | `mutad/cells.py` | pins, function and sensitised states from a DC truth table in ngspice |
| Bench | `mutad/bench.py`, `mutad/decks/` | decks rendered from Jinja2 templates |
| Simulate | `mutad/ngspice.py` | binary raw files, one ngspice process per cell and corner |
| Measure | `mutad/rawfile.py`, `mutad/measure.py` | delays, slews and input charge on the solver's time points |
| Refine | `mutad/refine.py`, `mutad/grids.py` | `config/grids/CORNER.toml`, committed |
| Tables | `mutad/characterise.py`, `mutad/tables.py` | NLDM tables and unseen-point errors |
| Liberty | `mutad/liberty.py`, `mutad/templates/` | `build/lib/CORNER/CELL.lib`, merged by make |
| Mapping | `mutad/mapping.py`, `mutad/templates/mapping.ys.j2` | Yosys and ABC map `tests/cases/mapping_design.v`, and a SAT miter proves it equal to the design |
| Beyond the axis | `mutad/extrapolation.py` | cells whose transitions at the last load pass the last slew index, with the error of the extrapolated lookup at one point each, in every corner's report |
| Histograms | `mutad/histograms.py` | error histograms per arc class (PNG under `build/plots/`) and their table |
| Devices | `mutad/devices.py`, `mutad/decks/idvg.sp.j2`, `mutad/decks/ion.sp.j2` | Id-Vg thresholds of every device size in the cells, the check that the lowest supply lies below them, and the on current from 0 V to the highest supply |
| Sweep fits | `mutad/currents.py`, `mutad/stagefit.py`, `mutad/sweepfits.py` | eqs. 20 to 22 of the Islam and Onodera paper fitted to the on current, eq. 18 fitted per arc, slew row and supply, and `build/reports/sweep_fits.CONFIG.md` with a plot under `build/plots/` |
| Variation | `mutad/variation/`, `mutad/decks/delvto.sp.j2`, `shift.sp.j2`, `chain.sp.j2` | the delvto check, chain points, per-transistor sensitivities at them, ten-stage chains against them and `build/reports/sensitivities.CONFIG.md` |
| Shift sampling | `config/variation.toml`, `mutad/variation/params.py`, `mismatch.py`, `samplers.py`, `samplercheck.py`, `distributions.py`, `mutad/decks/mismatch.sp.j2` | WID sigma per device size held to the kit's Monte Carlo, shift vectors per cell and supply, the sampler check with eq. 11, and `build/reports/variation_params.CONFIG.md` |
| Response models | `mutad/variation/response.py`, `responsereport.py` | per arc and supply: the linear (eq. 3), log-linear and device-curve models against ngspice on the sampled and tail shift vectors, the chosen model, the supply where the linear model first breaks, and `build/reports/response.CONFIG.md` |
| Worst of N | `mutad/variation/worst.py`, `worstreport.py` | per arc, supply and N: the q quantile of the worst of N paths by eq. 14, sampled and numerical, WID alone and with RTN, the cost of RTN, the paper's outliers, and `build/reports/worst_of_n.CONFIG.md` |
| Bench | `mutad/benchmark.py` | CPU seconds a point in one process and in one process per point, and the step cap's error |

The input of every simulated table point is a driven edge, not a straight ramp (see Driver waveforms below). Its 20% to 80% time is the table slew (derate 1). Each point runs the rising and then the falling input, each as a transient of its own that starts from the DC operating point, and every point of a cell runs in one ngspice process with `alter`, so the models load once per cell for all grid points. The DC start matters where a cell has a floating internal node. In o21ai_1 with A1 high and A2 low, the node between the A1 and A2 pMOS is only partly discharged when a falling edge is followed at once by a rising one, and rise_transition at 0.95 ns and 6.6 fF reads 214.8 ps that way against 220.7 ps from a DC start, which is how signoff simulates. The truth table is a short run of its own, and the unseen points and any retries are separate runs.

Each point sizes its own windows and time steps from estimates that `mutad refine` commits for every state: the delay and output transition of both edges at the kit's 7 by 7 base points. A point interpolates them in log slew and log load. Each transient lasts from the input's midpoint for 1.5 times the delay plus 2.5 output transitions of the output edge that it causes, and at least to the end of the input edge. Its step cap is a twentieth of that edge's full-swing output transition, interpolated linearly because a transition grows about linearly with slew and load. It never drops below a tenth of a lower bound on any arc's transition (4 ps plus 300 ohms times the load plus 0.4% of the slew over the slew band), and `tests/test_bench.py` holds that bound below every committed estimate. The cap's error in the output's crossing follows the transition, while the bound follows the delay, so a delay that is small against its transition needs a finer cap: at a twentieth, inv_1 A at typ_0p30V_25C, 8,570 ns and 1.175 fF read cell_rise 3.354 ns against 2.485 ns at a fiftieth, an error of 4.3e-4 of its full-swing transition, which falls with the square of the cap. So where 4.5e-4 of the full-swing transition could pass 0.05 of the bound (half the tenth that the bench allows) of the least delay that the estimates allow around the point, the cap shrinks by the square root of the ratio. The least delay is the smallest magnitude of that delay class at the four base points around the point, and zero where they differ in sign, because the estimates cannot say how close to zero the delay comes between them. With the PSP models the solver's own error control hardly limits the step (a tighter truncation-error tolerance left the step count unchanged), so the cap sets the accuracy. The input source has corners that are breakpoints, at the driver waveform's own points and more between them so that no piece spans more than 5% of the swing, then more after the edge at gaps that start at 5 ps and grow 1.5 times each, so the solver steps finely while the input moves and while the inner stages of a cell follow it (mux2_1 drives a slow output from a fast inner stage). `make bench` runs its points again with a cap ten times smaller, at nominal over the whole grid and at every other corner of the supply sweep in the last interval of its base slews, and the production rule must stay within a tenth of the specification's bound of that run. When `mutad refine` runs the base points of a state, it sizes them by the committed estimates, and where there are none (a new cell or corner) by a fallback window from a drive resistance larger than any arc's.

A point whose output has not settled within 2% of its rail, or whose run stopped before the end of its window, is run again in a process of its own with a window four times as long, up to three times. A grid point that still has not settled fails the cell. Each retry is counted in the run's output.

Delay is measured from the input's 50% crossing to the output's 50% crossing and slew from 20% to 80%. A crossing is found on the cubic through the two solver points either side of it and one more beyond each, and by linear interpolation where that cubic turns between the two points or where the run has no point beyond them. Under a slow input a221oi_1 C1 bends sharply at its 20% point, and linear interpolation put its fall_transition at 0.40 V, 341.05 ns and 1 fF 0.68 ns away from a run at a fifty times smaller cap, where the cubic is 0.30 ns away. Where the output crosses 50% more than once, the last crossing is taken and the point is flagged. Pin capacitance is the load that a pin puts on the stage that drives it, and that stage's delay is set by the charge it delivers until the input reaches 50%. So the capacitance of an edge is the input source's charge from the start of the edge to the input's 50% crossing, divided by half the swing, at the middle point of the corner's base grid (0.3294 ns and 64.8 fF at nominal). Liberty gets the largest over the pin's sensitised states as `rise_capacitance` and `fall_capacitance` and their mean as `capacitance`, and each state keeps its own value in the records, which loads that state's chain point. The charge over the whole swing, which the bench once used, also holds the Miller charge that flows back through the gate while the cell's own output swings, after the driver has passed its 50% point. It made our pins a median 1.32 times the new figure at nominal (nand2_1 A 3.75 against 2.72 fF), where the delay-matched load of that pin is 2.78 fF (rise) and 2.68 fF (fall). No `rise_capacitance_range` or `fall_capacitance_range` is written, because OpenSTA 3.1 would load its max analysis with the top of the range in place of the two figures (DR-67); the spread over each state's grid goes into the corner's report instead. `mutad pin-match` is the second simulation: a library inv_1, loaded by its driver row's load less the pin, drives the real pin, and a copy of it drives a lumped capacitor that a secant moves until both reach 50% at the same time. The two must agree within 2% for nand2_1 A with B high at 1.20 V and 0.30 V and for nor3_1 C at 1.20 V, and a planted patch that takes the whole-swing charge (`tests/faults/whole_swing.patch`) must fail it.

The grids start from the kit header's 7 by 7 delay template. `mutad refine` first simulates the base points, whose results become the window estimates. It then simulates the centre of every grid cell of every sensitised state. A cell whose bilinear lookup at the centre uses more than half of the bound (5% or 2 ps) has the midpoints of its four edges simulated too. Along one axis bilinear lookup is plain linear interpolation, so the edge midpoints show each axis's share of the miss. The cell is split along each axis whose edge midpoint uses more than half of the bound, or along both where neither does, and the new cells are probed again until no probe misses. A refinement that still misses after eight levels of splitting fails, unless some class changes sign across every cell left: near a zero the relative part of the bound vanishes and only the 2 ps floor is left, so those cells are listed at the end of the corner's refine report and stand in `signoff/pending`. The committed grids needed at most five levels, apart from inv_1 A at typ_0p30V_25C, whose cell_rise changes sign at the slowest slews between 1 and 1.2 fF and which kept two such cells after eight. A centre probe misses a bend near the edge of a cell, so a cell with a steep edge, along which some class keeps its sign and grows more than 3 times and by more than 20 ps, is also probed a quarter and three quarters along that axis on its middle line, and it counts as missed if any of those points uses more than half of the bound. This was found at 0.30 V, where inv_1's cell_rise at a 7,207 ns input climbs from 31.5 to 459.8 ns between 1 and 3.8 fF: the cell's centre passed and a point at 1.6 fF was 12.4% short. Each refined table carries its own `index_1` and `index_2`, and the header has one template per table size, because ABC reads a table only when its indices have the template's size. Refinement output is merged into the committed grid file by cell.

Every table is checked against unseen points, as many as its longer axis has intervals, so that every slew interval and every load interval holds one and one lies in the last-slew, last-load cell. They are drawn with a fixed seed per table and simulated after characterisation. Their bilinear lookup must be within 5% or 2 ps (the larger) of ngspice. A cell that misses is left out of the library and listed in `signoff/pending` with its error. Points that a draw with another seed once left beyond the bound are kept in `tests/cases/held_points.toml` and run with the unseen points of their cell and corner, under the same gate.

At the six sweep corners the loads stay and the slew axis is scaled. The factor is the mean delay of both edges of an inv_1 that drives four inv_1 inputs, at the corner over the same at nominal, rounded to three significant figures. It is measured on a chain of four inv_1 stages, each loaded by the next and three more inverters, with the third stage timed. `mutad refine` writes the factor into the corner's grid file (`[axes] slew_scale`), and every build runs the chain again and fails if it no longer gives the committed factor, or if the chain does not settle. Without the scaling every lookup at 0.30 V would fall beyond the last slew index, because transitions there reach microseconds (the factor at 0.30 V is about 2,500).

One factor cannot cover both ends of the axis, because stacks slow down more than inv_1 and rising edges less: at 0.30 V the scaled last index (6,218 ns) lies below the 8,170 ns fall transition of a221oi_1 at 0.3 pF, and the scaled first index (46.1 ns) above the 12.9 ns rise of inv_1 at 1 fF. So at a sweep corner `mutad refine` moves the first index down to the fastest output transition of any cell of the whole library at the first load and first slew, and the last index up to the slowest at the last load, both taken from the corner's committed estimates (the nominal ones times each class's ratio where the corner has none yet) and rounded outward to three significant figures. The five indices between stay on the scaled axis. Both ends are taken at the new ends themselves, so the rule repeats until they settle, and it reads each transition at the estimates' own base points (the one at or below the first index, at or above the last), because a chord across a wide interval lies above a transition that is flat at fast inputs. Beyond a table's own axis it extends the end interval. Estimates are written to four figures (`estimate_figures` in the grid file, three in files that do not say), so each bound is widened by half a unit of the last one before it is rounded. With three figures a transition that lies within half a unit of the last index asked for one more refinement each time: on the driven-edge bench typ_0p40V_25C's a221oi_1 read 7.20 ns against a last index of 7.20 ns. The axis goes into the grid file (`[axes] index_1`). `mutad refine-merge` fails, after writing the grid, when the estimates that it has just made are not spanned by their axis, so that one more refinement starts from them, and every build's fan-out check fails on the same condition. The header's `default_max_transition`, which the kit sets to its last slew index, follows the last index. At the nominal corner the kit's axis stays, as the requirements ask. At the kit's other corners the axis gains one more last index where the library's slowest output transition at the last load, taken from the corner's committed estimates, passes the kit's last index (2.5074 ns) by more than 5%, rounded up to three figures by the same rule. Where it passes by less, as at the fast corners, one more index would make a sliver of an interval, so the axis stays. Every corner's report has a section that lists the cells whose slowest output transition at the last load passes the last slew index. For each such cell it drives the cell's slowest state with that transition at the last load, once in ngspice and once by linear extrapolation from the table's last interval, as OpenSTA does. That error is a listed figure, not a gate (`mutad extrapolation`).

The first refinement of a sweep corner has no estimates of its own, so its base points take the nominal estimates of the same state, each class (delay and transition of either edge) times the chain's ratio of that class. The two edges scale differently below threshold (at 0.30 V about 2,800 for the rise delay against 1,100 for the rise transition and 2,900 for the fall transition), so one ratio for all four would leave some step caps several times too coarse. A sweep corner never falls back to the nominal-supply window rule, which is about a hundred times too short at 0.30 V, and refinement fails there for a state that has no nominal estimates. The gaps between breakpoints after the input edge start at 5 ps times the slew factor. Retries, the unseen-point gate and the rules for windows and step caps are the same as at nominal.

Every stage takes its corner from the locked limits file of the configuration that is built (`--limits` on each `mutad` command, which make passes), and a corner that the file does not name is refused with a message that names the configuration. A corner fails before any deck is written if its supply is not a positive finite number, its temperature is not a finite number, or its process has no `mos_PROCESS` section in the kit's `cornerMOSlv.lib`. The nominal corner of the specification stays the reference of every fan-out ratio, whichever configuration is built. Where the kit ships a Liberty file of the corner's name, its `nom_voltage` and `nom_temperature` must be the corner's, and the corner keeps the kit's slew axis, with one more last index where its own transitions need it, because the kit's templates are the same at all six of its corners. Its first refinement still starts from the nominal estimates times the chain's ratio of each class (at slow_1p08V_125C the fan-out-of-four delay is 1.55 times nominal), and it never falls back to the nominal window rule. Only the sweep corners run the chain again at build time, because only their axis depends on it. The thresholds and the sweep fits belong to the specification's sweep, so a configuration without a sweep corner (`kit`, `kit_sample`) neither runs nor fits them.

Thresholds are extracted from Id-Vg sweeps of every sg13_lv_nmos and sg13_lv_pmos size that the cells use, at 50 mV and at full drain bias, in one ngspice run for each temperature of the specification's corners, with the full drain bias at the highest supply of that temperature. The constant-current threshold is the gate voltage where the drain current reaches W/L times 100 nA. The second figure extrapolates the tangent at peak transconductance to zero current (less half the drain bias), or at full drain bias the tangent of the square root of the current. `make thresholds` writes the table for every temperature and fails unless the lowest supply of the specification lies below every constant-current threshold at 50 mV at that corner's temperature.

The sweep fits show where the current models of the Islam and Onodera paper hold. A second run for each temperature ties gate and drain of every device size to a supply swept from 0 V in 5 mV steps, so each point is the on current at VGS = VDS = VDD. The alpha-power law (eq. 20) is fitted on the supplies at least 0.1 V above the constant-current threshold at 50 mV (1.20 V to 0.60 V today) and the modified EKV model (eq. 22) on all seven, each with VT within 50 mV of the threshold and by least squares on the logarithm of the current. Only two supplies lie below the threshold, as many as the weak-inversion exponential (eq. 21) has parameters, so it is fitted on the sweep points between the lowest supply and the threshold, less the supplies, with VT held at the threshold. Every model is then evaluated at every supply, and a prediction more than 5% off ngspice, or not finite (eq. 20 below its VT), is a miss. The stage-delay model (eq. 18) assumes a step input, so it is fitted to each slew row of each table on its own: the delay is an intrinsic part plus C_L VDD over an effective current, fitted on the even load points and tested on the odd ones against 5% or 2 ps. The fastest-slew row gives each arc's effective current, which is set against each current model's change with supply. `make sweep-fits` writes the report of the configuration's cells, and `make` runs it on the whole library (`reports/sweep_fits.md` is a copy). It fails on a missing supply or a garbled record, and unless the inv_1 cell_fall current from two table entries agrees with the fit within 2%. The misses are listed in the report and are findings about the models, not failures of the build.

### Driver waveforms

A straight ramp is not the edge that a cell sees from another cell. Driven edges have long tails, and below threshold the tail sets much of the next stage's delay: on the ramp bench the middle stages of a ten-stage inv_1 chain at 0.30 V were 14% slower than the tables said. So every simulated table point (grid, unseen and held points, refinement, the lookups past the last slew index and the shifted runs of the variation stage) is driven by the corner's driver waveform.

`mutad waveforms` makes one record per corner and build (`build/waveforms/CORNER.json`, and `build/refine/CORNER/waveforms.json` for a refinement). Each row belongs to one slew of the corner's base axis and is the output edge of sg13g2_inv_1 whose load makes its own transition equal that slew. The loaded inverter is itself driven by the record's other edge at the same slew, which is the edge that one stage of a chain of such inverters gets from the stage before. Load and shape are found together in passes. The first pass drives the inverter with a straight ramp and a load read from the committed estimates, and each later pass drives it with the shapes of the pass before and moves each load by the secant of its last two transitions. A slew is done when both of its rows are within 0.5% of the slew and no time of either shape moved by more than 0.5% of the slew since the pass before. Where the unloaded inverter is slower than the slew, as the falling edge at 0.30 V is at the first index, the row is the unloaded edge and the record says so. We tried one shape scaled to every slew first, which is 4.9% short of the kit at 2.5074 ns and 0.3 pF, and the mirrored shape of the other edge, which misses inv_1's own delay at 0.30 V by -12.8% and +7.6% (design review DR-55 and DR-56).

Rows are added where two neighbours would move a table entry by more than a tenth of the bound. At the slew halfway between them, where the nearest row changes, inv_1 A and nor3_1 A (B and C low) run at the first, middle and last base load with each neighbour's shape, and a new row is made there when any delay or transition of either edge differs by more than that. The check repeats on the new halves, up to six rounds. The fast end needs most of them, because there the shape of a lightly loaded inverter changes quickly with its load.

A row holds the times at which the edge passes 0, 2, 5, 10, 20 and so on up to 98 and 100% of its swing, where 0 and 100% stand for the crossings of 0.5% and 99.5%, since a real edge reaches its rail only after an infinite time. For either edge the normalized voltage is the share of the swing travelled. The Liberty header holds the rows as two `normalized_driver_waveform` groups on a plain `lu_table_template` (input_net_transition against normalized_voltage), and every input pin names them with `driver_waveform_rise` and `driver_waveform_fall`. signoff simulates again with these waveforms. It takes the row nearest a point's slew (the faster of two at the same distance), stretches its first and last normalized voltage to 0 and 1, scales its times so that the 20% to 80% time is the slew times the derate, and puts the 50% point at the edge time. The bench builds its PWL by the same rule from the same rounded numbers, and takes the input's 50% crossing from that PWL. signoff's `[models] waveform` must stay unset, because it would replace both groups with one mirrored shape for every pin, edge and corner.

### Threshold variation

A threshold shift is the increase of a transistor's threshold magnitude, so a positive shift slows both device types. It reaches the PSP instance inside each kit transistor through delvto, as in `alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = 0.01`, and every shift that the flow applies passes through one mapping (`mutad/variation/shifts.py`) with the sign that delvto needs per device type. `mutad delvto` measures that sign on the inv_1 nMOS and pMOS from Id-Vg sweeps at 50 mV, 0.30 V and 1.20 V drain bias. It then applies plus and minus 50 mV once through the mapping and once through a DC source in series with the gate, and the constant-current threshold must move by the shift within 2% in both. Any miss stops the variation stage with a message that names the device type and the shift. Both signs are +1, and the worst error is 0.45% of the shift, on the pMOS (`reports/sensitivities.md`). Because delvto passes, the cell netlists are not rewritten with series gate sources.

Every variation figure of an arc is taken at its chain point, one per arc, edge and supply. The path is a chain of identical stages of the arc, each loaded by four times the related pin's Liberty capacitance. In a positive-unate chain every stage switches the same way, so each edge is driven by its own output transition, solved as a fixed point of the table lookup. In an inverting chain the edges alternate, so the rising stage is driven by the fall transition of the stage before and the other way round, and the two slews are solved together (`mutad/variation/chain.py`). For nor3_1 A with B and C low at 1.20 V and 14.76 fF, cell_fall is 142.9 ps behind a 221.8 ps rise and cell_rise 225.2 ps behind an 87.1 ps fall. `mutad chain-check` runs ten stages of an arc in ngspice, each stage driving the next one's input and a capacitor of three pin capacitances, and compares stages 4 to 7 with the chain point's delays against 5% or 2 ps. Every chain is gated: `make` runs every arc of the library at 1.20 V and the four CI arcs (inv_1 A, nand2_1 A with B high, nor3_1 A with B and C low, xnor2_1 A with B low) at all seven supplies, and CI runs the CI arcs at all seven. Each stage is loaded by its own state's pin capacitance, because the chain drives the same pin in the same state. With pins of the charge to the 50% crossing every ten-stage path of the CI arcs lies within 5.1% of ngspice. The middle stages that still miss are faster than the chain, by 5.3% to 8.1%: inv_1 A at 0.60 V and below, nand2_1 A with B high at 0.80 V and 0.60 V, and at 1.20 V the falls of nor3_1 C and of four states of a221oi_1 C1. Taken apart, every such stage matches the chain within 0.4% when it is fed the chain's own input edge, and it gives the same delay within 0.7% into four lumped pins or into the real next input and three, so its delay is loaded right. What differs is the edge that it receives. In the inv_1 and nand2_1 chains the edges run slower and with longer tails than the driver waveform's rows at the table's slew. In nor3_1 C and a221oi_1 C1 the rise of the stage before is 5% to 8% slower than its table, because the real next input draws Miller charge after its own 50% crossing, which a pin capacitance of the charge to 50% leaves out and which drags the tail of the edge. These chains stand in `signoff/pending` by arc and supply, keyed `project:chain_point_load:CELL/STATE/CORNER`, and the check fails on a miss without its row and on a row whose chain passes. `mutad heavy-check` holds a stage behind a heavy load to its table the same way: inv_1 driving 0.3 pF and the next inv_1, which drives a third inv_1 and three pin capacitances, at 1.20 V and 0.30 V. The second stage is looked up at the first stage's table transition and must match ngspice within 5% or 2 ps for both edges. Its delays do, but its transitions run 6% to 8% short of ngspice's at both supplies. About half of that is the Miller charge that the real next input draws after its 50% crossing, which a pin capacitance of the charge to 50% leaves out, and half is the input edge, so both stand in the list with the key ending in `/heavy`.

`mutad sensitivities` finds k for every arc, edge and transistor by central differences of plus and minus 10 mV on one transistor at a time, at the chain point and at the first, middle and last slew and load of the supply's base axes. The figures are kept in seconds per volt, because at a slow input and a light load a delay can be near zero, and the relative k of eq. 3 is k over the nominal delay at the chain point. All runs of one cell and supply go into one ngspice process (`mutad/decks/shift.sp.j2`), and each run alters delvto only where its vector differs from the run before. A run sizes its window from the committed estimates times exp(shift/vT), an upper bound on the slowdown because a device's current cannot fall faster than its weak-inversion exponential. Unsettled runs are retried as in characterisation and counted.

Devices on the conducting path from the output to its final rail must have a positive k at the chain point. The path is found by switch-level evaluation of the netlist in the state after the edge (`mutad/variation/paths.py`), so internal nets such as net1 of xnor2_1 take their levels from their own stages. Devices off the path are reported, because some have a legitimately negative k (XN0 of a221oi_1 with C1 switching, A1 high and A2 low passes net2's charge into Y). At the subset's corners a parallel device on the path can also have a small negative k, so only the chain point is gated. The report compares k interpolated from the 3 by 3 subset with the direct figure at the chain point, and checks the inv_1 fall at 1.20 V against the alpha-power law: with an input ramp t_T, d(delay)/dVT is t_T/((1 + alpha) VDD) plus alpha times the load's part of the delay over VDD - VT, and ngspice must agree within a factor of 1.5. A planted patch (`tests/faults/pmos_sign.patch`) flips the sign of every pMOS shift, and signoff's `[[fault]]` entry `pmos_sign` holds that the conducting-path rule then fails on the rising output of nor3_1 A.

### Shift sampling

The variation parameters live in `config/variation.toml`, which gives the source of every value beside it. Each key carries its unit (`sigma_mV`, `length_nm`), and `mutad/variation/params.py` converts them to SI once. The reader fails on a missing or unknown key, on a key with the wrong unit (`sigma_V` where `sigma_mV` belongs) and on a value that is not a finite number. `[paths]` holds L_d, the list of N and the quantile q for the worst of N.

A shift vector holds one shift per transistor of a cell, in volts: a normal WID part plus an RTN part. The WID sigma is either one fixed sigma per device type or, by default, the kit's own. The kit's mismatch section (`mos_tt_mismatch`) draws four parameters of each PSP instance: delvto with A_VT over the square root of W times L, the mobility factor, and the length and width, whose sigmas of 2 nm and 4 nm are not scaled with area. `mutad wid` sets each term to plus and minus its sigma on a device of its own in the plain section and takes half the change of the constant-current threshold at 50 mV drain bias as the term's effect. The prediction for a size adds the effects in quadrature. On buf_8's output nMOS (5.92/0.13 µm) the length term alone moves the threshold by 2.54 mV and lifts the sigma from 4.46 mV to 5.13 mV. The same command runs the kit's Monte Carlo as the independent figure: one deck per temperature with 200 instances of each of the 13 device sizes, drawn with `.option seed`, whose spread must lie within the 99% interval of a spread from 200 draws (0.872 to 1.130 times the prediction). That interval is wider than the length term's share on buf_8, so `tests/test_mismatch.py` also draws 1,000 instances of that size, which pass with the length term and fail without it.

The RTN part is lognormal by default, with the parameters that section II-D of the Islam and Onodera paper extracted (ln of the shift in mV normal with mean -0.15 and deviation 0.90). The alternative is the trap model of the Takeuchi paper: a Poisson number of traps (mean 1.2, the figure that the same section of the Islam and Onodera paper takes) with exponential amplitudes whose mean, 0.967 mV, is the mean of that section's single-trap lognormal. The kit gives no RTN data, so both apply unscaled to every size, and `scale_with_area` turns on the area scaling of eq. 4 of the Islam and Onodera paper and eq. 14 of the Takeuchi paper. Every draw takes an explicit seed. A shift beyond 0.3 V fails its arc by name, because no physical shift of these devices comes near it. `mutad samples` writes the vectors of one cell at each temperature for the response models, and every supply of that temperature takes the same vectors, as one die does.

`mutad sampler-check` draws 10,000 shifts of every device class of the arcs it is given, with each RTN source, and compares the sum of WID and RTN with its numerical convolution and the RTN part with its own distribution. Mean and variance are judged by their z scores, seven quantiles by the binomial interval of the count below each, and the whole by the Kolmogorov-Smirnov distance, each at a two-sided level of 1e-4. The Poisson-exponential mixture is the sum over trap counts of eqs. 8 to 11 of the Takeuchi paper with its atom at zero. The same command checks eq. 11 against eq. 10 convolved with itself numerically (eq. 7), for N from 1 to 10, in x over Lambda: the density within 1e-4 of its peak and the survival function within 1% down to 3e-7. It also writes the QQ points of each class for the datasheet. Two planted patches go with these parts. `tests/faults/mv_as_v.patch` makes the reader take millivolts as volts, and signoff's `[[fault]]` entries `mv_as_v` and `mv_as_v_spread` hold that the shift bound then fails on the vectors of nor3_1 A and that the spread test, whose expected sigma is a literal of `tests/cases/variation_spread_expected.toml`, misses. `tests/faults/rtn_dropped.patch` leaves the RTN part out, and the entry `rtn_dropped` holds that the sampler check misses on the device classes of nor3_1 A.

### Response models

`mutad response` turns a shift vector into the stage delay of each edge at an arc's chain point in three ways and holds each against full ngspice on the same vectors. The linear model is eq. 3, the nominal delay plus k times each shift with k in seconds per volt from the sensitivity runs. The log-linear model moves ln d by the central difference of ln d over the same plus and minus 10 mV runs, because the sub-threshold current is exponential in the threshold. The device-curve model reads each device's own curve, tabulated at -50, -10, 0, +10, +50, +100 and +150 mV (the middle three from the sensitivity runs) and interpolated in ln d with Steffen's monotone cubic, which reproduces a parabola where the Fritsch and Carlson rule missed one by 1.1% on these unequal steps (DR-62); beyond the ends it is straight. It adds the devices' changes in delay, d = d0 + sum of (d_i(s_i) - d0), because each device's on-resistance adds its own share to the stage's delay. Summing the curves in ln d instead multiplies the devices' factors: for xnor2_1 A with B low at 0.30 V, XN3 at +26.1 mV alone moves the delay 1.276 times and XN2 at -30.7 mV 0.722 times, ngspice gives 0.985 with both, the product 0.922 and the sum of the changes 0.999 (DR-64). The report keeps that form as a column (`curves in ln d`) beside the three models, and it is never chosen. Where devices conduct in parallel their conductances add, and neither sum describes them: o21ai_1 B1 with A1 and A2 high misses 5% at 0.30 V and 0.40 V (see the pending list). For the numerical worst of N, `change_density` carries one device's shift density through its curve into a density of its delay change on a grid of delay, and `models_of` rebuilds an edge's models from its response record. Per cell and supply one ngspice process runs the new curve points, the cell's sampled vectors (from `mutad samples`, 100 per temperature in CI and 200 in `make`, the same at every supply of a temperature) and the tail vectors: one device at a time at its RTN shift of upper tail probability (1 - q) / N for the largest N of the parameter file, 76.9 mV for the lognormal default. Every process also repeats the nominal run of each chain point, which must agree with the sensitivity record within 1e-4, so a record of another point or build fails.

A shifted run sizes its window from the committed estimates times the slowdown of a quadratic in ln d, from the slope and bend of the sensitivity runs, capped by exp(shift/vT). Unsettled runs are retried as everywhere and counted. A large shift can leave the output at a ratioed level off its rail (nand2_1 at 0.30 V with +150 mV on its lower nMOS ends at 6.06 mV, 2.02% of the supply), so a shifted run also counts as settled where its output ends past the far slew threshold and moves by no more than 0.2% of the supply over the last fifth of its window (DR-63); the report counts such runs. A run that still does not settle fails its arc by name, and the arc gets no model.

The report (`build/reports/response.CONFIG.md`, committed as `reports/response.md`) gives per arc and supply each model's worst per-sample error on the sampled and the tail vectors, over both edges, the chosen model, which is the first of linear, log-linear and device-curve, in that order, that meets 5% on both, and the supply from the highest down where the linear model first misses 5% on the sampled vectors. At the nominal supply the linear model is gated: 5% on every sampled vector, and wherever ngspice's change exceeds 2% of the nominal delay, the linear change must lie within 10% of ngspice's change less its second-order part, in units of ngspice's change. The second-order part is c s^2 / 2 summed over the devices, with c each device's second difference of the delay over the plus and minus 10 mV runs, so it comes from the curve points and not from k. A model with every k halved then still misses by about half the change (DR-11, DR-39), and a correct k meets the rule where the delay bends on a 3 sigma draw, where the plain change rule failed it (DR-65: nand2_1 B with A high falling, XN0 at -38.6 mV, 10.8% of the change off while the per-sample error is -0.29%). On the four CI arcs a miss of this gate fails the build. On the rest of the whole library a miss leaves that arc's linear model out of the choice at nominal, and the arc must stand in `signoff/pending` as `project:linear_model:CELL/STATE/CORNER` with its measured error. An arc and supply where no model meets the bound, or whose runs did not settle, must stand in `signoff/pending` as `project:response_model:CELL/STATE/CORNER`, and it will get no worst-of-N figure. A row whose arc meets the bound fails only the build with the most vectors (`make`), because an arc can miss on 200 vectors and pass on CI's 100.

### Worst of N

`mutad worst-of-n` answers the users' question, how much worst-case margin the RTN tail costs once N paths run in parallel. A path is L_d stages of one arc at its chain point (10 by default, an inverting arc alternating its edges), each stage a cell of its own with its own shift vector, and N paths run side by side. Stages are independent and each takes its chain point's nominal input edge, so the slowing that a slow stage's edge passes to the next is left out. At 0.30 V this understates the spread of a real path, and the worst-of-N figures there are optimistic. L_d, the counts N and the quantile q come from `[paths]` in `config/variation.toml` (10 stages, N of 1 to 10,000, q of 0.997) and can be given on the command line. The path delay distribution P comes from the response model chosen for the arc and supply, and an arc and supply where no model meets the bound gets no figure. The worst of N follows eq. 14 of the Islam and Onodera paper, P(x)^N, and each figure is its q quantile, once with WID alone and once with WID and RTN, from the same WID draws.

P is estimated twice. The sampled estimate draws 400,000 paths through the model and stands while at least 100 of them lie beyond the quantile q^(1/N) that a count needs, which at q = 0.997 covers N of 1 and 10. The numerical estimate carries each device's shift density through the model into a density of its change (in delay for the linear and device-curve models, in ln d for the log-linear one, taken to delay per stage), convolves the devices of a stage and the stages of the path by FFT, and serves every N. Each device's shift axis is cut where a tail holds less than 1e-11 or at the 0.3 V bound, and the probability left out, below 1e-8 a path, is reported. The grid's cell is the smaller of the nominal stage delay over 200 and the spread of the sampled WID paths over 100. Three gates hold every figure: the two estimates within 2% where both stand, a figure that never falls as N grows, and eq. 14 against the maxima of disjoint groups of N sampled paths, whose Kolmogorov-Smirnov distance from P(x)^N must lie within the critical distance of a two-sided level of 1e-4 plus one grid cell's share, for every N with 100 groups or more. A planted patch (`tests/faults/min_for_max.patch`) takes the distribution of the smallest of N instead, and signoff's `[[fault]]` entry `min_for_max` holds that the maxima of inv_1 A at 0.30 V then miss it.

`mutad worst-report` writes `build/reports/worst_of_n.CONFIG.md` (committed as `reports/worst_of_n.md`) with the headline table (per arc, supply and N, the worst case with WID alone and with WID and RTN and what RTN costs), the highest supply where RTN first costs more than 10%, the paper's outliers (worst-of-N delays beyond 1.5 times the worst case, per 50,000 draws), the checks, and a plot of the worst case against N per arc under `build/plots/`.

Every Python job runs with one BLAS thread (`OPENBLAS_NUM_THREADS=1`), as every ngspice run has one thread. A threaded BLAS made the sampler check of five classes take 13 CPU minutes on 8 cores.

Default timing groups (a pin with more than one sensitised state) copy all four tables from the state that is slowest at the largest slew and load, because tables merged entry by entry from several states have steps that no index point can interpolate.

## Layout

| Path | Contents |
|---|---|
| `mutad/` | the package |
| `config/grids/` | refined index points and window estimates per state, generated by `mutad refine` |
| `signoff/` | the signoff configurations, the locked limits and the pending list |
| `tests/` | pytest tests, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for planted patches |
| `doc/design_review.rst` | the design-review table |
| `reports/` | short committed reports, each naming the run that made it |
| `samples/` | one-cell libraries of nor3_1 and o21ai_1, generated by `make update-samples` |
