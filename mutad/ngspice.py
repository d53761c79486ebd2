"""Runs ngspice in batch mode in its own run folder."""

from __future__ import annotations

from . import MutadError

import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit

ABORT_PATTERNS = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
]
ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"no such vector", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (subckt|model|parameter)", re.I),
    re.compile(r"cannot (open|find)", re.I),
]


class SimulationError(MutadError):
    pass


@dataclass
class Run:
    deck: Path
    log: Path
    model_loads: int


def cpu_seconds() -> dict[str, float]:
    """CPU time of this process and of the ngspice processes that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"python": own.ru_utime + own.ru_stime, "ngspice": children.ru_utime + children.ru_stime}


def ngspice_binary() -> str:
    binary = shutil.which("ngspice")
    if not binary:
        raise SimulationError("ngspice is not on PATH")
    return binary


def run_deck(kit: Kit, deck: Path, log: Path | None = None, aborts_checked: bool = False) -> Run:
    """Runs one deck. With aborts_checked the caller checks that every transient plot covers its
    window, so an abort past the window is no error."""
    deck = Path(deck)
    log = Path(log or deck.with_suffix(".log"))
    kit.prepare_run_dir(deck.parent)
    with open(log, "w") as handle:
        result = subprocess.run([ngspice_binary(), "-b", deck.name], cwd=deck.parent, env=kit.environment(),
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {deck}; see {log}")
    for pattern in ERROR_PATTERNS + ([] if aborts_checked else ABORT_PATTERNS):
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}; see {log}")
    # ngspice prints one Circuit line for each time it parses the deck and loads the models
    return Run(deck, log, len(re.findall(r"^Circuit: ", text, re.M)))
