"""Grid refinement: probe the centre of every grid cell and split the cells that bilinear lookup misses."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import MutadError, bench, scaling, tables, waveforms
from .characterise import ARC_CLASSES, PointResult, run_with_retry, thresholds, truth_table
from .grids import (ESTIMATE_CLASSES, Axes, Estimates, committed_estimates, corner_axes, grid_file, header_axes,
                    kit_corner_slews, library_estimates, read_estimates, spanning_slews)
from .kit import Corner, Header, Kit

# Splitting goes on until no probe of a state uses more than SPLIT_SHARE of the bound. This count
# only guards against a surface that never meets it: a refinement whose states still miss after
# MAX_LEVELS splits fails (require_met). The committed grids needed at most five; inv_1 A at
# typ_0p30V_25C reaches it with cells left across the sign change of its cell_rise.
MAX_LEVELS = 8
# A cell is split when its centre uses more than this share of the bound. Lookup error peaks off
# the centre where the curvature changes across a cell (inv_1 missed at 1.02 of the bound at an
# unseen point inside a cell whose centre had passed), so the generator works to a tighter target.
SPLIT_SHARE = 0.5
SIGNIFICANT = 5
STEEP_FACTOR = 3.0
STEEP_SECONDS = 20e-12


class RefineError(MutadError):
    pass


def rounded(value: float, scale: float) -> float:
    """A midpoint in Liberty units, rounded so that the written index is exact."""
    return float(f"{value / scale:.{SIGNIFICANT}g}") * scale


def results_by_class(result: PointResult) -> dict[str, float]:
    return {"cell_rise": result.rise_delay, "cell_fall": result.fall_delay,
            "rise_transition": result.rise_slew, "fall_transition": result.fall_slew}


@dataclass
class StateGrid:
    slews: list[float]
    loads: list[float]
    values: dict[tuple[float, float], PointResult] = field(default_factory=dict)
    log: list[dict] = field(default_factory=list)
    # The cells that the last level found beyond SPLIT_SHARE, with the share of the bound they used
    misses: list[tuple[tuple, float]] = field(default_factory=list)

    def missing_points(self) -> list[tuple[float, float]]:
        return [(s, c) for s in self.slews for c in self.loads if (s, c) not in self.values]

    def lookup(self, name: str, slew: float, load: float) -> float:
        table = [[results_by_class(self.values[(s, c)])[name] for c in self.loads] for s in self.slews]
        return tables.bilinear(self.slews, self.loads, table, slew, load)

    def split(self, box: tuple[float, float, float, float], axes: tuple[str, ...], header: Header) -> list[tuple]:
        s0, s1, c0, c1 = box
        slew, load = midpoints(box, header)
        slew_cuts, load_cuts = [s0, s1], [c0, c1]
        if "slew" in axes:
            if not s0 < slew < s1:
                raise RefineError(f"cell {box} is too small to split at {SIGNIFICANT} significant figures")
            self.slews = sorted(set(self.slews) | {slew})
            slew_cuts = [s0, slew, s1]
        if "load" in axes:
            if not c0 < load < c1:
                raise RefineError(f"cell {box} is too small to split at {SIGNIFICANT} significant figures")
            self.loads = sorted(set(self.loads) | {load})
            load_cuts = [c0, load, c1]
        return [(slew_cuts[i], slew_cuts[i + 1], load_cuts[j], load_cuts[j + 1])
                for i in range(len(slew_cuts) - 1) for j in range(len(load_cuts) - 1)]


def all_boxes(slews: list[float], loads: list[float]) -> list[tuple]:
    return [(slews[i], slews[i + 1], loads[j], loads[j + 1])
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def centre(box: tuple) -> tuple[float, float]:
    return ((box[0] + box[1]) / 2, (box[2] + box[3]) / 2)


def point_ratio(grid: StateGrid, slew: float, load: float) -> float:
    measured = results_by_class(grid.values[(slew, load)])
    return max(tables.bound_ratio(grid.lookup(name, slew, load), measured[name]) for name in ARC_CLASSES)


def centre_ratio(grid: StateGrid, box: tuple) -> float:
    return point_ratio(grid, *centre(box))


def midpoints(box: tuple, header: Header) -> tuple[float, float]:
    """The cell's midpoints on each axis, rounded so that a written index is exact."""
    s0, s1, c0, c1 = box
    return rounded((s0 + s1) / 2, header.time_scale), rounded((c0 + c1) / 2, header.cap_scale)


