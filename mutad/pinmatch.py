"""Pin capacitance against a delay-matched lumped load (`mutad pin-match`)."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MutadError, bench, cells, measure, rawfile, waveforms
from .characterise import capacitance_point, run_with_retry, spent, thresholds, truth_table
from .grids import corner_axes, grid_file, read_grid
from .kit import Corner, Kit
from .ngspice import cpu_seconds, run_deck
from .variation.chaincheck import duration

BOUND = 0.02
# The secant stops when the two 50% crossings lie within this share of the driver's delay
MATCH_TOLERANCE = 1e-4
MAX_STEPS = 10
FIRST_STEP = 1.05
# Window after the input's 50% point and step cap, in units of the slew, as for the driver rows
SETTLE_SLEWS = 12.0
STEP_SLEWS = 1 / 200


class PinMatchError(MutadError):
    pass


@dataclass
class Run:
    edge: str
    wave: str
    rest: float
    lumped: float
    tmax: float
    tsim: float


def driver_loads(path: Path, slew: float) -> dict[str, float]:
    """Loads of the driver record's rise and fall rows at the slew: the rows that the generator made."""
    try:
        made = json.loads(Path(path).read_text())["made"]["rows"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as problem:
        raise PinMatchError(f"driver record {path} has no rows of its generator ({problem})") from None
    loads = {row["edge"]: row["load"] for row in made if abs(row["slew"] / slew - 1) < 1e-9}
    if set(loads) != {"rise", "fall"}:
        raise PinMatchError(f"driver record {path} has no rise and fall row at {slew:.4g} s")
    return loads


def dut_ports(cell: cells.Cell, state: cells.State) -> tuple[list[str], list[dict]]:
    """The cell's ports with the switching pin on net pin, the output on net out and each side input
    on a net of its own, tied by a DC source."""
    nets, sides = [], []
    for port in cell.netlist.ports:
        if port == state.pin:
            nets.append("pin")
        elif port == cell.output:
            nets.append("out")
        elif port in state.side:
            nets.append(f"side_{port}")
        else:
            nets.append(port)
    return nets, [{"name": f"V{pin}", "net": f"side_{pin}", "level": level} for pin, level in state.side.items()]


def crossing(plot: rawfile.Plot, net: str, rising: bool, level: float, stop: float) -> float:
    return measure.last_crossing(plot["time"], plot[f"v({net})"], level, rising, 0.0, stop).time


def match(kit: Kit, corner: Corner, cell_name: str, state_key: str, drive_path: Path, run_dir: Path) -> dict:
    """The state's capacitance at the middle base point by the bench's own rule, and the lumped load
    that gives a library inv_1 the same 50% delay as the real pin, for both input edges."""
    started = cpu_seconds()
    header = kit.header()
    limits = thresholds(header)
    drive = waveforms.read(drive_path, corner.name)
    cell, _ = truth_table(kit, corner, cell_name, run_dir)
    states = {state.key: state for state in cell.states}
    if state_key not in states:
        raise PinMatchError(f"{cell_name} has no state {state_key} (states: {', '.join(states)})")
    state = states[state_key]

    # The bench's middle point, as characterisation runs it
    path = grid_file(corner.name)
    axes = corner_axes(path, header, kit.ships_tables(corner))
    grid = read_grid(path, cell_name, list(states), header, axes, corner.name == kit.header_corner)[state_key]
    place = capacitance_point(list(grid.slews), list(grid.loads), axes)
    slew, load = grid.slews[place // len(grid.loads)], grid.loads[place % len(grid.loads)]
    point = bench.make_point(state, slew, load, corner, header.slew_band, grid.estimates, pace=axes.scale,
                             drive=drive)
    (bench_result,), _, _ = run_with_retry(kit, corner, cell, [point], run_dir, "middle", limits)
    rule = {"rise": bench_result.rise_capacitance, "fall": bench_result.fall_capacitance}
    swing = {"rise": bench_result.rise_swing_capacitance, "fall": bench_result.fall_swing_capacitance}

    # The driver's row at this slew, less the pin's own load, so the pin sees about the slew
    rows = driver_loads(drive_path, slew)
    edges = {}
    for name in ("rise", "fall"):
        rest = rows[name] - rule[name]
        if rest <= 0:
            raise PinMatchError(f"{cell_name} {state_key} {name}: the driver row's load {rows[name]:.4g} F is below "
                                f"the pin's {rule[name]:.4g} F")
        # The inverter's rising output follows its falling input
        shape = point.edges[1 if name == "rise" else 0]
        window = bench.LEAD_TIME - float(shape[0][0]) + float(shape[0][-1]) + SETTLE_SLEWS * slew
        edges[name] = {"wave": point.wave(1 if name == "rise" else 0), "rest": rest, "tsim": window,
                       "tmax": STEP_SLEWS * slew}

    driver_ports = {"real": inverter_ports(kit, "pin"), "lumped": inverter_ports(kit, "lumped")}
    ports, sides = dut_ports(cell, state)
    for source in sides:
        source["level"] = source["level"] * corner.vdd
    level = limits["output"] * corner.vdd

    def simulate(lumped: dict[str, float], tag: str) -> dict[str, dict[str, float]]:
        runs = [Run(name, edges[name]["wave"], edges[name]["rest"], lumped[name], edges[name]["tmax"],
                    edges[name]["tsim"]) for name in lumped]
        raw = run_dir / f"match_{tag}.raw"
        raw.unlink(missing_ok=True)
        deck = run_dir / f"match_{tag}.sp"
        deck.write_text(bench.environment().get_template("pinmatch.sp.j2").render(
            corner=corner, cell_name=cell_name, state_key=state_key, cell_spice=kit.cell_spice.name,
            reltol=bench.RELTOL, sides=sides, driver_ports=driver_ports, dut_ports=ports, load=load, runs=runs,
            raw=raw.name))
        run_deck(kit, deck)
        plots = rawfile.read_raw(raw)
        if len(plots) != len(runs):
            raise PinMatchError(f"{deck}: {len(plots)} transients for {len(runs)} runs")
        found = {}
        for run, plot in zip(runs, plots):
            rising = run.edge == "rise"
            real = crossing(plot, "pin", rising, level, run.tsim)
            lumped_at = crossing(plot, "lumped", rising, level, run.tsim)
            driver_in = crossing(plot, "in", not rising, level, run.tsim)
            low, high = (crossing(plot, "pin", rising, share * corner.vdd, run.tsim)
                         for share in (limits["slew_lower"], limits["slew_upper"]))
            found[run.edge] = {"delay": real - driver_in, "lumped_delay": lumped_at - driver_in,
                               "pin_slew": abs(high - low) / limits["derate"]}
        return found

    # Secant on the lumped load, both edges in each process
    history = {name: [] for name in edges}
    first = simulate({name: rule[name] for name in edges}, "0")
    second = simulate({name: FIRST_STEP * rule[name] for name in edges}, "1")
    for name in edges:
        history[name].append((rule[name], first[name]))
        history[name].append((FIRST_STEP * rule[name], second[name]))
    steps = 2
    while True:
        open_edges = [name for name in edges if not matched(history[name][-1][1])]
        if not open_edges:
            break
        if steps >= MAX_STEPS:
            raise PinMatchError(f"{cell_name} {state_key} at {corner.name}: the lumped load did not match the pin's "
                                f"delay after {MAX_STEPS} runs ({', '.join(open_edges)})")
        following = {name: secant(history[name]) for name in open_edges}
        found = simulate(following, str(steps))
        for name in open_edges:
            history[name].append((following[name], found[name]))
        steps += 1

    figures = {}
    for name in edges:
        lumped, last = history[name][-1]
        error = lumped / rule[name] - 1
        figures[name] = {"matched": lumped, "rule": rule[name], "swing": swing[name], "error": error,
                         "within": abs(error) <= BOUND, "delay": last["delay"], "pin_slew": last["pin_slew"],
                         "steps": len(history[name])}
    return {"cell": cell_name, "state": state_key, "corner": corner.name, "vdd": corner.vdd, "slew": slew,
            "load": load, "bound": BOUND, "edges": figures, "passed": all(f["within"] for f in figures.values()),
            "runs": steps, "cpu_seconds": spent(started)}


def matched(found: dict[str, float]) -> bool:
    return abs(found["lumped_delay"] - found["delay"]) <= MATCH_TOLERANCE * abs(found["delay"])


def secant(history: list[tuple[float, dict[str, float]]]) -> float:
    """The next lumped load from the last two (load, delays) pairs, where the lumped delay meets the
    real pin's."""
    (c0, f0), (c1, f1) = history[-2], history[-1]
    g0, g1 = f0["lumped_delay"] - f0["delay"], f1["lumped_delay"] - f1["delay"]
    if g1 == g0 or c1 == c0:
        raise PinMatchError(f"the lumped delay did not move between {c0:.4g} F and {c1:.4g} F")
    return c1 - g1 * (c1 - c0) / (g1 - g0)


def inverter_ports(kit: Kit, output: str) -> list[str]:
    netlist = cells.parse_subckt(kit.subckt("sg13g2_inv_1"))
    mapping = {"A": "in", "Y": output, "VDD": "VDD", "VSS": "VSS"}
    if sorted(netlist.ports) != sorted(mapping):
        raise PinMatchError(f"sg13g2_inv_1 has ports {netlist.ports}, not {sorted(mapping)}")
    return [mapping[port] for port in netlist.ports]


def failures(record: dict) -> list[str]:
    return [f"{record['cell']} {record['state']} at {record['corner']} {name} input: delay-matched "
            f"{figure['matched'] * 1e15:.3f} fF against {figure['rule'] * 1e15:.3f} fF from the charge to the 50% "
            f"crossing ({100 * figure['error']:+.2f}%), outside {100 * record['bound']:g}%"
            for name, figure in record["edges"].items() if not figure["within"]]


def format_record(record: dict) -> str:
    lines = [f"{record['cell']} {record['state']} at {record['corner']}, slew {record['slew'] * 1e9:.4g} ns and load "
             f"{record['load'] * 1e15:.4g} fF:", "",
             "| Pin input | Charge to 50% (fF) | Delay-matched (fF) | Error (%) | Whole swing (fF) | Driver delay "
             "| Slew at the pin | Runs |",
             "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for name, figure in record["edges"].items():
        lines.append(f"| {name} | {figure['rule'] * 1e15:.3f} | {figure['matched'] * 1e15:.3f} | "
                     f"{100 * figure['error']:+.2f} | {figure['swing'] * 1e15:.3f} | {duration(figure['delay'])} | "
                     f"{duration(figure['pin_slew'])} | {figure['steps']} |")
    return "\n".join(lines) + "\n"
