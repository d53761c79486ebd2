"""Threshold shift vectors per transistor of a cell: normal WID plus lognormal or trap RTN, in volts."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import parse_subckt
from ..devices import DeviceError, Size, device_size
from ..kit import Kit
from . import VariationError
from .mismatch import area, read_sigmas
from .params import RTN_SOURCES, Parameters
from .shifts import DEVICE_TYPES

# Beyond any physical shift of these devices, so a draw past it is a unit or parameter error
BOUND = 0.3


@dataclass(frozen=True)
class Transistor:
    name: str
    size: Size

    @property
    def model(self) -> str:
        return self.size.model


def cell_transistors(kit: Kit, cell: str) -> list[Transistor]:
    found = []
    for device in parse_subckt(kit.subckt(cell)).devices:
        if device.model in DEVICE_TYPES:
            try:
                found.append(Transistor(device.name, device_size(cell, device)))
            except DeviceError as problem:
                raise VariationError(str(problem)) from None
    if not found:
        raise VariationError(f"{cell} has no {' or '.join(DEVICE_TYPES)} to shift")
    return found


def size_key(size: Size, temp: float) -> tuple:
    return (size.model, round(size.w, 12), round(size.l, 12), int(size.ng), float(temp))


def wid_sigmas(params: Parameters, transistors: list[Transistor], predicted: dict | None, temp: float) -> np.ndarray:
    """Each transistor's WID sigma: the fixed one of its type, or its size's predicted one at temp."""
    if params.wid_source == "fixed":
        return np.array([params.wid[transistor.model].sigma for transistor in transistors])
    if predicted is None:
        raise VariationError("the WID source is the kit's mismatch terms, but no predicted sigmas were given")
    sigmas = []
    for transistor in transistors:
        key = size_key(transistor.size, temp)
        if key not in predicted:
            raise VariationError(f"no predicted WID sigma for {transistor.size.label} at {temp:g} C")
        sigmas.append(predicted[key])
    return np.array(sigmas)


# Draws

def rtn_draws(rng: np.random.Generator, params: Parameters, transistors: list[Transistor], count: int,
              source: str | None = None) -> np.ndarray:
    source = source or params.rtn_source
    if source not in RTN_SOURCES:
        raise VariationError(f"RTN source {source!r} is not one of {', '.join(RTN_SOURCES)}")
    found = np.zeros((count, len(transistors)))
    for column, transistor in enumerate(transistors):
        gate = area(transistor.size)
        if source == "lognormal":
            lognormal = params.rtn_lognormal(transistor.model, gate)
            found[:, column] = np.exp(rng.normal(lognormal.mu, lognormal.sigma, count))
            continue

        # Each trap's amplitude is drawn on its own and the device sums its own traps
        traps = params.rtn_traps(transistor.model, gate)
        numbers = rng.poisson(traps.count, count)
        most = int(numbers.max(initial=0))
        amplitudes = rng.exponential(traps.amplitude, (count, most))
        found[:, column] = np.where(np.arange(most) < numbers[:, None], amplitudes, 0.0).sum(axis=1)
    return found


def check_bound(shifts: np.ndarray, transistors: list[Transistor], where: str) -> None:
    bad = ~np.isfinite(shifts) | (np.abs(shifts) > BOUND)
    if bad.any():
        row, column = (int(index[0]) for index in np.nonzero(bad))
        transistor = transistors[column]
        raise VariationError(f"shift bound: {where} {transistor.name} ({transistor.size.label}) draw {row}: "
                             f"{shifts[row, column] * 1e3:.4g} mV lies beyond {BOUND * 1e3:.0f} mV")


def draw_shifts(params: Parameters, transistors: list[Transistor], sigmas: np.ndarray, count: int, seed,
                where: str, source: str | None = None) -> np.ndarray:
    """count vectors of one shift per transistor, rows by draw, in volts; seed is an int or a list of them."""
    if count < 1:
        raise VariationError(f"{where}: {count} draws asked for")
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape != (len(transistors),) or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise VariationError(f"{where}: WID sigmas {sigmas!r} are not one positive number per transistor")
    rng = np.random.default_rng(seed)
    wid = rng.standard_normal((count, len(transistors))) * sigmas
    return wid + rtn_draws(rng, params, transistors, count, source)


def sample_shifts(params: Parameters, transistors: list[Transistor], sigmas: np.ndarray, count: int, seed,
                  where: str, source: str | None = None) -> np.ndarray:
    """The vectors of draw_shifts, failing by name where one lies beyond the bound."""
    shifts = draw_shifts(params, transistors, sigmas, count, seed, where, source)
    check_bound(shifts, transistors, where)
    return shifts


# Vectors of one cell

def sample_cell(kit: Kit, params: Parameters, cell: str, temps: list[float], wid_record: Path | None,
                arcs: str, count: int | None = None) -> dict:
    """The cell's vectors at each temperature, count of them or the parameter file's number. Every
    supply of one temperature takes the same vectors, as one die does."""
    count = params.vectors if count is None else count
    transistors = cell_transistors(kit, cell)
    predicted = read_sigmas(wid_record) if params.wid_source == "kit" and wid_record else None
    record = {"cell": cell, "arcs": arcs, "seed": params.seed, "wid_source": params.wid_source,
              "rtn_source": params.rtn_source, "temps": {}}
    for temp in temps:
        sigmas = wid_sigmas(params, transistors, predicted, temp)
        shifts = sample_shifts(params, transistors, sigmas, count, params.seed, f"{cell} {arcs} at {temp:g} C")
        record["temps"][f"{temp:g}"] = {
            "transistors": [{"name": transistor.name, "model": transistor.model, "w": transistor.size.w,
                             "l": transistor.size.l, "ng": transistor.size.ng, "sigma": float(sigma)}
                            for transistor, sigma in zip(transistors, sigmas)],
            "vectors": shifts.tolist()}
    return record


def save(record: dict, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
