"""Short Markdown report of one corner: unseen-point errors and the kit median from signoff."""

from __future__ import annotations

import csv
import json
import statistics
from pathlib import Path

from .characterise import ARC_CLASSES, CharacteriseError, load
from .extrapolation import format_section
from .kit import extrapolated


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


def build_report(run_root: Path, corner: str, cells: list[str], signoff_dir: Path | None,
                 kit_tables: bool = True, beyond: Path | None = None) -> str:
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
    return text
