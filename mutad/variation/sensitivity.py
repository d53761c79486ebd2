"""Per-transistor delay sensitivities by central differences of threshold shifts (eq. 3)."""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import bench, characterise, measure, rawfile, tables, waveforms
from ..cells import Cell, State
from ..currents import thermal_voltage
from ..grids import corner_axes, grid_file, read_grid
from ..kit import Corner, Kit
from ..ngspice import cpu_seconds, run_deck
from . import VariationError, chain, paths, shifts

STEP = 0.010
SUBSET = (0, -1, -1)
EDGES = chain.EDGES

# The DR-19 case: a large shift on the conducting nMOS of the nor3_1 fall, run wherever that arc runs
LARGE_SHIFTS = (("sg13g2_nor3_1", "A__B0_C0", "fall", "XN0", 0.100),)


@dataclass(frozen=True)
class Target:
    """One output edge of one state at one slew and load; label is "chain" or the subset's place."""

    state: str
    label: str
    edge: str
    slew: float
    load: float


@dataclass
class Run:
    target: Target
    shifts: dict[str, float]
    point: bench.Point
    edge: int
    alters: list[str] = field(default_factory=list)

    @property
    def label(self) -> str:
        moved = " ".join(f"{name}{value * 1e3:+g}mV" for name, value in self.shifts.items()) or "nominal"
        return f"{self.target.state} {self.target.label} {self.target.edge} {moved}"


