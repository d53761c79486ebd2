"""Sampler check: draws of every device class against the stated distributions, and eq. 11 of the Takeuchi paper."""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from ..devices import Size
from ..kit import Kit
from . import VariationError, distributions
from .mismatch import area, read_sigmas
from .params import RTN_SOURCES, Parameters
from .samplers import Transistor, cell_transistors, rtn_draws, sample_shifts, wid_sigmas

# QQ points of the datasheet, from the far tails of 10,000 draws to the median
QQ_PROBABILITIES = (0.0005, 0.001, 0.005, 0.01, 0.05, 0.1, 0.25, 0.5, 0.75, 0.9, 0.95, 0.99, 0.995, 0.999, 0.9995)


def arc_cells(arcs: list[str]) -> dict[str, list[str]]:
    """CELL or CELL/STATE names, grouped by cell."""
    found: dict[str, list[str]] = {}
    for arc in arcs:
        cell, _, state = arc.partition("/")
        if not cell:
            raise VariationError(f"arc {arc!r} names no cell")
        found.setdefault(cell, [])
        if state:
            found[cell].append(state)
    if not found:
        raise VariationError("no arcs to check the samplers on")
    return found


def device_classes(kit: Kit, arcs: list[str]) -> dict[Size, list[str]]:
    """Every transistor size of the arcs' cells, with the arcs that use it."""
    classes: dict[Size, list[str]] = {}
    for cell, states in arc_cells(arcs).items():
        names = [f"{cell}/{state}" for state in states] or [cell]
        for transistor in cell_transistors(kit, cell):
            users = classes.setdefault(transistor.size, [])
            users += [name for name in names if name not in users]
    return dict(sorted(classes.items()))


def stated(params: Parameters, size: Size, sigma: float, source: str):
    """The RTN part alone and its sum with the WID normal, as the file states them for this size."""
    if source == "lognormal":
        lognormal = params.rtn_lognormal(size.model, area(size))
        rtn = distributions.lognormal(lognormal.mu, lognormal.sigma)
    else:
        traps = params.rtn_traps(size.model, area(size))
        rtn = distributions.traps(traps.count, traps.amplitude)
    return rtn, distributions.with_normal(sigma, rtn, source)


def check_class(params: Parameters, size: Size, sigma: float, seed, where: str) -> dict:
    transistor = [Transistor("class", size)]
    found = {}
    for source in RTN_SOURCES:
        rtn, total = stated(params, size, sigma, source)
        shifts = sample_shifts(params, transistor, np.array([sigma]), params.check_draws, seed, where, source)[:, 0]
        alone = rtn_draws(np.random.default_rng(seed), params, transistor, params.check_draws, source)[:, 0]
        found[source] = {"sum": distributions.check_draws(shifts, total),
                         "rtn": distributions.check_draws(alone, rtn),
                         "qq": distributions.qq_points(shifts, total, QQ_PROBABILITIES),
                         "stated": {"mean": total.mean, "sigma": float(np.sqrt(total.variance))}}
    return found


def check(kit: Kit, params: Parameters, arcs: list[str], wid_record: Path | None, temp: float) -> dict:
    classes = device_classes(kit, arcs)
    predicted = read_sigmas(wid_record) if params.wid_source == "kit" and wid_record else None
    rows, misses = [], []
    for index, (size, users) in enumerate(classes.items()):
        sigma = float(wid_sigmas(params, [Transistor("class", size)], predicted, temp)[0])
        where = f"{size.label} ({', '.join(users)})"
        figures = check_class(params, size, sigma, [params.seed, index], where)
        for source, parts in figures.items():
            for part, result in (("WID and RTN", parts["sum"]), ("RTN alone", parts["rtn"])):
                misses += [f"sampler miss: {', '.join(users)}: {size.label} {source} {part}: {miss}"
                           for miss in result["misses"]]
        rows.append({"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "sigma": sigma, "arcs": users,
                     "sources": figures})
    eq11 = distributions.check_eq11()
    if not eq11["passed"]:
        misses += [f"eq. 11 miss at N = {row['count']}: density {row['density_ratio']:.3g} and survival "
                   f"{row['survival_ratio']:.3g} of their bounds" for row in eq11["rows"] if not row["passed"]]
    return {"parameters": str(params.path), "seed": params.seed, "draws": params.check_draws, "temp": temp,
            "wid_source": params.wid_source, "rtn_source": params.rtn_source, "scale_with_area": params.scale_with_area,
            "classes": rows, "eq11": eq11,
            "misses": misses, "passed": not misses}


def save(record: dict, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, default=float))
