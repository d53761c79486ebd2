"""WID threshold sigma per device size: predicted from the kit's mismatch terms and held to the kit's own Monte Carlo."""

from __future__ import annotations

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy import stats

from ..bench import environment
from ..devices import (LOW_VDS, MODELS, VGS_STEP, DeviceError, Size, constant_current_vt, current_level, device_sizes,
                       read_limit_corners, temperature_corners)
from ..kit import Corner, Kit
from ..ngspice import SimulationError, run_deck
from ..rawfile import RawFileError, read_raw
from . import VariationError
from .params import Parameters
from .shifts import instance

# PSP instance parameters that the kit's mismatch section draws, as it names them
TERMS = ("delvto", "factuo", "l", "w")
INSTANCES = 200
# ngspice's write takes a few hundred vectors at most, so the currents go out in plots of this many
WRITE_CHUNK = 200
CONFIDENCE = 0.99


def area(size: Size) -> float:
    # The kit divides by the square root of m l w with w the width of all fingers together
    return size.w * size.l


def term_sigmas(params: Parameters, size: Size) -> dict[str, float]:
    """Sigma of each drawn term in the PSP's own units (V, factor, m, m)."""
    wid = params.wid[size.model]
    root = math.sqrt(area(size))
    sigmas = {"delvto": wid.avt / root, "factuo": wid.mobility / root, "l": wid.length, "w": wid.width}
    return {term: sigmas[term] for term in TERMS}


def nominal_value(term: str, size: Size) -> float:
    return {"delvto": 0.0, "factuo": 1.0, "l": size.l, "w": size.w}[term]


def mismatch_section(kit: Kit, corner: Corner) -> str:
    section = f"{corner.model_section}_mismatch"
    if section not in kit.model_sections():
        raise VariationError(f"{kit.model_library.name} has no section {section} for the Monte Carlo at {corner.name}")
    return section


# Decks

def deck_device(name: str, size: Size) -> SimpleNamespace:
    sign = MODELS[size.model]
    return SimpleNamespace(name=name, size=size, model=size.model, w=f"{size.w:.6g}", l=f"{size.l:.6g}", ng=size.ng,
                           gate="gp" if sign < 0 else "gn", drain=f"{sign * LOW_VDS:g}")


def run_sweep(kit: Kit, corner: Corner, devices: list[SimpleNamespace], section: str, seed: int | None,
              alters: list[str], run_dir: Path, stem: str) -> dict[str, float]:
    """One Id-Vg sweep at 50 mV drain bias over every device; constant-current threshold by name."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{stem}_{corner.name}.sp"
    raw = run_dir / f"{stem}_{corner.name}.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(environment().get_template("mismatch.sp.j2").render(
        kind=stem, corner=corner, section=section, seed=seed, devices=devices, alters=alters, step=VGS_STEP,
        raw=raw.name, chunk=WRITE_CHUNK))
    try:
        run_deck(kit, deck)
        plots = read_raw(raw)
    except (SimulationError, RawFileError, OSError) as problem:
        raise VariationError(f"{stem} at {corner.temp:g} C: {problem}") from None
    expected = math.ceil(len(devices) / WRITE_CHUNK)
    if len(plots) != expected:
        raise VariationError(f"{raw} holds {len(plots)} plots, expected {expected}")

    found = {}
    for number, plot in enumerate(plots):
        gate = plot["v(gn)"]
        if abs(gate[-1] - corner.vdd) > VGS_STEP / 2:
            raise VariationError(f"{raw}: sweep ends at {gate[-1]:.4g} V, not at {corner.vdd} V")
        for device in devices[number * WRITE_CHUNK:(number + 1) * WRITE_CHUNK]:
            size = device.size
            try:
                found[device.name] = constant_current_vt(gate, plot[f"i(vd_{device.name})"], current_level(size))
            except (DeviceError, KeyError) as problem:
                raise VariationError(f"{stem} at {corner.temp:g} C, {size.label} ({device.name}): {problem}") from None
    return found


# Prediction from the terms

def predict(kit: Kit, corner: Corner, sizes: list[Size], params: Parameters, run_dir: Path) -> list[dict]:
    """Each term at plus and minus its sigma on a device of its own, in the corner's plain section;
    the effects add in quadrature."""
    devices, alters = [], []
    for index, size in enumerate(sizes):
        devices.append(deck_device(f"s{index}", size))
        for term, sigma in term_sigmas(params, size).items():
            for sign, label in ((1, "p"), (-1, "m")):
                device = deck_device(f"s{index}{term}{label}", size)
                devices.append(device)
                value = nominal_value(term, size) + sign * sigma
                alters.append(f"alter {instance('x' + device.name, size.model)}[{term}] = {value:.9e}")
    found = run_sweep(kit, corner, devices, corner.model_section, None, alters, run_dir, "terms")

    rows = []
    for index, size in enumerate(sizes):
        terms = {}
        for term, sigma in term_sigmas(params, size).items():
            effect = (found[f"s{index}{term}p"] - found[f"s{index}{term}m"]) / 2
            terms[term] = {"sigma": sigma, "effect": effect}
        predicted = math.sqrt(sum(term["effect"] ** 2 for term in terms.values()))
        rows.append({"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "temp": corner.temp,
                     "vt": found[f"s{index}"], "terms": terms, "predicted": predicted})
    return rows


# Kit Monte Carlo

def monte_carlo(kit: Kit, corner: Corner, sizes: list[Size], count: int, seed: int, run_dir: Path) -> list[list[float]]:
    """Thresholds of count instances of every size, each drawn anew by the kit's mismatch section."""
    devices = []
    for index, size in enumerate(sizes):
        devices += [deck_device(f"m{index}_{copy}", size) for copy in range(count)]
    found = run_sweep(kit, corner, devices, mismatch_section(kit, corner), seed, [], run_dir, "montecarlo")
    return [[found[f"m{index}_{copy}"] for copy in range(count)] for index in range(len(sizes))]


