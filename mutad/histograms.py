"""Histograms of relative timing error against the kit, signoff's arcs check and our unseen points."""

from __future__ import annotations

import csv
import json
import math
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import MutadError
from .characterise import ARC_CLASSES

CSV_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
ARC_KINDS = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
             ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
UNSEEN_FIELDS = ("state", "class", "slew", "load", "table", "ngspice")
SOURCES = {"kit": "against the kit", "arcs": "signoff arcs check", "unseen": "our unseen points"}
BINS = 30

Errors = dict[tuple[str, str], list[float]]


class HistogramError(MutadError):
    pass


def percent(value: float, reference: float) -> float:
    return 100.0 * (value - reference) / reference


def number(raw, where: str) -> float:
    if isinstance(raw, bool):
        raise HistogramError(f"{where}: expected a number, found {raw!r}")
    try:
        value = float(raw)
    except (TypeError, ValueError):
        raise HistogramError(f"{where}: expected a number, found {raw!r}") from None
    if not math.isfinite(value):
        raise HistogramError(f"{where}: expected a finite number, found {raw!r}")
    return value


def need_file(path: Path) -> None:
    if not path.is_file():
        raise HistogramError(f"missing input {path}")


def read_json(path: Path) -> dict:
    need_file(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise HistogramError(f"{path}: expected a JSON object at the top")
    return data


def arc_class(name: str, where: str) -> str:
    if name not in ARC_CLASSES:
        raise HistogramError(f"{where}: unknown arc class {name!r}")
    return name


# Sources

def kit_errors(csv_path: Path, cells: list[str]) -> Errors:
    """Signed errors of our tables against the kit's, per cell and arc class, in percent."""
    need_file(csv_path)
    errors: Errors = {}
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in CSV_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise HistogramError(f"{csv_path}: missing column {', '.join(missing)}")
        for line, row in enumerate(reader, start=2):
            where = f"{csv_path}:{line}"
            if row["cell"] not in cells:
                continue
            name = arc_class(row["table"], where)
            own = number(row["own_ps"], f"{where} own_ps")
            kit = number(row["kit_ps"], f"{where} kit_ps")
            if kit == 0:
                continue
            errors.setdefault((row["cell"], name), []).append(percent(own, kit))

    absent = [cell for cell in cells if not any(key[0] == cell for key in errors)]
    if absent:
        raise HistogramError(f"{csv_path}: no rows for {', '.join(absent)}")
    return errors


def arcs_errors(report_path: Path, corner: str, cells: list[str]) -> Errors:
    """Signed errors of the table against ngspice in signoff's arcs items, per cell and arc class."""
    report = read_json(report_path)
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise HistogramError(f"{report_path}: no arcs check with items") from None
    if not isinstance(items, list):
        raise HistogramError(f"{report_path}: arcs items are not a list")

    errors: Errors = {}
    for item in items:
        name = item.get("name", "") if isinstance(item, dict) else ""
        parts = name.split("/")
        if len(parts) < 3:
            raise HistogramError(f"{report_path}: arcs item with an unreadable name {name!r}")
        cell, item_corner, kind = parts[:3]
        if cell not in cells or item_corner != corner or kind == "capacitance":
            continue
        if len(parts) < 5 or (kind, parts[4]) not in ARC_KINDS:
            raise HistogramError(f"{report_path}: arcs item {name} is neither a delay nor a slew edge")
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise HistogramError(f"{report_path}: arcs item {name} lacks table_ps or ngspice_ps")
        table = number(item["table_ps"], f"{name} table_ps")
        runs = item["ngspice_ps"]
        if not isinstance(runs, list) or not runs:
            raise HistogramError(f"{report_path}: arcs item {name} has no ngspice_ps values")
        simulated = [number(value, f"{name} ngspice_ps") for value in runs]
        if 0.0 in simulated:
            raise HistogramError(f"{report_path}: arcs item {name} has a zero ngspice_ps")

        # Where several runs are allowed (side states, or the history of internal nodes) signoff
        # gives a range of ngspice values and judges the table against the whole range, so the
        # error is the distance to its nearer end and zero inside it
        low, high = min(simulated), max(simulated)
        error = 0.0 if low <= table <= high else percent(table, low if table < low else high)
        errors.setdefault((cell, ARC_KINDS[kind, parts[4]]), []).append(error)
    return errors


def unseen_errors(run_root: Path, corner: str, cells: list[str]) -> Errors:
    """Signed errors of lookup against ngspice at our unseen points, per cell and arc class."""
    errors: Errors = {}
    for cell in cells:
        path = run_root / corner / cell / "unseen.json"
        rows = read_json(path).get("rows")
        if not isinstance(rows, list):
            raise HistogramError(f"{path}: no list of rows")
        for position, row in enumerate(rows):
            where = f"{path} row {position}"
            if not isinstance(row, dict) or any(field not in row for field in UNSEEN_FIELDS):
                raise HistogramError(f"{where}: expected the fields {', '.join(UNSEEN_FIELDS)}")
            name = arc_class(row["class"], where)
            table = number(row["table"], f"{where} table")
            simulated = number(row["ngspice"], f"{where} ngspice")
            if simulated == 0:
                raise HistogramError(f"{where}: ngspice value is zero")
            errors.setdefault((cell, name), []).append(percent(table, simulated))
    return errors


def by_class(errors: Errors, source: str) -> dict[str, list[float]]:
    pooled = {name: [] for name in ARC_CLASSES}
    for (_, name), values in errors.items():
        pooled[name].extend(values)
    empty = [name for name, values in pooled.items() if not values]
    if empty:
        raise HistogramError(f"{SOURCES[source]}: no entries for {', '.join(empty)}")
    return pooled


# Plots

def plot(groups: dict[str, list[float]], title: str, path: Path) -> None:
    figure, axes = plt.subplots(2, 2, figsize=(10, 7), constrained_layout=True)
    for axis, name in zip(axes.flat, ARC_CLASSES):
        values = groups.get(name, [])
        if values:
            axis.hist(values, bins=BINS, color="tab:blue", edgecolor="black", linewidth=0.4)
            axis.axvline(0.0, color="grey", linewidth=0.8)
        else:
            axis.text(0.5, 0.5, "no entries", ha="center", va="center", transform=axis.transAxes)
        axis.set_title(f"{name} ({len(values)})")
        axis.set_xlabel("relative error (%)")
        axis.set_ylabel("count")
    figure.suptitle(title)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Summary table

def median_text(values: list[float]) -> str:
    return f"{statistics.median(abs(value) for value in values):.2f}" if values else "-"


def worst_text(values: list[float]) -> str:
    return f"{max(abs(value) for value in values):.2f}" if values else "-"


def table_row(cell: str, name: str, kit: list[float], arcs: list[float], unseen: list[float]) -> str:
    return (f"| {cell} | {name} | {len(kit)} | {median_text(kit)} | {len(arcs)} | {worst_text(arcs)} | "
            f"{len(unseen)} | {worst_text(unseen)} |")


def build(corner: str, cells: list[str], run_root: Path, signoff_dir: Path, plot_dir: Path) -> str:
    run_root, signoff_dir, plot_dir = Path(run_root), Path(signoff_dir), Path(plot_dir)
    if not cells:
        raise HistogramError("no cells to plot")

    # Read and check every source before drawing
    sources = {
        "kit": kit_errors(signoff_dir / "models" / f"reference.{corner}.csv", cells),
        "arcs": arcs_errors(signoff_dir / "report.json", corner, cells),
        "unseen": unseen_errors(run_root, corner, cells),
    }
    pooled = {source: by_class(errors, source) for source, errors in sources.items()}

    # Figures
    plot_dir.mkdir(parents=True, exist_ok=True)
    for source, groups in pooled.items():
        plot(groups, f"{corner}: {SOURCES[source]}", plot_dir / f"{source}_{corner}.png")
    for cell in cells:
        groups = {name: sources["kit"].get((cell, name), []) for name in ARC_CLASSES}
        plot(groups, f"{cell} at {corner}: against the kit", plot_dir / f"kit_{corner}_{cell}.png")

    # Markdown
    lines = ["| Cell | Arc class | Kit entries | Kit median abs error (%) | Arcs entries | "
             "Arcs worst abs error (%) | Unseen entries | Unseen worst abs error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for name in ARC_CLASSES:
        lines.append(table_row("all", name, pooled["kit"][name], pooled["arcs"][name], pooled["unseen"][name]))
    for cell in cells:
        for name in ARC_CLASSES:
            lines.append(table_row(cell, name, *(sources[source].get((cell, name), []) for source in SOURCES)))
    return "\n".join(lines) + "\n"
