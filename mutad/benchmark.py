"""Benchmark of the bench: one process per cell against one per point, and the step cap's error."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MutadError, bench, tables
from .characterise import ARC_CLASSES, simulate_points, thresholds, truth_table
from .grids import corner_axes, read_grid
from .kit import Corner, Kit
from .ngspice import cpu_seconds

# Cells, states and counts of the fixed points. Each cell's list opens with the points where a
# coarse cap once missed: a221oi_1 C1 at a slow slew and light load, and mux2_1 S, whose fast
# inner stage ends up driving a heavy load
CELLS = {
    "sg13g2_inv_1": (None, 40, []),
    "sg13g2_a221oi_1": (("A1__A21_B10_B20_C10", "A2__A11_B11_B20_C10", "B1__A10_A21_B21_C10", "B2__A11_A20_B11_C10",
                         "C1__A10_A20_B10_B20", "C1__A11_A20_B11_B20"), 20,
                        [("C1__A10_A20_B10_B20", 1.73e-9, 1e-15), ("C1__A11_A20_B11_B20", 1.263e-9, 1e-15)]),
    "sg13g2_mux2_1": (("S__A00_A11", "S__A01_A10", "A0__A10_S0", "A0__A11_S0"), 20,
                      [("S__A01_A10", 0.0186e-9, 108e-15)]),
}
# The slow end of every other corner of the supply sweep: points drawn uniform in log slew and
# log load over the last interval of the corner's base slews and the whole load axis, where a delay
# can be small against its output transition, and fixed points where the production cap once missed:
# inv_1 A at 0.30 V at the table point 8,570 ns and 1.175 fF, where cell_rise sits 2.5 ns from
# zero under an output transition of 1.2 us
SLOW_END = {
    "sg13g2_inv_1": (None, 12, []),
    "sg13g2_a221oi_1": (("A1__A21_B10_B20_C10", "C1__A10_A20_B10_B20", "C1__A11_A20_B11_B20"), 9, []),
    "sg13g2_mux2_1": (("S__A00_A11", "S__A01_A10", "A0__A10_S0"), 9, []),
}
SLOW_FIXED = {"sg13g2_inv_1": {"typ_0p30V_25C": [("A", 8570e-9, 1.175e-15)]}}
SEED = 20261220
FINER = 10
# A tenth of the specification's bound: the production cap must keep every point this close
# to a run with a ten times smaller cap
STEP_SHARE = 0.1
SAME_SHARE = 0.01


class BenchError(MutadError):
    pass


@dataclass
class Timed:
    results: list
    cpu: float


def draw(slews: list[float], loads: list[float], count: int, rng: np.random.Generator) -> list[tuple[float, float]]:
    """The grid's four corners, then points uniform in log slew and log load."""
    corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
    low, high = np.log([slews[0], loads[0]]), np.log([slews[-1], loads[-1]])
    inner = [tuple(float(v) for v in np.exp(rng.uniform(low, high))) for _ in range(count - len(corners))]
    return corners + inner


def bench_points(kit: Kit, corner: Corner, run_dir: Path, grid_path: Path, drive) -> dict[str, tuple]:
    """Per cell: the cell and its points, sized by the committed estimates. At the nominal corner
    the points span the whole grid; at any other corner they lie at its slow end."""
    header = kit.header()
    nominal = corner.name == kit.header_corner
    if not nominal and kit.ships_tables(corner):
        raise BenchError(f"the bench runs at {kit.header_corner} and at the scaled corners of the sweep, "
                         f"not at {corner.name}")
    axes = corner_axes(grid_path, header, kit.ships_tables(corner))
    rng = np.random.default_rng(SEED)
    chosen = {}
    for name, (states, count, fixed) in (CELLS if nominal else SLOW_END).items():
        cell, _ = truth_table(kit, corner, name, run_dir / name)
        by_key = {state.key: state for state in cell.states}
        keys = list(states or by_key)
        missing = [key for key in keys if key not in by_key]
        if missing:
            raise BenchError(f"{name} has no states {missing}")
        grids = read_grid(grid_path, name, list(by_key), header, axes, nominal)
        if any(grid.estimates is None for grid in grids.values()):
            raise BenchError(f"{grid_path} holds no estimates for {name}; run mutad refine first")
        wanted = list(fixed) + ([] if nominal else list(SLOW_FIXED.get(name, {}).get(corner.name, [])))
        base = grids[keys[0]]
        slews = base.slews if nominal else slow_end(base.estimates.slews)
        for index, (slew, load) in enumerate(draw(slews, base.loads, count - len(fixed), rng)):
            wanted.append((keys[index % len(keys)], slew, load))
        points = [bench.make_point(by_key[key], slew, load, corner, header.slew_band, grids[key].estimates,
                                   tag="bench", pace=axes.scale, drive=drive) for key, slew, load in wanted]
        chosen[name] = (cell, points, grids)
    return chosen


