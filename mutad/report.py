"""Short Markdown report of one corner: unseen-point errors and the kit median from signoff."""

from __future__ import annotations

import csv
import json
import statistics
from pathlib import Path

from .characterise import ARC_CLASSES, CharacteriseError, load
from .extrapolation import format_section
from .kit import extrapolated
from . import waveforms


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


def build_report(run_root: Path, corner: str, cells: list[str], signoff_dir: Path | None,
                 kit_tables: bool = True, beyond: Path | None = None, drive: Path | None = None) -> str:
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
    if beyond is not None:
        record = load(beyond)
        if record.get("corner") != corner or record.get("cells") != list(cells):
            raise CharacteriseError(f"{beyond} is not the record of {corner} for these cells")
        text += "\n" + format_section(record)
    if drive is not None:
        text += "\n" + driver_section(drive, corner)
    return text