def edge_midpoints(box: tuple, header: Header) -> dict[str, list[tuple[float, float]]]:
    """Midpoints of the two slew edges (at either load) and the two load edges (at either slew)."""
    s0, s1, c0, c1 = box
    slew, load = midpoints(box, header)
    return {"slew": [(slew, c0), (slew, c1)], "load": [(s0, load), (s1, load)]}


def steep(first: dict[str, float], second: dict[str, float]) -> bool:
    """Two ends of a cell edge between which some class of one sign grows by more than STEEP_FACTOR
    and by more than STEEP_SECONDS. A delay that changes sign is near zero, where no added probe
    brings a lookup within 5%."""
    for name in ARC_CLASSES:
        a, b = first[name], second[name]
        if a * b <= 0:
            continue
        low, high = sorted((abs(a), abs(b)))
        if high > STEEP_FACTOR * low and high - low > STEEP_SECONDS:
            return True
    return False


def quarter_points(grid: StateGrid, box: tuple, header: Header) -> list[tuple[float, float]]:
    """Points a quarter and three quarters along each axis on the cell's middle line, for each axis
    along which an edge of the cell is steep. A centre probe misses a bend near the edge of such a
    cell: at 0.30 V inv_1's cell_rise at a 7,207 ns input climbs from 31.5 to 459.8 ns between 1 and
    3.8 fF, and the lookup at 1.6 fF was 12% short while the centre passed."""
    s0, s1, c0, c1 = box
    slew, load = midpoints(box, header)
    value = lambda s, c: results_by_class(grid.values[(s, c)])
    points = []
    if steep(value(s0, c0), value(s0, c1)) or steep(value(s1, c0), value(s1, c1)):
        points += [(slew, rounded(c0 + share * (c1 - c0), header.cap_scale)) for share in (0.25, 0.75)]
    if steep(value(s0, c0), value(s1, c0)) or steep(value(s0, c1), value(s1, c1)):
        points += [(rounded(s0 + share * (s1 - s0), header.time_scale), load) for share in (0.25, 0.75)]
    return points


def split_axes(grid: StateGrid, box: tuple, header: Header) -> tuple[str, ...]:
    """The axes to split a missing cell along. Along one axis bilinear lookup is linear
    interpolation, so an edge midpoint shows that axis's share of the centre's error alone."""
    edges = edge_midpoints(box, header)
    missing = tuple(axis for axis in ("slew", "load")
                    if max(point_ratio(grid, *where) for where in edges[axis]) > SPLIT_SHARE)
    return missing or ("slew", "load")


