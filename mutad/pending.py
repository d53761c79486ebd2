"""The pending list: rows that may stand, and rows that never may."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import MutadError

NAME = "mutad"

# Accuracy gates never stand on the list: signoff's arcs and reference checks, our unseen-point
# gate, and every own gate, which is keyed NAME:gate:ITEM. Rows keyed NAME:build:PART name a part
# that does not exist yet, so they carry no measured figure.
FORBIDDEN = [
    re.compile(r"^[^:]+:arcs(:|$)"),
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^[^:]+:gate(:|$)"),
    re.compile(r"unseen", re.I),
]
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./@!&|-]+){1,2}$")


class PendingError(MutadError):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read_rows(path: Path) -> list[Row]:
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: cannot read row '{line}'")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def forbidden(rows: list[Row]) -> list[str]:
    return [f"line {row.line}: '{row.key}' is an accuracy gate and may not stand on the list"
            for row in rows if any(pattern.search(row.key) for pattern in FORBIDDEN)]


def check(path: Path, lib_dir: Path | None = None) -> list[str]:
    """Problems with the list; left-out cells in lib_dir (CORNER/CELL.miss) must each have their row."""
    rows = read_rows(path)
    problems = forbidden(rows)
    keys = {row.key for row in rows}
    if lib_dir is not None:
        if not lib_dir.is_dir():
            raise PendingError(f"library folder {lib_dir} is missing")
        for miss in sorted(lib_dir.glob("*/*.miss")):
            key = f"{NAME}:liberty:{miss.stem}/{miss.parent.name}/present"
            if key not in keys:
                problems.append(f"{miss.stem} at {miss.parent.name} was left out ({miss.read_text().strip()}) "
                                f"but '{key}' is not on the list")
    return problems


def chain_key(cell: str, state: str, corner: str, heavy: bool = False) -> str:
    """The row of a gated chain, or of a stage behind a heavy load, that still misses."""
    return f"project:chain_point_load:{cell}/{state}/{corner}" + ("/heavy" if heavy else "")


def listed_misses(path: Path, checks: list[tuple[str, bool]]) -> tuple[list[str], list[str]]:
    """For (row key, passed) pairs: the misses that the list holds, and the problems, which are misses
    it lacks and rows under which nothing fails."""
    keys = {row.key for row in read_rows(path)}
    listed, problems = [], []
    for key, passed in checks:
        if passed and key in keys:
            problems.append(f"'{key}' stands on {path} but that check passes; remove the row")
        elif not passed and key in keys:
            listed.append(key)
        elif not passed:
            problems.append(f"'{key}' misses and is not on {path}")
    return listed, problems


def miss_text(checked: dict) -> str:
    """One line naming the arc classes that missed the unseen-point bound, worst first."""
    missed = sorted((w for w in checked["worst"].values() if w["ratio"] > 1.0), key=lambda w: -w["ratio"])
    if not missed:
        raise PendingError(f"{checked['cell']} met the bound; nothing to list")
    parts = [f"{w['arc_class']} {w['error_pct']:+.1f}% ({w['error_ps']:+.1f} ps) at {w['where']}" for w in missed]
    return "unseen points miss 5% or 2 ps: " + "; ".join(parts)
