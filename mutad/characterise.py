"""Truth table, grid points and unseen points of one cell at one corner."""

from __future__ import annotations

from . import MutadError

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, cells, measure, rawfile, waveforms
from .grids import Axes, corner_axes, read_grid
from .kit import Corner, Header, Kit
from .ngspice import cpu_seconds, run_deck

ARC_CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CharacteriseError(MutadError):
    pass


def truth_table(kit: Kit, corner: Corner, cell_name: str, run_dir: Path) -> tuple[cells.Cell, int]:
    netlist = cells.parse_subckt(kit.subckt(cell_name))
    inputs, outputs = cells.pin_directions(netlist)
    vectors = cells.vectors(inputs)
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / "truth.raw"
    raw.unlink(missing_ok=True)
    deck = run_dir / "truth.sp"
    deck.write_text(bench.render_truth_deck(kit, corner, cell_name, netlist.ports, inputs, outputs[0],
                                            vectors, raw.name))
    run = run_deck(kit, deck)
    plots = rawfile.read_raw(raw)
    if len(plots) != len(vectors):
        raise CharacteriseError(f"{cell_name}: truth table wrote {len(plots)} of {len(vectors)} operating points")
    levels = {}
    for vector, plot in zip(vectors, plots):
        levels[tuple(vector[pin] for pin in inputs)] = float(plot[f"v({outputs[0].lower()})"][0])
    return cells.build_cell(cell_name, netlist, levels, corner.vdd), run.model_loads


def thresholds(header: Header) -> dict[str, float]:
    same = [
        ("input_threshold_pct_rise", "input_threshold_pct_fall"),
        ("output_threshold_pct_rise", "output_threshold_pct_fall"),
    ]
    for rise, fall in same:
        if getattr(header, rise) != getattr(header, fall):
            raise CharacteriseError(f"{rise} and {fall} differ; not supported")
    return {
        "input": header.input_threshold_pct_rise / 100,
        "output": header.output_threshold_pct_rise / 100,
        "slew_lower": header.slew_lower_threshold_pct_rise / 100,
        "slew_upper": header.slew_upper_threshold_pct_rise / 100,
        "derate": header.slew_derate_from_library,
    }


@dataclass
class PointResult:
    """Delays and slews of both output edges, and the switching pin's capacitance for each input edge:
    the charge to the input's delay threshold over the voltage step to it, and the charge over the
    whole swing, which also holds the Miller charge, for the reports."""

    rise_delay: float
    fall_delay: float
    rise_slew: float
    fall_slew: float
    glitch: bool
    rise_capacitance: float
    fall_capacitance: float
    rise_swing_capacitance: float
    fall_swing_capacitance: float


def simulate_points(kit: Kit, corner: Corner, cell: cells.Cell, points: list[bench.Point], run_dir: Path,
                    name: str, limits: dict[str, float]) -> tuple[list[PointResult | None], int]:
    """Runs the points in one ngspice process. Unsettled or aborted points come back as None."""
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(bench.render_char_deck(kit, corner, cell, points, raw.name, name))
    run = run_deck(kit, deck, aborts_checked=True)
    plots = rawfile.read_raw(raw)
    if len(plots) != 2 * len(points):
        raise CharacteriseError(f"{cell.name} {name}: raw file holds {len(plots)} transients for {len(points)} points, "
                                "two each")
    results: list[PointResult | None] = []
    for index, point in enumerate(points):
        pair = plots[2 * index:2 * index + 2]
        if any(plot["time"][-1] < point.window(edge) for edge, plot in enumerate(pair)):
            # ngspice 45 sometimes aborts with a tiny step where the cap falls awkwardly against the
            # source's breakpoints. A longer window moves them, so the point goes to the retry run
            results.append(None)
            continue
        results.append(measure_point(point, pair, cell, limits))
    return results, run.model_loads


def capacitance(charge: float, input_rising: bool, travelled: float, vdd: float) -> float:
    """Charge delivered while the input travels a share of its swing, over the voltage step. A
    falling input delivers negative charge over a negative step."""
    return charge / (travelled * vdd if input_rising else -travelled * vdd)


