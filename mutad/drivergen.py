"""Driver waveforms of a corner from loaded inverters (`mutad waveforms`)."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np

from . import MutadError, bench, cells, rawfile, tables, waveforms
from .characterise import run_with_retry, spent, truth_table
from .grids import Axes, Estimates
from .kit import Corner, Header, Kit
from .ngspice import cpu_seconds, run_deck

LOAD_TOLERANCE = 0.005
SHAPE_TOLERANCE = 0.005
MAX_PASSES = 16
ROW_SHARE = 0.1
MAX_ROW_ROUNDS = 6
SLEW_DIGITS = 5
# The inverter's window after its input's 50% point, in units of the slew, and its step cap
SETTLE_SLEWS = 12.0
STEP_SLEWS = 1 / 50
STRETCH = 4.0
RETRIES = 3
CHECK_STATES = (("sg13g2_inv_1", "A"), ("sg13g2_nor3_1", "A__B0_C0"))


class DriverError(MutadError):
    pass


def ramp_record(corner: str, slews, thresholds: dict[str, float]) -> waveforms.DriverWaveforms:
    """A straight ramp at every slew: only the first pass's input."""
    rows = [waveforms.Shape(s, (0.0, 1.0), (0.0, s)) for s in slews]
    return waveforms.build(corner, rows, rows, thresholds)


def first_load(estimates: Estimates, name: str, slew: float) -> float:
    """The load at which the estimated transition equals the slew, linear along the loads at the
    nearest estimated slew and extrapolated beyond the last two; never below zero."""
    s = float(np.clip(slew, estimates.slews[0], estimates.slews[-1]))
    column = np.array([estimates.transition(name, s, load) for load in estimates.loads])
    loads = estimates.loads
    if slew <= column[0]:
        return 0.0
    k = int(min(max(np.searchsorted(column, slew) - 1, 0), len(loads) - 2))
    u = (slew - column[k]) / (column[k + 1] - column[k])
    return float(max(loads[k] + u * (loads[k + 1] - loads[k]), 0.0))


def secant(history: list[tuple[float, float]], target: float, start: float) -> float:
    """The next load from (load, transition) pairs. A single pair, or two at one load, scales the
    load by the ratio of target and transition, and an unloaded pair that is too fast moves to
    start."""
    load, found = history[-1]
    if load == 0.0:
        return start if found < target else 0.0
    if len(history) == 1 or history[-2][0] == load or history[-2][1] == found:
        return max(load * target / found, 0.0)
    previous, before = history[-2]
    slope = (found - before) / (load - previous)
    if slope <= 0:
        return max(load * target / found, 0.0)
    return max(load + (target - found) / slope, 0.0)


@dataclasses.dataclass
class Row:
    slew: float
    rising: bool
    load: float
    history: list = dataclasses.field(default_factory=list)
    shape: waveforms.Shape | None = None
    measured: float = float("nan")
    unloaded: bool = False
    moved: float = float("inf")


def run_rows(kit: Kit, corner: Corner, cell: cells.Cell, rows: list[Row], drive: waveforms.DriverWaveforms,
             header: Header, run_dir: Path, name: str) -> int:
    """One pass: each row's inverter at its load, driven by the drive's other edge. Fills shape and
    measured; returns the count of retried rows."""
    state = cell.states[0]
    pending = list(range(len(rows)))
    retried = 0
    for attempt in range(RETRIES + 1):
        stretch = STRETCH ** attempt
        points = []
        for index in pending:
            row = rows[index]
            edge = 1 if row.rising else 0  # an inverter's rising output follows its falling input
            point = bench.make_point(state, row.slew, row.load, corner, header.slew_band, drive=drive)
            settle = [point.after(e) + SETTLE_SLEWS * stretch * row.slew for e in (0, 1)]
            cap = STEP_SLEWS * row.slew
            points.append((index, edge, dataclasses.replace(point, settle=tuple(settle), tmax=(cap, cap))))
        suffix = f"{name}_retry{attempt}" if attempt else name
        raw = run_dir / f"{suffix}.raw"
        raw.unlink(missing_ok=True)
        deck = run_dir / f"{suffix}.sp"
        # Only the edge that makes the row's output runs
        deck.write_text(bench.render_char_deck(kit, corner, cell, [p for _, _, p in points], raw.name, suffix,
                                               [(edge,) for _, edge, _ in points]))
        run_deck(kit, deck, aborts_checked=True)
        plots = rawfile.read_raw(raw)
        if len(plots) != len(points):
            raise DriverError(f"{deck}: {len(plots)} transients for {len(points)} points")
        missing = []
        for (index, edge, point), plot in zip(points, plots):
            row = rows[index]
            if plot["time"][-1] < point.window(edge):
                missing.append(index)
                continue
            try:
                row.shape = waveforms.shape_from_edge(plot["time"], plot[f"v({cell.output.lower()})"], point.vdd,
                                                      row.rising, row.slew, header.time_scale)
            except waveforms.WaveformError:
                missing.append(index)
                continue
            row.measured = waveforms.transition_of(row.shape, *threshold_pair(drive))
        if not missing:
            return retried
        retried += len(missing)
        pending = missing
    row = rows[pending[0]]
    raise DriverError(f"{corner.name}: the driver's {'rising' if row.rising else 'falling'} edge at "
                      f"{row.slew:.4g} s did not settle after {RETRIES} retries")