def slow_end(base_slews) -> list[float]:
    """The last interval of a corner's base slews."""
    if len(base_slews) < 2:
        raise BenchError(f"a slow end needs two base slews, not {list(base_slews)}")
    return [float(base_slews[-2]), float(base_slews[-1])]


def timed(kit, corner, cell, points, run_dir, name, limits) -> Timed:
    before = cpu_seconds()["ngspice"]
    results, _ = simulate_points(kit, corner, cell, points, run_dir, name, limits)
    spent = cpu_seconds()["ngspice"] - before
    for point, result in zip(points, results):
        if result is None:
            raise BenchError(f"{cell.name} {point.state.key} slew {point.slew:.4g} s load {point.load:.4g} F "
                             f"did not settle in the {name} run")
    return Timed(results, spent)


def worst_share(points, results, reference) -> tuple[float, str]:
    worst, where = 0.0, ""
    for point, got, wanted in zip(points, results, reference):
        for name, field in zip(ARC_CLASSES, ("rise_delay", "fall_delay", "rise_slew", "fall_slew")):
            ratio = tables.bound_ratio(getattr(got, field), getattr(wanted, field))
            if ratio > worst:
                worst = ratio
                where = (f"{point.state.key} {name} at {point.slew * 1e9:.4f} ns, {point.load * 1e12:.4f} pF "
                         f"({(getattr(got, field) - getattr(wanted, field)) * 1e12:+.3f} ps)")
    return worst, where


def run_bench(kit: Kit, corner: Corner, run_dir: Path, grid_path: Path, drive) -> dict:
    """At the nominal corner the points run three ways: in one process, in one process each and
    with a smaller cap. At the slow end of another corner only the step cap is checked."""
    limits = thresholds(kit.header())
    nominal = corner.name == kit.header_corner
    rows = []
    for name, (cell, points, _) in bench_points(kit, corner, run_dir, grid_path, drive).items():
        folder = run_dir / name
        together = timed(kit, corner, cell, points, folder, "together", limits)
        finer = [bench.finer(point, FINER) for point in points]
        fine = timed(kit, corner, cell, finer, folder, "finer", limits)
        step, step_where = worst_share(points, together.results, fine.results)
        row = {"cell": name, "points": len(points), "together_cpu": together.cpu, "finer_cpu": fine.cpu,
               "step_share": step, "step_where": step_where}
        if nominal:
            alone_results, alone_cpu = [], 0.0
            for index, point in enumerate(points):
                single = timed(kit, corner, cell, [point], folder / "alone", f"point{index}", limits)
                alone_results += single.results
                alone_cpu += single.cpu
            same, same_where = worst_share(points, together.results, alone_results)
            row.update(alone_cpu=alone_cpu, same_share=same, same_where=same_where)
        rows.append(row)
    return {"corner": corner.name, "nominal": nominal, "rows": rows, "passed": judge(rows, nominal)}


def judge(rows: list[dict], nominal: bool = True) -> bool:
    """Every row within a tenth of the bound of the smaller cap, and at the nominal corner, where
    the points also ran one process each, both ways within SAME_SHARE of each other."""
    if not rows:
        raise BenchError("the bench ran no cell")
    missing = [row.get("cell", "?") for row in rows
               if "step_share" not in row or (nominal and "same_share" not in row)]
    if missing:
        raise BenchError(f"bench rows without their figures: {', '.join(missing)}")
    return all((not nominal or row["same_share"] <= SAME_SHARE) and row["step_share"] <= STEP_SHARE for row in rows)