def spread_interval(count: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """Range of the sample deviation of count normal draws over the true sigma, at this confidence."""
    if count < 2:
        raise VariationError(f"a spread needs at least 2 draws, not {count}")
    tail = (1 - confidence) / 2
    degrees = count - 1
    return (math.sqrt(stats.chi2.ppf(tail, degrees) / degrees), math.sqrt(stats.chi2.isf(tail, degrees) / degrees))


def judge(row: dict, thresholds: list[float], interval: tuple[float, float]) -> dict:
    values = np.asarray(thresholds, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise VariationError(f"{row['model']} w={row['w'] * 1e6:.3g}u: {values.size} Monte Carlo thresholds, "
                             f"or some not finite")
    measured = float(np.std(values, ddof=1))
    ratio = measured / row["predicted"]
    return {**row, "measured": measured, "mean": float(values.mean()), "instances": int(values.size),
            "ratio": ratio, "low": interval[0], "high": interval[1], "passed": interval[0] <= ratio <= interval[1]}


def check(kit: Kit, corners: list[Corner], params: Parameters, run_dir: Path, count: int = INSTANCES,
          sizes: list[Size] | None = None) -> dict:
    sizes = sizes or device_sizes(kit)
    interval = spread_interval(count)
    rows = []
    for corner in temperature_corners(corners):
        predicted = predict(kit, corner, sizes, params, run_dir)
        drawn = monte_carlo(kit, corner, sizes, count, params.seed, run_dir)
        rows += [judge(row, values, interval) for row, values in zip(predicted, drawn)]
    misses = [f"{row['model']} w={row['w'] * 1e6:.3g}u l={row['l'] * 1e6:.3g}u ng={row['ng']} at {row['temp']:g} C: "
              f"Monte Carlo {row['measured'] * 1e3:.2f} mV against {row['predicted'] * 1e3:.2f} mV predicted, "
              f"ratio {row['ratio']:.3f} outside {interval[0]:.3f} to {interval[1]:.3f}" for row in rows
              if not row["passed"]]
    return {"parameters": str(params.path), "source": params.wid_source, "seed": params.seed, "instances": count,
            "confidence": CONFIDENCE, "interval": list(interval), "rows": rows, "misses": misses,
            "passed": not misses}


# Record

def read_sigmas(path: Path) -> dict[tuple, float]:
    """Predicted WID sigma by (model, w, l, ng, temp) from a saved check."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        rows = record["rows"]
        return {(row["model"], round(row["w"], 12), round(row["l"], 12), int(row["ng"]), float(row["temp"])):
                float(row["predicted"]) for row in rows}
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise VariationError(f"cannot read the WID sigmas of {path}: {problem}") from None


def main_check(limits_path: Path, params: Parameters, run_dir: Path, out: Path, kit_name: str = "ihp-sg13g2") -> dict:
    kit = Kit(kit_name)
    try:
        corners = read_limit_corners(limits_path)
    except DeviceError as problem:
        raise VariationError(str(problem)) from None
    record = check(kit, corners, params, run_dir)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1))
    return record
