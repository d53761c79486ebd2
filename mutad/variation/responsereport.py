"""The response report: per arc and supply, each model's worst error on sampled and tail vectors, the
chosen model, where the linear model first breaks, and the gates that the report holds."""

from __future__ import annotations

from pathlib import Path

from .. import pending
from . import VariationError
from .response import (BOUND_PCT, CHANGE_BOUND_PCT, CHANGE_FLOOR_PCT, COLUMNS, LOG_CURVES, MODELS, linear_key,
                       nominal_gate, pending_key)

FIELDS = ("cell", "corner", "vdd", "states", "devices", "vectors", "tail_probability", "tail_shifts", "runs",
          "retries", "model_loads", "cpu_seconds")
# The DR-19 case: nor3_1 A with B and C low, falling output, at the lowest supply, on the nMOS that it turns on
LARGE = ("sg13g2_nor3_1", "A__B0_C0", "fall", "XN0", (0.100, 0.150))


def check_records(records: list[dict], corners) -> list[dict]:
    names = {corner.name for corner in corners}
    if not records:
        raise VariationError("no response records")
    seen = set()
    for record in records:
        missing = [name for name in FIELDS if not isinstance(record, dict) or name not in record]
        if missing:
            raise VariationError(f"a response record lacks {', '.join(missing)}")
        if record["corner"] not in names:
            raise VariationError(f"response record of {record['cell']} at {record['corner']}, which the limits do not "
                                 f"name")
        if (record["cell"], record["corner"]) in seen:
            raise VariationError(f"two response records of {record['cell']} at {record['corner']}")
        seen.add((record["cell"], record["corner"]))
        for key, entry in record["states"].items():
            if entry.get("unsettled") and entry.get("chosen") is None:
                continue
            if set(entry.get("edges", {})) != {"rise", "fall"} or set(entry.get("worst") or {}) != set(COLUMNS):
                raise VariationError(f"response record of {record['cell']} {key} at {record['corner']} lacks an edge or "
                                     f"a model")
    return records


def arcs_of(records: list[dict]) -> list[tuple[str, str]]:
    return sorted({(record["cell"], key) for record in records for key in record["states"]})


def supplies(records: list[dict]) -> list[tuple[float, str]]:
    return sorted({(record["vdd"], record["corner"]) for record in records}, reverse=True)


def entry_of(records: list[dict], cell: str, key: str, corner: str) -> dict | None:
    for record in records:
        if record["cell"] == cell and record["corner"] == corner and key in record["states"]:
            return record["states"][key]
    return None


def unsettled_text(entry: dict) -> str:
    return "; ".join(f"{edge}: {len(labels)} runs did not settle, the first {labels[0]}"
                     for edge, labels in entry["unsettled"].items())


def cell_text(value: float) -> str:
    return "undefined" if value == float("inf") or value != value else f"{value:+.2f}"


def first_break(records: list[dict], cell: str, key: str) -> tuple[str | None, list[str]]:
    """From the highest supply down, the first where the linear model misses the bound on the sampled
    vectors, and every supply where it misses."""
    first, missed = None, []
    for _, corner in supplies(records):
        entry = entry_of(records, cell, key, corner)
        if entry is None or entry["worst"] is None:
            continue
        if abs(entry["worst"]["linear"]["sampled"]) > BOUND_PCT:
            missed.append(corner)
            first = first or corner
    return first, missed


def gate_problems(records: list[dict], nominal: str, pending_path: Path, strict_rows: bool = True,
                  gated_arcs: set[tuple[str, str]] | None = None) -> tuple[list[str], list[str], list[str]]:
    """The nominal gate's misses, the rows that the list holds, and the problems.

    At the nominal supply the linear model is gated. On the gated arcs (the fixed list that CI runs,
    or every arc where none is given) a miss is a problem that no row can stand for. On any other arc
    of the whole library the arc's linear model is left out of the choice and must stand on the list
    by name (linear_key) with its measured error. An arc and supply where no model meets the bound
    must stand on the list too (pending_key). Listed rows whose arc meets its bound are problems only
    with strict_rows: the whole library runs more vectors than CI, so an arc can miss there and meet
    the bound on CI's fewer vectors, and its row is judged stale only by the build with the most
    vectors. A record whose main runs took more than one model load is a problem."""
    gate, checks, problems, gated_rows = [], [], [], []
    for record in records:
        for key, entry in record["states"].items():
            if record["corner"] == nominal:
                misses = ([unsettled_text(entry)] if entry["worst"] is None else nominal_gate(entry["edges"]))
                texts = [f"{record['cell']} {key} at {nominal} {miss}" for miss in misses]
                gate += texts
                if gated_arcs is None or (record["cell"], key) in gated_arcs:
                    problems += texts
                    gated_rows.append(linear_key(record["cell"], key, nominal))
                else:
                    checks.append((linear_key(record["cell"], key, nominal), not misses))
            checks.append((pending_key(record["cell"], key, record["corner"]), entry["chosen"] is not None))
        if record["model_loads"].get("main") != 1:
            problems.append(f"{record['cell']} at {record['corner']}: {record['model_loads'].get('main')} model loads "
                            f"for the main runs, not one")
    rows = {row.key for row in pending.read_rows(pending_path)}
    problems += [f"'{key}' stands on {pending_path}, but the nominal gate of a gated arc cannot stand on the list"
                 for key in gated_rows if key in rows]
    listed, misses = pending.listed_misses(pending_path, checks)
    if not strict_rows:
        misses = [miss for miss in misses if not miss.endswith("but that check passes; remove the row")]
    return gate, listed, problems + misses


