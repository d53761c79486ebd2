"""NLDM tables, bilinear lookup, unseen points and their errors."""

from __future__ import annotations

from . import MutadError

from dataclasses import dataclass

import numpy as np

BOUND_FRACTION = 0.05
BOUND_SECONDS = 2e-12
UNSEEN_SEED = 20261219
UNSEEN_MARGIN = 0.15


class TableError(MutadError):
    pass


def _interval(axis: np.ndarray, value: float, extrapolate: bool = False) -> int:
    if not extrapolate and (value < axis[0] or value > axis[-1]):
        raise TableError(f"{value:.6g} lies outside the index {axis[0]:.6g} to {axis[-1]:.6g}")
    return int(min(max(np.searchsorted(axis, value, side="right") - 1, 0), len(axis) - 2))


def bilinear(index_1, index_2, values, x: float, y: float, extrapolate: bool = False) -> float:
    """Lookup inside the table, linear in each axis as Liberty readers interpolate. With
    extrapolate, a point outside the table extends its first or last interval linearly, as
    OpenSTA extrapolates."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)) or len(index_1) < 2 or len(index_2) < 2:
        raise TableError(f"table shape {values.shape} does not fit its indices")
    i, j = _interval(index_1, x, extrapolate), _interval(index_2, y, extrapolate)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def within_bound(table_value: float, simulated: float) -> bool:
    return abs(table_value - simulated) <= max(BOUND_FRACTION * abs(simulated), BOUND_SECONDS)


def bound_ratio(table_value: float, simulated: float) -> float:
    """Error as a share of the specification's bound: 1.0 is exactly at the bound."""
    return abs(table_value - simulated) / max(BOUND_FRACTION * abs(simulated), BOUND_SECONDS)


def unseen_points(index_1, index_2, rng: np.random.Generator) -> list[tuple[float, float]]:
    """As many points as the longer axis has intervals, away from the grid lines, so that every slew
    interval and every load interval holds at least one. One always lies in the last-slew,
    last-load cell, where lookup is furthest from the base points that shaped the grid."""
    slews, loads = len(index_1) - 1, len(index_2) - 1
    count = max(slews, loads)
    slew_order, load_order = rng.permutation(slews), rng.permutation(loads)
    cells = [[int(slew_order[k % slews]), int(load_order[k % loads])] for k in range(count)]
    # Swapping load intervals between two points keeps both axes covered
    first = next(k for k, (i, _) in enumerate(cells) if i == slews - 1)
    second = next(k for k, (_, j) in enumerate(cells) if j == loads - 1)
    cells[first][1], cells[second][1] = cells[second][1], cells[first][1]
    points = []
    for i, j in cells:
        u, v = rng.uniform(UNSEEN_MARGIN, 1 - UNSEEN_MARGIN, size=2)
        points.append((index_1[i] + u * (index_1[i + 1] - index_1[i]),
                       index_2[j] + v * (index_2[j + 1] - index_2[j])))
    return points


def state_seed(cell: str, corner: str, state: str) -> int:
    """A fixed seed per table, from its names, so that adding a cell moves no other table's points."""
    text = f"{UNSEEN_SEED}:{cell}:{corner}:{state}".encode()
    value = 0
    for byte in text:
        value = (value * 131 + byte) % (2 ** 61 - 1)
    return value


@dataclass
class Worst:
    arc_class: str
    ratio: float = 0.0
    error_pct: float = 0.0
    error_ps: float = 0.0
    where: str = ""

    def offer(self, ratio: float, table_value: float, simulated: float, where: str) -> None:
        if ratio > self.ratio:
            self.ratio = ratio
            self.error_ps = (table_value - simulated) * 1e12
            self.error_pct = 100 * (table_value - simulated) / simulated if simulated else float("inf")
            self.where = where

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0
