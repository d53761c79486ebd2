"""Current and stage-delay fits across the supply sweep, and their report."""

from __future__ import annotations

from . import MutadError

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import currents, devices, stagefit
from .characterise import ARC_CLASSES, load
from .currents import ALPHA_POWER, EKV, EQUATIONS, MODELS, WEAK_INVERSION
from .kit import Corner, Kit

HAND_CELL = "sg13g2_inv_1"
HAND_TABLE = "cell_fall"
RISE_CLASSES = ("cell_rise", "rise_transition")
SOURCES = ("ngspice",) + MODELS
BOUND_NAMES = {"vt": "VT", "alpha": "α", "n": "n", "log_b": "b"}


class SweepFitError(MutadError):
    pass


def class_device(table: str) -> str:
    """A rising output is pulled up by pMOS and a falling one pulled down by nMOS, whatever the
    arc's sense."""
    if table not in ARC_CLASSES:
        raise SweepFitError(f"unknown arc class {table!r}")
    return "sg13_lv_pmos" if table in RISE_CLASSES else "sg13_lv_nmos"


def size_key(record: dict) -> tuple:
    return (record["model"], record["w"], record["l"], record["ng"], record["temp"])


def label(key: tuple) -> str:
    model, w, l, ng, _ = key
    return devices.Size(model, w, l, ng).label


# Device currents

def fit_devices(corners: list[Corner], thresholds: list[dict], on_records: list[dict]) -> dict[tuple, currents.DeviceFits]:
    if not corners:
        raise SweepFitError("no corners, so no supplies to fit")
    for record in thresholds:
        devices.check_record(record)
    vt = {size_key(record): record["vt_cc"] for record in thresholds if abs(record["vds"] - devices.LOW_VDS) < 1e-9}

    fits = {}
    for temp in sorted({corner.temp for corner in corners}):
        supplies = sorted({corner.vdd for corner in corners if corner.temp == temp}, reverse=True)
        here = [record for record in on_records if isinstance(record, dict) and record.get("temp") == temp]
        if not here:
            raise SweepFitError(f"no on-current records at {temp:g} C")
        for record in here:
            currents.check_record(record)
            key = size_key(record)
            if key not in vt:
                raise SweepFitError(f"no threshold at {devices.LOW_VDS} V drain bias for {label(key)} at {temp:g} C")
            try:
                fits[key] = currents.fit_device(record, vt[key], supplies)
            except currents.CurrentFitError as problem:
                raise SweepFitError(f"{label(key)} at {temp:g} C: {problem}") from None
    return fits


def device_verdicts(fits: dict[tuple, currents.DeviceFits], model: str, temp: float) -> dict[float, dict[str, float]]:
    """Worst error over the sizes of one device type, per supply and current model."""
    worst: dict[float, dict[str, float]] = {}
    for key, device in fits.items():
        if key[0] != model or key[4] != temp:
            continue
        for name in MODELS:
            for supply, error in zip(device.supplies, device.errors(name)):
                entry = worst.setdefault(float(supply), {})
                entry[name] = worse(entry.get(name), error)
    if not worst:
        raise SweepFitError(f"no {model} sizes at {temp:g} C")
    return worst


def worse(old: float | None, new: float) -> float:
    """The larger error by magnitude, where a non-finite one is the largest."""
    if old is None:
        return float(new)
    if not math.isfinite(new):
        return float(new)
    if not math.isfinite(old):
        return old
    return float(new) if abs(new) > abs(old) else old


def missed(error: float) -> bool:
    return bool(currents.misses([error])[0])


def span_worst(device: currents.DeviceFits, record: dict, name: str) -> float:
    """Worst error on the fine sweep between the lowest and highest points that the fit used."""
    fit = device.fits[name]
    low, high = min(fit.fitted), max(fit.fitted)
    sweep = np.asarray(record["vdd"], dtype=float)
    inside = (sweep >= low - 1e-9) & (sweep <= high + 1e-9)
    errors = device.errors(name, sweep[inside], np.asarray(record["current"], dtype=float)[inside])
    result = None
    for error in errors:
        result = worse(result, error)
    return result