def model_table(records: list[dict]) -> list[str]:
    head = " | ".join(f"{model} sampled | {model} tail" for model in COLUMNS)
    lines = [f"| arc | supply (V) | nominal rise / fall (ps) | {head} | chosen |",
             "| --- | ---: | ---: | " + " | ".join("---: | ---:" for _ in COLUMNS) + " | --- |"]
    order = {corner: vdd for vdd, corner in supplies(records)}
    for cell, key in arcs_of(records):
        for corner in sorted(order, key=lambda name: -order[name]):
            entry = entry_of(records, cell, key, corner)
            if entry is None:
                continue
            if entry["worst"] is None:
                lines.append(f"| {cell} {key} | {order[corner]:.2f} | | {unsettled_text(entry)} | "
                             + " | ".join("" for _ in range(2 * len(COLUMNS) - 1)) + " | none |")
                continue
            errors = " | ".join(f"{cell_text(entry['worst'][model]['sampled'])} | {cell_text(entry['worst'][model]['tail'])}"
                                for model in COLUMNS)
            nominal = " / ".join(f"{entry['edges'][edge]['nominal'] * 1e12:.4g}" for edge in ("rise", "fall"))
            lines.append(f"| {cell} {key} | {order[corner]:.2f} | {nominal} | {errors} | {entry['chosen'] or 'none'} |")
    return lines


def gate_table(records: list[dict], nominal: str) -> list[str]:
    lines = ["| arc | edge | linear worst on sampled vectors (%) | vectors changing more than "
             f"{CHANGE_FLOOR_PCT:g}% | worst miss of the change (%) |",
             "| --- | --- | ---: | ---: | ---: |"]
    for record in records:
        if record["corner"] != nominal:
            continue
        for key, entry in sorted(record["states"].items()):
            if entry["worst"] is None:
                lines.append(f"| {record['cell']} {key} | both | {unsettled_text(entry)} | | |")
                continue
            for edge in ("rise", "fall"):
                figures = entry["edges"][edge]
                change = figures["change"]
                lines.append(f"| {record['cell']} {key} | {edge} | {figures['errors']['linear']['sampled']:+.2f} "
                             f"| {change['counted']} | {change['worst_pct']:.1f} |")
    return lines


def break_table(records: list[dict]) -> list[str]:
    lines = ["| arc | first supply where the linear model misses | supplies where it misses |",
             "| --- | --- | --- |"]
    for cell, key in arcs_of(records):
        first, missed = first_break(records, cell, key)
        lines.append(f"| {cell} {key} | {first or 'none'} | {', '.join(missed) or 'none'} |")
    return lines


def summary(records: list[dict]) -> list[str]:
    counts = {model: 0 for model in (*MODELS, None)}
    for record in records:
        for entry in record["states"].values():
            counts[entry["chosen"]] += 1
    total = sum(counts.values())
    parts = [f"{model} {counts[model]}" for model in MODELS] + [f"none {counts[None]}"]
    return [f"Of {total} arcs and supplies, the chosen model is: {', '.join(parts)}."]


def large_lines(records: list[dict]) -> list[str]:
    cell, key, edge, device, shifts = LARGE
    found = [record for record in records if record["cell"] == cell and key in record["states"]]
    if not found:
        return [f"{cell} {key} was not run in this build."]
    record = min(found, key=lambda r: r["vdd"])
    if record["states"][key]["worst"] is None:
        return [f"{cell} {key} at {record['corner']}: {unsettled_text(record['states'][key])}."]
    curve = record["states"][key]["edges"][edge]["curves"][device]
    nominal = record["states"][key]["edges"][edge]["nominal"]
    lines = [f"{cell} {key}, {edge} at {record['corner']}, shift on {device} alone (nominal "
             f"{nominal * 1e9:.4g} ns):", ""]
    for shift in shifts:
        if shift not in curve["shifts"]:
            raise VariationError(f"{cell} {key} {edge} at {record['corner']}: no curve point at {shift * 1e3:+g} mV")
        delay = curve["delays"][curve["shifts"].index(shift)]
        lines.append(f"- {shift * 1e3:+.0f} mV: {delay * 1e9:.4g} ns, {delay / nominal:.3g} times the nominal delay")
    lines += ["", f"The record's {record['retries']} retried runs include any of these points that needed one."]
    return lines


