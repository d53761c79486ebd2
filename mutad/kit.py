"""Kit paths, the shipped Liberty header and the cell netlists."""

from __future__ import annotations

from . import MutadError

import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = {"ihp-sg13g2": {"library": "sg13g2_stdcell", "header_corner": "typ_1p20V_25C"}}

PROJECT_ROOT = Path(__file__).resolve().parent.parent
# The specification's corners and cells; a build takes its own from the limits file of its configuration
LIMITS_FILE = PROJECT_ROOT / "signoff" / "mutad.limits.toml"
TEMPERATURE_RANGE = (-40.0, 125.0)


class KitError(MutadError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def model_section(self) -> str:
        return f"mos_{self.process}"

    @property
    def extrapolated(self) -> bool:
        return extrapolated(self.temp)


def extrapolated(temp: float) -> bool:
    """The device models hold from -40 to 125 C; a corner outside is simulated but flagged."""
    return not TEMPERATURE_RANGE[0] <= temp <= TEMPERATURE_RANGE[1]


@dataclass
class Header:
    """Liberty header attributes that the written libraries copy, in the kit's units."""

    time_unit: str
    voltage_unit: str
    current_unit: str
    capacitive_load_unit: tuple[float, str]
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    default_max_capacitance: float
    default_max_fanout: float
    default_fanout_load: float
    default_input_pin_cap: float
    default_output_pin_cap: float
    default_inout_pin_cap: float
    delay_template: str
    index_1: list[float] = field(default_factory=list)
    index_2: list[float] = field(default_factory=list)

    @property
    def time_scale(self) -> float:
        return unit_scale(self.time_unit, "s")

    @property
    def cap_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return value * unit_scale("1" + unit, "f")

    @property
    def slew_band(self) -> float:
        rise = (self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise) / 100
        fall = (self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall) / 100
        if abs(rise - fall) > 1e-12:
            raise KitError("rise and fall slew thresholds differ; one ramp cannot serve both")
        return rise / self.slew_derate_from_library


PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(text: str, base: str) -> float:
    """'1ns' with base 's' gives 1e-9; 'pf' with base 'f' (farad) gives 1e-12."""
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnumk]?)" + base + r"\s*", text.strip().strip('"'), re.I)
    if not match:
        raise KitError(f"unit '{text}' is not a unit of {base}")
    number = float(match.group(1)) if match.group(1) else 1.0
    return number * PREFIX[match.group(2).lower()]