# Stage delay

@dataclass(frozen=True)
class Comparison:
    cell: str
    state: str
    table: str
    corner: str
    vdd: float
    current: float
    errors: dict[str, float | None]


def load_results(corners: list[Corner], cells: list[str], run_root: Path) -> dict[tuple[str, str], dict]:
    results = {}
    for corner in corners:
        for cell in cells:
            path = Path(run_root) / corner.name / cell / "result.json"
            if not path.is_file():
                raise SweepFitError(f"no result of {cell} at {corner.name} ({path}), so the sweep misses a supply")
            result = load(path)
            if result.get("corner") != corner.name or result.get("cell") != cell:
                raise SweepFitError(f"{path} holds {result.get('cell')} at {result.get('corner')}")
            if not isinstance(result.get("vdd"), (int, float)) or abs(result["vdd"] - corner.vdd) > 1e-9:
                raise SweepFitError(f"{path} was run at {result.get('vdd')} V, not {corner.vdd} V")
            results[corner.name, cell] = result
    return results


def stage_fits(results: dict[tuple[str, str], dict]) -> list[stagefit.ArcFit]:
    arcs = []
    for key in sorted(results):
        try:
            arcs.extend(stagefit.fit_result(results[key]))
        except stagefit.StageFitError as problem:
            raise SweepFitError(f"{key[1]} at {key[0]}: {problem}") from None
    return arcs


def compare_currents(kit: Kit, corners: list[Corner], arcs: list[stagefit.ArcFit],
                     fits: dict[tuple, currents.DeviceFits], on_records: list[dict]) -> list[Comparison]:
    """Each fastest-row effective current against the current models. A model's prediction is its
    ratio between this supply and its reference supply at the same temperature, times the arc's own
    current at the reference. The reference is the lowest supply for eq. 21, which holds only below
    the threshold, and the highest for the others. At its reference a model has no error to show."""
    by_corner = {corner.name: corner for corner in corners}
    records = {size_key(record): record for record in on_records}
    fastest = {(arc.corner, arc.cell, arc.state, arc.table): arc for arc in arcs if arc.row == 0}
    sizes = {}
    comparisons = []
    for (corner_name, cell, state, table), arc in sorted(fastest.items()):
        corner = by_corner[corner_name]
        model = class_device(table)
        if (cell, model) not in sizes:
            sizes[cell, model] = devices.output_size(kit, cell, model)
        size = sizes[cell, model]
        key = (size.model, size.w, size.l, size.ng, corner.temp)
        if key not in fits:
            raise SweepFitError(f"no on-current fit for {size.label} at {corner.temp:g} C")
        device = fits[key]
        errors = {}
        for source in SOURCES:
            reference_corner = reference_supply(corners, corner.temp, source)
            if reference_corner.name == corner.name:
                errors[source] = None
                continue
            reference = fastest.get((reference_corner.name, cell, state, table))
            if reference is None:
                raise SweepFitError(f"{cell} {state} {table} has no fastest row at {reference_corner.name}")
            if source == "ngspice":
                model_here = currents.current_at(records[key], corner.vdd)
                model_there = currents.current_at(records[key], reference_corner.vdd)
            else:
                model_here, model_there = device.fits[source].predict([corner.vdd, reference_corner.vdd],
                                                                      device.ratio)
            here, there = arc.fit.current, reference.fit.current
            with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
                errors[source] = float(there * model_here / model_there / here - 1)
            if not (math.isfinite(here) and here > 0 and math.isfinite(there) and there > 0):
                errors[source] = math.nan
        comparisons.append(Comparison(cell, state, table, corner_name, corner.vdd, arc.fit.current, errors))
    return comparisons


def reference_supply(corners: list[Corner], temp: float, source: str) -> Corner:
    here = [corner for corner in corners if corner.temp == temp]
    if source == WEAK_INVERSION:
        return min(here, key=lambda corner: corner.vdd)
    return max(here, key=lambda corner: corner.vdd)


# Report

def volts(value: float) -> str:
    return f"{value:.2f}"


