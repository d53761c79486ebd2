"""Lookups beyond the last slew index: which cells' output transitions at the last load pass it,
and the error of the extrapolated lookup at one such point against a direct ngspice run.

At the nominal corner the kit's slew axis stays, as the requirements ask, and some transitions
pass its last index (architecture, Tables and grids). A reader such as OpenSTA then extrapolates
linearly from the table's last interval. This is a listed figure, not a gate. At a sweep corner the
axis spans the library's own transitions, so the list should be empty there.
"""

from __future__ import annotations

import numpy as np

from . import MutadError, bench, tables, waveforms
from .characterise import ARC_CLASSES, cell_from_result, run_with_retry, spent, thresholds
from .grids import TRANSITIONS, corner_axes, read_grid
from .kit import Corner, Kit
from .ngspice import cpu_seconds

# The point is the transition itself, written to this many figures
POINT_DIGITS = 6


class ExtrapolationError(MutadError):
    pass


def lookup(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear lookup that extends the first and last interval of each axis linearly beyond the
    table, as OpenSTA extrapolates; inside the table it is plain bilinear interpolation."""
    if not (np.isfinite(x) and np.isfinite(y) and np.all(np.isfinite(np.asarray(values, float)))):
        raise ExtrapolationError("lookup of a point or table that is not finite")
    try:
        return tables.bilinear(index_1, index_2, values, x, y, extrapolate=True)
    except (tables.TableError, ValueError) as problem:
        raise ExtrapolationError(str(problem)) from None


def slowest_transition(result: dict, last_load: float) -> dict:
    """The cell's slowest output transition at the last load: state, class and value."""
    best = None
    for key, record in result["states"].items():
        try:
            loads = [float(value) for value in record["index_2"]]
            columns = {name: [float(row[-1]) for row in record["tables"][name]] for name in TRANSITIONS}
        except (KeyError, TypeError, ValueError, IndexError) as problem:
            raise ExtrapolationError(f"{result.get('cell')} {key}: result lacks or garbles {problem}") from None
        if not np.isclose(loads[-1], last_load, rtol=1e-9, atol=0):
            raise ExtrapolationError(f"{result['cell']} {key}: last load {loads[-1]:.4g} F is not the corner's "
                                     f"{last_load:.4g} F")
        for name, column in columns.items():
            if not all(np.isfinite(column)) or min(column) <= 0:
                raise ExtrapolationError(f"{result['cell']} {key}: {name} holds a transition that is not positive")
            if best is None or max(column) > best["transition"]:
                best = {"state": key, "class": name, "transition": max(column)}
    if best is None:
        raise ExtrapolationError(f"{result.get('cell')}: result holds no states")
    return best


def beyond_last_slew(results: dict[str, dict], last_slew: float, last_load: float) -> list[dict]:
    """Every cell whose slowest transition at the last load passes the last slew index, in the
    order given, with that transition over the index."""
    listed = []
    for cell, result in results.items():
        slowest = slowest_transition(result, last_load)
        if slowest["transition"] > last_slew * (1 + 1e-9):
            listed.append({"cell": cell, **slowest, "times": slowest["transition"] / last_slew})
    return listed


def measure_beyond(kit: Kit, corner: Corner, results: dict[str, dict], run_dir, grid_path,
                   drive: waveforms.DriverWaveforms) -> dict:
    """Lists the cells past the last slew index and, for each, simulates its slowest state driven
    by its own slowest transition at the last load, against the extrapolated lookup of its table."""
    started = cpu_seconds()
    header = kit.header()
    limits = thresholds(header)
    axes = corner_axes(grid_path, header, kit.ships_tables(corner))
    last_slew, last_load = axes.slews[-1], axes.loads[-1]
    listed = beyond_last_slew(results, last_slew, last_load)
    rows, retries = [], 0
    for entry in listed:
        result = results[entry["cell"]]
        if result.get("corner") != corner.name:
            raise ExtrapolationError(f"{entry['cell']}: result is of {result.get('corner')}, not {corner.name}")
        cell = cell_from_result(kit, result)
        state = next(state for state in cell.states if state.key == entry["state"])
        slew = float(f"{entry['transition']:.{POINT_DIGITS}g}")
        estimates = read_grid(grid_path, cell.name, [each.key for each in cell.states], header, axes,
                              corner.name == kit.header_corner)[state.key].estimates
        if estimates is not None:
            estimates = estimates.rebased([*estimates.slews, slew])
        point = bench.make_point(state, slew, last_load, corner, header.slew_band, estimates, tag="beyond",
                                 pace=axes.scale, drive=drive)
        (measured,), _, used = run_with_retry(kit, corner, cell, [point], run_dir / cell.name, "beyond", limits)
        retries += used
        simulated = {"cell_rise": measured.rise_delay, "cell_fall": measured.fall_delay,
                     "rise_transition": measured.rise_slew, "fall_transition": measured.fall_slew}
        record = result["states"][state.key]
        errors = {}
        for name in ARC_CLASSES:
            looked_up = lookup(record["index_1"], record["index_2"], record["tables"][name], slew, last_load)
            errors[name] = {"table": looked_up, "ngspice": simulated[name],
                            "error_pct": 100 * (looked_up - simulated[name]) / simulated[name],
                            "ratio": tables.bound_ratio(looked_up, simulated[name])}
        rows.append({**entry, "slew": slew, "load": last_load, "errors": errors})
    return {"corner": corner.name, "last_slew": last_slew, "last_load": last_load, "cells": list(results),
            "rows": rows, "retries": retries, "cpu_seconds": spent(started)}


def format_section(record: dict) -> str:
    """The report's section: the listed cells and their measured errors, or that none is listed."""
    try:
        last_ns = record["last_slew"] * 1e9
        rows = record["rows"]
        lines = ["## Lookups beyond the last slew index", ""]
        if not rows:
            lines.append(f"No output transition of the {len(record['cells'])} cells at the last load "
                         f"({record['last_load'] * 1e12:g} pF) passes the last slew index ({last_ns:.6g} ns).")
            return "\n".join(lines) + "\n"
        lines += [f"These cells' slowest output transition at the last load ({record['last_load'] * 1e12:g} pF) "
                  f"passes the last slew index ({last_ns:.6g} ns), so a stage that such a cell drives is looked up "
                  "beyond its table, and a reader such as OpenSTA extrapolates from the last interval. Each row "
                  "drives the cell's slowest state with that transition at the last load, once in ngspice and "
                  "once by linear extrapolation of the written table. This is a listed figure, not a gate; the "
                  "share of bound is the error over 5% or 2 ps.", "",
                  "| Cell | State | Slowest transition (ns) | Times last index | cell_rise (%) | cell_fall (%) | "
                  "rise_transition (%) | fall_transition (%) | Worst share of bound |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            errors = row["errors"]
            worst = max(errors[name]["ratio"] for name in ARC_CLASSES)
            cells = " | ".join(f"{errors[name]['error_pct']:+.2f}" for name in ARC_CLASSES)
            lines.append(f"| {row['cell']} | {row['state']} ({row['class']}) | {row['transition'] * 1e9:.4g} | "
                         f"{row['times']:.2f} | {cells} | {worst:.2f} |")
    except (KeyError, TypeError, ValueError) as problem:
        raise ExtrapolationError(f"extrapolation record lacks or garbles {problem}") from None
    lines += ["", f"The {len(rows)} points took {record['retries']} retries and "
              f"{sum(record['cpu_seconds'].values()):.0f} CPU seconds."]
    return "\n".join(lines) + "\n"