def refine_levels(grids: dict[str, StateGrid], simulate, header: Header, max_levels: int = MAX_LEVELS) -> None:
    """Probes cell centres and splits missing cells along the axes that their edges blame, until no
    centre misses or max_levels splits were made.

    simulate takes a list of (state key, slew, load) and returns one PointResult each. After the
    last allowed split the new cells are probed once more, and what still misses stays in the log,
    where require_met finds it.
    """
    probe = {key: all_boxes(grid.slews, grid.loads) for key, grid in grids.items()}
    probed: dict[str, set] = {key: set() for key in grids}
    for level in range(max_levels + 1):
        wanted = []
        for key, grid in grids.items():
            wanted += [(key, s, c) for s, c in grid.missing_points()]
            wanted += [(key, *centre(box)) for box in probe[key]]
        if not wanted:
            return
        for (key, slew, load), result in zip(wanted, simulate(wanted)):
            grids[key].values[(slew, load)] = result

        # Quarter points of steep cells
        quarters = {key: {box: quarter_points(grid, box, header) for box in probe[key]} for key, grid in grids.items()}
        extra = list(dict.fromkeys((key, s, c) for key, boxes in quarters.items() for points in boxes.values()
                                   for s, c in points if (s, c) not in grids[key].values))
        if extra:
            for (key, slew, load), result in zip(extra, simulate(extra)):
                grids[key].values[(slew, load)] = result

        ratios = {key: {box: max([centre_ratio(grid, box)] + [point_ratio(grid, *where) for where in quarters[key][box]])
                        for box in probe[key]}
                  for key, grid in grids.items()}
        missed = {key: [box for box in probe[key] if ratios[key][box] > SPLIT_SHARE] for key in grids}
        for key, grid in grids.items():
            grid.misses = [(box, ratios[key][box]) for box in missed[key]]
        for key in grids:
            probed[key].update(probe[key])
        splitting = level < max_levels
        if splitting:
            edges = []
            for key, boxes in missed.items():
                for box in boxes:
                    for points in edge_midpoints(box, header).values():
                        edges += [(key, s, c) for s, c in points if (s, c) not in grids[key].values]
            edges = list(dict.fromkeys(edges))
            if edges:
                for (key, slew, load), result in zip(edges, simulate(edges)):
                    grids[key].values[(slew, load)] = result

        following = {}
        for key, grid in grids.items():
            counts = {"slew": 0, "load": 0}
            if splitting:
                decisions = [(box, split_axes(grid, box, header)) for box in missed[key]]
                for box, axes in decisions:
                    grid.split(box, axes, header)
                    for axis in axes:
                        counts[axis] += 1
            # A split line runs through the whole table, so it also cuts boxes that passed. Every grid
            # cell that was never probed is probed next, wherever it lies.
            following[key] = [cell for cell in all_boxes(grid.slews, grid.loads) if cell not in probed[key]]
            grid.log.append({"level": level + 1, "probed": len(probe[key]), "missed": len(missed[key]),
                             "steep": sum(1 for points in quarters[key].values() if points),
                             "split_slew": counts["slew"], "split_load": counts["load"]})
        probe = following
        # Centres and edge midpoints off the new grid are lookups, not grid points
        for key, grid in grids.items():
            for s, c in list(grid.values):
                if s not in grid.slews or c not in grid.loads:
                    del grid.values[(s, c)]


def changes_sign(grid: StateGrid, box: tuple) -> bool:
    """A cell across whose corners some class takes both signs, or zero. Near a zero the relative
    part of the bound vanishes, so no split brings every lookup there within 5%."""
    s0, s1, c0, c1 = box
    corners = [results_by_class(grid.values[point]) for point in ((s0, c0), (s0, c1), (s1, c0), (s1, c1))]
    return any(min(values[name] for values in corners) * max(values[name] for values in corners) <= 0
               for name in ARC_CLASSES)


def unmet(grids: dict[str, StateGrid]) -> dict[str, int]:
    """The states whose last level still had cells beyond SPLIT_SHARE of the bound, with their count."""
    found = {}
    for key, grid in grids.items():
        if not grid.log:
            raise RefineError(f"state {key} was never probed")
        if grid.log[-1]["missed"]:
            found[key] = grid.log[-1]["missed"]
    return found


def describe(box: tuple, ratio: float) -> str:
    return f"slew {box[0]:.6g} to {box[1]:.6g} s, load {box[2]:.6g} to {box[3]:.6g} F at {ratio:.3g}"