def subset_places(count: int) -> list[int]:
    """First, middle and last index of a base axis."""
    if count < 3:
        raise VariationError(f"a base axis of {count} points has no 3 by 3 subset")
    return [0, count // 2, count - 1]


def input_edge(state: State, output_edge: str) -> int:
    """The bench's input edge (0 rising, 1 falling) that makes this output edge."""
    rising = output_edge == "rise"
    if state.sense == "positive_unate":
        return 0 if rising else 1
    if state.sense == "negative_unate":
        return 1 if rising else 0
    raise VariationError(f"state {state.key} has sense {state.sense!r}")


def slowdown(vector: dict[str, float], temp: float) -> float:
    """An upper bound on the slowdown that a shift vector causes: the drain current of the most
    raised device falls by exp(shift / vT) at most, which is its weak-inversion limit."""
    raised = max([0.0, *vector.values()])
    return math.exp(raised / thermal_voltage(temp))


def shifted_devices(cell: Cell) -> list[tuple[str, str]]:
    found = [(device.name, device.model) for device in cell.netlist.devices if device.model in shifts.DEVICE_TYPES]
    if not found:
        raise VariationError(f"{cell.name} has no {' or '.join(shifts.DEVICE_TYPES)} to shift")
    return found


def targets(state: State, point: chain.ChainPoint, axes) -> list[Target]:
    found = [Target(state.key, "chain", edge, point.slews[edge], point.load) for edge in EDGES]
    slews, loads = subset_places(len(axes.slews)), subset_places(len(axes.loads))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for edge in EDGES:
                found.append(Target(state.key, f"slew{i}_load{j}", edge, axes.slews[slew], axes.loads[load]))
    return found


def vectors(devices: list[tuple[str, str]]) -> list[dict[str, float]]:
    """Nominal, then each device raised and lowered by the step."""
    found = [{}]
    for name, _ in devices:
        found += [{name: STEP}, {name: -STEP}]
    return found


# Decks

def with_alters(runs: list[Run], cell: Cell, devices: list[tuple[str, str]], signs: dict[str, int]) -> list[Run]:
    """Each run sets its side inputs and load, and alters delvto only where its vector differs from
    the run before. A new process starts from the kit's delvto of zero."""
    models = dict(devices)
    current = {name: 0.0 for name in models}
    for run in runs:
        unknown = set(run.shifts) - set(models)
        if unknown:
            raise VariationError(f"{cell.name}: shift on unknown devices {sorted(unknown)}")
        lines = [f"alter @V{pin}[pwl] = [ {wave} ]" for pin, wave in run.point.sides.items()]
        lines.append(f"alter Cload = {run.point.load:.6e}")
        for name, model in devices:
            wanted = run.shifts.get(name, 0.0)
            if wanted != current[name]:
                lines.append(shifts.alter_line(f"xdut.{name}", model, wanted, signs))
                current[name] = wanted
        run.alters = lines
    return runs


def simulate(kit: Kit, corner: Corner, cell: Cell, runs: list[Run], devices, signs, run_dir: Path, name: str,
             limits: dict, measure_with=None) -> tuple[list, int]:
    """The runs in one process, each measured by measure_with (measure_run unless given)."""
    measure_with = measure_with or measure_run
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck = run_dir / f"{name}.sp"
    with_alters(runs, cell, devices, signs)
    deck.write_text(bench.environment().get_template("shift.sp.j2").render(
        corner=corner, cell=cell, runs=runs, raw=raw.name, kind=name, cell_spice=kit.cell_spice.name,
        reltol=bench.RELTOL))
    used = run_deck(kit, deck, aborts_checked=True)
    try:
        plots = rawfile.read_raw(raw)
    except (OSError, rawfile.RawFileError) as problem:
        raise VariationError(f"{cell.name} {name}: cannot read the shifted runs ({problem})") from None
    if len(plots) != len(runs):
        raise VariationError(f"{cell.name} {name}: raw file holds {len(plots)} transients for {len(runs)} runs")
    return [measure_with(run, plot, cell, limits) for run, plot in zip(runs, plots)], used.model_loads


def measure_run(run: Run, plot: rawfile.Plot, cell: Cell, limits: dict) -> measure.Edge | None:
    point, edge = run.point, run.edge
    if plot["time"][-1] < point.window(edge):
        return None
    pin = point.state.pin.lower()
    found = measure.measure_edge(plot["time"], plot[f"v({pin})"], plot[f"v({cell.output.lower()})"],
                                 plot[f"i(v{pin})"], point.vdd, 0.0, point.window(edge), edge == 0,
                                 point.output_rising(edge), limits, input_time=point.input_time(edge, limits["input"]))
    return found if found.settled else None


def run_all(kit, corner, cell, runs, devices, signs, run_dir, limits, measure_with=None, keep_unsettled=False):
    """Retries as in characterisation. A run that never settles fails its arc with its vector: here,
    or with keep_unsettled in the caller, which gets None for it."""
    results, loads, retried, missing = characterise.retry_unsettled(
        lambda items, suffix: simulate(kit, corner, cell, items, devices, signs, run_dir, "shifted" + suffix, limits,
                                       measure_with),
        runs, lambda run, factor: Run(run.target, run.shifts, bench.stretched(run.point, factor), run.edge))
    if missing and not keep_unsettled:
        raise VariationError(f"{cell.name} {corner.name}: {runs[missing[0]].label} and {len(missing) - 1} more runs "
                             f"did not settle after {bench.RETRIES} retries")
    return results, loads, retried


# Figures

def central_differences(found: dict, devices) -> dict[str, float]:
    return {name: (found[name]["plus"] - found[name]["minus"]) / (2 * STEP) for name, _ in devices}


def interpolated(subset: dict[tuple[int, int], float], slews, loads, slew: float, load: float,
                 logarithmic: bool = True) -> float:
    """Bilinear over the 3 by 3 subset, in log slew and log load or in slew and load."""
    grid = [[subset[(i, j)] for j in range(3)] for i in range(3)]
    if logarithmic:
        return tables.bilinear(np.log(slews), np.log(loads), grid, math.log(slew), math.log(load))
    return tables.bilinear(slews, loads, grid, slew, load)


def difference_pct(guess: float, direct: float) -> float:
    return 100 * (guess - direct) / abs(direct) if direct else float("inf")


def judge_signs(figures: dict[str, dict], conducting) -> tuple[list[str], list[str]]:
    """Misses of the sign rule at the chain point, and figures of conducting devices elsewhere that
    are not positive. The rule holds the k_i of eq. 3, which belong to the chain point. At the
    subset's corners a parallel device on the path can set an inner node's charge before the edge
    more than it drives the edge, so its k there is only reported."""
    if "chain" not in figures:
        raise VariationError("no figures at the chain point")
    misses, exceptions = [], []
    for label, point in figures.items():
        found = [f"{label}: {miss}" for miss in paths.sign_misses(point["k"], conducting)]
        (misses if label == "chain" else exceptions).extend(found)
    return misses, exceptions


def sensitivities(kit: Kit, corner: Corner, result: dict, signs: dict[str, int], run_dir: Path,
                  states: list[str] | None = None, *, drive: waveforms.DriverWaveforms) -> dict:
    started = cpu_seconds()
    header = kit.header()
    limits = characterise.thresholds(header)
    cell = characterise.cell_from_result(kit, result)
    chosen = [state for state in cell.states if states is None or state.key in states]
    if states is not None and len(chosen) != len(set(states)):
        missing = sorted(set(states) - {state.key for state in cell.states})
        raise VariationError(f"{cell.name} has no states {missing}")
    axes = corner_axes(grid_file(corner.name), header, kit.ships_tables(corner))
    grids = read_grid(grid_file(corner.name), cell.name, [state.key for state in cell.states], header, axes,
                      corner.name == kit.header_corner)
    devices = shifted_devices(cell)
    slews = [axes.slews[i] for i in subset_places(len(axes.slews))]
    loads = [axes.loads[j] for j in subset_places(len(axes.loads))]

    # Runs of every state, one process
    points, runs = {}, []
    for state in chosen:
        record = result["states"][state.key]
        load = chain.chain_load(result, state.key)
        points[state.key] = chain.chain_point(record, load, f"{cell.name} {corner.name} {state.key}")
        estimates = grids[state.key].estimates
        if estimates is None:
            raise VariationError(f"{cell.name} {corner.name} {state.key}: no committed window estimates")
        for target in targets(state, points[state.key], axes):
            base = bench.make_point(state, target.slew, target.load, corner, header.slew_band, estimates,
                                    pace=axes.scale, drive=drive)
            edge = input_edge(state, target.edge)
            for vector in vectors(devices):
                runs.append(Run(target, vector, bench.stretched(base, slowdown(vector, corner.temp)), edge))
        for name, key, edge_name, device, shift in LARGE_SHIFTS:
            if name == cell.name and key == state.key:
                target = Target(key, "large", edge_name, points[key].slews[edge_name], points[key].load)
                base = bench.make_point(state, target.slew, target.load, corner, header.slew_band, estimates,
                                        pace=axes.scale, drive=drive)
                # Its nominal run is the chain point's own
                vector = {device: shift}
                runs.append(Run(target, vector, bench.stretched(base, slowdown(vector, corner.temp)),
                                input_edge(state, edge_name)))
    results, model_loads, retried = run_all(kit, corner, cell, runs, devices, signs, run_dir, limits)

    # Delays by target and vector
    delays: dict[Target, dict] = {}
    large = []
    for run, found in zip(runs, results):
        if run.target.label == "large":
            large.append((run, found.delay))
            continue
        slot = delays.setdefault(run.target, {})
        if not run.shifts:
            slot["nominal"] = (found.delay, found.slew)
            continue
        (device, shift), = run.shifts.items()
        slot.setdefault(device, {})["plus" if shift > 0 else "minus"] = found.delay

    record = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "signs": signs,
              "step": STEP, "subset": {"slews": slews, "loads": loads}, "states": {}, "large": [],
              "runs": len(runs), "retries": retried, "model_loads": model_loads}
    misses = []
    for state in chosen:
        point = points[state.key]
        entry = {"pin": state.pin, "sense": state.sense, "side": state.side, "chain": point.record(), "edges": {}}
        for edge in EDGES:
            conducting = paths.conducting_devices(cell.netlist, paths.final_inputs(state, edge == "rise"),
                                                  cell.output, edge == "rise")
            figures = {}
            for target, slot in delays.items():
                if target.state != state.key or target.edge != edge:
                    continue
                k = central_differences(slot, devices)
                figures[target.label] = {"slew": target.slew, "load": target.load, "delay": slot["nominal"][0],
                                         "transition": slot["nominal"][1], "k": k,
                                         "plus": {name: slot[name]["plus"] for name, _ in devices},
                                         "minus": {name: slot[name]["minus"] for name, _ in devices}}
            sign_misses, exceptions = judge_signs(figures, conducting)
            direct = figures["chain"]
            subset_k = {name: {(i, j): figures[f"slew{i}_load{j}"]["k"][name] for i in range(3) for j in range(3)}
                        for name, _ in devices}
            comparison = {}
            for name, _ in devices:
                guess = interpolated(subset_k[name], slews, loads, direct["slew"], direct["load"])
                linear = interpolated(subset_k[name], slews, loads, direct["slew"], direct["load"], False)
                comparison[name] = {"direct": direct["k"][name], "interpolated": guess, "linear": linear,
                                    "difference_pct": difference_pct(guess, direct["k"][name]),
                                    "linear_difference_pct": difference_pct(linear, direct["k"][name])}
            entry["edges"][edge] = {
                "conducting": sorted(conducting), "points": figures,
                "relative_k": {name: direct["k"][name] / direct["delay"] for name, _ in devices},
                "interpolation": comparison, "sign_misses": sign_misses, "subset_exceptions": exceptions}
            misses += [f"{cell.name} {corner.name} {state.key} {edge} {miss}" for miss in sign_misses]
        record["states"][state.key] = entry

    for run, shifted in large:
        target = run.target
        (device, shift), = run.shifts.items()
        nominal = delays[dataclasses.replace(target, label="chain")]["nominal"][0]
        record["large"].append({"state": target.state, "edge": target.edge, "device": device, "shift": shift,
                                "slew": target.slew, "load": target.load, "nominal": nominal, "shifted": shifted,
                                "slowdown": shifted / nominal})
    record["sign_misses"] = misses
    record["passed"] = not misses
    record["cpu_seconds"] = characterise.spent(started)
    return record
