Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it, and a second review of the same plan added DR-16 to DR-18. Each finding
was worked through a concrete case from the kit and the plan, and the plan was
fixed wherever a case failed. DR-19 to DR-21 come from a review of the change
that moved CI to a fixed sample. DR-22 was found in a signoff report of that
change, and DR-23 to DR-26 in a further review of its bench and refinement by
one reviewer who had the requirements, the plan and a description of the
change. DR-27 was found by the unseen-point gate of the first whole build at
seven corners, and DR-28 to DR-30 in a review of the supply sweep by one
reviewer with the same material. DR-31 to DR-36 come from a review of the
current and stage-delay fits by one reviewer with the same material. DR-42 to DR-44
were found by building a configuration of one's own with a kit corner on commit
8d3d48f, and DR-45 and DR-46 by reasoning through the change that followed. DR-47 to
DR-51 were found while the slew axes of the sweep corners were made to span the
library's own transitions. DR-37 to DR-41 come from a third review, of the
change that adds kit corners, the sweep slew range, variation and the worst
of N, by one reviewer with the requirements and the whole plan, using short
ngspice probes. DR-52 to DR-54 were found while the sensitivities were
built, DR-61 while the WID Monte Carlo check was built, and DR-62 to DR-65
while the response models were built. DR-55 to DR-60
come from a fourth review, of the change that adds the driven-edge bench,
the kit corners' last index, k tables for SDF instances and the timed
paths, by one reviewer with the requirements and the whole plan, using
short ngspice probes. DR-55, DR-56 and DR-60 are in the table; DR-57 to
DR-59 belong to SDF and the timed paths, which are not built yet. DR-66
was found by a probe of the chain checks, and DR-67 to DR-69 come from a
fifth review, of the change that takes pin capacitance to the delay
threshold, sums the device curves' changes in delay, moves the package to
one sub-package per stage and starts step 4, by one reviewer with the
requirements and the whole plan, using OpenSTA, Icarus and ngspice probes.
DR-68 belongs to SDF, which is not built yet. DR-70 to DR-72 come from
issues filed after that review. The table keeps the result,
together with the test or run that covers each fix today.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A default group assembled entry by entry from whichever state is
       slowest has kinks and steps. For xnor2_1 pin A rising at 2.5074 ns,
       the B=1 and B=0 states cross near 8 fF, so lookup at 12.2 fF reads 11%
       high and rise_transition jumps from 71 ps to 548 ps within one load
       interval. Pin S of mux2_1 does the same along the slew axis.
     - All four tables of the default group are copied from the one state
       that is slowest at the largest slew and load.
     - Unit tests tests/test_slowest_state.py (slowest state picked in
       either order, all four default tables from one state of two that
       cross) and tests/test_arcs.py (o21ai_1 pin B1, mux2_1 pin S,
       a221oi_1). The unseen-point gate and signoff's arcs check run on
       xnor2_1 and mux2_1 in every CI run.
   * - DR-2
     - high
     - Icarus ignores COND IOPATH entries, while the min analysis of OpenSTA
       takes the earliest enabled arc. For xnor2_1 A to Y rising at 18.6 ps
       and 1 fF, Icarus with ``-Tmin`` reads about 72 ps from the default
       group and OpenSTA about 54 ps from the B=0 arc, which is 18 ps apart
       where 1 ps is allowed.
     - The unconditional IOPATH carries the smallest min and the largest max
       over the pin's states.
     - Not built yet. It waits for SDF and its path test through xnor2_1,
       mux2_1 pin S and a221oi_1 in Icarus and OpenSTA.
   * - DR-3
     - high
     - One pass of edge probes does not find every miss. The inv_1 cell_rise
       table at 2.5074 ns is 14% off at the 0.0122 pF midpoint and still
       13.9% off inside the new interval from 0.001 pF to 0.0122 pF. In the
       nor3_1 B fall table every edge midpoint passes, but a smooth fit
       through the kit's table puts the centre of the cell at the last slew
       and first load 7.6% off.
     - ``mutad refine`` probes the centre of every grid cell of every state.
       A cell that misses has its edge midpoints probed and is split along
       the axis whose edge misses, or along both where neither does, and its
       new cells are probed again until none misses. A refinement whose
       states still miss after eight levels fails, unless a class changes
       sign across every cell left, which is then reported and listed in
       signoff/pending (a test holds the two to each other). Splitting both axes of
       every missing cell, as first built, gave 14,087 grid points at
       nominal. The grids are committed and CI does not refine.
     - tests/test_refine.py (curvature along one axis splits only that
       axis, along both splits both, a centre miss that neither edge
       explains splits both, the depth and split limits each just past
       their values, and a refinement left with misses fails), the
       committed refine report
       reports/refine_typ_1p20V_25C.md, and the unseen-point gate (``mutad
       unseen``), which ``make`` and CI run for every cell. A cell that
       misses is left out of the library and listed in signoff/pending with
       its measured error. On the kit's 7 by 7 grid each of the first four
       cells missed, by 1.1 to 3.1 times the bound. After refinement to the
       full bound inv_1 still missed by 1.02 times at an unseen point inside
       a cell whose centre had passed, so refinement splits a cell whose
       centre uses more than half the bound.
   * - DR-4
     - high
     - Beyond the sampled range the tail came from convolving the Normal and
       RTN shift parts, which assumes a delay linear in the shifts. At
       0.30 V with the log-linear response, a 10-stage path at N = 100
       reaches 1.68 times nominal when sampled but 1.45 times from that
       convolution, so the worst-case curve falls where the source changes.
     - The convolution is done in the response model's own domain. For the
       log-linear model each stage is convolved in ln d, mapped to delay and
       then convolved over the L_d stages by FFT. Sampled and numerical
       estimates must agree within 2% where both hold, and the quantile must
       never fall as N grows.
     - ``mutad worst-of-n`` convolves in the chosen model's own domain:
       the devices' changes in delay for the linear and device-curve
       models, in ln d for the log-linear one, each stage taken to delay
       and the stages convolved by FFT. The sampled and numerical
       quantiles must agree within 2% where both stand and a figure must
       never fall as N grows, in CI on the four CI arcs at seven supplies
       and in ``make`` on every arc. tests/test_worst.py runs a synthetic
       arc with each of the three models from N = 1 to 100, and the
       gates' limits just past 2% and with a falling figure.
   * - DR-5
     - high
     - If each arc's SDF max is its own worst-of-N quantile, static timing
       stacks the extremes of every stage. With a delay sigma of 13% per
       stage at 0.60 V, N = 100 and q = 0.997, a 10-stage chain truly
       reaches 1.165 times nominal, but STA would apply 1.52 to each stage.
     - Max is derived from the arc's worst-of-N path figure for the L_d, N
       and q stated in the SDF header, applied per stage (as an added
       increment since DR-17). Other path depths are not covered.
     - Not built yet. It waits for SDF and worst of N (OpenSTA max arrival
       through an L_d chain of one arc against the datasheet within 1%).
   * - DR-6
     - high
     - The CI budget assumed 36 states and a probe run of 6 ns. The arc rule
       gives 43 states (21 in a221oi_1, nine of them on pin C1), and real
       windows run longer than 6 ns.
     - A new probe of a221oi_1 pin A1 (49 points, both edges, windows and
       step caps per point) took 0.13 s a point. The budget was restated at
       about 35 minutes on 2 cores, measured at each issue with
       ``taskset -c 0,1`` and broken down by stage. Past 45 minutes, waste is
       removed first.
     - CI time measured on 2 cores (``taskset -c 0,1``) and recorded in
       reports/ci.md at every issue that changes the flow. At commit 80e82fb
       it took 31 minutes on this machine and 84 minutes on a slower one of
       the same kind, 30 and 80 of them characterisation on 14,087 grid
       points. Per-point windows and step caps (DR-13, DR-20) and axis-wise
       refinement (DR-3) brought the nominal library to 5,625 grid points and
       CI to 752 s on 2 cores, 599 of them characterisation. With the sweep
       sample of four cells at six corners added, CI took 1,393 s on 2 cores
       at commit f4f8c1e, 1,185 of them characterisation, and with the
       sweep fits 1,342 s at commit c22d1fd (reports/ci.md).
       reports/bench.md compares the CPU seconds per corner with commit
       80e82fb on the same machine.
   * - DR-7
     - medium
     - Eq. 20 of the Islam and Onodera paper, fitted over all seven
       supplies, raises a negative base (0.30 V less 0.43 V) to the power
       alpha and returns NaN. A check such as ``error > 0.05`` is false for
       NaN, so the miss passes silently. The plan also placed 0.40 V below
       the 0.38 V saturation threshold, which is wrong.
     - The fit runs from 1.20 V to 0.60 V with VT kept within 50 mV of the
       Id-Vg value, and lower supplies are predicted. A prediction that is not
       finite counts as a miss. The threshold sentence was corrected.
     - reports/thresholds.md gives, at 25 C, 356 to 388 mV at 1.2 V drain
       bias and 424 to 459 mV at 50 mV, and ``make thresholds`` fails
       unless 0.30 V lies below every one at 50 mV (tests/test_devices.py).
       tests/test_currents.py (test_supply_below_vt_is_a_miss, the miss
       bound at 5% on both sides and for NaN and inf) and
       tests/test_sweepfits.py (the report marks eq. 20 not finite at
       0.40 V and 0.30 V and lists both as misses). In reports/sweep_fits.md
       eq. 20 misses at 0.50 V by -22% to -52% and is not finite below.
   * - DR-8
     - medium
     - The stage-delay fit had no slew term. Fitted as a + b C_L over the
       whole of the kit's inv_1 cell_rise table, it misses 23 of 24 unseen
       points, the worst by 297%. Every arc would then miss at every supply
       and the report could not show where the alpha-power law stops holding.
     - The fit is made per arc, supply and slew row, with the step input
       that eqs. 18 and 19 of the Islam and Onodera paper assume. Even loads
       are fitted and odd loads tested, and the fastest row is the headline.
     - reports/sweep_fits.md lists the misses per arc, row and supply. The
       fastest rows of inv_1, nand2_1 and nor3_1 pass in all four classes at
       all seven supplies. Their slower rows miss where the input ramp is no
       longer close to a step (inv_1 cell_fall at 1.20 V from row 5 of 14 on).
       tests/test_stagefit.py covers the fit, the 5% and 2 ps bound on both
       sides and garbled rows.
   * - DR-9
     - medium
     - A rule that every k_i is positive fails on a correct netlist. In
       a221oi_1 pin C1 with A1 high and A2 low, XN0 passes the charge of net2
       into Y during the fall, so a higher threshold on XN0 speeds the fall.
     - The sign rule applies only to devices on the conducting path from the
       output to its final rail. The k of other devices are reported.
     - mutad/variation/paths.py finds the path by switch-level evaluation
       of the netlist in the state after the edge; tests/test_paths.py
       leaves XN0 off the fall path of every a221oi_1 C1 state with A1
       high and A2 low, and a k of -5 ps/V on it is no miss. The
       whole-library run lists XN0's negative k in those states
       (reports/sensitivities.md, "Conducting-path rule"), and signoff's
       ``[[fault]]`` entry pmos_sign is caught on nor3_1 A rising.
   * - DR-10
     - medium
     - The planted fault that reads mV as V also scales the expected spread.
       The spread check therefore still passes, and only a crash of the full
       runs remains, which does not count as a catch.
     - The spread test takes its expected sigma as a literal from a case file
       in tests/cases/, and any shift beyond 0.3 V fails the arc.
     - tests/test_samplers.py, test_spread_against_literal, whose expected
       sigma and mean are literals of
       tests/cases/variation_spread_expected.toml; the shift bound in
       ``mutad samples`` (tests/test_samplers.py, a shift just past 0.3 V of
       either sign fails and one just inside passes). signoff's
       ``[[fault]]`` entries mv_as_v (the bound on the vectors of nor3_1 A
       with B and C low) and mv_as_v_spread (the spread test) plant
       tests/faults/mv_as_v.patch in every CI run and in ``make``.
   * - DR-11
     - medium
     - Fifty samples are too few to see a fault. A dropped RTN term moves
       the shift distribution by a KS distance of 0.035, while the 1%
       critical distance for 500 device draws is 0.073. A linear model with
       every k halved meets the 5% per-sample bound with probability 0.95.
     - Samplers are tested on at least 10,000 draws per device class. The
       linear model must also come within 10% of the delay change of ngspice
       wherever that change exceeds 2%, and one vector always carries a
       tail-size RTN shift.
     - ``mutad sampler-check`` draws 10,000 shifts of every device class of
       the arcs, with each RTN source, and compares them with their stated
       distributions (mean, variance, seven quantiles and the
       Kolmogorov-Smirnov distance, each at a two-sided level of 1e-4). The
       ``[[fault]]`` entry rtn_dropped plants tests/faults/rtn_dropped.patch
       and the check then misses on every class of nor3_1 (mean z of -10 to
       -21). The linear-model part is ``mutad response`` with its report
       (``make variation``): at the nominal supply the linear model must
       meet 5% on each sampled vector and 10% of ngspice's change wherever
       that exceeds 2%, and every device also runs a tail vector at its
       77 mV RTN quantile. tests/test_response.py,
       test_nominal_gate_on_ngspice_runs_of_inv_1, holds the committed
       ngspice runs of inv_1 at 1.20 V: with its own k the gate passes, and
       with every k halved the change rule misses on both edges.
   * - DR-12
     - medium
     - Moment-based LVF read as skew-normal cannot go past a skewness of
       0.995. Sub-threshold delay is close to lognormal, and inv_1 fall at
       0.30 V reaches a skewness of 1.14 from WID alone.
     - A corner whose skewness exceeds 0.99 anywhere gets early and late
       ``ocv_sigma`` tables instead, and the report lists the corners that
       carry moments.
     - Not built yet. It waits for LVF (writer test at a skewness just above
       0.99).
   * - DR-13
     - low
     - The time-step cap was taken from the pilot at the largest load. For
       inv_1 at 2.5074 ns and 1 fF it allowed steps of 167 ps across an
       output transition of 213 ps.
     - Each input edge runs as its own transient (DR-22), and its cap is a
       twentieth of the full-swing transition of the output edge that it
       causes, interpolated from the committed estimates, never below a
       tenth of a lower bound on any arc's transition. Breakpoints along and
       after the input ramp make the solver step finely while the cell moves
       fastest (DR-23). With the PSP models the solver's error control
       hardly limits the step, so the cap and the breakpoints set the
       accuracy. In a probe on the bench's points (a script that was not
       kept, run on 2026-12-20 before commit a101bf5), a truncation-error
       tolerance of 1 instead of 7 left every point's step count unchanged,
       and a cap of half the output transition took 83 steps a point and
       missed the smaller cap by three times the bound. The fraction was
       chosen by measurement: a tenth missed a ten times smaller cap by 0.26
       of the bound, and a twentieth stays within 0.071 (reports/bench.md).
     - ``make bench`` (40 inv_1, 20 a221oi_1 and 20 mux2_1 points against a
       ten times smaller cap, within a tenth of the bound) and
       tests/test_simulation.py::test_smaller_step_changes_nothing (inv_1 at
       a light and a heavy load at a fast and a slow slew, two C1 states of
       a221oi_1, mux2_1 S and buf_8, and at 0.30 V nor3_1 A at the fastest
       slew and lightest load and inv_1 at the slowest slew and heaviest
       load, and inv_1 at 0.30 V where its cell_rise is a few ns, each
       within a tenth of the bound). ``make bench`` also runs points in the
       last interval of the base slews of every other corner of the sweep
       (DR-72).
       tests/test_bench.py holds the lower bound below every committed
       transition.
   * - DR-14
     - low
     - A check of eq. 11 of the Takeuchi paper at 1e-6 absolute in SI units
       depends on the unit. With Lambda at 1 mV the density peaks near 370
       per volt, and even a fine trapezoid rule misses by 3e-5.
     - The comparison is made in x over Lambda at 1e-4 of the peak, with the
       survival function within 1% down to 3e-7.
     - ``distributions.check_eq11``, run by ``mutad sampler-check`` in every
       CI run, and tests/test_distributions.py (N from 1 to 10, a wrong
       factorial and errors just past and just inside each bound). The
       figures are in reports/variation_params.md.
   * - DR-15
     - low
     - Pilots, added points and unseen points run as separate processes
       broke the rule of one model load per cell.
     - Refinement is a separate generator whose grids and window estimates
       are committed. Characterisation runs one process per cell and corner.
       Unseen points and retries of unsettled points are separate runs, and
       retries are counted in the report.
     - The characterisation log and reports/typ_1p20V_25C.md. ``mutad
       characterise`` prints its model loads, one for the truth table and
       one for all grid points. The unseen points and any retries are
       separate runs and are counted. The window estimates are committed
       with the grids (the ``estimate`` tables of each state in
       config/grids/typ_1p20V_25C.toml), and tests/test_grids.py covers
       their reading and lookup.
   * - DR-16
     - high
     - Near threshold neither response model holds, yet its worst-of-N
       figures would still be published. At 0.50 V, with a threshold of
       0.40 V and an EKV current whose 2n kT/q is 70 mV, the local log
       sensitivity is 14 per volt. A 100 mV RTN shift then cuts the current
       5.6 times, where the log-linear model predicts 4.1 times (28% low) and
       the linear model 2.4 times.
     - The response follows the curvature, with ln d tabulated from ngspice
       against each device's shift. Worst-of-N and SDF figures are withheld
       for any arc and supply where the chosen response misses its bound.
     - The tabulated response is built: ``mutad response`` runs each
       device's curve from -50 to +150 mV, and the report chooses per arc
       and supply the simplest model that meets 5% on the sampled and tail
       vectors, or lists the arc and supply in signoff/pending
       (project:response_model:CELL/STATE/CORNER), which the report
       requires. At 0.50 V on the CI build the device-curve model is chosen
       for every CI arc (reports/response.md). ``mutad worst-of-n`` writes no
       figure for an arc and supply without a chosen model, and its report
       marks them (reports/worst_of_n.md).
   * - DR-17
     - high
     - Relative sensitivities fail where the nominal delay is near zero or
       negative. For the nor3_1 fall arc at 2.5074 ns slew and 1 fF, the
       output can cross 50% about 350 ps before the input does. A k_i
       divided by that delay has the wrong sign, and an interpolated k_i
       passes through infinity.
     - Sensitivities are stored and interpolated in seconds per volt. SDF
       min and max are typ plus a per-stage delay increment, and the
       log-linear response is used only where delays are positive.
     - The sensitivities are stored in seconds per volt
       (mutad/variation/sensitivity.py). The log-linear and device-curve
       models are undefined wherever a delay of the edge's runs is not
       positive, which leaves only the linear one to be chosen there
       (tests/test_response.py,
       test_log_models_are_undefined_where_a_delay_is_not_positive). The SDF
       part waits for SDF (project:sdf).
   * - DR-18
     - high
     - The CI budget leaves out the sensitivity runs that the LVF tables
       need. a221oi_1 alone takes 21 states times 10 transistors times 2
       shifts times 9 points, or 3,780 runs per corner. Over seven corners
       that is 57 CPU minutes, which takes CI past its 60-minute limit on
       2 cores.
     - The optional LVF tables are left out of the libraries that CI builds,
       or limited to a counted set of arcs at nominal. The budget is
       recomputed from the real point counts of the refined grids.
     - Not built yet. It waits for LVF and the refined grids.
   * - DR-19
     - high
     - Runs with no committed estimate of their own cannot settle below
       threshold. A 100 mV shift on the conducting nMOS of the nor3_1 fall
       arc at 0.30 V slows it 10 to 27 times, while one four-fold retry of a
       1.5-fold window allows about 6 times. Sized by the (1.2/VDD)² rule,
       inv_1 at 0.30 V and 0.3 pF gets 434 ns (1.74 us after the retry)
       where settling needs about 3 us, so the 0.30 V grid could never be
       made.
     - A run with no committed estimate predicts one: refinement at a new
       corner scales the nominal estimates by that corner's inv_1 ratio, and
       a shifted run multiplies its estimate by the response model's slowdown.
       Unsettled points are retried up to three times, each with a window
       four times longer than the last, and every retry is counted. A grid
       point that still has not settled fails the cell.
     - The retry rule is built: tests/test_bench.py (one and three retries
       settle with windows 4 and 64 times longer, a fourth unsettled run
       fails the cell). The scaled estimates wait for the supply sweep
       (refinement of the 0.30 V corner). A shifted run sizes its window
       from the estimate times exp(shift/vT), which bounds the slowdown
       from above until the response models exist: nor3_1 A falling at
       0.30 V with +100 mV on XN0 settles without a retry and slows 8.62
       times (reports/sensitivities.md, "Large shift on the conducting
       nMOS", in every build that runs nor3_1 A). The response stage sizes
       every shifted run by a quadratic in ln d from the slope and bend of
       the sensitivity runs, capped by exp(shift/vT), and runs each
       device's curve to +150 mV: in CI's build at commit 7605a88 nor3_1 A
       falling at 0.30 V slows 7.82 times at +100 mV and 29.3 times at
       +150 mV on XN0 alone, both settled without a retry
       (reports/response.md, "Large shifts"). Where a shift leaves the output at a ratioed level off
       its rail the run is judged by DR-63, and a run that still does not
       settle fails its arc by name (tests/test_response.py,
       test_unsettled_arc_needs_its_row_and_fails_the_nominal_gate).
   * - DR-20
     - medium
     - Window estimates per state, slew and load would be the delay and
       transition at every index point, so the grid files would commit the
       library's own tables, about 100,000 points and 2 to 3 MB over seven
       corners, with nothing holding them to the fresh build.
     - Estimates are committed only at the 7 by 7 base points of each
       state, rounded to three figures, and interpolated in log slew and log
       load. The margin and the counted retries absorb the interpolation
       error. The step cap interpolates the transition linearly instead,
       because log interpolation overstates a transition that grows linearly
       with load, and an overstated transition makes the cap too coarse.
     - tests/test_grids.py (lookup off the grid in both axes and in the last
       interval on a table whose corners all differ, and a point outside the
       base grid fails rather than extrapolates). The grid file size is in
       reports/refine_typ_1p20V_25C.md.
   * - DR-21
     - low
     - With axis-wise splitting a table can have more load than slew
       intervals. One unseen point per slew interval then leaves some load
       intervals untested, and with a seed fixed per table the last cell is
       left out on every run.
     - Each table draws as many unseen points as its longer axis has
       intervals, every interval of both axes holds one, and one lies in the
       last-slew, last-load cell.
     - tests/test_tables.py (7 by 13, 13 by 7 and 7 by 7 tables over 20
       seeds: every interval of both axes used and the last cell present).
   * - DR-22
     - medium
     - One transient that holds both edges, as the plan had it, starts the
       second edge from wherever the first left the cell's internal nodes.
       In o21ai_1 with A1 high and A2 low, the node between the A1 and A2
       pMOS floats and is only partly discharged after the output falls.
       The following rise at 0.95 ns and 6.6 fF then read 220.6 ps, against
       227.1 ps from a DC start, and signoff's arcs check, which starts from
       DC, put the table 4.46% off between grid points, close to the 5%
       bound. This was found in the signoff report of this work, not in a
       review round.
     - Each input edge of a point is a transient of its own from the DC
       operating point, still in the cell's one ngspice process. Each edge
       also gets its own window and step cap, from the output edge that it
       causes.
     - tests/test_simulation.py::test_floating_node_starts_from_dc (the
       bench against a separate DC-start deck at that point, within a tenth
       of the bound) and signoff's arcs check on o21ai_1 in every CI run.
   * - DR-23
     - medium
     - A step cap that follows the output edge alone misses where the cell
       moves faster than its output. With a twentieth of the transition and
       ten corners on the ramp, a221oi_1 C1 (A1 and B1 high) at 1.263 ns and
       1 fF moved cell_fall by 0.21 of the bound against a ten times smaller
       cap, and mux2_1 S (A0 low, A1 high) at 18.6 ps and 108 fF, whose fast
       inner stage drives a slow output, moved cell_rise by 0.19. The bench
       had drawn neither point.
     - Breakpoints along the ramp went from 10 to 20, and more follow the
       ramp at gaps that start at 5 ps and grow 1.5 times each, so the solver
       steps finely while the inner stages switch. Both points are now fixed
       points of the bench. A global twentieth cap with these breakpoints
       keeps the bench within 0.071 of the bound, where a fortieth without
       them left mux2_1 at 0.082 for 30% more CPU.
     - ``make bench`` (inv_1, a221oi_1 and mux2_1 with both points) and
       tests/test_simulation.py::test_smaller_step_changes_nothing, which
       holds both points within a tenth of the bound.
   * - DR-24
     - medium
     - One inv_1 delay ratio cannot scale the estimates of both edges at
       0.30 V. In inv_1 at 11.5 fF the ratios to nominal are 1,574 (rise
       delay), 3,382 (fall delay), 1,191 (rise transition) and 3,962 (fall
       transition), and the other cells follow the same split. Scaled by the
       fall ratio, nand2_1 gets a cap of 0.11 to 0.13 of its real rise
       transition and misses the tenth of the bound by up to 2.5 times.
     - Each estimate class is to be scaled by inv_1's ratio of the same
       class.
     - Built. The ratios come from an inv_1 that drives four inv_1 inputs
       (a chain of four stages, the third one timed), at the corner and at
       nominal. At 0.30 V they are 2,797 (rise delay), 2,177 (fall delay),
       1,126 (rise transition) and 2,942 (fall transition). Refinement of
       all six sweep corners from these estimates had no retried point at
       0.30 V (reports/refine_typ_0p30V_25C.md), and
       tests/test_sweep.py holds each class to its own ratio.
   * - DR-25
     - medium
     - The fallback window, 3 (1.2/VDD)² (40 ps + 30 kOhm C), is about 100
       times too short at 0.30 V, where delays grow 1,200 to 4,900 times. A
       base point of a221oi_1 A1 at 44.8 ns and 0.3 pF settles 15.5 us after
       the input midpoint and only on its third retry, and its fallback cap
       of 39 ps makes that last run alone about 770,000 steps.
     - At the sweep corners the base points are to be sized by the nominal
       estimates scaled per class (DR-24), never by the fallback, and a
       fallback cap is to follow its own window.
     - Built for the base points. A sweep corner takes its own committed
       estimates, else the scaled nominal ones, and refinement fails for a
       state that has neither (tests/test_sweep.py). The fallback is now used
       only for a new cell at nominal, where its small cap costs time and
       not accuracy, so its cap was left as it was.
   * - DR-26
     - low
     - Refinement probed the boxes it had just split, but another cell's
       split in the same level can cut them again. On a surface where box A
       curves along slew and box D beside it along load, D's new load line
       passes through the centres of A's halves, the next level reported no
       miss, and lookup missed by 1.45 times the bound at 0.375 ns and
       40.75 fF.
     - After each level every grid cell of the new indices that lies inside
       a split box is probed.
     - tests/test_refine.py::test_cells_cut_by_another_split_are_probed_whole
       (four quarters and two halves probed, six in all).
   * - DR-27
     - medium
     - A split line runs through the whole table, so it also cuts boxes
       whose centres passed, and DR-26 probed only cells inside split
       boxes. In a221oi_1 C1 (A1 and B1 low, A2 and B2 high) at 0.30 V the
       load line at 12.2 fF came from a neighbouring box and cut the box
       from 46.1 to 239.6 ns and 1 to 23.4 fF, whose centre had passed at
       0.48 of the bound. Its new lower half was never probed, and an unseen
       point at 137.7 ns and 3.0 fF missed by 1.28 times the bound
       (fall_transition +6.4%), because the transition stays flat up to
       about 140 ns and then rises. a221oi_1 C1 at 0.50 V missed the same
       way (1.08). Both cells were left out of the first whole build.
     - Every grid cell of the new indices that was never probed is probed
       at the next level, wherever it lies. All seven corners were refined
       again with this rule.
     - tests/test_refine.py::test_boxes_cut_by_a_line_from_elsewhere_are_probed
       (fails with the DR-26 rule), and the unseen-point gate of the whole
       build.
   * - DR-28
     - medium
     - The last slew index of a sweep corner is the nominal 2.5074 ns times
       the inv_1 factor, but stacks slow down more than inv_1. At 0.30 V the
       last index is 6,218 ns while nand2_1, xnor2_1 and a221oi_1 reach 8,000
       to 8,160 ns of fall transition at 0.3 pF (1.17 times the last index at
       0.40 V), so the next stage looks up beyond its table. Lookup there
       extrapolates, and was measured +2.3% (inv_1 cell_rise) and +2.9%
       (nor3_1 A cell_rise) at 8,002 ns and 23.4 fF. At nominal the kit's own
       axis is passed the same way (nor3_1 by 1.46 times, a221oi_1 by 1.22).
     - At a sweep corner the last slew index is moved up to the slowest
       output transition of any cell of the library at the last load, taken
       from the corner's committed estimates and rounded up to three
       figures (8,180 ns at 0.30 V). The kit's axis stays at its own corners,
       where each build lists the cells past the last index with the error of
       the extrapolated lookup at one point each, against ngspice.
     - tests/test_slew_range.py,
       test_nand_at_the_last_load_drives_an_inverter_within_its_table;
       tests/test_slew_axis.py (the rule, and every committed sweep grid
       against it); the fan-out check of every build; the section "Lookups
       beyond the last slew index" of each corner's report.
   * - DR-29
     - low
     - The first slew index of a sweep corner lies above the fastest output
       transitions, because inv_1's rise transition grows 1,126 times at
       0.30 V against the factor of 2,480. An inv_1 driving 3.8 fF gives a
       26.1 ns rising output, 0.57 of the first index of 46.1 ns, and a
       receiving inv_1 at 1 fF looks up a rise_transition of 10.80 ns where
       ngspice gives 12.80 ns (-15.6%, 3.1 times the bound). At nominal the
       same geometry gives -12%, or 1.3 ps, under the 2 ps floor.
     - At a sweep corner the first slew index is moved down to the fastest
       output transition of any cell at the first load and first slew, taken
       from the committed estimates and rounded down to three figures.
     - tests/test_slew_range.py,
       test_inverter_driven_by_an_inverter_stays_within_the_bound (the
       strict expected failure before this change), and tests/test_slew_axis.py.
   * - DR-30
     - low
     - A sweep corner without a grid file stopped make with "No rule to
       make target" for a sample or library, which names neither the file
       nor the fix.
     - A rule for config/grids/CORNER.toml fails with "run make refine
       CORNER=...".
     - Run in a copy with typ_0p40V_25C.toml removed, on 2026-12-20.
   * - DR-31
     - high
     - Swapping the model's ratio in the effective-current comparison (this
       supply over the reference, turned round) passed every test. The
       by-hand test checked only the ngspice column, and the NaN that it
       expected for eq. 20 at 0.30 V stays NaN after the swap.
     - None needed in the product. The test now works out the eq. 20, 21
       and 22 predictions at 0.60 V from each fit's own parameters.
     - tests/test_sweepfits.py, test_effective_current_prediction_by_hand.
   * - DR-32
     - medium
     - Eq. 21 has two parameters and was fitted on the two supplies below
       the threshold (0.40 V and 0.30 V), so it met them by construction
       and the report said that it held there. On the fine sweep between
       them it missed by 6.6% for the 0.74/0.15 nMOS, which no verdict
       showed.
     - Eq. 21 is fitted on the 5 mV sweep from the lowest supply up to the
       threshold, less the supplies, and tested at the supplies. Every
       model's worst error on the sweep within its fitted span is named in
       the verdict sentences when it misses.
     - tests/test_currents.py,
       test_weak_inversion_is_tested_at_the_supplies_it_never_saw, and
       tests/test_sweepfits.py, test_miss_between_supplies_is_named.
   * - DR-33
     - medium
     - The sweep report was one file for every configuration. After
       ``make CONFIG=sweep sweep-fits`` a later ``make`` found it newer
       than all its inputs and kept the four-cell report as the whole
       library's.
     - Each configuration writes its own report
       (build/reports/sweep_fits.CONFIG.md).
     - Makefile rule; the CI and whole-build runs of this change.
   * - DR-34
     - medium
     - The report modules were among the sources of every characterisation
       run, so editing a report characterised all 56 cells and corners
       again.
     - Report modules are kept apart (REPORT_SOURCES in the Makefile) and
       only the reports depend on them.
     - Makefile rule; the whole build of this change did not characterise
       again after the report code changed.
   * - DR-35
     - medium
     - The hand check takes VDD and the table row from the same place as
       the fit, so an error in VDD, the load unit or the edge passes it.
       The only independent figure was a band of 50 µA to 1 mA, which
       half of the 546 µA inv_1 fall current also meets.
     - The ngspice test of inv_1 also sets the fall current against twice
       the on current of inv_1's own nMOS, the most that a step into a
       saturated pull-down can give in a 50% delay. It must lie between
       0.8 and 1.0 of it, which a factor of 2 or the rise arc (0.75)
       does not.
     - tests/test_stagefit.py, test_inverter_fall_current_from_ngspice.
   * - DR-36
     - low
     - A fit parameter that ended at its bound (VT at 50 mV from the
       threshold, for example) was found but not shown, so a forced fit
       read as a clean one.
     - The device table names every parameter that ended at a bound.
     - tests/test_sweepfits.py, test_parameter_at_its_bound_is_named.
   * - DR-37
     - high
     - A chain point that takes each edge at its own output transition is
       wrong where the edges alternate. For nor3_1 A with B and C low at
       1.20 V and 12.0 fF, cell_fall is 72 ps at its own 58 ps transition
       and 123 ps behind the 188 ps rise of the stage before, so a 10-stage
       path is 1,598 ps, not 724 ps or 2,239 ps. All four CI arcs invert.
     - A positive-unate chain keeps one fixed point per edge. An inverting
       chain solves s_r = T_r(s_f, C) and s_f = T_f(s_r, C) together, and
       each edge's sensitivities are taken behind the other edge's
       transition.
     - tests/test_chaincheck.py (the solver on tables whose rise transition
       is three times the fall, both senses, a fixed point off the axis
       fails). The ten-stage ngspice chain of nor3_1 A at 1.20 V is gated
       in every build and passes at 0.73 of the bound
       (reports/sensitivities.md).
   * - DR-38
     - high
     - At 0.30 V neither straight response model meets 5%. For inv_1
       falling at 10 fF and a 137 ns input, the log-linear model misses
       ngspice by -5.7% at -25 mV and by -37% at a 77 mV RTN tail.
     - A third model sums per-device response curves in ln d, and the
       simplest model that meets 5% on sampled and tail vectors is used.
     - ``mutad response`` and reports/response.md. At 0.30 V on the CI
       build, inv_1 A misses by -16.6% / -58.1% with the linear model and
       by -7.4% / -32.1% with the log-linear one (sampled / tail), and the
       device-curve model meets the bound at -0.3% / +0.4%.
       tests/test_response.py, test_synthetic_quadratic_response: on ln d
       quadratic in each shift the device-curve model stays within 0.5%
       and both straight ones miss 5%.
   * - DR-39
     - medium
     - The 10%-of-change rule fails on correct code at a tail vector: for
       inv_1 falling at 1.20 V, 10 fF and 30 ps, ngspice moves 7.16 ps and
       the linear model 6.26 ps at 77 mV, 12.6% short, while the
       per-sample error is 1.8%.
     - The change rule applies to sampled vectors. Tail vectors hold the
       response model to 5% per sample.
     - ``mutad response``: the change rule is judged on the sampled vectors
       only, and each device's tail vector at its 77 mV RTN quantile holds
       every model to 5% per sample. On inv_1 at 1.20 V the linear model is
       -1.43% on the tail vectors and within 0.22% on the sampled ones
       (reports/response.md); tests/test_response.py,
       test_change_rule_limits and test_nominal_gate_on_ngspice_runs_of_inv_1.
   * - DR-40
     - medium
     - A WID sigma from A_VT alone misses the kit's Monte Carlo spread on
       buf_8's 5.92 um output nMOS (5.12 mV against 4.45 mV), because the
       kit also draws length, width and mobility.
     - Each size's sigma is predicted from every drawn term, each from
       Id-Vg runs at plus and minus its sigma, summed in quadrature.
     - ``mutad wid`` in every CI run and in ``make``: 200 kit draws of each
       of the 13 device sizes against the prediction, all within the 99%
       interval (reports/variation_params.md). tests/test_mismatch.py runs
       the same deck on the sizes up to buf_8's output nMOS, which get the
       same draws there, and 1,000 draws of that nMOS that pass with the
       length term and fail without it. At 200 draws a dropped length
       term is not caught at the kit seed (DR-61).
   * - DR-41
     - medium
     - SDF max as typ times a ratio breaks at a negative delay (inv_1 at
       0.30 V, 1 fF and an 8.16 us input has cell_rise of -64 ns).
     - Max and min are typ plus and minus an absolute shift from k in
       seconds per volt. The writer checks min <= typ <= max.
     - Not built yet. It waits for SDF. k is stored in seconds per volt
       (reports/sensitivities.md), but see DR-54.
   * - DR-42
     - high
     - A configuration of one's own naming the kit's slow_1p08V_125C
       stopped at the fan-out run with "corner 'slow_1p08V_125C' is not in
       the specification", because every stage read its corners from the
       specification's limits file alone. The kit's own sign-off corners
       could not be characterised.
     - Every mutad command takes the locked limits file of the
       configuration (``--limits``, passed by make), and a corner that the
       file does not name is refused with a message that names the
       configuration. The specification's nominal corner stays the
       reference of every fan-out ratio.
     - tests/test_corners.py, test_unknown_corner_fails_on_the_command_line
       and test_kit_sample_corner_reaches_the_deck; ``make CONFIG=kit`` and
       the kit sample in CI.
   * - DR-43
     - medium
     - A supply of -1.0 V in a limits file reached ngspice and failed as
       "sg13g2_inv_1: input A never changes the output", which names the
       cell instead of the corner.
     - The limits reader refuses a supply that is not a positive finite
       number, a temperature that is not a finite number, a garbled name
       or process, and a process without a section in the kit's model
       library, before any deck is written.
     - tests/test_corners.py, test_garbled_corner_fails_before_any_deck,
       test_smallest_positive_supply_is_read and
       test_process_without_a_model_section_fails.
   * - DR-44
     - medium
     - The sweep fits ran for every configuration with a non-nominal
       corner, so a configuration of kit corners characterised all seven
       specification corners and then failed in eq. 20 ("needs three
       supplies at least 0.1 V above 0.499 V, found 1" at -40 C).
     - The thresholds and the sweep fits stay on the specification's
       sweep and run only for a configuration that builds a sweep corner.
     - Makefile rule (FITS); the ``make CONFIG=kit`` run of this change
       built no sweep corner.
   * - DR-45
     - low
     - A corner of one's own that takes a kit corner's name at another
       supply or temperature would keep the kit's slew axis and be compared
       with kit tables of other conditions.
     - A corner keeps the kit's axis only where the kit's Liberty file of
       that name states the corner's own nom_voltage and nom_temperature;
       any other such corner is refused.
     - tests/test_corners.py,
       test_kit_corner_name_at_another_supply_or_temperature_fails.
   * - DR-46
     - low
     - With the kit's axis at a kit corner, a cell missing from that
       corner's grid file would have fallen back to the header grid and
       the nominal window rule, which belongs to the nominal corner alone.
     - Only the nominal corner falls back; every other corner needs its
       own refined grid.
     - tests/test_corners.py, test_kit_corner_has_no_header_fallback.
   * - DR-47
     - medium
     - Ends taken from the estimates at the scaled ends are not spanned once
       the grid is simulated at the new ends, because a transition follows
       its input slew. At 0.30 V inv_1's rise at 1 fF is 12.9 ns behind a
       46.1 ns input and 12.8 ns behind a 3.2 ns one, so a first index of
       12.9 ns lies above the transition that it makes.
     - The rule repeats at its own new ends until they settle, and
       ``mutad refine-merge`` fails, after writing the grid, when the new
       estimates are not spanned by the axis, so that a further refinement
       starts from them.
     - tests/test_slew_axis.py, test_first_index_settles_at_the_fastest_transition_there,
       test_last_index_settles_at_the_slowest_transition_there_rounded_up and
       test_merge_checks_the_new_estimates_against_the_axis (one step past
       either end fails).
   * - DR-48
     - medium
     - A chord between two base slews lies above a transition that is flat at
       fast inputs. On the first refined 0.30 V grid, whose first index was
       3.2 ns, the rule read inv_1's rise at 1 fF from the chord to 239.6 ns
       and gave a first index of 14.9 ns, above the 12.8 ns that the
       estimates hold at 3.2 ns and the 12.9 ns they held at 46.1 ns, so a
       second refinement would have moved the axis again and left it
       unspanned.
     - The rule bounds each transition by the estimates' own points (the base
       slew at or below the first index, at or above the last) and extends a
       table's end interval only beyond its own axis. The rule applied to
       the committed estimates gives the committed axis. On the way, a second
       refinement left typ_0p50V_25C and typ_0p80V_25C one step of the third
       figure away (0.243 against 0.244 ns, 9.87 against 9.86 ns) and a third
       reached it. The last refinement of all six corners, with the rule of
       DR-51, gave back its own axis at every corner at once.
     - tests/test_slew_axis.py, test_rule_reads_the_estimates_points_not_a_chord,
       test_rule_gives_the_axis_of_its_own_estimates_again and
       test_committed_sweep_axis_is_the_rule_applied_to_its_estimates.
   * - DR-49
     - low
     - default_max_transition of a sweep corner stayed at the kit's 2.5074 ns
       times the slew factor, below the new last index, so a reader would
       flag as too slow the very transitions that the tables now cover.
     - It follows the last slew index, which is what the kit's header sets it
       to.
     - tests/test_sweep.py, test_sweep_header_scales_the_base_template[spanning].
   * - DR-50
     - medium
     - At the kit's other corners the kit's axis is passed further than at
       nominal. At slow_1p08V_125C and 0.3 pF a221oi_1 reaches 5.72 ns and
       nor3_1 5.67 ns of rise transition, 2.28 and 2.26 times the last
       index, against 1.47 times at nominal. Driven by that transition at
       0.3 pF, the extrapolated fall_transition lookup misses ngspice by
       -14.05% and -13.66% (2.81 and 2.73 times the bound). At nominal the
       worst such lookup is nor3_1's cell_fall, +3.38% (0.68 of the bound).
     - Closed. At a kit corner other than nominal where the library's
       slowest transition at the last load passes the kit's last index by
       more than 5%, the axis gains one more last index that spans it, by
       the sweep corners' rule (DR-60). The refinement on the driven-edge
       bench gave last indices of 6.21 ns at slow_1p08V_125C, 4.25 ns at
       slow_1p35V_125C and 2.91 ns at typ_1p50V_25C. The fast corners keep
       the kit's axis.
     - tests/test_kit_axis.py, and the section "Lookups beyond the last
       slew index" of each kit corner's report (reports/kit.md).
   * - DR-51
     - low
     - The first whole build on the spanning axes listed a221oi_1 at 0.30 V
       with a fall transition of 8,171 ns at 0.3 pF, 1 ns past the last
       index of 8,170 ns, because the estimate that set the index is written
       to three figures (8,170 ns). The lookup there was off by less than
       0.01%, but the axis did not span the library's own transition.
     - The rule widens each bound by half a unit of the estimate's last
       figure before it rounds outward, and the check of a committed axis
       does the same.
     - tests/test_slew_axis.py, test_merge_checks_the_new_estimates_against_the_axis
       (46.1 ns written fails a first index of 46.1 ns, 46.2 ns passes), and
       the section "Lookups beyond the last slew index" of each sweep
       corner's report, which lists no cell.
   * - DR-52
     - medium
     - The chain point loads each stage with four Liberty pin capacitances.
       A ten-stage ngspice chain, each stage driving the next one's input
       and three pin capacitances, was slower in some arcs on the ramp
       bench: at 1.20 V the middle stages of inv_1 A missed the chain
       point's cell_fall by -8.6% (1.71 times the bound), 10 of the
       library's 43 arcs missed by 1.01 to 1.71 times, and at 0.30 V inv_1
       A missed its rise by -14.4% (2.89 times). Taken apart, that rising
       stage gives 158.9 ns from a straight ramp and 194.6 ns from the
       chain's own falling edge of the same 20% to 80% time, both into four
       lumped pin capacitances, against 189.4 ns in the chain, so the
       difference lies in the shape of the input edge.
     - Open. Every table point is driven by the corner's driver
       waveform (DR-55, DR-56). Every chain check is gated: every arc at
       1.20 V in ``make`` and the four CI arcs at all seven supplies in CI
       and ``make``. On the new bench the chain point became slower than
       the chain (nand2_1 A with B high +5.4% at 1.20 V to +10.1% at
       0.30 V), because four pin capacitances of whole-swing charge
       overstated the next stage's input; DR-66 gives the load rule. With
       it the load is right, and the chains that still miss are faster
       than ngspice because the chain's own edges are slower and longer
       in the tail than the driver waveform's rows. Those misses stand in
       the pending list by arc and supply, and the gate fails on a miss
       without its row.
     - tests/test_chaincheck.py, the section "Chain points against a chain
       of cells" of reports/sensitivities.md, and CI's variation stage.
   * - DR-53
     - low
     - A sign rule over every point of the 3 by 3 subset fails on a correct
       netlist. In a221oi_1 A1 with A2 high and B1, B2 and C1 low, rising
       at 2.51 ns and 1 fF at 1.20 V, XP4 and XP1 are in parallel on the
       conducting path and have a k of -3.7 ps/V (-3.4 ps/V with a step
       cap 16 times finer, -3.1 ps/V with plus and minus 30 mV). Their
       thresholds set how far net1 and net3 discharge before the edge, and
       at a slow input and a light load that outweighs their share of the
       drive.
     - The rule holds the k_i of eq. 3, at the chain point. Conducting
       devices whose k at a subset point is not positive are listed in the
       report.
     - tests/test_sensitivity.py, test_sign_rule_gates_the_chain_point;
       the section "Conducting-path rule" of reports/sensitivities.md.
   * - DR-54
     - medium
     - k interpolated bilinearly in log slew and log load from the 3 by 3
       subset misses the direct k at the chain point by a median of more
       than 100% at every supply (inv_1 fall at 1.20 V: 333 against
       125 ps/V), because k grows about linearly with load and the
       subset's loads are 1, 64.8 and 300 fF. Interpolating linearly in
       slew and load does better (143 against 125 ps/V there), with a
       median difference of 4.3% to 9.8% per supply, but still misses by
       29% to 56% at the worst device of each supply.
     - None in this change: both differences are reported per supply. SDF,
       which needs k at each instance's own slew and load (DR-41), cannot
       take it from this subset in log axes, as the pending row
       project:sdf says.
     - The section "Interpolation from the 3 by 3 subset" of
       reports/sensitivities.md.
   * - DR-55
     - high
     - With ``[models] waveform`` set, signoff uses that one rising shape
       for every pin, edge, slew and corner, mirrors it for falling inputs
       and ignores the library's own waveforms. At 0.30 V an inv_1 driven
       by the mirrored shape of the other edge gives 164.6 ns against
       188.8 ns with its own falling edge (-12.8%), and 188.5 ns against
       175.2 ns on the rising input (+7.6%). A 1.20 V shape used at 0.30 V
       is off by up to 13%.
     - ``[models] waveform`` is never set. Each corner's library holds a
       rise and a fall ``normalized_driver_waveform`` on a plain
       ``lu_table_template`` (normalized_voltage 0 to 1), named on every
       input pin by ``driver_waveform_rise`` and ``driver_waveform_fall``.
       The bench builds its PWL from the same rounded rows by signoff's
       rule (nearest row, the faster of two at the same distance, end
       voltages stretched to 0 and 1, 20% to 80% time equal to slew times
       derate, 50% at the edge time).
     - tests/test_waveforms.py (rise and fall rows that differ per edge
       and row, between rows and past the last), tests/test_driven_edge.py
       (the bench against a pre-driver in the same deck, which a swapped
       edge misses), signoff's arcs check on every library, and the chain
       checks of the CI arcs at every supply.
   * - DR-56
     - medium
     - One shape scaled to every slew is wrong at the slow end. At 1.20 V,
       2.5074 ns and 0.3 pF the shape of an inverter into four pin
       capacitances recovers only 29 of the 130 ps between ramp and kit
       (4.9% short), while the edge of an inverter loaded to make that slew
       lands within 0.5%. At 0.30 V, 3,000 ns and 64.8 fF the two shapes
       differ by 11%.
     - One row per slew of the corner's base axis, each the edge of inv_1
       loaded so that its own transition is that slew and driven by the
       record's other edge at that slew. Rows are added halfway between
       neighbours that move a delay or transition of inv_1 A or nor3_1 A at
       the first, middle or last base load by more than a tenth of the
       bound. The records of the twelve corners hold 7 to 17 rows per
       edge, 0 to 10 of them added, most at the fast end of the axis.
     - The stage behind a heavy load at 1.20 V and 0.30 V
       (``mutad heavy-check``), the kit median per arc class at every kit
       corner (reports/errors_CORNER.md), and tests/test_waveforms.py.
   * - DR-60
     - low
     - The library's slowest transition at 0.3 pF lies below the kit's last
       slew index at the fast corners (1.93 ns at fast_1p65V_m40C and
       2.45 ns at fast_1p32V_m40C in our committed estimates, against
       2.5074 ns), so one more last index by the sweep rule would not grow
       the axis or would make a sliver of an interval.
     - The index is added only where the slowest transition passes the last
       index by more than 5%.
     - tests/test_kit_axis.py, with the slowest transition just below and
       just above 1.05 times the kit's last index.
   * - DR-61
     - low
     - The Monte Carlo check of 200 kit draws per size cannot always tell a
       WID prediction without the length term. On buf_8's output nMOS the
       term moves the prediction from 4.46 mV to 5.13 mV (15%), while the
       99% interval of a spread from 200 draws is 0.872 to 1.130. At the
       kit seed the draws give 4.69 mV, 0.913 times the full prediction and
       1.050 times the short one, so both pass.
     - The check keeps 200 draws per size. A test with 1,000 draws of that
       size, where the interval is 0.943 to 1.058, holds the length term:
       the ratio is 1.003 with the term and 1.154 without it.
     - tests/test_mismatch.py, test_length_term_with_1000_draws, and
       test_dropped_length_term_fails_at_200_draws, a strict expected
       failure listed as project:wid_length_at_200.
   * - DR-62
     - low
     - The device curves were first interpolated with the Fritsch and
       Carlson monotone cubic, whose node slopes are harmonic means of the
       neighbouring secants. On the unequal spacing of the curve's shifts
       (-50, -10, 0, +10, +50, +100, +150 mV) it misses ln d = 15.1 s +
       93.5 s^2, the inv_1 fall of DR-38, by up to 1.1% in delay between
       the points, a fifth of the bound spent on interpolation alone.
     - Steffen's monotone cubic takes each node's slope from the parabola
       through it and its neighbours, limited to twice the smaller secant,
       and so reproduces a parabola wherever the limit does not act. On the
       same 0.30 V runs inv_1 A moved from +0.48% to -0.29% on the sampled
       vectors.
     - tests/test_response.py: test_curve_reproduces_a_parabola_on_unequal_spacing,
       the hand value in the last interval, the flat slope at a local
       extremum and test_synthetic_quadratic_response.
   * - DR-63
     - medium
     - A large shift can leave a cell's output at a ratioed level off its
       rail. nand2_1 A with B high at 0.30 V, +150 mV on the lower nMOS:
       the output falls in time and then stays at 6.06 mV, 2.02% of the
       supply, because the off pMOS leaks against the weakened stack. The
       bench's rule (within 2% of the supply from the rail) never passes,
       and three retries ran windows of 10 ms with 293,151 solver points
       before the cell failed.
     - A shifted run also counts as settled where its output ends past the
       far slew threshold (20% or 80% of the supply) and moves by no more
       than 0.2% of the supply over the last fifth of its window. Such runs
       are counted in the record and the report names the furthest.
     - tests/test_response.py, test_ratioed_rule_limits (just past and
       just short of the threshold and of the drift) and the rising case;
       the response stage of every build.
   * - DR-64
     - medium
     - The device-curve model sums per-device curves in ln d, which is
       right for devices that share one conducting path but not for
       devices whose effects add in delay. xnor2_1 A with B low at 0.30 V,
       falling output, sampled vector 71: XN3 at +26.1 mV alone moves the
       delay 1.276 times and XN2 at -30.7 mV alone 0.722 times; ngspice
       gives 0.985 with both, the product 0.922 (-6.4%) and the sum of the
       two changes 0.999 (+1.4%).
     - The device-curve model adds the devices' changes in delay, each
       curve still interpolated in ln d, and the report keeps the sum in
       ln d as a column. Over the whole library's 301 arc-supplies at 200
       vectors the model now meets 5% on 299, the sum in ln d on 281, and that
       arc on its sampled vectors goes from -6.97% to -1.77%. The two left
       are o21ai_1 B1 with A1 and A2 high at 0.30 V (+8.74%) and 0.40 V
       (-6.77%), where the A1 and A2 nMOS conduct in parallel and their
       currents add; combining that pair as conductances gave -7.1% and
       -5.6% and was not kept. Both stand in the pending list with a
       vector taken apart.
     - tests/test_response.py (a stage whose delay is a sum of two
       exponentials, exact in delay and 8.67% off as a product; one device
       dominating; changes of opposite sign; a record without a device's
       curve); reports/response_library.md.
   * - DR-65
     - medium
     - The nominal rule that the linear model's change lie within 10% of
       ngspice's wherever that exceeds 2% fails a linear model of correct
       k on a 3 sigma draw. nand2_1 B with A high at 1.20 V, falling
       output, sampled vector 120 of the whole library's 200: XN0 at
       -38.6 mV, the linear change -2.913% against ngspice's -2.637%
       (10.5% of the change beyond it) while the per-sample error is
       -0.28%. A second-order bend c in ln d gives a change error of about
       c s / (2 k), which passes 10% at some shift, and 200 vectors of ten
       devices reach 3 sigma. CI's 100 vectors of its four arcs stay within
       the rule (the worst 5.9% of the change, nand2_1 A with B high).
     - The linear change is compared with ngspice's change less its
       second-order part, c s^2 / 2 summed over the devices with c each
       device's second difference of the delay over the plus and minus
       10 mV runs, which comes from the curve points and not from k, and
       the miss is taken in units of ngspice's change. On that vector the
       correct k now meets the rule, and every k halved still misses it on
       both edges. The whole library meets the gate at 1.20 V, so the rows
       of nand2_1 B and of a221oi_1 A2 (11.5% by the old rule) are gone. A
       miss off the four CI arcs would still leave that arc's linear model
       out of the choice and need its row.
     - tests/test_response.py, test_nominal_gate_where_the_delay_bends (the
       committed case of nand2_1 B with A high, 200 vectors) and
       test_change_rule_takes_off_the_second_order_part (limits just
       inside and past 10%); the nominal gate of every build.
   * - DR-66
     - high
     - Pin capacitance as the input charge over the whole swing counts the
       Miller charge that flows back through the gate after the driving
       stage has passed its 50% point. Our pins were a median 1.22 times
       the kit's at nominal (1.03 to 1.32), and on the driven-edge bench
       every chain point became slower than the real chain: nand2_1 A with
       B high was +9.8% a stage at 0.40 V and its ten-stage path +10.3%,
       past the 10% for timed paths. A delay-matched lumped load of the
       real next input is 2.71 fF at 1.20 V and 2.18 fF at 0.40 V against
       3.75 and 3.20 fF of whole-swing charge.
     - The capacitance of an edge is the input charge from the start of
       the edge to the input's 50% crossing over half the swing, at the
       middle base point, largest over the pin's states in Liberty and each
       state's own value on its chain. nand2_1 A at 1.20 V is now 2.761 fF
       (rise) and 2.669 fF (fall) against a delay-matched 2.775 and
       2.683 fF, and the pins are a median 0.939 of the kit's. Every
       ten-stage path of the CI arcs lies within 5.1% of ngspice, and at
       1.20 V 38 of the 43 arcs pass against 34 before. The chains that
       still miss are faster than ngspice (inv_1 A by 6.9% to 8.1% at
       0.60 V and below, nand2_1 A with B high by 5.5% at 0.80 V and
       0.60 V, nor3_1 C and four states of a221oi_1 C1 by 5.3% to 6.1% at
       1.20 V). Taken apart, those stages give the same delay within 0.7%
       into four lumped pins or into the real next input and three, and
       match the chain within 0.4% when fed the chain's own input edge. In
       the inv_1 and nand2_1 chains that edge is slower and has a longer
       tail than the driver waveform's row at the table's slew; in nor3_1 C
       and a221oi_1 C1 the rising stage before is 5% to 8% slower than its
       table because the real next input's Miller charge after its 50%
       crossing drags the tail. They stand in the pending list by arc and
       supply with these figures. The stage behind 0.3 pF meets its delays
       but its transitions are 6% to 8% short, half from that Miller
       charge and half from the input edge, and stands in the list too.
     - ``mutad pin-match`` of nand2_1 A with B high at 1.20 V and 0.30 V
       and of nor3_1 C at 1.20 V, within 2% in CI and ``make``;
       tests/test_pin_match.py, whose planted patch
       tests/faults/whole_swing.patch takes the whole-swing charge and
       must fail the match; tests/test_pin_capacitance.py (a linear pin, a
       Miller pulse after and before the crossing, a falling input, a
       record without the input current and a charge of the wrong sign);
       the chain checks of reports/sensitivities.md.
   * - DR-67
     - high
     - OpenSTA 3.1 reads ``rise_capacitance_range`` and
       ``fall_capacitance_range`` as the pin's least and greatest
       capacitance in place of ``rise_capacitance`` and
       ``fall_capacitance``, without a warning, and loads its max
       analysis with the top of the range. Over the grid the 50% charge
       of nand2_1 A reaches 3.17 fF at 1.20 V (slowest slew, lightest
       load, where the output switches before the input reaches 50%),
       which would make a stage into four pins 7.1% slow.
     - No range attributes are written. The spread of each state's value
       over its grid is a table of the corner's report.
     - tests/test_pin_capacitance.py,
       test_opensta_loads_rise_and_fall_capacitance: OpenSTA's
       ``report_net`` on a written library gives exactly the two figures,
       and the same library with ranges gives others.
   * - DR-69
     - low
     - A chain drives the same pin in the same state, but loading it with
       the largest capacitance over the pin's states overloads a lighter
       state: xnor2_1 B rises with 4.84 fF with A low and 4.30 fF with A
       high, so the A-high chain's rising stages carried 12.6% too much
       load and cell_rise came out 3.7 to 4.6% slow.
     - Each state's own capacitance stays in the records and loads that
       state's chain point, chain check, sensitivities and response runs;
       Liberty keeps the largest.
     - tests/test_pin_capacitance.py (the chain of each of two states
       takes its own value, in both orders); the chain checks of xnor2_1 B
       with A high and mux2_1 S in both states at 1.20 V in ``make``.
   * - DR-70
     - high
     - Refinement stopped after three levels with cells beyond half the
       bound; nand2_1 A at 0.30 V read 5.5% short at 8,500 ns and 1.7 fF.
     - Split until no probe misses; fail after eight levels unless at a
       sign change.
     - tests/test_refine.py; tests/cases/held_points.toml.
   * - DR-71
     - medium
     - Worst of N takes stages as independent at nominal edges; at 0.30 V a
       direct Monte Carlo of inv_1 paths spread 10% against 7%.
     - Report and README say the 0.30 V figures are optimistic.
     - Not covered: no flow runs the direct Monte Carlo.
   * - DR-72
     - high
     - A transition-only cap missed small delays: inv_1 A at 0.30 V read
       cell_rise 0.87 ns (7.0 times the bound) off a finer cap.
     - Cap follows the least estimated delay; cubic crossings.
     - ``make bench`` at each sweep corner; tests/test_simulation.py.