class Kit:
    def __init__(self, name: str = "ihp-sg13g2", root: str | os.PathLike | None = None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KITS))}")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.pdk_root = Path(root)
        self.path = self.pdk_root / name
        if not self.path.is_dir():
            raise KitError(f"kit '{name}' not found under {self.pdk_root}")
        self.library = KITS[name]["library"]
        self.header_corner = KITS[name]["header_corner"]

    @property
    def spiceinit(self) -> Path:
        return self.path / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def model_dir(self) -> Path:
        return self.path / "libs.tech" / "ngspice" / "models"

    @property
    def cell_spice(self) -> Path:
        return self.path / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def cell_lef(self) -> Path:
        return self.path / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    def liberty(self, corner: str) -> Path:
        return self.path / "libs.ref" / self.library / "lib" / f"{self.library}_{corner}.lib"

    def environment(self) -> dict[str, str]:
        # The machine's PDK points at another kit, so every run sets its own
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.pdk_root)
        env["PDK"] = self.name
        return env

    def prepare_run_dir(self, run_dir: Path) -> None:
        run_dir.mkdir(parents=True, exist_ok=True)
        if not self.spiceinit.is_file():
            raise KitError(f"kit .spiceinit missing: {self.spiceinit}")
        shutil.copy(self.spiceinit, run_dir / ".spiceinit")

    def subckt(self, cell: str) -> str:
        return subckt_text(self.cell_spice.read_text(), cell)

    def cell_area(self, cell: str) -> float:
        text = self.cell_lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} not in {self.cell_lef}")
        size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
        if not size:
            raise KitError(f"cell {cell} has no SIZE in the LEF")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    def header(self) -> Header:
        return read_header(self.liberty(self.header_corner))

    @property
    def model_library(self) -> Path:
        return self.model_dir / "cornerMOSlv.lib"

    def model_sections(self) -> set[str]:
        if not self.model_library.is_file():
            raise KitError(f"kit model library missing: {self.model_library}")
        return {match.group(1).lower()
                for match in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", self.model_library.read_text(), re.M | re.I)}

    def check_corner(self, corner: Corner, where: str) -> None:
        if corner.model_section not in self.model_sections():
            raise KitError(f"{where}: corner '{corner.name}' names process '{corner.process}', but "
                           f"{self.model_library.name} has no section {corner.model_section}")

    def ships_tables(self, corner: Corner) -> bool:
        """Whether the kit ships Liberty at this corner. Such a corner keeps the kit's own slew axis,
        and its tables must be of the same supply and temperature."""
        path = self.liberty(corner.name)
        if not path.is_file():
            return False
        text = path.read_text()[:20000]
        for name, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            match = re.search(rf"^\s*{name}\s*:\s*([-0-9.eE+]+)\s*;", text, re.M)
            if not match:
                raise KitError(f"{path} lacks {name}")
            if abs(float(match.group(1)) - value) > 1e-9 * max(1.0, abs(value)):
                raise KitError(f"corner '{corner.name}' is at {name} {value:g}, but the kit's tables of that "
                               f"name are at {float(match.group(1)):g}")
        return True

    def corner(self, name: str, limits: Path) -> Corner:
        """A corner of the configuration whose limits file this is, checked against the kit's models."""
        corners = read_corners(limits)
        if name not in corners:
            raise KitError(f"corner '{name}' is not in configuration '{config_name(limits)}' "
                           f"({', '.join(corners)})")
        corner = corners[name]
        self.check_corner(corner, str(limits))
        return corner

    def reference_corner(self) -> Corner:
        """The nominal corner of the specification, against which every other corner's fan-out of
        four and window estimates are scaled, whichever configuration is built."""
        return self.corner(self.header_corner, LIMITS_FILE)


def group_body(text: str, start: int) -> str:
    """The body of the Liberty group whose opening brace is the first one at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise KitError("a Liberty group has no closing brace")


def pin_capacitances(path: Path, cell: str) -> dict[str, dict[str, float]]:
    """capacitance, rise_capacitance and fall_capacitance of each input pin of a cell in a shipped
    Liberty file, in the file's capacitance unit."""
    text = Path(path).read_text()
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
    if not found:
        raise KitError(f"cell {cell} not in {path}")
    body = group_body(text, found.end())
    pins = {}
    for match in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body):
        pin_body = group_body(body, match.end())
        if not re.search(r"direction\s*:\s*\"?input\"?\s*;", pin_body):
            continue
        own = re.sub(r"\w+\s*\([^)]*\)\s*\{.*", "", pin_body, flags=re.S)
        values = {}
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = re.search(rf"^\s*{name}\s*:\s*([-0-9.eE+]+)\s*;", own, re.M)
            if not value:
                raise KitError(f"{path}: pin {match.group(1)} of {cell} has no {name}")
            values[name] = float(value.group(1))
        pins[match.group(1)] = values
    if not pins:
        raise KitError(f"{path}: cell {cell} has no input pins")
    return pins


def subckt_text(text: str, cell: str) -> str:
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"subcircuit {cell} not in the kit netlist")
    return match.group(0)


def config_name(limits: Path) -> str:
    name = Path(limits).name
    return name[: -len(".limits.toml")] if name.endswith(".limits.toml") else name