def measure_point(point: bench.Point, pair: list[rawfile.Plot], cell: cells.Cell, limits) -> PointResult | None:
    """Both input edges of a point, each from its own transient: rising input first."""
    pin = point.state.pin.lower()
    edges = {}
    for edge, plot in enumerate(pair):
        input_rising = edge == 0
        output_rising = point.output_rising(edge)
        try:
            current = plot[f"i(v{pin})"]
        except KeyError as problem:
            raise CharacteriseError(f"{cell.name} {point.state.key}: no input current to measure the pin's charge "
                                    f"({problem.args[0]})") from None
        measured = measure.measure_edge(plot["time"], plot[f"v({pin})"], plot[f"v({cell.output.lower()})"], current,
                                        point.vdd, 0.0, point.window(edge), input_rising, output_rising, limits,
                                        input_time=point.input_time(edge, limits["input"]))
        if not measured.settled:
            return None
        edges[output_rising] = (measured, input_rising)
    rise, fall = edges[True][0], edges[False][0]
    loads = {}
    for measured, input_rising in edges.values():
        name = "rise" if input_rising else "fall"
        travelled = limits["input"] if input_rising else 1 - limits["input"]
        loads[name] = capacitance(measured.charge, input_rising, travelled, point.vdd)
        loads[f"{name}_swing"] = capacitance(measured.swing_charge, input_rising, 1.0, point.vdd)
    for name, value in loads.items():
        if not value > 0:
            raise CharacteriseError(
                f"{cell.name} {point.state.key} slew {point.slew:.4g} s load {point.load:.4g} F: {name.replace('_', ' ')} "
                f"input charge gives {value:.4g} F, not a positive capacitance")
    return PointResult(rise.delay, fall.delay, rise.slew, fall.slew, rise.glitch or fall.glitch,
                       loads["rise"], loads["fall"], loads["rise_swing"], loads["fall_swing"])


def retry_unsettled(simulate, items: list, stretch) -> tuple[list, dict[str, int], int, list[int]]:
    """simulate(items, suffix) runs items in one process and gives None for each unsettled or aborted
    one. Those run again together in a further process, each time with a window RETRY_STRETCH times
    longer (stretch(item, factor)), at most RETRIES times, and every retried item is counted. Returns
    the results, the model loads, the retry count and the indices that never settled."""
    results, loads = simulate(items, "")
    retries = 0
    retry_loads = 0
    for attempt in range(1, bench.RETRIES + 1):
        missing = [index for index, result in enumerate(results) if result is None]
        if not missing:
            break
        factor = bench.RETRY_STRETCH ** attempt
        again, used = simulate([stretch(items[i], factor) for i in missing], f"_retry{attempt}")
        retries += len(missing)
        retry_loads += used
        for index, result in zip(missing, again):
            results[index] = result
    missing = [index for index, result in enumerate(results) if result is None]
    return results, {"main": loads, "retry": retry_loads}, retries, missing


def run_with_retry(kit, corner, cell, points, run_dir, name, limits):
    results, loads, retries, missing = retry_unsettled(
        lambda items, suffix: simulate_points(kit, corner, cell, items, run_dir, name + suffix, limits),
        points, bench.stretched)
    if missing:
        point = points[missing[0]]
        raise CharacteriseError(
            f"{cell.name} {point.state.key} slew {point.slew:.4g} s load {point.load:.4g} F and "
            f"{len(missing) - 1} more points not settled or aborted after {bench.RETRIES} retries, the last with "
            f"a window {bench.RETRY_STRETCH ** bench.RETRIES:g} times longer")
    return results, loads, retries