def threshold_pair(drive: waveforms.DriverWaveforms) -> tuple[float, float, float]:
    return drive.lower, drive.upper, drive.derate


def shape_moved(old: waveforms.Shape, new: waveforms.Shape, drive: waveforms.DriverWaveforms) -> float:
    """The largest change of a time, in units of the slew, between two shapes scaled to it."""
    if old is None or old.voltages != new.voltages:
        return float("inf")
    a, _ = waveforms.scaled(old, new.slew, drive.lower, drive.upper, drive.middle, drive.derate)
    b, _ = waveforms.scaled(new, new.slew, drive.lower, drive.upper, drive.middle, drive.derate)
    return float(np.max(np.abs(a - b)) / new.slew)


def solve_rows(kit: Kit, corner: Corner, cell: cells.Cell, slews: list[float], start: waveforms.DriverWaveforms,
               estimates: Estimates, header: Header, run_dir: Path, tag: str) -> tuple[list[Row], dict]:
    """Loads and shapes of the rows at these slews, from the start record's shapes as first input."""
    rows = [Row(s, rising, first_load(estimates, f"{'rise' if rising else 'fall'}_transition", s))
            for s in slews for rising in (True, False)]
    drive = start
    retried = 0
    active = set(slews)
    for number in range(MAX_PASSES):
        running = [row for row in rows if row.slew in active]
        retried += run_rows(kit, corner, cell, running, drive, header, run_dir, f"{tag}_pass{number}")
        new = waveforms.build(corner.name, [r.shape for r in rows if r.rising], [r.shape for r in rows if not r.rising],
                              {"slew_lower": drive.lower, "slew_upper": drive.upper, "input": drive.middle,
                               "derate": drive.derate})
        for row in running:
            previous = drive.nearest(row.rising, row.slew)
            row.moved = shape_moved(previous if number else None, row.shape, drive)

        # A slew whose two rows settled drives itself, so it runs no more
        active = {s for s in active if not all(settled(r) for r in rows if r.slew == s)}
        if not active:
            return rows, {"passes": number + 1, "retried": retried}
        for row in rows:
            if row.slew not in active:
                continue
            row.history.append((row.load, row.measured))
            if row.load == 0.0 and row.measured > row.slew:
                row.unloaded = True
                continue
            row.load = secant(row.history, row.slew, float(estimates.loads[0]))
        drive = merged(drive, new)
    worst = max(rows, key=lambda r: abs(r.measured / r.slew - 1))
    raise DriverError(f"{corner.name}: driver rows did not settle in {MAX_PASSES} passes (worst: "
                      f"{'rise' if worst.rising else 'fall'} at {worst.slew:.4g} s, transition "
                      f"{worst.measured:.4g} s, shape moved {worst.moved:.3g} of its slew)")


def settled(row: Row) -> bool:
    return row.moved <= SHAPE_TOLERANCE and (abs(row.measured / row.slew - 1) <= LOAD_TOLERANCE or row.unloaded)


def merged(base: waveforms.DriverWaveforms, new: waveforms.DriverWaveforms) -> waveforms.DriverWaveforms:
    """base with new's rows in place of any at the same slews."""
    def join(old, fresh):
        slews = {row.slew for row in fresh}
        return [row for row in old if row.slew not in slews] + list(fresh)
    return dataclasses.replace(base, rise=tuple(sorted(join(base.rise, new.rise), key=lambda r: r.slew)),
                               fall=tuple(sorted(join(base.fall, new.fall), key=lambda r: r.slew)))


def midpoint(a: float, b: float, time_scale: float) -> float:
    return float(f"{(a + b) / 2 / time_scale:.{SLEW_DIGITS}g}") * time_scale


