"""One table per library build: unseen-point worst per corner and arc class, points and times."""

from __future__ import annotations

import math
from pathlib import Path

from . import MutadError
from .characterise import ARC_CLASSES, load


class SummaryError(MutadError):
    pass


def corner_figures(run_root: Path, corner: str, cells: list[str]) -> dict:
    """Worst unseen point per arc class over the cells, grid and unseen points, retries, CPU seconds
    and the wall span from the first truth-table deck to the last unseen result."""
    worst = {name: None for name in ARC_CLASSES}
    figures = {"grid": 0, "unseen": 0, "retries": 0, "cpu": 0.0, "missed": [], "scale": None}
    starts, ends = [], []
    for cell in cells:
        folder = run_root / corner / cell
        result, checked = load(folder / "result.json"), load(folder / "unseen.json")
        if result.get("corner") != corner or checked.get("corner") != corner:
            raise SummaryError(f"{folder} holds results of another corner")
        try:
            for name in ARC_CLASSES:
                entry = checked["worst"][name]
                ratio = float(entry["ratio"])
                if not math.isfinite(ratio):
                    raise SummaryError(f"{folder}: {name} ratio is not finite")
                if worst[name] is None or ratio > worst[name]["ratio"]:
                    worst[name] = {**entry, "ratio": ratio, "cell": cell}
            figures["grid"] += int(result["points"])
            figures["unseen"] += int(checked["points"])
            figures["retries"] += int(result["retries"]) + int(checked["retries"])
            figures["cpu"] += sum(float(v) for record in (result, checked) for v in record["cpu_seconds"].values())
            scale = float(result["slew_scale"])
        except (KeyError, TypeError, ValueError) as problem:
            raise SummaryError(f"{folder}: result lacks or garbles {problem}") from None
        if figures["scale"] is not None and scale != figures["scale"]:
            raise SummaryError(f"{corner}: cells characterised on different slew scales")
        figures["scale"] = scale
        if not checked["passed"]:
            figures["missed"].append(cell)
        truth = folder / "truth.sp"
        if not truth.is_file():
            raise SummaryError(f"{truth} is missing, so the run's start is unknown")
        starts.append(truth.stat().st_mtime)
        ends.append((folder / "unseen.json").stat().st_mtime)
    figures["worst"] = worst
    figures["start"], figures["end"] = min(starts), max(ends)
    return figures


def build_summary(run_root: Path, corners: list[str], cells: list[str], command: str, stamp: str) -> str:
    if not corners or not cells:
        raise SummaryError("no corners or no cells to summarise")
    found = {corner: corner_figures(Path(run_root), corner, cells) for corner in corners}
    wall = max(f["end"] for f in found.values()) - min(f["start"] for f in found.values())
    lines = [f"Made by `{command}` in {stamp}, {len(cells)} cells at {len(corners)} corners. Each figure is the",
             "worst unseen point of that arc class over the cells, as a share of the bound of 5% or 2 ps, with its",
             "error. The wall time runs from the first truth-table deck of a corner to its last unseen result.", "",
             "| Corner | Slew scale | " + " | ".join(ARC_CLASSES) + " | Left out |",
             "|---|---|" + "---|" * len(ARC_CLASSES) + "---|"]
    for corner, figures in found.items():
        cells_out = ", ".join(figures["missed"]) or "none"
        entries = [f"{w['ratio']:.2f} ({w['error_pct']:+.2f}%, {w['cell']})" for w in figures["worst"].values()]
        lines.append(f"| {corner} | {figures['scale']:g} | " + " | ".join(entries) + f" | {cells_out} |")
    lines += ["", "| Corner | Grid points | Unseen points | Retried points | CPU s | Wall s |", "|---|---|---|---|---|---|"]
    for corner, figures in found.items():
        lines.append(f"| {corner} | {figures['grid']} | {figures['unseen']} | {figures['retries']} | "
                     f"{figures['cpu']:.0f} | {figures['end'] - figures['start']:.0f} |")
    total_cpu = sum(f["cpu"] for f in found.values())
    lines += ["", f"All corners: {sum(f['grid'] for f in found.values())} grid points, {total_cpu:.0f} CPU seconds "
              f"(ngspice and Python) and {wall:.0f} s of wall time."]
    return "\n".join(lines) + "\n"