def characterise(kit: Kit, corner: Corner, cell_name: str, run_dir: Path, grid_path: Path,
                 drive: waveforms.DriverWaveforms) -> dict:
    started = cpu_seconds()
    header = kit.header()
    limits = thresholds(header)
    cell, truth_loads = truth_table(kit, corner, cell_name, run_dir)
    axes = corner_axes(grid_path, header, kit.ships_tables(corner))
    grids = read_grid(grid_path, cell.name, [state.key for state in cell.states], header, axes,
                      corner.name == kit.header_corner)
    points = [bench.make_point(state, slew, load, corner, header.slew_band, grids[state.key].estimates,
                               pace=axes.scale, drive=drive)
              for state in cell.states for slew in grids[state.key].slews for load in grids[state.key].loads]
    results, loads_used, retries = run_with_retry(kit, corner, cell, points, run_dir, "grid", limits)
    states = {}
    start = 0
    for state in cell.states:
        slews, loads = grids[state.key].slews, grids[state.key].loads
        shape = (len(slews), len(loads))
        chunk = results[start:start + len(slews) * len(loads)]
        start += len(chunk)
        table = {
            "cell_rise": np.array([r.rise_delay for r in chunk]).reshape(shape),
            "cell_fall": np.array([r.fall_delay for r in chunk]).reshape(shape),
            "rise_transition": np.array([r.rise_slew for r in chunk]).reshape(shape),
            "fall_transition": np.array([r.fall_slew for r in chunk]).reshape(shape),
        }
        middle = chunk[capacitance_point(slews, loads, axes)]
        states[state.key] = {
            "pin": state.pin, "sense": state.sense, "side": state.side,
            "when": state.when, "sdf_cond": state.sdf_cond,
            "index_1": list(slews), "index_2": list(loads),
            "tables": {name: values.tolist() for name, values in table.items()},
            "glitches": int(sum(r.glitch for r in chunk)),
            "rise_capacitance": middle.rise_capacitance, "fall_capacitance": middle.fall_capacitance,
            "rise_swing_capacitance": middle.rise_swing_capacitance,
            "fall_swing_capacitance": middle.fall_swing_capacitance,
            "capacitance_spread": capacitance_spread(chunk, slews, loads),
        }
    return {
        "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "inputs": cell.inputs, "output": cell.output, "function": cell.function,
        "slew_scale": axes.scale, "states": states, "points": len(points), "retries": retries,
        "model_loads": {"truth": truth_loads, "grid": loads_used["main"], "retry": loads_used["retry"]},
        "cpu_seconds": spent(started),
    }


def spent(started: dict[str, float]) -> dict[str, float]:
    now = cpu_seconds()
    return {name: round(now[name] - started[name], 2) for name in now}