def require_met(grids: dict[str, StateGrid], max_levels: int, where: str) -> dict[str, list[dict]]:
    """Fails a refinement that stopped at its level limit with cells still beyond SPLIT_SHARE of the
    bound, unless every such cell has a class that changes sign across it. Those are split to the
    limit like any other and returned by state, for the report and the pending list. A run of zero
    levels probes the base grid's centres for the estimates alone and is not a refined grid, so it
    is exempt."""
    missing = unmet(grids)
    if not missing or max_levels == 0:
        return {}
    failing = {key: [(box, ratio) for box, ratio in grids[key].misses if not changes_sign(grids[key], box)]
               for key in missing}
    failing = {key: boxes for key, boxes in failing.items() if boxes}
    if failing:
        states = "; ".join(f"{key} ({len(boxes)}: " + ", ".join(describe(box, ratio) for box, ratio in boxes) + ")"
                           for key, boxes in failing.items())
        raise RefineError(f"{where}: after {max_levels} levels these states still have cells beyond "
                          f"{SPLIT_SHARE:g} of the bound where no class changes sign: {states}")
    return {key: [{"slews": [box[0], box[1]], "loads": [box[2], box[3]], "ratio": ratio}
                  for box, ratio in grids[key].misses] for key in missing}


def estimate_tables(grid: StateGrid, slews: list[float], loads: list[float], scale: float) -> dict[str, list]:
    """Delay and transition of both edges at the base points, in Liberty time units."""
    return {name: [[results_by_class(grid.values[(s, c)])[name] / scale for c in loads] for s in slews]
            for name in ESTIMATE_CLASSES}


def scaled_estimates(committed: dict[str, Estimates], nominal: dict[str, Estimates], states: list[str],
                     ratios: dict[str, float], slews: list[float], where: str) -> dict[str, Estimates]:
    """A corner's own committed estimates where it has them, and elsewhere the nominal ones times
    the inv_1 ratio of each class. No state is left to the fallback window, which at 0.30 V is
    about a hundred times too short."""
    found = {}
    for key in states:
        if key in committed:
            found[key] = committed[key]
        elif key in nominal:
            found[key] = nominal[key].scaled(ratios, slews)
        else:
            raise RefineError(f"{where} state {key} has no nominal estimates to scale; refine the nominal corner first")
    return found


def sweep_axes(kit: Kit, corner: Corner, header: Header, record: dict) -> Axes:
    """A sweep corner's base axes by the spanning rule, from the corner's committed estimates of
    every cell and state of the whole library, or the nominal ones times the inv_1 ratio of each
    class where the corner has none yet. Every pin job reads the same files, so all agree."""
    scaled = header_axes(header, record["ratios"]["slew"])
    path = grid_file(corner.name)
    own = library_estimates(path, header, corner_axes(path, header, False)) if path.is_file() else {}
    nominal = library_estimates(grid_file(kit.header_corner), header)
    if not nominal:
        raise RefineError(f"{corner.name} needs the nominal grid file's estimates; refine the nominal corner first")
    tables = [own[key] if key in own else nominal[key].scaled(record["ratios"], list(scaled.slews))
              for key in sorted(set(own) | set(nominal))]
    return Axes(scaled.scale, spanning_slews(scaled, tables), scaled.loads)


def refine_axes(kit: Kit, corner: Corner, header: Header, fanout: Path | None) -> Axes:
    """The base axes that a refinement of the corner stands on (corner_start). A kit corner other
    than nominal takes its last slew index by kit_corner_slews from the same estimates as a sweep
    corner: its own committed ones, or the nominal ones times the inv_1 ratio of each class where
    it has none yet."""
    if corner.name == kit.header_corner:
        return header_axes(header)
    if fanout is None:
        raise RefineError(f"{corner.name} needs the inv_1 fan-out-of-four record that scales its estimates")
    record = scaling.read_record(fanout, corner.name, kit.header_corner)
    if not kit.ships_tables(corner):
        return sweep_axes(kit, corner, header, record)

    kit_axes = header_axes(header)
    path = grid_file(corner.name)
    own = library_estimates(path, header, corner_axes(path, header, True)) if path.is_file() else {}
    nominal = library_estimates(grid_file(kit.header_corner), header)
    lacking = sorted(set(nominal) - set(own))
    tables = list(own.values()) + [nominal[key].scaled(record["ratios"], list(kit_axes.slews)) for key in lacking]
    if not tables:
        raise RefineError(f"{corner.name} has no estimates of its own or at nominal; refine the nominal corner first")
    return Axes(kit_axes.scale, kit_corner_slews(kit_axes, tables), kit_axes.loads)


