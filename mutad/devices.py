"""Threshold voltages of the sg13g2 core transistors that the library cells use."""

from __future__ import annotations

from . import MutadError

import math
import re
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .bench import environment
from .cells import parse_subckt, pin_directions
from .kit import Corner, Kit, KitError, read_corners
from .ngspice import run_deck
from .rawfile import read_raw

CELLS = [
    "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_o21ai_1",
    "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_buf_8",
]
MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}

LOW_VDS = 0.05
VGS_STEP = 0.005
CURRENT_PER_SQUARE = 100e-9
RECORD_NUMBERS = ("w", "l", "ng", "temp", "vds", "vt_cc", "vt_gm")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DeviceError(MutadError):
    pass


@dataclass(frozen=True, order=True)
class Size:
    model: str
    w: float
    l: float
    ng: int

    @property
    def label(self) -> str:
        return f"{self.model} w={self.w * 1e6:.3g}u l={self.l * 1e6:.3g}u ng={self.ng}"


def spice_number(text: str) -> float:
    match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)\s*", text, re.I)
    if not match:
        raise DeviceError(f"'{text}' is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix.startswith("meg"):
        return value * SCALE["meg"]
    if suffix and suffix[0] in SCALE:
        return value * SCALE[suffix[0]]
    return value


# Sizes in the cells

def device_size(cell: str, device) -> Size:
    try:
        w, l = (spice_number(device.params[key]) for key in ("w", "l"))
    except KeyError as missing:
        raise DeviceError(f"{cell} {device.name} has no {missing} parameter") from None
    ng = round(spice_number(device.params.get("ng", "1")))

    # Rounded to the picometre, since one width written two ways can differ in the last bit
    return Size(device.model, round(w, 12), round(l, 12), ng)


def device_sizes(kit: Kit, cells: list[str] = CELLS) -> list[Size]:
    sizes = set()
    for cell in cells:
        for device in parse_subckt(kit.subckt(cell)).devices:
            if device.model in MODELS:
                sizes.add(device_size(cell, device))
    if not sizes:
        raise DeviceError(f"no {' or '.join(MODELS)} devices in {', '.join(cells)}")
    return sorted(sizes)


def output_size(kit: Kit, cell: str, model: str) -> Size:
    """The size of the devices of one type on the cell's output. Where a cell has more than one,
    the widest per length is taken."""
    netlist = parse_subckt(kit.subckt(cell))
    _, outputs = pin_directions(netlist)
    if len(outputs) != 1:
        raise DeviceError(f"{cell} has outputs {outputs}, expected one")
    sizes = {device_size(cell, device) for device in netlist.devices
             if device.model == model and outputs[0] in (device.drain, device.source)}
    if not sizes:
        raise DeviceError(f"{cell} has no {model} on its output {outputs[0]}")
    return max(sizes, key=lambda size: (size.w / size.l, size))


# Deck

def deck_names(sizes: list[Size]) -> list[str]:
    names, counts = [], {}
    for size in sizes:
        prefix = "p" if MODELS.get(size.model, 1) < 0 else "n"
        names.append(f"{prefix}{counts.get(size.model, 0)}")
        counts[size.model] = counts.get(size.model, 0) + 1
    return names


def render_idvg_deck(corner: Corner, sizes: list[Size], raw: str) -> str:
    devices = []
    for name, size in zip(deck_names(sizes), sizes):
        sign = MODELS.get(size.model, 1)
        devices.append(SimpleNamespace(name=name, model=size.model, w=f"{size.w:.6g}", l=f"{size.l:.6g}",
                                       ng=size.ng, sign=sign, gate="gp" if sign < 0 else "gn"))
    return environment().get_template("idvg.sp.j2").render(
        corner=corner, devices=devices, biases=[LOW_VDS, corner.vdd], step=VGS_STEP, raw=raw)


def render_on_deck(corner: Corner, sizes: list[Size], raw: str) -> str:
    devices = []
    for name, size in zip(deck_names(sizes), sizes):
        devices.append(SimpleNamespace(name=name, model=size.model, w=f"{size.w:.6g}", l=f"{size.l:.6g}",
                                       ng=size.ng, supply="sp" if MODELS.get(size.model, 1) < 0 else "sn"))
    return environment().get_template("ion.sp.j2").render(corner=corner, devices=devices, step=VGS_STEP, raw=raw)


# Threshold methods

def current_level(size: Size) -> float:
    # The kit's w is the width of all fingers together (the model divides it by ng), so the
    # level scales with w as it stands
    return size.w / size.l * CURRENT_PER_SQUARE


def constant_current_vt(vgs: np.ndarray, current: np.ndarray, level: float) -> float:
    magnitude = np.abs(np.asarray(current, dtype=float))
    above = magnitude >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if above[0]:
        raise DeviceError(f"current {magnitude[0]:.4g} A at the start of the sweep is already above {level:.4g} A")
    if len(changes) != 1:
        peak = magnitude.max()
        raise DeviceError(f"current crosses {level:.4g} A {len(changes)} times (peak {peak:.4g} A); expected once")
    k = changes[0]
    share = (level - magnitude[k]) / (magnitude[k + 1] - magnitude[k])
    return float(vgs[k] + share * (vgs[k + 1] - vgs[k]))


def extrapolated_vt(vgs: np.ndarray, current: np.ndarray, vds: float = 0.0, saturation: bool = False) -> float:
    """Tangent at peak transconductance, taken down to zero current, less vds/2. Pass vds only in
    the linear region, where Id ~ (Vgs - Vt - Vds/2) Vds. In saturation the tangent is taken on the
    square root of the current, because Id ~ (Vgs - Vt)^2 there and the peak of gm itself sits at
    the top of the sweep."""
    vgs = np.asarray(vgs, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    if saturation:
        magnitude = np.sqrt(magnitude)

    # Second order at the ends too, so that a square law has its exact slope at the top of the sweep
    gm = np.gradient(magnitude, vgs, edge_order=2)
    k = int(np.argmax(gm))
    if gm[k] <= 0:
        raise DeviceError("drain current never rises with the gate voltage")
    return float(vgs[k] - magnitude[k] / gm[k] - vds / 2)


# Corners by temperature

def read_limit_corners(path: Path) -> list[Corner]:
    try:
        return list(read_corners(Path(path)).values())
    except KitError as problem:
        raise DeviceError(str(problem)) from None


def temperature_corners(corners: list[Corner]) -> list[Corner]:
    corners = list(corners)
    if not corners:
        raise DeviceError("no corners, so no temperature to extract thresholds at")

    # Every run uses tt. Its full drain bias is the highest supply at that temperature, because a
    # threshold at full drain bias belongs to the nominal supply.
    runs = []
    for temp in sorted({corner.temp for corner in corners}):
        vdd = max(corner.vdd for corner in corners if corner.temp == temp)
        runs.append(Corner(f"tt_{temp:g}C", "tt", vdd, temp))
    return runs


# Extraction

def run_sizes(kit: Kit, corner: Corner, run_dir: Path, stem: str, render, plots: int):
    """One deck over every device size; returns the sizes, their deck names, the raw file and its plots."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sizes = device_sizes(kit)
    deck = run_dir / f"{stem}_{corner.name}.sp"
    raw = run_dir / f"{stem}_{corner.name}.raw"

    # appendwrite would add to the plots of an earlier run
    raw.unlink(missing_ok=True)
    deck.write_text(render(corner, sizes, raw.name))
    run_deck(kit, deck)

    found = read_raw(raw)
    if len(found) != plots:
        raise DeviceError(f"{raw} holds {len(found)} plots, expected {plots}")
    return sizes, deck_names(sizes), raw, found


def extract(kit: Kit, corner: Corner, run_dir: Path) -> list[dict]:
    biases = [LOW_VDS, corner.vdd]
    sizes, names, raw, plots = run_sizes(kit, corner, run_dir, "idvg", render_idvg_deck, len(biases))
    records = []
    for vds, plot in zip(biases, plots):
        vgs = plot["v(gn)"]
        if abs(vgs[-1] - corner.vdd) > VGS_STEP / 2:
            raise DeviceError(f"{raw}: sweep ends at {vgs[-1]:.4g} V, not at {corner.vdd} V")
        for name, size in zip(names, sizes):
            current = plot[f"i(vd_{name})"]
            try:
                vt_cc = constant_current_vt(vgs, current, current_level(size))
                if vds == LOW_VDS:
                    vt_gm = extrapolated_vt(vgs, current, vds)
                else:
                    vt_gm = extrapolated_vt(vgs, current, saturation=True)
            except DeviceError as problem:
                raise DeviceError(f"{size.label} at {vds} V drain bias: {problem}") from None
            records.append({"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "temp": corner.temp,
                            "vds": vds, "vt_cc": vt_cc, "vt_gm": vt_gm})
    return records


def each_temperature(run, kit: Kit, corners: list[Corner], run_dir: Path) -> list[dict]:
    records = []
    for corner in temperature_corners(corners):
        records.extend(run(kit, corner, run_dir))
    return records


def extract_temperatures(kit: Kit, corners: list[Corner], run_dir: Path) -> list[dict]:
    return each_temperature(extract, kit, corners, run_dir)


# On current

def on_currents(kit: Kit, corner: Corner, run_dir: Path) -> list[dict]:
    """On current at VGS = VDS = VDD of every size, from 0 V to the corner's supply."""
    sizes, names, raw, plots = run_sizes(kit, corner, run_dir, "ion", render_on_deck, 1)
    supply = plots[0]["v(sn)"]
    if abs(supply[-1] - corner.vdd) > VGS_STEP / 2:
        raise DeviceError(f"{raw}: sweep ends at {supply[-1]:.4g} V, not at {corner.vdd} V")
    records = []
    for name, size in zip(names, sizes):
        current = np.abs(plots[0][f"i(vd_{name})"])
        records.append({"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "temp": corner.temp,
                        "vdd": [float(value) for value in supply], "current": [float(value) for value in current]})
    return records


def on_currents_temperatures(kit: Kit, corners: list[Corner], run_dir: Path) -> list[dict]:
    return each_temperature(on_currents, kit, corners, run_dir)


# Lowest supply check

def check_record(record: dict) -> None:
    if not isinstance(record, dict):
        raise DeviceError(f"threshold record {record!r} is not a table of fields")
    missing = [key for key in ("model", *RECORD_NUMBERS) if key not in record]
    if missing:
        raise DeviceError(f"threshold record {record!r} lacks {', '.join(missing)}")
    if record["model"] not in MODELS:
        raise DeviceError(f"threshold record {record!r} names model {record['model']!r}, "
                          f"not one of {', '.join(MODELS)}")
    for key in RECORD_NUMBERS:
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise DeviceError(f"threshold record {record!r} has {key} = {value!r}, not a finite number")


def lowest_supply_below_threshold(records: list[dict], corners: list[Corner]) -> list[Corner]:
    corners = list(corners)
    if not corners:
        raise DeviceError("no corners to take the lowest supply from")
    for record in records:
        check_record(record)

    low = [record for record in records if abs(record["vds"] - LOW_VDS) < 1e-9]
    for temp in sorted({corner.temp for corner in corners}):
        if not any(record["temp"] == temp for record in low):
            raise DeviceError(f"no thresholds at {temp:g} C and {LOW_VDS} V drain bias")

    # Corners that share the lowest supply at different temperatures are each checked
    lowest_vdd = min(corner.vdd for corner in corners)
    lowest = sorted((corner for corner in corners if corner.vdd == lowest_vdd), key=lambda corner: corner.temp)
    for corner in lowest:
        weakest = min((record for record in low if record["temp"] == corner.temp), key=lambda record: record["vt_cc"])
        if corner.vdd >= weakest["vt_cc"]:
            size = Size(weakest["model"], weakest["w"], weakest["l"], weakest["ng"])
            raise DeviceError(f"lowest supply {corner.vdd} V ({corner.name}) is not below the threshold of "
                              f"{size.label} at {corner.temp:g} C, {weakest['vt_cc']:.4f} V at constant current "
                              f"and {LOW_VDS} V drain bias")
    return lowest


def format_table(records: list[dict]) -> str:
    lines = [
        "| temperature (C) | device | W (µm) | L (µm) | fingers | drain bias (mV) | constant current (mV) "
        "| gm extrapolation (mV) |",
        "| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for record in records:
        lines.append(f"| {record['temp']:g} | {record['model']} | {record['w'] * 1e6:.3f} | {record['l'] * 1e6:.3f} "
                     f"| {record['ng']} | {record['vds'] * 1e3:.0f} | {record['vt_cc'] * 1e3:.1f} "
                     f"| {record['vt_gm'] * 1e3:.1f} |")
    return "\n".join(lines) + "\n"