def ratioed_lines(records: list[dict]) -> list[str]:
    found = [(record, run) for record in records for run in record.get("ratioed", [])]
    if not found:
        return ["Every shifted run ended within 2% of the supply from its rail."]
    worst = max(found, key=lambda pair: pair[1]["offset"])
    return [f"{len(found)} shifted runs ended at a ratioed level more than 2% of the supply off their rail and "
            f"count as settled because their output was past the far slew threshold and flat at the window's end; "
            f"the furthest, {worst[0]['cell']} {worst[1]['state']} {worst[1]['edge']} {worst[1]['run']} at "
            f"{worst[0]['corner']}, ended {100 * worst[1]['offset']:.2f}% of the supply off."]


def runs_table(records: list[dict]) -> list[str]:
    lines = ["| cell | supply | arcs | vectors | runs | retried | model loads (main, retry) | ngspice CPU (s) |",
             "| --- | --- | ---: | ---: | ---: | ---: | --- | ---: |"]
    for record in sorted(records, key=lambda r: (r["cell"], -r["vdd"])):
        lines.append(f"| {record['cell']} | {record['corner']} | {len(record['states'])} | {record['vectors']} "
                     f"| {record['runs']} | {record['retries']} | {record['model_loads'].get('main')}, "
                     f"{record['model_loads'].get('retry')} | {record['cpu_seconds'].get('ngspice', 0):.1f} |")
    return lines


def tail_lines(records: list[dict]) -> list[str]:
    shifts = sorted({round(value * 1e3, 3) for record in records for value in record["tail_shifts"].values()})
    probability = sorted({record["tail_probability"] for record in records})
    return [f"Tail vectors hold one device at a time at its RTN shift of upper tail probability "
            f"{', '.join(f'{p:.3g}' for p in probability)}, (1 - q) / N for the largest N of the parameter file: "
            f"{', '.join(f'{s:g}' for s in shifts)} mV."]


def build(records: list[dict], corners, nominal: str, pending_path: Path, stamp: str, command: str,
          strict_rows: bool = True, gated_arcs: set[tuple[str, str]] | None = None) -> tuple[str, list[str]]:
    records = check_records(records, corners)
    gate, listed, problems = gate_problems(records, nominal, pending_path, strict_rows, gated_arcs)
    vectors = sorted({record["vectors"] for record in records})
    lines = ["# Response models against full ngspice", "",
             f"Made by `{command}` on {stamp}. Each arc's stage delay at its chain point is run in ngspice for "
             f"{' and '.join(map(str, vectors))} sampled shift vectors per arc and supply (the same vectors at every "
             f"supply of a temperature) and for its tail vectors, and the same vectors go to three response "
             f"models: linear (eq. 3, k in seconds per volt), log-linear (ln d linear in the shifts) and "
             f"device-curve (each device's curve at -50, -10, 0, +10, +50, +100 and +150 mV, monotone cubic in "
             f"ln d, with the devices' changes of delay added). The column {LOG_CURVES} takes the same curves and "
             f"adds their changes of ln d instead, which multiplies the devices' factors; it is shown beside the "
             f"device-curve model and never chosen. Errors are per sample, 100 (model - ngspice) / ngspice, "
             f"the largest magnitude over both edges. The chosen model is the first of "
             f"{', '.join(MODELS)}, in that order, that meets {BOUND_PCT:g}% on both the sampled and the tail "
             f"vectors, with the linear model left out at the nominal supply where it misses the nominal gate.", ""]
    lines += tail_lines(records) + [""]
    lines += [f"## Nominal gate ({nominal})", "",
              f"The linear model must meet {BOUND_PCT:g}% on every sampled vector, and where ngspice's change exceeds "
              f"{CHANGE_FLOOR_PCT:g}% of the nominal delay its change must lie within {CHANGE_BOUND_PCT:g}% of "
              f"ngspice's change, less the second-order part that the curve points measure (c s^2 / 2 per device, "
              f"c the second difference of the delay over the plus and minus 10 mV runs), in units of ngspice's "
              f"change. The miss column gives the largest such miss.", ""]
    lines += gate_table(records, nominal) + [""]
    lines += ([f"Gate misses: {'; '.join(gate)}."] if gate else ["Every arc at the nominal supply meets the gate."])
    if gated_arcs is not None:
        lines += ["", f"The gate fails the build on the fixed arcs {', '.join(f'{c} {k}' for c, k in sorted(gated_arcs))}. "
                  "On every other arc a miss leaves the arc's linear model out of the choice below, and the arc must "
                  "stand in signoff/pending with its measured error."]
    lines += ["", "## Worst error per model (%)", ""] + model_table(records) + [""] + summary(records) + [""]
    if listed:
        lines += ["Rows of signoff/pending that stand for these records (arcs and supplies where no model meets the "
                  "bound, which get no worst-of-N figure, and arcs whose linear model misses the nominal gate): "
                  f"{', '.join(listed)}.", ""]
    lines += ["## Where the linear model breaks", "",
              f"Supplies from the highest down; a miss is a sampled vector beyond {BOUND_PCT:g}%.", ""]
    lines += break_table(records) + [""]
    lines += ["## Large shifts (DR-19)", ""] + large_lines(records) + [""]
    lines += ["## Runs", ""] + runs_table(records) + [""] + ratioed_lines(records) + [""]
    if problems:
        lines += ["## Problems", ""] + [f"- {problem}" for problem in problems] + [""]
    return "\n".join(lines), problems
