"""Short Markdown report of one corner: unseen-point errors and the kit median from signoff."""

from __future__ import annotations

import csv
import json
import statistics
from pathlib import Path

from .characterise import ARC_CLASSES, CharacteriseError, load
from .extrapolation import format_section
from .kit import extrapolated, pin_capacitances
from . import liberty, waveforms


def kit_errors(csv_path: Path) -> dict[tuple[str, str], list[float]]:
    """Relative errors against the kit's tables, per cell and arc class, from signoff's own comparison."""
    errors: dict[tuple[str, str], list[float]] = {}
    with open(csv_path, newline="") as handle:
        for row in csv.DictReader(handle):
            kit = float(row["kit_ps"])
            if kit == 0:
                continue
            errors.setdefault((row["cell"], row["table"]), []).append(abs(float(row["own_ps"]) - kit) / abs(kit))
    return errors


SHAPE_SHARES = (0.02, 0.05, 0.1, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98)


def driver_section(path: Path, corner: str) -> str:
    """Rows, loads and shapes of the corner's driver waveforms: each shape's times at SHAPE_SHARES of
    the swing from its 50% point, in units of its 20% to 80% time, at the first, middle and last
    slew of its base rows."""
    record = waveforms.read(path, corner)
    made = load(path).get("made")
    if not isinstance(made, dict) or "rows" not in made or "checks" not in made:
        raise CharacteriseError(f"{path} lacks the generator's account of its rows")
    slews = [row.slew for row in record.rise]
    final = [check for check in made["checks"] if tuple(check["between"]) in set(zip(slews, slews[1:]))]
    worst = max(final, key=lambda check: check["ratio"])
    unloaded = [f"{row['edge']} at {row['slew'] * 1e9:.4g} ns" for row in made["rows"] if row["unloaded"]]
    lines = ["## Driver waveforms", "",
             f"{len(slews)} rows per edge from {slews[0] * 1e9:.4g} ns to {slews[-1] * 1e9:.4g} ns, "
             f"{len(made['added'])} of them added between base slews, after {made['passes']} passes of the base rows. "
             f"Neighbouring rows move an entry of {', '.join(made['check_states'])} by at most {worst['ratio']:.3f} of "
             f"the bound ({worst['where']} at {worst['slew'] * 1e9:.4g} ns). "
             + (f"Unloaded rows, where the inverter alone is slower than the slew: {', '.join(unloaded)}. "
                if unloaded else "")
             + f"The generator took {sum(made['cpu_seconds'].values()):.0f} CPU seconds.", "",
             "Times from the 50% point in units of the row's 20% to 80% time, and the load of the inverter whose "
             "edge the row is.", "",
             "| Edge | Slew (ns) | Load (fF) | " + " | ".join(f"{100 * share:g}%" for share in SHAPE_SHARES) + " |",
             "|---|---:|---:|" + "---:|" * len(SHAPE_SHARES)]
    loads = {(row["edge"], row["slew"]): row["load"] for row in made["rows"]}
    for name in waveforms.EDGES:
        rows = record.rows(name == "rise")
        base = [row for row in rows if row.slew not in set(made["added"])]
        for row in (base[0], base[len(base) // 2], base[-1]):
            times, shares = record.edge(name == "rise", row.slew)
            unit = row.slew * record.derate
            cells = " | ".join(f"{waveforms.share_time(times, shares, share) / unit:+.3f}" for share in SHAPE_SHARES)
            load_text = f"{loads[(name, row.slew)] * 1e15:.4g}" if (name, row.slew) in loads else "-"
            lines.append(f"| {name} | {row.slew * 1e9:.4g} | {load_text} | {cells} |")
    return "\n".join(lines) + "\n"


def fempto(value: float) -> str:
    return f"{value * 1e15:.3f}"


def capacitance_section(results: dict[str, dict], kit_liberty: Path | None, cap_unit: float) -> str:
    """Each pin's capacitance against the whole-swing charge and, where the kit ships tables, the
    kit's own, and the spread of each state's value over its grid. cap_unit is the kit Liberty's
    capacitance unit in farads."""
    lines = ["## Pin capacitance", "",
             "A pin's capacitance for an edge is the input charge from the start of the edge to the input's 50% "
             "crossing over half the swing, at the middle point of the base grid, and Liberty takes the largest over "
             "the pin's states for `rise_capacitance` and `fall_capacitance` and their mean for `capacitance`. The "
             "whole-swing column is the charge over the whole edge over the swing, which also holds the Miller "
             "charge that flows back while the output swings, reduced the same way.", "",
             "| Cell | Pin | Rise (fF) | Fall (fF) | Capacitance (fF) | Whole swing (fF) | Over whole swing "
             "| Kit (fF) | Over kit |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    over_swing, over_kit = [], []
    for cell, result in results.items():
        kit_pins = pin_capacitances(kit_liberty, cell) if kit_liberty is not None else {}
        for pin in result["inputs"]:
            rise, fall = liberty.capacitances(result, pin)
            records = [record for record in result["states"].values() if record["pin"] == pin]
            whole = (max(record["rise_swing_capacitance"] for record in records)
                     + max(record["fall_swing_capacitance"] for record in records)) / 2
            mean = (rise + fall) / 2
            over_swing.append(mean / whole)
            kit_text, ratio_text = "-", "-"
            if kit_liberty is not None:
                if pin not in kit_pins:
                    raise CharacteriseError(f"{kit_liberty} has no input pin {pin} of {cell}")
                kit_value = kit_pins[pin]["capacitance"] * cap_unit
                over_kit.append(mean / kit_value)
                kit_text, ratio_text = fempto(kit_value), f"{mean / kit_value:.3f}"
            lines.append(f"| {cell} | {pin} | {fempto(rise)} | {fempto(fall)} | {fempto(mean)} | {fempto(whole)} "
                         f"| {mean / whole:.3f} | {kit_text} | {ratio_text} |")
    lines += ["", f"Median over the {len(over_swing)} pins: {statistics.median(over_swing):.3f} of the whole-swing "
              "charge" + (f" and {statistics.median(over_kit):.3f} of the kit's capacitance." if over_kit else
                          "; the kit ships no tables at this corner.")]
    lines += ["", "Spread of each state's value over its grid, least to greatest, with the slew and load of the "
              "greatest.", "",
              "| Cell | State | Rise (fF) | Rise spread (fF) | Greatest rise at | Fall (fF) | Fall spread (fF) "
              "| Greatest fall at |",
              "|---|---|---:|---|---|---:|---|---|"]
    for cell, result in results.items():
        for key, record in result["states"].items():
            cells = []
            for edge in ("rise", "fall"):
                spread = record["capacitance_spread"][edge]
                cells += [fempto(record[f"{edge}_capacitance"]), f"{fempto(spread['low'])} to {fempto(spread['high'])}",
                          f"{spread['high_slew'] * 1e9:.4g} ns, {spread['high_load'] * 1e15:.4g} fF"]
            lines.append(f"| {cell} | {key} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def build_report(run_root: Path, corner: str, cells: list[str], signoff_dir: Path | None,
                 kit_tables: bool = True, beyond: Path | None = None, drive: Path | None = None,
                 kit_liberty: Path | None = None, cap_unit: float = 1e-12) -> str:
    """The kit median column needs signoff's comparison, which exists only where the kit ships tables.
    beyond is the record of the lookups past the last slew index, a section of its own."""
    kit = {}
    overall = None
    if signoff_dir is not None and kit_tables:
        csv_path = signoff_dir / "models" / f"reference.{corner}.csv"
        report_path = signoff_dir / "report.json"
        if not csv_path.is_file() or not report_path.is_file():
            raise CharacteriseError(f"signoff results missing under {signoff_dir}")
        kit = kit_errors(csv_path)
        figures = json.loads(report_path.read_text())["figures"]
        overall = figures.get(f"kit_median_error_{corner}_plain_pct")

    lines = [f"| Cell | Arc class | Unseen worst (%) | Unseen worst (ps) | Share of bound | Kit median (%) |",
             "|---|---|---|---|---|---|"]
    for cell in cells:
        checked = load(run_root / corner / cell / "unseen.json")
        for name in ARC_CLASSES:
            worst = checked["worst"][name]
            errors = kit.get((cell, name))
            if not kit_tables:
                median = "no kit tables"
            else:
                median = f"{100 * statistics.median(errors):.2f}" if errors else "not in the library"
            lines.append(f"| {cell} | {name} | {worst['error_pct']:+.2f} | {worst['error_ps']:+.2f} | "
                         f"{worst['ratio']:.2f} | {median} |")
    lines += ["", "| Cell | States | Grid points | Unseen points | Glitching points | Retries | "
              "Model loads (truth, grid, unseen, retries) | CPU s (grid, unseen) |",
              "|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for cell in cells:
        result = load(run_root / corner / cell / "result.json")
        checked = load(run_root / corner / cell / "unseen.json")
        glitches = sum(record["glitches"] for record in result["states"].values())
        loads = result["model_loads"]
        cpu = [sum(record["cpu_seconds"].values()) for record in (result, checked)]
        total += sum(cpu)
        lines.append(f"| {cell} | {len(result['states'])} | {result['points']} | {checked['points']} | {glitches} | "
                     f"{result['retries'] + checked['retries']} | {loads['truth']}, {loads['grid']}, "
                     f"{checked['model_loads']['unseen']}, {loads['retry'] + checked['model_loads']['retry']} | "
                     f"{cpu[0]:.0f}, {cpu[1]:.0f} |")
    lines += ["", f"Characterisation of the corner took {total:.0f} CPU seconds, ngspice and Python together."]
    if extrapolated(result["temp"]):
        lines += ["", f"{corner} is at {result['temp']} C, outside -40 to 125 C: extrapolated."]
    if overall is not None:
        lines.append("")
        lines.append(f"Signoff's kit median over the written library at {corner}: {overall:.2f}%.")
    text = "\n".join(lines) + "\n"
    results = {cell: load(run_root / corner / cell / "result.json") for cell in cells}
    text += "\n" + capacitance_section(results, kit_liberty if kit_tables else None, cap_unit)
    if beyond is not None:
        record = load(beyond)
        if record.get("corner") != corner or record.get("cells") != list(cells):
            raise CharacteriseError(f"{beyond} is not the record of {corner} for these cells")
        text += "\n" + format_section(record)
    if drive is not None:
        text += "\n" + driver_section(drive, corner)
    return text