def corner_start(kit: Kit, corner: Corner, cell_name: str, states: list[str], header: Header,
                 fanout: Path | None) -> tuple[Axes, dict | None, dict[str, Estimates]]:
    """Base axes, inv_1 fan-out-of-four record and the estimates that size the base points.

    A corner where the kit ships tables keeps the kit's slew axis, with one more last index where
    the library's transitions there pass it; a sweep corner scales it by the fan-out-of-four ratio
    and spans the library's own transitions there. Either way a first refinement starts from the
    nominal estimates times the ratio of each class, and estimates committed on other base slews
    are moved onto the new ones."""
    path = grid_file(corner.name)
    if corner.name == kit.header_corner:
        return header_axes(header), None, committed_estimates(path, cell_name, states, header)
    if fanout is None:
        raise RefineError(f"{corner.name} needs the inv_1 fan-out-of-four record that scales its estimates")
    record = scaling.read_record(fanout, corner.name, kit.header_corner)
    kit_axis = kit.ships_tables(corner)
    axes = refine_axes(kit, corner, header, fanout)
    committed = {}
    if path.is_file():
        committed = committed_estimates(path, cell_name, states, header, corner_axes(path, header, kit_axis))
    nominal_estimates = committed_estimates(grid_file(kit.header_corner), cell_name, states, header)

    # Nominal estimates stand on the kit's seven slews, which a kit corner keeps below its last index
    scaled_onto = header_axes(header).slews if kit_axis else axes.slews
    found = scaled_estimates(committed, nominal_estimates, states, record["ratios"], list(scaled_onto),
                             f"{cell_name} at {corner.name}")
    return axes, record, {key: estimates if list(estimates.slews) == list(axes.slews) else estimates.rebased(axes.slews)
                          for key, estimates in found.items()}