def percent(error: float | None) -> str:
    if error is None:
        return "reference"
    if not math.isfinite(error):
        return "not finite"
    if abs(error) >= 10:
        return f"{100 * error:+.2g}"
    return f"{100 * error:+.1f}"


def marked(error: float | None) -> str:
    text = percent(error)
    return f"**{text}**" if error is not None and missed(error) else text


def supply_list(values) -> str:
    values = sorted(values, reverse=True)
    return ", ".join(volts(value) for value in values) if values else "none"


def row_ranges(rows: list[int]) -> str:
    rows = sorted(set(rows))
    parts, start = [], None
    for index, row in enumerate(rows):
        if start is None:
            start = row
        if index + 1 == len(rows) or rows[index + 1] != row + 1:
            parts.append(f"{start + 1}" if start == row else f"{start + 1}–{row + 1}")
            start = None
    return ", ".join(parts)


def lowest_holding(worst: dict[float, dict[str, float]], name: str) -> tuple[float | None, bool]:
    """The lowest supply down to which the model holds at every supply from the top, and whether
    every supply below it misses."""
    supplies = sorted(worst, reverse=True)
    holding = None
    for supply in supplies:
        if missed(worst[supply][name]):
            break
        holding = supply
    below = [supply for supply in supplies if holding is None or supply < holding]
    return holding, all(missed(worst[supply][name]) for supply in below)


def holding_sentence(model: str, temp: float, worst: dict[float, dict[str, float]],
                     spans: dict[str, list[tuple[str, float]]]) -> str:
    holding, clean = lowest_holding(worst, ALPHA_POWER)
    lowest = min(worst)
    if holding is None:
        text = f"At {temp:g} C the alpha-power current of {model} misses already at {volts(max(worst))} V."
    elif holding == lowest:
        text = f"At {temp:g} C the alpha-power current of {model} holds at every supply."
    else:
        text = (f"At {temp:g} C the alpha-power current of {model} misses the on current by more than "
                f"{currents.MISS_FRACTION:.0%} below {volts(holding)} V"
                + ("." if clean else ", though not at every supply below it."))
    for name in (WEAK_INVERSION, EKV):
        holds = [supply for supply in worst if not missed(worst[supply][name])]
        text += f" Eq. {EQUATIONS[name][4:]} holds at {supply_list(holds)} V." if holds else \
            f" Eq. {EQUATIONS[name][4:]} holds at no supply."
    for name in MODELS:
        if spans.get(name):
            sizes = ", ".join(f"{size} ({percent(error)}%)" for size, error in spans[name])
            text += f" On the fine sweep within its fitted span, {EQUATIONS[name]} misses for {sizes}."
    return text


def span_misses(fits, on_records, model: str, temp: float) -> dict[str, list[tuple[str, float]]]:
    records = {size_key(record): record for record in on_records}
    found: dict[str, list[tuple[str, float]]] = {}
    for key, device in sorted(fits.items()):
        if key[0] != model or key[4] != temp:
            continue
        for name in MODELS:
            error = span_worst(device, records[key], name)
            if missed(error):
                found.setdefault(name, []).append((label(key).removeprefix(f"{model} "), error))
    return found


def arc_name(cell: str, state: str) -> str:
    return f"{cell.removeprefix('sg13g2_')} {state}"


def device_table(fits, on_records) -> list[str]:
    records = {size_key(record): record for record in on_records}
    supplies = sorted({float(supply) for device in fits.values() for supply in device.supplies}, reverse=True)
    lines = ["| device | W (µm) | L (µm) | fingers | model | VT (mV) | α | n | at a bound | "
             + " | ".join(f"{volts(supply)} V" for supply in supplies) + " | fine sweep in the fitted span |",
             "| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- | " + " | ".join("---:" for _ in supplies)
             + " | ---: |"]
    for key in sorted(fits):
        device = fits[key]
        for name in MODELS:
            params = device.fits[name].params
            errors = dict(zip((float(supply) for supply in device.supplies), device.errors(name)))
            alpha = f"{params['alpha']:.3f}" if "alpha" in params else ""
            n = f"{params['n']:.3f}" if "n" in params else ""
            cells = [marked(errors[supply]) if supply in errors else "" for supply in supplies]
            bound = ", ".join(BOUND_NAMES[parameter] for parameter in device.fits[name].at_bound) or "none"
            lines.append(f"| {key[0]} | {key[1] * 1e6:.3f} | {key[2] * 1e6:.3f} | {key[3]} | {EQUATIONS[name]} "
                         f"| {params['vt'] * 1e3:.1f} | {alpha} | {n} | {bound} | " + " | ".join(cells)
                         + f" | {marked(span_worst(device, records[key], name))} |")
    return lines


