"""Stage-delay fit of our NLDM rows, after eq. 18 of Islam and Onodera (tau = C_L VDD / I_D)."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import MutadError
from .characterise import ARC_CLASSES
from .tables import bound_ratio

MIN_LOADS = 3


class StageFitError(MutadError):
    pass


@dataclass(frozen=True)
class RowFit:
    """d(C) = intrinsic + C VDD / current, fitted on the even loads of a row and checked on the odd
    ones. Where the slope is not positive the current is infinite or negative and the row is a miss."""

    intrinsic: float
    current: float
    worst_ratio: float
    worst_error: float
    worst_load: float
    miss: bool


@dataclass(frozen=True)
class ArcFit:
    cell: str
    corner: str
    vdd: float
    state: str
    pin: str
    table: str
    row: int
    slew: float
    fit: RowFit


# Input checks

def _supply(vdd, where: str) -> float:
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise StageFitError(f"{where}: vdd must be a positive number, not {vdd!r}")
    return float(vdd)


def _axis(values, name: str, where: str, least: int) -> np.ndarray:
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StageFitError(f"{where}: {name} is not a list of numbers") from None
    if axis.ndim != 1:
        raise StageFitError(f"{where}: {name} is not a list of numbers")
    if len(axis) < least:
        raise StageFitError(f"{where}: {name} holds {len(axis)} points, fewer than {least}")
    if not np.all(np.isfinite(axis)):
        raise StageFitError(f"{where}: {name} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise StageFitError(f"{where}: {name} is not strictly ascending")
    return axis


def _table(values, shape: tuple[int, int], where: str) -> np.ndarray:
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        table = None
    if table is None or table.shape != shape:
        found = "a ragged or garbled table" if table is None else "{} by {} values".format(*table.shape)
        raise StageFitError(f"{where}: {found} where {shape[0]} slews by {shape[1]} loads need as many")
    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        i, j = bad[0]
        raise StageFitError(f"{where}: value {table[i, j]} at slew {i}, load {j} is not finite")
    return table


def _header(result) -> tuple[str, str, float, dict]:
    if not isinstance(result, dict):
        raise StageFitError("a characterisation result must be a dict")
    where = f"{result.get('cell', 'unnamed cell')} {result.get('corner', 'unnamed corner')}"
    missing = [key for key in ("cell", "corner", "vdd", "states") if key not in result]
    if missing:
        raise StageFitError(f"{where}: result lacks {', '.join(missing)}")
    vdd = _supply(result["vdd"], where)
    states = result["states"]
    if not isinstance(states, dict) or not states:
        raise StageFitError(f"{where}: result holds no states")
    return result["cell"], result["corner"], vdd, states


def _state(record, where: str, names=ARC_CLASSES) -> tuple[np.ndarray, np.ndarray, dict[str, np.ndarray]]:
    if not isinstance(record, dict):
        raise StageFitError(f"{where}: state record is not a dict")
    missing = [key for key in ("pin", "index_1", "index_2", "tables") if key not in record]
    if missing:
        raise StageFitError(f"{where}: state lacks {', '.join(missing)}")
    slews = _axis(record["index_1"], "index_1 (slews)", where, 1)
    loads = _axis(record["index_2"], "index_2 (loads)", where, MIN_LOADS)
    if not isinstance(record["tables"], dict):
        raise StageFitError(f"{where}: tables is not a dict")
    arrays = {}
    for name in names:
        if name not in record["tables"]:
            raise StageFitError(f"{where}: no {name} table")
        arrays[name] = _table(record["tables"][name], (len(slews), len(loads)), f"{where} {name}")
    return slews, loads, arrays


# Fit

def fit_row(loads, values, vdd) -> RowFit:
    where = "stage fit"
    vdd = _supply(vdd, where)
    loads = _axis(loads, "loads", where, MIN_LOADS)
    values = _table([values], (1, len(loads)), where)[0]

    # Least squares on the even loads
    even, even_values = loads[0::2], values[0::2]
    centre = even.mean()
    slope = float(np.sum((even - centre) * (even_values - even_values.mean())) / np.sum((even - centre) ** 2))
    intrinsic = float(even_values.mean() - slope * centre)
    current = vdd / slope if slope != 0 else math.inf

    # Odd loads, unseen by the fit
    odd, odd_values = loads[1::2], values[1::2]
    fitted = intrinsic + slope * odd
    ratios = [bound_ratio(float(f), float(s)) for f, s in zip(fitted, odd_values)]
    worst = int(np.argmax(ratios))
    simulated = float(odd_values[worst])
    error = (float(fitted[worst]) - simulated) / simulated if simulated != 0 else math.inf
    ratio = ratios[worst]

    # NaN compares False both ways, so a pass needs finite figures first
    passed = math.isfinite(ratio) and ratio <= 1 and math.isfinite(current) and current > 0
    return RowFit(intrinsic, current, ratio, error, float(odd[worst]), not passed)


def fit_result(result: dict) -> list[ArcFit]:
    """Every row of every table of every state, in the result's state order, then ARC_CLASSES, then slew."""
    cell, corner, vdd, states = _header(result)
    fits = []
    for key, record in states.items():
        slews, loads, arrays = _state(record, f"{cell} {corner} {key}")
        for name in ARC_CLASSES:
            for row, slew in enumerate(slews):
                fit = fit_row(loads, arrays[name][row], vdd)
                fits.append(ArcFit(cell, corner, vdd, key, record["pin"], name, row, float(slew), fit))
    return fits


# Hand check

def two_point_current(loads, values, vdd, first: int, second: int) -> float:
    vdd = _supply(vdd, "two-point current")
    if first == second or not (0 <= first < len(loads) and 0 <= second < len(loads)):
        raise StageFitError(f"two-point current needs two different loads of {len(loads)}, not {first} and {second}")
    step = float(values[second]) - float(values[first])
    if step == 0:
        return math.inf
    return vdd * (float(loads[second]) - float(loads[first])) / step


def check_hand(result: dict, cell: str = "sg13g2_inv_1", table: str = "cell_fall",
               tolerance: float = 0.02) -> tuple[float, float]:
    """The effective current of the fastest row by hand, from the first and last even loads, and
    from the fit. Both are returned, and they must agree within the tolerance."""
    name, corner, vdd, states = _header(result)
    if name != cell:
        raise StageFitError(f"{name} {corner}: the hand check is for {cell}")
    if table not in ARC_CLASSES:
        raise StageFitError(f"{name} {corner}: no table class {table!r}")
    if len(states) != 1:
        raise StageFitError(f"{name} {corner}: the hand check needs a single state, not {len(states)}")

    (key, record), = states.items()
    where = f"{name} {corner} {key} {table}"
    _, loads, arrays = _state(record, f"{name} {corner} {key}", (table,))
    values = arrays[table][0]
    last = (len(loads) - 1) // 2 * 2
    hand = two_point_current(loads, values, vdd, 0, last)
    fitted = fit_row(loads, values, vdd).current

    agree = math.isfinite(hand) and math.isfinite(fitted) and fitted > 0 and abs(hand - fitted) <= tolerance * fitted
    if not agree:
        raise StageFitError(f"{where}: two-point current {hand * 1e6:.4g} uA and fitted {fitted * 1e6:.4g} uA "
                            f"differ by more than {tolerance:.0%}")
    return hand, fitted