def refine_cell(kit: Kit, corner: Corner, cell_name: str, run_dir: Path, max_levels: int = MAX_LEVELS,
                pin: str | None = None, fanout: Path | None = None, *, drive: waveforms.DriverWaveforms) -> dict:
    """Refines every state of the cell, or only those of one input pin so that pins run in parallel.

    The base points run first, sized by the committed estimates where the grid file has them, by
    scaled nominal estimates at a new corner, and by the fallback rule for a new cell at the
    nominal corner. Their delays and transitions become the estimates that size every later point's
    window and step.
    """
    header = kit.header()
    limits = thresholds(header)
    cell, _ = truth_table(kit, corner, cell_name, run_dir)
    if pin is not None and pin not in cell.inputs:
        raise RefineError(f"{cell_name} has no input {pin}")
    states = {state.key: state for state in cell.states if pin is None or state.pin == pin}
    axes, chain, estimates = corner_start(kit, corner, cell_name, list(states), header, fanout)
    base_slews, base_loads = list(axes.slews), list(axes.loads)
    grids = {key: StateGrid(list(base_slews), list(base_loads)) for key in states}
    counter = {"level": 0, "points": 0, "retries": 0}

    def simulate(wanted):
        counter["level"] += 1
        points = [bench.make_point(states[key], slew, load, corner, header.slew_band, estimates.get(key),
                                   tag="refine", pace=axes.scale, drive=drive) for key, slew, load in wanted]
        results, _, retries = run_with_retry(kit, corner, cell, points, run_dir, f"refine{counter['level']}", limits)
        counter["points"] += len(points)
        counter["retries"] += retries
        return results

    base = [(key, s, c) for key in states for s in base_slews for c in base_loads]
    for (key, slew, load), result in zip(base, simulate(base)):
        grids[key].values[(slew, load)] = result
    found = {key: estimate_tables(grid, base_slews, base_loads, header.time_scale) for key, grid in grids.items()}
    for key, record in found.items():
        estimates[key] = read_estimates({"estimate": record}, header, f"{cell_name}.{key}", axes)

    refine_levels(grids, simulate, header, max_levels)
    left = require_met(grids, max_levels, f"{cell_name} at {corner.name}")
    for grid in grids.values():
        missing = grid.missing_points()
        if missing:
            raise RefineError(f"{cell_name}: final grid lacks {len(missing)} simulated points")
    return {
        "cell": cell_name, "corner": corner.name, "points": counter["points"], "retries": counter["retries"],
        "slew_scale": axes.scale, "base_slews": [s / header.time_scale for s in base_slews],
        "scaled_ends": [header_axes(header, axes.scale).slews[k] / header.time_scale for k in (0, -1)],
        "fanout_of_four": chain,
        "states": {key: {"index_1": [s / header.time_scale for s in grid.slews],
                         "index_2": [c / header.cap_scale for c in grid.loads],
                         "estimate": found[key],
                         "log": grid.log,
                         "sign_change_misses": [{"slews": [v / header.time_scale for v in cell["slews"]],
                                                 "loads": [v / header.cap_scale for v in cell["loads"]],
                                                 "ratio": cell["ratio"]} for cell in left.get(key, [])]}
                    for key, grid in grids.items()},
    }


def merge_pins(results: list[dict]) -> list[dict]:
    """Joins per-pin results into one result per cell, in the order given."""
    cells: dict[str, dict] = {}
    for result in results:
        joined = cells.setdefault(result["cell"], {"cell": result["cell"], "corner": result["corner"],
                                                   "points": 0, "retries": 0, "slew_scale": result["slew_scale"],
                                                   "base_slews": result["base_slews"],
                                                   "scaled_ends": result["scaled_ends"],
                                                   "fanout_of_four": result["fanout_of_four"], "states": {}})
        if (joined["slew_scale"] != result["slew_scale"] or joined["base_slews"] != result["base_slews"]
                or joined["corner"] != result["corner"]):
            raise RefineError(f"{result['cell']}: pins refined at different corners or on different slew axes")
        if set(joined["states"]) & set(result["states"]):
            raise RefineError(f"{result['cell']}: a state is refined twice")
        joined["points"] += result["points"]
        joined["retries"] += result["retries"]
        joined["states"].update(result["states"])
    return list(cells.values())


def grid_cells(results: list[dict]) -> dict[str, dict[str, dict]]:
    """The grid file's records of the refined cells."""
    return {result["cell"]: {key: {"index_1": record["index_1"], "index_2": record["index_2"],
                                   "estimate": record["estimate"]}
                             for key, record in result["states"].items()} for result in results}


