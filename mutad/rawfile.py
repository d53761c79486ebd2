"""Reader for ngspice binary raw files, including files written with appendwrite."""

from __future__ import annotations

from . import MutadError

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(MutadError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    variables: list[str]
    data: np.ndarray

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        for column, variable in enumerate(self.variables):
            if variable.lower() == key:
                return self.data[:, column]
        raise KeyError(f"vector '{name}' not in plot '{self.name}' ({', '.join(self.variables)})")


def read_raw(path: str | Path) -> list[Plot]:
    blob = Path(path).read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")
    plots = []
    offset = 0
    while offset < len(blob):
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    return plots


def _read_plot(blob: bytes, offset: int, path) -> tuple[Plot, int]:
    marker = blob.find(b"Binary:\n", offset)
    if marker < 0:
        if b"Values:" in blob[offset:]:
            raise RawFileError(f"{path}: ASCII raw file; write with filetype=binary")
        raise RawFileError(f"{path}: truncated header at byte {offset}")
    lines = blob[offset:marker].decode("ascii", errors="replace").splitlines()
    fields: dict[str, str] = {}
    variables: list[str] = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise RawFileError(f"{path}: garbled variable line '{line}'")
            variables.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        in_variables = key.strip() == "Variables"
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].lower()
        name = fields["Plotname"]
    except (KeyError, ValueError) as problem:
        raise RawFileError(f"{path}: garbled header field {problem}") from None
    if len(variables) != count:
        raise RawFileError(f"{path}: header names {len(variables)} vectors, expects {count}")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex plots are not read here")
    start = marker + len(b"Binary:\n")
    size = points * count * 8
    if start + size > len(blob):
        raise RawFileError(f"{path}: truncated data in plot '{name}' ({len(blob) - start} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=start).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{path}: non-finite values in plot '{name}'")
    return Plot(fields.get("Title", ""), name, variables, data.copy()), start + size