def check_pairs(kit: Kit, corner: Corner, record: waveforms.DriverWaveforms, pairs: list, checks: list,
                axes: Axes, header: Header, limits: dict, run_dir: Path, tag: str) -> list[dict]:
    """For each pair of neighbouring rows, the largest share of the bound by which they move a delay
    or transition of the check states at the slew between them. One ngspice process per check state."""
    loads = [axes.loads[0], axes.loads[len(axes.loads) // 2], axes.loads[-1]]
    found = [{"slew": midpoint(a, b, header.time_scale), "ratio": 0.0, "where": ""} for a, b in pairs]
    for cell, state, estimates in checks:
        points = []
        for (a, b), entry in zip(pairs, found):
            for s in (a, b):
                drive = record.only(record.nearest(True, s), record.nearest(False, s))
                points += [bench.make_point(state, entry["slew"], load, corner, header.slew_band, estimates,
                                            tag="driver", drive=drive) for load in loads]
        results, _, _ = run_with_retry(kit, corner, cell, points, run_dir, f"{tag}_{cell.name}", limits)
        per_pair = 2 * len(loads)
        for index, entry in enumerate(found):
            chunk = results[index * per_pair:(index + 1) * per_pair]
            for k, load in enumerate(loads):
                values = [{"cell_rise": r.rise_delay, "cell_fall": r.fall_delay, "rise_transition": r.rise_slew,
                           "fall_transition": r.fall_slew} for r in (chunk[k], chunk[len(loads) + k])]
                ratio = waveforms.pair_ratio(*values)
                if ratio > entry["ratio"]:
                    entry.update({"ratio": ratio, "where": f"{cell.name} {state.key} load {load * 1e15:.4g} fF"})
    return found


def generate(kit: Kit, corner: Corner, axes: Axes, inverter_estimates: Estimates, check_estimates: dict,
             run_dir: Path, limits: dict) -> tuple[waveforms.DriverWaveforms, dict]:
    """The corner's record on its base slews, with rows added where neighbours differ too much."""
    started = cpu_seconds()
    header = kit.header()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    inverter, _ = truth_table(kit, corner, waveforms.DRIVER_CELL, run_dir / "inverter")
    if [s.key for s in inverter.states] != [waveforms.DRIVER_STATE] or inverter.states[0].sense != "negative_unate":
        raise DriverError(f"{waveforms.DRIVER_CELL} at {corner.name} is not an inverter")
    slews = list(axes.slews)
    rows, first = solve_rows(kit, corner, inverter, slews, ramp_record(corner.name, slews, limits),
                             inverter_estimates, header, run_dir / "inverter", "base")
    all_rows = list(rows)
    record = waveforms.build(corner.name, [r.shape for r in rows if r.rising], [r.shape for r in rows if not r.rising],
                             limits)
    checks = []
    for cell_name, key in CHECK_STATES:
        cell, _ = truth_table(kit, corner, cell_name, run_dir / cell_name)
        state = next((s for s in cell.states if s.key == key), None)
        if state is None:
            raise DriverError(f"{cell_name} at {corner.name} has no state {key}")
        checks.append((cell, state, check_estimates[cell_name]))
    pairs = list(zip(slews, slews[1:]))
    log = []
    added = []
    retried, added_passes = first["retried"], []
    for round_number in range(MAX_ROW_ROUNDS + 1):
        misses = []
        results = check_pairs(kit, corner, record, pairs, checks, axes, header, limits, run_dir / "check",
                              f"round{round_number}")
        for (a, b), found in zip(pairs, results):
            found.update({"between": [a, b], "round": round_number})
            log.append(found)
            print(f"{corner.name}: rows at {a:.5g} s and {b:.5g} s move an entry by {found['ratio']:.3f} of the bound "
                  f"at {found['slew']:.5g} s ({found['where']})", flush=True)
            if found["ratio"] > ROW_SHARE:
                misses.append((a, b, found["slew"]))
        if not misses:
            break
        if round_number == MAX_ROW_ROUNDS:
            a, b, m = misses[0]
            raise DriverError(f"{corner.name}: driver rows at {a:.4g} s and {b:.4g} s still differ by more than "
                              f"{ROW_SHARE:g} of the bound after {MAX_ROW_ROUNDS} rounds of added rows")
        new_slews = [m for _, _, m in misses]
        new_rows, info = solve_rows(kit, corner, inverter, new_slews, record, inverter_estimates, header,
                                    run_dir / "inverter", f"added{round_number}")
        retried += info["retried"]
        added_passes.append(info["passes"])
        all_rows += new_rows
        added += new_slews
        record = merged(record, waveforms.build(corner.name, [r.shape for r in new_rows if r.rising],
                                                [r.shape for r in new_rows if not r.rising], limits))
        pairs = [pair for a, b, m in misses for pair in ((a, m), (m, b))]
    report = {
        "driver": waveforms.DRIVER_CELL, "passes": first["passes"], "added_passes": added_passes, "retried": retried,
        "rows": [{"slew": r.slew, "edge": "rise" if r.rising else "fall", "load": r.load, "transition": r.measured,
                  "unloaded": r.unloaded} for r in sorted(all_rows, key=lambda r: (r.slew, not r.rising))],
        "added": added, "checks": log,
        "check_states": [f"{c} {k}" for c, k in CHECK_STATES],
        "cpu_seconds": spent(started),
    }
    return record, report