def _number(value, what: str, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{where}: {what} must be a finite number, not {value!r}")
    return float(value)


def read_corners(path: Path = LIMITS_FILE) -> dict[str, Corner]:
    """The corners of a limits file. A supply that is not a positive number, or a temperature that
    is not a number, fails here, before any deck is written."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as problem:
        raise KitError(f"cannot read limits file {path}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise KitError(f"{path}: {problem}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise KitError(f"{path}: corner must be a list of tables")
    corners = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise KitError(f"{path}: garbled corner entry {entry!r}")
        try:
            name, process = entry["name"], entry["process"]
            vdd, temp = entry["vdd"], entry["temp"]
        except KeyError as missing:
            raise KitError(f"corner entry in {path} lacks {missing}") from None
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise KitError(f"{path}: corner name {name!r} is not a plain name")
        if not isinstance(process, str) or not re.fullmatch(r"[A-Za-z0-9_]+", process):
            raise KitError(f"{path}: corner '{name}' has process {process!r}, not a section name")
        where = f"{path}: corner '{name}'"
        vdd = _number(vdd, "vdd", where)
        if vdd <= 0:
            raise KitError(f"{where}: vdd must be positive, not {vdd:g} V")
        if name in corners:
            raise KitError(f"{where} appears twice")
        corners[name] = Corner(name, process.lower(), vdd, _number(temp, "temp", where))
    if not corners:
        raise KitError(f"no corners in {path}")
    return corners


def read_cells(path: Path = LIMITS_FILE) -> list[str]:
    try:
        with open(path, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except OSError as problem:
        raise KitError(f"cannot read limits file {path}: {problem.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as problem:
        raise KitError(f"{path}: no cell list ({problem})") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise KitError(f"{path}: the cell list must name at least one cell")
    return list(cells)


# Shipped header

HEADER_NUMBERS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition", "default_max_capacitance", "default_max_fanout", "default_fanout_load",
    "default_input_pin_cap", "default_output_pin_cap", "default_inout_pin_cap",
]
HEADER_STRINGS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"]


def read_header(path: Path) -> Header:
    text = Path(path).read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: cut.start()] if cut else text
    head = re.sub(r"/\*.*?\*/", "", head, flags=re.S)
    values: dict = {}

    def simple(name: str) -> str:
        match = re.search(rf"^\s*{name}\s*:\s*(.*?)\s*;", head, re.M)
        if not match:
            raise KitError(f"Liberty header {path} lacks '{name}'")
        return match.group(1).strip().strip('"')

    for name in HEADER_NUMBERS:
        raw = simple(name)
        try:
            values[name] = float(raw)
        except ValueError:
            raise KitError(f"Liberty header attribute '{name}' is not a number: '{raw}'") from None
    for name in HEADER_STRINGS:
        raw = simple(name)
        if not re.fullmatch(r"[0-9.]+\s*[a-zA-Z]+", raw):
            raise KitError(f"Liberty header attribute '{name}' is garbled: '{raw}'")
        values[name] = raw

    load = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*([a-zA-Z]+)\s*\)", head)
    if not load:
        raise KitError(f"Liberty header {path} lacks 'capacitive_load_unit'")
    values["capacitive_load_unit"] = (float(load.group(1)), load.group(2).lower())

    template = re.search(
        r"lu_table_template\s*\(\s*(TIMING_DELAY\w*)\s*\)\s*\{(.*?)\}", head, re.S)
    if not template:
        raise KitError(f"Liberty header {path} lacks a TIMING_DELAY lu_table_template")
    values["delay_template"] = template.group(1)
    body = template.group(2)
    if not re.search(r"variable_1\s*:\s*input_net_transition", body) or \
            not re.search(r"variable_2\s*:\s*total_output_net_capacitance", body):
        raise KitError(f"delay template {template.group(1)} has unexpected variables")
    for index in ("index_1", "index_2"):
        match = re.search(rf'{index}\s*\(\s*"([^"]*)"\s*\)', body)
        if not match:
            raise KitError(f"delay template lacks '{index}'")
        try:
            points = [float(item) for item in match.group(1).split(",")]
        except ValueError:
            raise KitError(f"delay template '{index}' is garbled: '{match.group(1)}'") from None
        if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
            raise KitError(f"delay template '{index}' is not increasing: {points}")
        values[index] = points
    header = Header(**values)
    header.time_scale, header.cap_scale, header.slew_band
    return header


# Lists for make

def main(argv: list[str] | None = None) -> None:
    """`python -m mutad.kit WHAT LIMITS` prints the configuration's cells, its corners, the corners
    where the kit ships tables, or those whose slew axis scales (no kit tables)."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2 or args[0] not in ("cells", "corners", "kit-tables", "scaled"):
        print("usage: python -m mutad.kit cells|corners|kit-tables|scaled LIMITS", file=sys.stderr)
        sys.exit(2)
    what, limits = args
    try:
        if what == "cells":
            print(*read_cells(Path(limits)))
            return
        corners = read_corners(Path(limits))
        if what == "corners":
            print(*corners)
            return
        kit = Kit()
        for corner in corners.values():
            kit.check_corner(corner, limits)
        print(*[name for name, corner in corners.items() if kit.ships_tables(corner) == (what == "kit-tables")])
    except KitError as problem:
        print(f"mutad: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
