"""Checks that threshold shifts reach the PSP transistors through delvto with the intended sign and size."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from ..bench import environment
from ..cells import parse_subckt
from ..characterise import save
from ..devices import (MODELS, DeviceError, constant_current_vt, current_level, device_size, read_limit_corners,
                       temperature_corners)
from ..kit import Corner, Kit
from ..ngspice import SimulationError, run_deck
from ..rawfile import RawFileError, read_raw
from . import VariationError
from .shifts import DEVICE_TYPES, alter_line, instance

CELL = "sg13g2_inv_1"
DEVICES = ("XN0", "XP0")
DRAIN_BIASES = (0.05, 0.30, 1.20)
SHIFT = 0.05
VGS_STEP = 0.001
TOLERANCE = 0.02

# The raw runs only give the sign, so their size is held loosely
RAW_RESPONSE = (0.5, 1.5)

# The second deck repeats the nominal sweep, which must come out as in the first
SAME_NOMINAL = 1e-6


@dataclass(frozen=True)
class Sweep:
    kind: str
    shift: float = 0.0

    @property
    def label(self) -> str:
        if self.kind == "nominal":
            return "nominal"
        return f"{self.kind} {self.shift * 1e3:+.0f} mV"


NOMINAL = Sweep("nominal")
FIRST_RUN = [NOMINAL, Sweep("delvto", SHIFT), Sweep("delvto", -SHIFT), Sweep("source", SHIFT), Sweep("source", -SHIFT)]
MAPPED_RUN = [NOMINAL, Sweep("mapped", SHIFT), Sweep("mapped", -SHIFT)]


def millivolts(value: float) -> str:
    return f"{value * 1e3:+.0f} mV"


def signed(value: float) -> str:
    # Rounded first, so that a change of -1e-10 V prints as +0.000 mV
    return f"{round(value * 1e3, 3) + 0.0:+.3f}"


def place(temp: float, vds: float) -> str:
    return f"{temp:g} C and {vds * 1e3:.0f} mV drain bias"


# Devices of inv_1

def inverter_devices(kit: Kit) -> list[SimpleNamespace]:
    netlist = parse_subckt(kit.subckt(CELL))
    found = {device.name.upper(): device for device in netlist.devices}
    devices = []
    for name in DEVICES:
        device = found.get(name)
        if device is None:
            raise VariationError(f"{CELL} has no device {name}")
        if device.model not in DEVICE_TYPES:
            raise VariationError(f"{CELL} {name} is a {device.model}, not one of {', '.join(DEVICE_TYPES)}")
        try:
            size = device_size(CELL, device)
        except DeviceError as problem:
            raise VariationError(str(problem)) from None
        sign = MODELS[device.model]
        devices.append(SimpleNamespace(name=name.lower(), model=device.model, params=list(device.params.items()),
                                       size=size, sign=sign, drive="gp" if sign < 0 else "gn"))
    if sorted(device.model for device in devices) != sorted(DEVICE_TYPES):
        raise VariationError(f"{CELL} {' and '.join(DEVICES)} are not one of each of {', '.join(DEVICE_TYPES)}")
    return devices


# Deck

def sweep_lines(sweep: Sweep, devices: list, signs: dict[str, int]) -> SimpleNamespace:
    apply, undo = [], []
    for device in devices:
        delvto = f"{instance(device.name, device.model)}[delvto]"
        if sweep.kind == "delvto":
            apply.append(f"alter {delvto} = {sweep.shift:.6e}")
            undo.append(f"alter {delvto} = 0")
        elif sweep.kind == "mapped":
            apply.append(alter_line(device.name, device.model, sweep.shift, signs))
            undo.append(f"alter {delvto} = 0")
        elif sweep.kind == "source":
            apply.append(f"alter vs_{device.name} dc={device.sign * sweep.shift:.6e}")
            undo.append(f"alter vs_{device.name} dc=0")
    return SimpleNamespace(label=sweep.label, apply=apply, undo=undo)


def render_deck(corner: Corner, devices: list, sweeps: list[Sweep], signs: dict[str, int], raw: str) -> str:
    return environment().get_template("delvto.sp.j2").render(
        corner=corner, devices=devices, biases=DRAIN_BIASES, step=VGS_STEP, raw=raw,
        sweeps=[sweep_lines(sweep, devices, signs) for sweep in sweeps])


# Thresholds

def sweep_thresholds(kit: Kit, corner: Corner, devices: list, sweeps: list[Sweep], signs: dict[str, int],
                     run_dir: Path, stem: str) -> dict[tuple[str, float], dict[Sweep, float]]:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{stem}_{corner.name}.sp"
    raw = run_dir / f"{stem}_{corner.name}.raw"

    # appendwrite would add to the plots of an earlier run
    raw.unlink(missing_ok=True)
    deck.write_text(render_deck(corner, devices, sweeps, signs, raw.name))
    try:
        run_deck(kit, deck)
        plots = read_raw(raw)
    except (SimulationError, RawFileError, OSError) as problem:
        raise VariationError(f"delvto check at {corner.temp:g} C: {problem}") from None
    expected = len(DRAIN_BIASES) * len(sweeps)
    if len(plots) != expected:
        raise VariationError(f"{raw} holds {len(plots)} plots, expected {expected}")

    thresholds = {}
    plots = iter(plots)
    for vds in DRAIN_BIASES:
        for sweep in sweeps:
            plot = next(plots)
            try:
                drive = plot["v(gn)"]
                currents = {device.model: plot[f"i(vd_{device.name})"] for device in devices}
            except KeyError as problem:
                raise VariationError(f"{raw}: {problem.args[0]}") from None
            if abs(drive[0]) > VGS_STEP / 2 or abs(drive[-1] - corner.vdd) > VGS_STEP / 2:
                raise VariationError(f"{raw}: {sweep.label} sweep at {vds * 1e3:.0f} mV drain bias runs from "
                                     f"{drive[0]:.4g} to {drive[-1]:.4g} V, not from 0 to {corner.vdd} V")
            for device in devices:
                try:
                    vt = constant_current_vt(drive, currents[device.model], current_level(device.size))
                except DeviceError as problem:
                    raise VariationError(f"{device.model} at {place(corner.temp, vds)}, {sweep.label}: "
                                         f"{problem}") from None
                thresholds.setdefault((device.model, vds), {})[sweep] = vt
    return thresholds


# Signs of delvto

def delvto_sign(model: str, where: str, plus: float, minus: float, delvto: float = SHIFT) -> int:
    low, high = RAW_RESPONSE
    for change, applied in ((plus, delvto), (minus, -delvto)):
        if not low * delvto <= abs(change) <= high * delvto:
            raise VariationError(f"{model} at {where}: delvto {millivolts(applied)} moved the threshold by "
                                 f"{change * 1e3:+.2f} mV, not by about {delvto * 1e3:.0f} mV")
    if plus * minus > 0:
        raise VariationError(f"{model} at {where}: delvto {millivolts(delvto)} and {millivolts(-delvto)} both moved "
                             f"the threshold the same way ({plus * 1e3:+.2f} and {minus * 1e3:+.2f} mV)")
    return 1 if plus > 0 else -1


def measured_signs(pairs: list[dict]) -> dict[str, int]:
    signs, first = {}, {}
    for pair in pairs:
        model, where = pair["model"], place(pair["temp"], pair["vds"])
        sign = delvto_sign(model, where, pair["plus"], pair["minus"])
        if model in signs and sign != signs[model]:
            raises, lowers = (first[model], where) if signs[model] > 0 else (where, first[model])
            raise VariationError(f"{model}: delvto {millivolts(SHIFT)} raises the threshold at {raises} "
                                 f"but lowers it at {lowers}")
        signs.setdefault(model, sign)
        first.setdefault(model, where)
    missing = [model for model in DEVICE_TYPES if model not in signs]
    if missing:
        raise VariationError(f"no raw delvto runs of {', '.join(missing)}, so no sign for them")
    return {model: signs[model] for model in DEVICE_TYPES}


# Comparison

def compare(model: str, temp: float, vds: float, shift: float, vt: float, mapped: float, source: float) -> dict:
    error_shift = mapped - shift
    error_source = mapped - source
    worst = max(abs(error_shift), abs(error_source))
    return {"temp": temp, "model": model, "vds": vds, "shift": shift, "vt": vt, "mapped": mapped, "source": source,
            "error_shift": error_shift, "error_source": error_source, "error_pct": 100 * worst / abs(shift),
            "passed": bool(worst <= TOLERANCE * abs(shift))}


def judge(record: dict) -> None:
    rows = record.get("rows") or []
    if not rows:
        raise VariationError("the delvto check holds no rows")
    misses = [row for row in rows if not row["passed"]]
    if misses or record.get("passed") is not True:
        lines = [f"{row['model']} at {place(row['temp'], row['vds'])}, shift {millivolts(row['shift'])}: "
                 f"mapped change {row['mapped'] * 1e3:+.2f} mV, source change {row['source'] * 1e3:+.2f} mV, "
                 f"{row['error_pct']:.2f}% of the shift off (limit {TOLERANCE * 100:g}%)" for row in misses]
        raise VariationError("delvto check failed: " + ("; ".join(lines) or "the record is not marked passed"))


# Whole check

def measure(kit: Kit, corners: list[Corner], run_dir: Path) -> dict:
    try:
        runs = temperature_corners(corners)
    except DeviceError as problem:
        raise VariationError(str(problem)) from None
    devices = inverter_devices(kit)

    # Raw delvto and series source
    first = {corner: sweep_thresholds(kit, corner, devices, FIRST_RUN, {}, run_dir, "delvto_raw") for corner in runs}
    pairs = []
    for corner, thresholds in first.items():
        for (model, vds), vt in thresholds.items():
            pairs.append({"temp": corner.temp, "model": model, "vds": vds,
                          "plus": vt[Sweep("delvto", SHIFT)] - vt[NOMINAL],
                          "minus": vt[Sweep("delvto", -SHIFT)] - vt[NOMINAL]})
    signs = measured_signs(pairs)

    # Shifts through delvto_value
    rows = []
    for corner in runs:
        mapped = sweep_thresholds(kit, corner, devices, MAPPED_RUN, signs, run_dir, "delvto_mapped")
        for (model, vds), vt in mapped.items():
            reference = first[corner][model, vds]
            if abs(vt[NOMINAL] - reference[NOMINAL]) > SAME_NOMINAL:
                raise VariationError(f"{model} at {place(corner.temp, vds)}: nominal threshold "
                                     f"{vt[NOMINAL] * 1e3:.3f} mV in the mapped deck but "
                                     f"{reference[NOMINAL] * 1e3:.3f} mV in the raw one")
            for shift in (SHIFT, -SHIFT):
                rows.append(compare(model, corner.temp, vds, shift, vt[NOMINAL],
                                    vt[Sweep("mapped", shift)] - vt[NOMINAL],
                                    reference[Sweep("source", shift)] - reference[NOMINAL]))
    rows.sort(key=lambda row: (row["temp"], DEVICE_TYPES.index(row["model"]), row["vds"], -row["shift"]))

    return {"cell": CELL, "temps": [corner.temp for corner in runs], "drain_biases": list(DRAIN_BIASES),
            "shift": SHIFT, "tolerance": TOLERANCE, "signs": signs, "raw": pairs, "rows": rows,
            "passed": bool(rows) and all(row["passed"] for row in rows)}


def check(kit: Kit, corners: list[Corner], run_dir: Path) -> dict:
    record = measure(kit, corners, run_dir)
    judge(record)
    return record


def main_check(limits_path: Path, run_dir: Path, out_json: Path, out_md: Path, kit_name: str = "ihp-sg13g2") -> dict:
    try:
        corners = read_limit_corners(Path(limits_path))
    except DeviceError as problem:
        raise VariationError(str(problem)) from None
    record = measure(Kit(kit_name), corners, Path(run_dir))

    # Written before the verdict, so that a failed check leaves its numbers behind
    save(record, Path(out_json))
    out_md = Path(out_md)
    out_md.parent.mkdir(parents=True, exist_ok=True)
    out_md.write_text(format_report(record))
    judge(record)
    return record


# Signs for later stages

def read_signs(path: Path) -> dict[str, int]:
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise VariationError(f"cannot read the delvto check {path}: {problem}") from None
    if not isinstance(record, dict) or not isinstance(record.get("signs"), dict):
        raise VariationError(f"{path} is not a delvto check record")
    if record.get("passed") is not True:
        raise VariationError(f"{path}: the delvto check did not pass, so its signs are not used")
    signs = {}
    for model in DEVICE_TYPES:
        if model not in record["signs"]:
            raise VariationError(f"{path} has no delvto sign for {model}")
        sign = record["signs"][model]
        if type(sign) is not int or sign not in (1, -1):
            raise VariationError(f"{path}: delvto sign {sign!r} for {model} is not +1 or -1")
        signs[model] = sign
    return signs


# Report

def format_report(record: dict) -> str:
    temps = [f"{temp:g} C" for temp in record["temps"]]
    where = temps[0] if len(temps) == 1 else ", ".join(temps[:-1]) + " and " + temps[-1]
    biases = [f"{vds * 1e3:.0f}" for vds in record["drain_biases"]]
    shift = record["shift"] * 1e3
    limit = record["tolerance"] * 100
    lines = [
        "## Threshold shift through delvto",
        "",
        f"The inv_1 nMOS and pMOS were swept at {where} and drain biases of {', '.join(biases[:-1])} and "
        f"{biases[-1]} mV, with threshold shifts of +{shift:.0f} mV and -{shift:.0f} mV applied once through "
        f"delvto with the measured signs and once through a DC source in series with the gate.",
        "",
        f"The measured delvto sign is {record['signs']['sg13_lv_nmos']:+d} for sg13_lv_nmos and "
        f"{record['signs']['sg13_lv_pmos']:+d} for sg13_lv_pmos. Each change below is the change of the "
        f"constant-current threshold magnitude, and both errors must stay within {limit:g}% of the shift.",
        "",
        "| temperature (C) | device | drain bias (mV) | shift (mV) | mapped change (mV) | source change (mV) "
        "| mapped less shift (mV) | mapped less source (mV) | worst error (% of shift) |",
        "| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for row in record["rows"]:
        lines.append(f"| {row['temp']:g} | {row['model']} | {row['vds'] * 1e3:.0f} | {row['shift'] * 1e3:+.0f} "
                     f"| {signed(row['mapped'])} | {signed(row['source'])} | {signed(row['error_shift'])} "
                     f"| {signed(row['error_source'])} | {row['error_pct']:.2f} |")
    misses = sum(not row["passed"] for row in record["rows"])
    lines.append("")
    if record["passed"]:
        worst = max(row["error_pct"] for row in record["rows"])
        lines.append(f"Every row passes. The worst error is {worst:.2f}% of the shift.")
    else:
        lines.append(f"{misses} of {len(record['rows'])} rows miss the {limit:g}% limit, so the check fails.")
    return "\n".join(lines) + "\n"
