"""Maps a design of ours onto a written Liberty file with Yosys and ABC and proves the result equivalent."""

from __future__ import annotations

from . import MutadError

import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"
REQUIRED_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
MARKER = "MAPPING EQUIVALENT"
FAILURE_LINES = 12

CELL_PATTERN = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
FAILURE_PATTERN = re.compile(r"ERROR|Assertion|Segmentation|FAIL!|^\s+\\in_")


class MappingError(MutadError):
    pass


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def yosys_binary() -> str:
    binary = shutil.which("yosys")
    if not binary:
        raise MappingError("yosys is not on PATH")
    return binary


def liberty_cells(liberty: Path) -> list[str]:
    if not liberty.is_file():
        raise MappingError(f"Liberty file {liberty} does not exist")
    names = CELL_PATTERN.findall(liberty.read_text(errors="replace"))
    if not names:
        raise MappingError(f"Liberty file {liberty} holds no cell")
    return names


def failure_lines(text: str) -> str:
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    picked = [line for line in lines if FAILURE_PATTERN.search(line)] or lines
    return "\n".join(picked[-FAILURE_LINES:])


def count_cells(netlist: Path, library: set[str]) -> Counter:
    try:
        modules = json.loads(netlist.read_text())["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"cannot read the mapped netlist {netlist}: {error}") from error
    if list(modules) != ["gate"]:
        raise MappingError(f"mapped netlist {netlist} holds modules {sorted(modules)}, expected only gate")

    counts = Counter()
    for name, cell in modules["gate"].get("cells", {}).items():
        kind = cell.get("type") if isinstance(cell, dict) else None
        if not isinstance(kind, str):
            raise MappingError(f"cell {name} in {netlist} has no type")
        counts[kind] += 1

    foreign = sorted(set(counts) - library)
    if foreign:
        raise MappingError(f"mapped netlist {netlist} uses cells not in the library: {', '.join(foreign)}")
    if not counts:
        raise MappingError(f"mapped netlist {netlist} has no cells")
    return counts


def check_mapping(liberty: Path, design: Path, top: str, work_dir: Path, reference: Path | None = None) -> dict:
    """Maps top of design onto the cells of liberty and proves it equivalent to top of reference,
    which defaults to design itself. Returns the mapped cell counts."""
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    reference = Path(reference).resolve() if reference else design
    work_dir = Path(work_dir)

    # library cells
    names = liberty_cells(liberty)
    missing = [name for name in REQUIRED_CELLS if name not in names]
    if missing:
        raise MappingError(f"Liberty file {liberty} lacks {', '.join(missing)}, which ABC needs to map")
    for source in {design, reference}:
        if not source.is_file():
            raise MappingError(f"design file {source} does not exist")

    # script
    work_dir.mkdir(parents=True, exist_ok=True)
    script = work_dir / "mapping.ys"
    log = work_dir / "mapping.log"
    netlist = work_dir / "mapped.json"
    for stale in (log, netlist):
        stale.unlink(missing_ok=True)
    script.write_text(environment().get_template("mapping.ys.j2").render(
        liberty=liberty, design=design, reference=reference, top=top, netlist=netlist.resolve(), marker=MARKER))

    # run
    # abc hangs when TMPDIR is a long path, so its temporary folders go to /tmp.
    command = [yosys_binary(), "-q", "-l", log.name, "-s", script.name]
    result = subprocess.run(command, cwd=work_dir, env={**os.environ, "TMPDIR": "/tmp"},
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise MappingError(f"yosys exit {result.returncode} mapping {top} onto {liberty.name}; see {log}\n"
                           + failure_lines(text or result.stderr))
    if not re.search(rf"^{MARKER}$", text, re.M):
        raise MappingError(f"yosys finished without proving {top} on {liberty.name} equivalent; see {log}\n"
                           + failure_lines(text))

    # cell counts
    counts = count_cells(netlist, set(names))
    return {"cells": dict(sorted(counts.items())), "total": sum(counts.values())}