def build(kit: Kit, corners: list[Corner], cells: list[str], thresholds: list[dict], on_records: list[dict],
          results: dict[tuple[str, str], dict], command: str, stamp: str) -> tuple[str, dict]:
    nominal = max(corners, key=lambda corner: corner.vdd)
    if (nominal.name, HAND_CELL) not in results:
        raise SweepFitError(f"the hand check needs {HAND_CELL} at {nominal.name}")
    try:
        two_point, fitted = stagefit.check_hand(results[nominal.name, HAND_CELL], HAND_CELL, HAND_TABLE)
    except stagefit.StageFitError as problem:
        raise SweepFitError(f"hand check: {problem}") from None

    fits = fit_devices(corners, thresholds, on_records)
    arcs = stage_fits(results)
    comparisons = compare_currents(kit, corners, arcs, fits, on_records)

    temps = sorted({corner.temp for corner in corners})
    ordered = sorted(corners, key=lambda corner: (corner.temp, -corner.vdd))
    text = [
        "# Supply sweep fits",
        "",
        f"Made by `{command}` in {stamp}. It read the tables of {len(cells)} cells at {len(corners)} supplies "
        f"({', '.join(cell.removeprefix('sg13g2_') for cell in cells)}) and one on-current run per temperature "
        f"({', '.join(f'{temp:g} C' for temp in temps)}). No table was simulated again for this report.",
        "",
        "## On current",
        "",
        "Every size of sg13_lv_nmos and sg13_lv_pmos in the eight cells is run with its gate tied to its "
        "drain and a supply swept in 5 mV steps (the pMOS with the supply's sign turned), so each point is "
        "the on current at VGS = VDS = VDD. This run is separate from the Id-Vg run that gives the thresholds. "
        "The alpha-power law (eq. 20 of the Islam and Onodera paper) is fitted on the supplies at least "
        f"{currents.STRONG_MARGIN:.1f} V above the constant-current threshold at 50 mV drain bias, with VT held "
        f"within {currents.VT_WINDOW * 1e3:.0f} mV of that threshold. The modified EKV model (eq. 22) is fitted "
        "on all supplies with VT in the same window. Below the threshold there are only as many supplies as "
        "the weak-inversion exponential (eq. 21) has parameters, so it is fitted on the points of the fine "
        "sweep from the lowest supply up to the threshold, less the supplies themselves, and tested at the "
        "supplies. Its VT is held at the threshold, because b2 and VT enter eq. 21 only as one product. Each "
        "fit minimises the error of the logarithm of the current.",
        "",
        f"Every model is evaluated at every supply. A prediction more than {currents.MISS_FRACTION:.0%} off "
        "ngspice is a miss, shown in bold, and so is one that is not finite, which eq. 20 gives below its VT. "
        "The last column is the worst error on the fine sweep between the lowest and highest points that the "
        "fit used. For eqs. 20 and 22 those points are the supplies, so the sweep between them is unseen by "
        "the fit, while eq. 21 was fitted on that sweep. A parameter that ended at its bound (VT at 50 mV "
        "from the threshold, α from 0.5 to 4, n from 0.5 to 5) is named. Errors are in percent.",
        "",
    ]
    text += device_table(fits, on_records)

    # Verdicts by arc class
    verdicts = {(model, temp): device_verdicts(fits, model, temp) for model in devices.MODELS for temp in temps}
    stage_miss: dict[tuple[str, float], list] = {}
    for arc in arcs:
        if arc.row == 0 and arc.fit.miss:
            stage_miss.setdefault((arc.table, arc.vdd), []).append(arc)

    text += [
        "",
        "## Where each model holds",
        "",
        "Each arc class is set against the device type that drives its output edge (pMOS for a rising "
        "output, nMOS for a falling one), taking the worst size of that type. The stage-delay columns are "
        "the fit of the fastest-slew row, described below.",
        "",
    ]
    for temp in temps:
        for model in devices.MODELS:
            text.append(holding_sentence(model, temp, verdicts[model, temp],
                                         span_misses(fits, on_records, model, temp)))
            text.append("")
    text += [
        "| temperature (C) | arc class | device | eq. 20 holds at (V) | eq. 20 misses at (V) "
        "| eq. 21 holds at (V) | eq. 21 misses at (V) | eq. 22 holds at (V) | eq. 22 misses at (V) "
        "| stage delay holds at (V) | stage delay misses at (V) |",
        "| ---: | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for temp in temps:
        here = [corner for corner in corners if corner.temp == temp]
        for table in ARC_CLASSES:
            model = class_device(table)
            worst = verdicts[model, temp]
            cells_text = []
            for name in MODELS:
                holds = [supply for supply, entry in worst.items() if not missed(entry[name])]
                misses = [supply for supply, entry in worst.items() if missed(entry[name])]
                cells_text += [supply_list(holds), supply_list(misses)]
            stage_holds = [corner.vdd for corner in here if (table, corner.vdd) not in stage_miss]
            stage_misses = [corner.vdd for corner in here if (table, corner.vdd) in stage_miss]
            text.append(f"| {temp:g} | {table} | {model} | " + " | ".join(cells_text)
                        + f" | {supply_list(stage_holds)} | {supply_list(stage_misses)} |")

    # Stage delay per class and supply
    text += [
        "",
        "## Stage delay",
        "",
        "Eq. 18 assumes a step input, so each slew row of each table is fitted on its own as an intrinsic "
        "delay plus C_L VDD over an effective current. The fit uses the even load points of the row (the "
        "first, third and so on) and is tested on the odd ones, which it never saw. A row misses when an odd "
        "point is off by more than 5% or 2 ps, the larger, or when its slope is not positive. The fastest-slew "
        "row is the headline. Transition tables are fitted the same way.",
        "",
        "| arc class | supply (V) | fastest rows | fastest rows missed | worst fastest-row error (%) | at "
        "| all rows | rows missed |",
        "| --- | ---: | ---: | ---: | ---: | --- | ---: | ---: |",
    ]
    for table in ARC_CLASSES:
        for corner in ordered:
            group = [arc for arc in arcs if arc.table == table and arc.corner == corner.name]
            first = [arc for arc in group if arc.row == 0]
            if not first:
                continue
            worst_arc = max(first, key=lambda arc: (not math.isfinite(arc.fit.worst_ratio), arc.fit.worst_ratio))
            text.append(f"| {table} | {volts(corner.vdd)} | {len(first)} | {sum(arc.fit.miss for arc in first)} "
                        f"| {percent(worst_arc.fit.worst_error)} | {arc_name(worst_arc.cell, worst_arc.state)} "
                        f"| {len(group)} | {sum(arc.fit.miss for arc in group)} |")

    # Effective current against the models
    text += [
        "",
        "## Effective current",
        "",
        "The effective current of each fastest-row fit is set against each current model. The model's ratio "
        "between this supply and a reference supply, times the arc's own current at the reference, is the "
        "prediction. The reference is the lowest supply for eq. 21, which holds only below the threshold, "
        "and the highest for the others. The model is the one of the size on the cell's output, of the type "
        "that drives the edge. The table gives the worst error over the arcs of a class, in percent, and in "
        "brackets the number of arcs more than 5% off. Note that the effective current comes from the delay "
        "at 50% of the swing with a finite input slew, so it need not follow the static on current.",
        "",
        "| arc class | supply (V) | arcs | ngspice on current | eq. 20 | eq. 21 | eq. 22 |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for table in ARC_CLASSES:
        for corner in ordered:
            group = [item for item in comparisons if item.table == table and item.corner == corner.name]
            if not group:
                continue
            columns = []
            for source in SOURCES:
                shown = [item.errors[source] for item in group if item.errors[source] is not None]
                if not shown:
                    columns.append("reference")
                    continue
                worst = None
                for error in shown:
                    worst = worse(worst, error)
                columns.append(f"{percent(worst)} ({sum(missed(error) for error in shown)})")
            text.append(f"| {table} | {volts(corner.vdd)} | {len(group)} | " + " | ".join(columns) + " |")

    # Misses
    fastest_misses = sorted((arc for arc in arcs if arc.row == 0 and arc.fit.miss),
                            key=lambda arc: (arc.table, -arc.vdd, arc.cell, arc.state))
    text += ["", "## Misses", "", "### Fastest-slew rows", ""]
    if fastest_misses:
        text += ["| arc | class | supply (V) | worst error (%) | at load (fF) | share of the bound |",
                 "| --- | --- | ---: | ---: | ---: | ---: |"]
        for arc in fastest_misses:
            text.append(f"| {arc_name(arc.cell, arc.state)} | {arc.table} | {volts(arc.vdd)} "
                        f"| {percent(arc.fit.worst_error)} | {arc.fit.worst_load * 1e15:.2f} "
                        f"| {arc.fit.worst_ratio:.2f} |")
    else:
        text.append("No fastest-slew row missed.")

    rows: dict[tuple[str, str, str], dict[str, list[int]]] = {}
    for arc in arcs:
        if arc.fit.miss:
            rows.setdefault((arc.cell, arc.state, arc.table), {}).setdefault(arc.corner, []).append(arc.row)
    text += ["", "### Every row", "",
             "Rows are numbered from the fastest slew of each corner's own axis (row 1).", ""]
    if rows:
        text += ["| arc | class | " + " | ".join(f"{volts(corner.vdd)} V" for corner in ordered) + " |",
                 "| --- | --- | " + " | ".join("---" for _ in ordered) + " |"]
        for (cell, state, table), by_corner in sorted(rows.items(), key=lambda item: (item[0][2], item[0][0],
                                                                                      item[0][1])):
            text.append(f"| {arc_name(cell, state)} | {table} | "
                        + " | ".join(row_ranges(by_corner.get(corner.name, [])) for corner in ordered) + " |")
    else:
        text.append("No row missed.")

    text += [
        "",
        "## Hand check",
        "",
        f"The effective current of the {HAND_CELL} {HAND_TABLE} arc at {nominal.name}, fastest row, as VDD times "
        f"the load step over the delay step between its first and last even load points, is "
        f"{two_point * 1e6:.1f} µA. The fit gives {fitted * 1e6:.1f} µA ({percent(two_point / fitted - 1)}%, "
        f"within the 2% that the check allows).",
        "",
    ]
    data = {"fits": fits, "arcs": arcs, "comparisons": comparisons}
    return "\n".join(text), data


# Plot

def plot(kit: Kit, corners: list[Corner], fits, on_records, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temp = min(corner.temp for corner in corners)
    records = {size_key(record): record for record in on_records}
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for axis, model in zip(axes, devices.MODELS):
        size = devices.output_size(kit, HAND_CELL, model)
        key = (size.model, size.w, size.l, size.ng, temp)
        device, record = fits[key], records[key]
        sweep = np.asarray(record["vdd"], dtype=float)
        shown = sweep >= 0.1
        axis.semilogy(sweep[shown], np.asarray(record["current"])[shown], "k-", label="ngspice")
        axis.semilogy(device.supplies, device.currents, "ko")
        for name, style in zip(MODELS, ("--", ":", "-.")):
            with np.errstate(invalid="ignore"):
                axis.semilogy(sweep[shown], device.fits[name].predict(sweep[shown], device.ratio), style,
                              label=EQUATIONS[name])
        measured = np.asarray(record["current"])[shown]
        axis.set_ylim(measured.min() / 3, measured.max() * 3)
        axis.set_title(size.label)
        axis.set_xlabel("VDD (V)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("on current (A)")
    axes[0].legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