def format_bench(result: dict, stamp: str) -> str:
    if not result["nominal"]:
        return format_slow_end(result, stamp)
    lines = [f"# Bench at {result['corner']}", "",
             f"Made by `make bench` on {stamp}. The same points run three ways: all points of a cell in one",
             "ngspice process (the production bench), one ngspice process per point, and all points again",
             f"with a step cap {FINER} times smaller. CPU seconds are those of the ngspice processes.", "",
             "| Cell | Points | CPU s a point, one process | CPU s a point, a process each | Ratio | "
             "Same delays (share of bound) | Smaller cap (share of bound) |",
             "|---|---|---|---|---|---|---|"]
    for row in result["rows"]:
        together = row["together_cpu"] / row["points"]
        alone = row["alone_cpu"] / row["points"]
        lines.append(f"| {row['cell']} | {row['points']} | {together:.4f} | {alone:.4f} | {alone / together:.2f} | "
                     f"{row['same_share']:.4f} | {row['step_share']:.3f} |")
    lines += ["", f"The production cap must keep every point within {STEP_SHARE:g} of the bound (5% or 2 ps) of the",
              f"smaller cap, and the two ways of running must agree within {SAME_SHARE:g} of it.", ""]
    return _ending(lines, result)


def format_slow_end(result: dict, stamp: str) -> str:
    lines = [f"# Bench at the slow end of {result['corner']}", "",
             f"Made by `make bench` on {stamp}. Points in the last interval of the corner's base slews run in",
             f"one ngspice process and again with a step cap {FINER} times smaller. CPU seconds are those of",
             "the ngspice processes. The comparison of one process per point runs at the nominal corner only.", "",
             "| Cell | Points | CPU s a point | CPU s a point, smaller cap | Smaller cap (share of bound) |",
             "|---|---|---|---|---|"]
    for row in result["rows"]:
        lines.append(f"| {row['cell']} | {row['points']} | {row['together_cpu'] / row['points']:.4f} | "
                     f"{row['finer_cpu'] / row['points']:.4f} | {row['step_share']:.3f} |")
    lines += ["", f"The production cap must keep every point within {STEP_SHARE:g} of the bound (5% or 2 ps) of the",
              "smaller cap.", ""]
    return _ending(lines, result)


def _ending(lines: list[str], result: dict) -> str:
    for row in result["rows"]:
        lines.append(f"- {row['cell']}: the worst smaller-cap difference is {row['step_where']}.")
    lines.append("")
    lines.append("Result: " + ("pass" if result["passed"] else "FAIL") + ".")
    return "\n".join(lines) + "\n"


def step_study(kit: Kit, corner: Corner, run_dir: Path, grid_path: Path, fractions: list[float], drive) -> dict:
    """Each step fraction against a ten times smaller cap on the bench's points, for choosing the
    production fraction."""
    header = kit.header()
    limits = thresholds(header)
    rows = []
    for name, (cell, points, grids) in bench_points(kit, corner, run_dir, grid_path, drive).items():
        for fraction in fractions:
            chosen = [bench.make_point(p.state, p.slew, p.load, corner, header.slew_band, grids[p.state.key].estimates,
                                       tag="study", step_fraction=fraction, pace=p.pace, drive=drive) for p in points]
            finer = [bench.finer(point, FINER) for point in chosen]
            coarse = timed(kit, corner, cell, chosen, run_dir / name, f"study{fraction:g}", limits)
            fine = timed(kit, corner, cell, finer, run_dir / name, f"study{fraction:g}_finer", limits)
            share, where = worst_share(chosen, coarse.results, fine.results)
            rows.append({"cell": name, "fraction": fraction, "cpu": coarse.cpu / len(points),
                         "share": share, "where": where})
    return {"corner": corner.name, "rows": rows}


def format_study(result: dict, stamp: str) -> str:
    lines = [f"# Step fraction at {result['corner']}", "",
             f"Made by `mutad bench --study` on {stamp}. Each fraction of the estimated full-swing output",
             f"transition is run on the bench's points and again with a cap {FINER} times smaller.", "",
             "| Cell | Fraction | CPU s a point | Worst share of bound | Where |", "|---|---|---|---|---|"]
    for row in result["rows"]:
        lines.append(f"| {row['cell']} | {row['fraction']:g} | {row['cpu']:.4f} | {row['share']:.3f} | {row['where']} |")
    return "\n".join(lines) + "\n"