def format_report(results: list[dict], command: str, stamp: str, grid_bytes: int, kept: list[str]) -> str:
    corner = results[0]["corner"]
    total = sum(len(r["index_1"]) * len(r["index_2"]) for result in results for r in result["states"].values())
    lines = [f"# Grid refinement at {corner}", "",
             f"Made by `{command}` in {stamp}. The base points of every state run first and give the window",
             "estimates. Each level then probes the centres of the grid cells named by the level before (all",
             f"cells at level 1). A centre whose error exceeds {SPLIT_SHARE:g} of 5% or 2 ps has the midpoints of its",
             "edges probed as well, and the cell is split along each axis whose edge midpoint misses, or along",
             "both where neither does. A cell with a steep edge, along which some class keeps its sign and grows",
             f"more than {STEEP_FACTOR:g} times and by more than {STEEP_SECONDS * 1e12:g} ps, is also probed a quarter and",
             "three quarters along that axis on its middle line, because a bend near its edge passes the",
             "centre. Splitting goes on until no probe of a state misses. A refinement whose states still miss",
             f"after {MAX_LEVELS} levels fails, unless some class changes sign across each cell left, where the",
             "relative part of the bound vanishes; those cells are listed at the end.", "",
             f"The refined cells hold {total} grid points. The grid file is {grid_bytes} bytes."]
    if kept:
        lines.append(f"Cells that this run did not refine keep their committed grids: {', '.join(kept)}.")
    fanout = results[0].get("fanout_of_four")
    if fanout:
        mean = {name: (fanout[name]["cell_rise"] + fanout[name]["cell_fall"]) / 2 * 1e12 for name in ("corner", "nominal")}
        ratios = ", ".join(f"{name} {fanout['ratios'][name]:.4g}" for name in scaling.CLASSES)
        pace = (f"The mean inv_1 fan-out-of-four delay here is {mean['corner']:.1f} ps against {mean['nominal']:.1f} ps "
                "at nominal.")
        if results[0]["slew_scale"] == 1.0 and len(results[0]["base_slews"]) > len(results[0]["scaled_ends"]) + 5:
            axis = ("The kit ships tables at this corner. Its base slews are the header's, with one more last index "
                    f"of {results[0]['base_slews'][-1]:.6g} ns, because the library's slowest output transition at "
                    "the last load, taken from the committed estimates, passes the kit's last index by more than 5% "
                    "(architecture, Tables and grids).")
        elif results[0]["slew_scale"] == 1.0:
            axis = "The kit ships tables at this corner, so the base slews are the header's own."
        else:
            base, ends = results[0]["base_slews"], results[0]["scaled_ends"]
            axis = (f"The base slews are the header's times {results[0]['slew_scale']:g}, that ratio rounded to "
                    f"three figures, from {ends[0]:.6g} ns to {ends[1]:.6g} ns. To span the output transitions of "
                    "every cell of the library here, taken from the committed estimates, the first index is "
                    f"{base[0]:.6g} ns and the last {base[-1]:.6g} ns (architecture, Tables and grids).")
        lines += ["", f"{pace} {axis} States without estimates of their own at this corner started from the "
                  f"nominal estimates times the ratio of each class ({ratios})."]
    lines += ["", "| Cell | Points simulated | Retried points |", "|---|---|---|"]
    lines += [f"| {result['cell']} | {result['points']} | {result['retries']} |" for result in results]
    lines += ["", "| Cell | State | Slews | Loads | Missed per level | Splits along slew, load |", "|---|---|---|---|---|---|"]
    for result in results:
        for key, record in result["states"].items():
            misses = ", ".join(f"{entry['missed']} of {entry['probed']} ({entry.get('steep', 0)} steep)"
                               for entry in record["log"])
            splits = sum(entry["split_slew"] for entry in record["log"]), sum(entry["split_load"] for entry in record["log"])
            lines.append(f"| {result['cell']} | {key} | {len(record['index_1'])} | {len(record['index_2'])} | {misses} | "
                         f"{splits[0]}, {splits[1]} |")
    left = [(result["cell"], key, cell) for result in results for key, record in result["states"].items()
            for cell in record.get("sign_change_misses", [])]
    if left:
        lines += ["", f"Cells left beyond {SPLIT_SHARE:g} of the bound after {MAX_LEVELS} levels, each across a sign change "
                  "of a class:", "", "| Cell | State | Slews (ns) | Loads (pF) | Share of the bound |", "|---|---|---|---|---|"]
        lines += [f"| {cell} | {key} | {entry['slews'][0]:.6g} to {entry['slews'][1]:.6g} | "
                  f"{entry['loads'][0]:.6g} to {entry['loads'][1]:.6g} | {entry['ratio']:.3g} |" for cell, key, entry in left]
    return "\n".join(lines) + "\n"