def capacitance_spread(chunk: list[PointResult], slews: list[float], loads: list[float]) -> dict:
    """Least and greatest capacitance of each input edge over a state's grid, with where they lie."""
    spread = {}
    for edge in ("rise", "fall"):
        values = [getattr(result, f"{edge}_capacitance") for result in chunk]
        low, high = int(np.argmin(values)), int(np.argmax(values))
        spread[edge] = {
            "low": values[low], "low_slew": slews[low // len(loads)], "low_load": loads[low % len(loads)],
            "high": values[high], "high_slew": slews[high // len(loads)], "high_load": loads[high % len(loads)],
        }
    return spread


def capacitance_point(slews: list[float], loads: list[float], axes: Axes) -> int:
    """Flat index of the middle point of the corner's base grid, which refinement never removes."""
    base_slews, base_loads = axes.slews, axes.loads
    slew = base_slews[len(base_slews) // 2]
    load = base_loads[len(base_loads) // 2]
    i = int(np.argmin(np.abs(np.array(slews) - slew)))
    j = int(np.argmin(np.abs(np.array(loads) - load)))
    if abs(slews[i] - slew) > 1e-6 * slew or abs(loads[j] - load) > 1e-6 * load:
        raise CharacteriseError("the grid lacks the header's middle point, where pin capacitance is taken")
    return i * len(loads) + j


def cell_from_result(kit: Kit, result: dict) -> cells.Cell:
    netlist = cells.parse_subckt(kit.subckt(result["cell"]))
    cell = cells.Cell(result["cell"], result["inputs"], result["output"], result["function"], {}, netlist)
    cell.states = [cells.State(record["pin"], record["sense"], record["side"]) for record in result["states"].values()]
    if [state.key for state in cell.states] != list(result["states"]):
        raise CharacteriseError(f"{cell.name}: state records do not match their keys")
    return cell


def save(result: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))


def load(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise CharacteriseError(f"cannot read result {path}: {problem}") from None


def held_points(path: Path, cell: str, corner: str, header) -> list[tuple[str, float, float]]:
    """The points of a held-points file for one cell and corner: (state, slew, load) in SI units."""
    import tomllib

    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as problem:
        raise CharacteriseError(f"held points {path}: {problem.strerror or problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise CharacteriseError(f"held points {path}: {problem}") from None
    points = data.get("point", [])
    if not isinstance(points, list):
        raise CharacteriseError(f"held points {path}: point must be an array of tables")
    found = []
    for index, entry in enumerate(points):
        try:
            names = [entry[key] for key in ("cell", "corner", "state")]
            values = [entry[key] for key in ("slew_ns", "load_pf")]
        except (KeyError, TypeError) as problem:
            raise CharacteriseError(f"held points {path}: point {index} lacks {problem}") from None
        if not all(isinstance(name, str) for name in names):
            raise CharacteriseError(f"held points {path}: point {index} needs names for cell, corner and state")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   and value > 0 for value in values):
            raise CharacteriseError(f"held points {path}: point {index} needs a positive finite slew and load")
        if names[0] == cell and names[1] == corner:
            found.append((names[2], values[0] * 1e-9, values[1] * 1e-12))
    return found


def unseen(kit: Kit, corner: Corner, result: dict, run_dir: Path, grid_path: Path,
           drive: waveforms.DriverWaveforms, held: list[tuple[str, float, float]] = ()) -> dict:
    """Simulates the unseen points of every state in their own run and compares them with lookup."""
    from . import tables

    started = cpu_seconds()
    header = kit.header()
    limits = thresholds(header)
    cell = cell_from_result(kit, result)
    by_key = {state.key: state for state in cell.states}
    axes = corner_axes(grid_path, header, kit.ships_tables(corner))
    grids = read_grid(grid_path, cell.name, list(by_key), header, axes, corner.name == kit.header_corner)
    points = []
    for key, record in result["states"].items():
        rng = np.random.default_rng(tables.state_seed(cell.name, corner.name, key))
        for slew, load in tables.unseen_points(record["index_1"], record["index_2"], rng):
            points.append(bench.make_point(by_key[key], slew, load, corner, header.slew_band,
                                           grids[key].estimates, tag="unseen", pace=axes.scale, drive=drive))
    for key, slew, load in held:
        if key not in by_key:
            raise CharacteriseError(f"{cell.name} has no state {key} for a held point")
        points.append(bench.make_point(by_key[key], slew, load, corner, header.slew_band, grids[key].estimates,
                                       tag="held", pace=axes.scale, drive=drive))
    results, loads_used, retries = run_with_retry(kit, corner, cell, points, run_dir, "unseen", limits)
    worst = {name: tables.Worst(name) for name in ARC_CLASSES}
    rows = []
    for point, measured in zip(points, results):
        record = result["states"][point.state.key]
        simulated = {"cell_rise": measured.rise_delay, "cell_fall": measured.fall_delay,
                     "rise_transition": measured.rise_slew, "fall_transition": measured.fall_slew}
        for name in ARC_CLASSES:
            looked_up = tables.bilinear(record["index_1"], record["index_2"], record["tables"][name],
                                        point.slew, point.load)
            ratio = tables.bound_ratio(looked_up, simulated[name])
            where = (f"{point.state.key} slew {point.slew * 1e9:.4f} ns load {point.load * 1e12:.4f} pF"
                     + (" (held point)" if point.tag == "held" else ""))
            worst[name].offer(ratio, looked_up, simulated[name], where)
            rows.append({"state": point.state.key, "class": name, "slew": point.slew, "load": point.load,
                         "held": point.tag == "held",
                         "table": looked_up, "ngspice": simulated[name], "ratio": ratio})
    return {
        "cell": cell.name, "corner": corner.name, "points": len(points), "held": len(held), "retries": retries,
        "model_loads": {"unseen": loads_used["main"], "retry": loads_used["retry"]},
        "worst": {name: vars(w) for name, w in worst.items()},
        "passed": all(w.passed for w in worst.values()),
        "cpu_seconds": spent(started),
        "rows": rows,
    }
