"""Reader of the threshold variation parameters (config/variation.toml)."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import VariationError
from .shifts import DEVICE_TYPES

PARAMETERS = Path(__file__).resolve().parents[2] / "config" / "variation.toml"

UNITS = {"mV": 1e-3, "nm": 1e-9, "um": 1e-6, "pct": 1e-2}
WID_SOURCES = ("kit", "fixed")
RTN_SOURCES = ("lognormal", "traps")


@dataclass(frozen=True)
class Wid:
    """Kit mismatch terms of one device type, in SI: A_VT in V m, the mobility factor's sigma times
    the square root of the area in m, length and width sigmas in m, and the fixed sigma in V."""

    avt: float
    mobility: float
    length: float
    width: float
    sigma: float


@dataclass(frozen=True)
class Lognormal:
    """ln of the shift in volts is normal with mean mu and deviation sigma."""

    mu: float
    sigma: float


@dataclass(frozen=True)
class Traps:
    """Expected trap count (lambda) and mean single-trap amplitude in V (Lambda)."""

    count: float
    amplitude: float


@dataclass(frozen=True)
class Parameters:
    path: Path
    wid_source: str
    wid: dict[str, Wid]
    rtn_source: str
    scale_with_area: bool
    reference_area: float
    lognormal: dict[str, Lognormal]
    traps: dict[str, Traps]
    stages: int
    counts: tuple[int, ...]
    quantile: float
    vectors: int
    check_draws: int
    seed: int

    def area_ratio(self, area: float) -> float:
        """The device's gate area over the reference device's, or 1 where the file scales nothing."""
        if not math.isfinite(area) or area <= 0:
            raise VariationError(f"device area {area!r} m^2 is not a positive number")
        return area / self.reference_area if self.scale_with_area else 1.0

    def rtn_lognormal(self, model: str, area: float) -> Lognormal:
        found = pick(self.lognormal, model, "lognormal RTN")
        return Lognormal(found.mu - math.log(self.area_ratio(area)), found.sigma)

    def rtn_traps(self, model: str, area: float) -> Traps:
        found = pick(self.traps, model, "trap RTN")
        ratio = self.area_ratio(area)
        return Traps(found.count * ratio, found.amplitude / ratio)


def pick(table: dict, model: str, what: str):
    if model not in table:
        raise VariationError(f"no {what} parameters for {model!r}")
    return table[model]


# Keys and units

def scale(unit: str) -> float:
    factor = 1.0
    for part in unit.split("_") if unit else []:
        if part not in UNITS:
            raise VariationError(f"unknown unit {part!r}")
        factor *= UNITS[part]
    return factor


class Table:
    """One table of the file, read key by key, with the place named in every message."""

    def __init__(self, data, where: str, path: Path):
        if not isinstance(data, dict):
            raise VariationError(f"{path}: [{where}] is not a table")
        self.data, self.where, self.path, self.used = data, where, path, set()

    def fail(self, text: str):
        raise VariationError(f"{self.path}: [{self.where}] {text}")

    def raw(self, key: str, unit: str = ""):
        if key not in self.data:
            stem = key[:-len(unit) - 1] if unit else key
            near = sorted(name for name in self.data if name.startswith(stem + "_") or name == stem)
            if near:
                self.fail(f"has {near[0]} where {key} is expected: wrong unit")
            self.fail(f"lacks {key}")
        self.used.add(key)
        return self.data[key]

    def number(self, key: str, unit: str = "", least: float | None = None, above: float | None = None) -> float:
        value = self.raw(key, unit)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{key} = {value!r} is not a finite number")
        if least is not None and value < least:
            self.fail(f"{key} = {value!r} is below {least}")
        if above is not None and value <= above:
            self.fail(f"{key} = {value!r} must be above {above}")
        return float(value) * scale(unit)

    def log_number(self, key: str, unit: str) -> float:
        # ln of a value in unit, turned into ln of the value in SI
        value = self.raw(key, unit)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{key} = {value!r} is not a finite number")
        return float(value) + math.log(scale(unit))

    def whole(self, key: str, least: int) -> int:
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            self.fail(f"{key} = {value!r} is not a whole number of at least {least}")
        return value

    def choice(self, key: str, choices: tuple[str, ...]) -> str:
        value = self.raw(key)
        if value not in choices:
            self.fail(f"{key} = {value!r} is not one of {', '.join(choices)}")
        return value

    def flag(self, key: str) -> bool:
        value = self.raw(key)
        if not isinstance(value, bool):
            self.fail(f"{key} = {value!r} is not true or false")
        return value

    def table(self, key: str) -> Table:
        return Table(self.raw(key), f"{self.where}.{key}" if self.where else key, self.path)

    def done(self) -> None:
        extra = sorted(set(self.data) - self.used)
        if extra:
            self.fail(f"has unknown key {extra[0]}")


def per_model(table: Table, read) -> dict:
    """One subtable per device type, each read whole."""
    found = {}
    for model in DEVICE_TYPES:
        inner = table.table(model)
        found[model] = read(inner)
        inner.done()
    table.done()
    return found


def read_wid(table: Table) -> Wid:
    return Wid(avt=table.number("avt_mV_um", "mV_um", above=0), mobility=table.number("mobility_pct_um", "pct_um", 0),
               length=table.number("length_nm", "nm", 0), width=table.number("width_nm", "nm", 0),
               sigma=table.number("sigma_mV", "mV", above=0))


def read_lognormal(table: Table) -> Lognormal:
    return Lognormal(table.log_number("mu_ln_mV", "mV"), table.number("sigma_ln", above=0))


def read_traps(table: Table) -> Traps:
    return Traps(table.number("traps", above=0), table.number("amplitude_mV", "mV", above=0))


# File

def read_parameters(path: Path = PARAMETERS) -> Parameters:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as problem:
        raise VariationError(f"cannot read the variation parameters {path}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise VariationError(f"{path} is not valid TOML: {problem}") from None
    top = Table(data, "", path)

    wid = top.table("wid")
    wid_source = wid.choice("source", WID_SOURCES)
    wid_models = per_model(wid, read_wid)

    rtn = top.table("rtn")
    rtn_source = rtn.choice("source", RTN_SOURCES)
    scaled = rtn.flag("scale_with_area")
    reference = rtn.number("reference_width_nm", "nm", above=0) * rtn.number("reference_length_nm", "nm", above=0)
    lognormal = per_model(rtn.table("lognormal"), read_lognormal)
    traps = per_model(rtn.table("traps"), read_traps)
    rtn.done()

    paths = top.table("paths")
    stages = paths.whole("stages", 1)
    counts = paths.raw("counts")
    if not isinstance(counts, list) or not counts or any(isinstance(count, bool) or not isinstance(count, int)
                                                         or count < 1 for count in counts):
        paths.fail(f"counts = {counts!r} is not a list of whole numbers of at least 1")
    if counts != sorted(set(counts)):
        paths.fail(f"counts = {counts!r} do not rise")
    quantile = paths.number("quantile", above=0)
    if quantile >= 1:
        paths.fail(f"quantile = {quantile!r} must be below 1")
    paths.done()

    sampling = top.table("sampling")
    vectors = sampling.whole("vectors", 1)
    check_draws = sampling.whole("check_draws", 1000)
    seed = sampling.whole("seed", 0)
    sampling.done()
    top.done()

    return Parameters(path=path, wid_source=wid_source, wid=wid_models, rtn_source=rtn_source, scale_with_area=scaled,
                      reference_area=reference, lognormal=lognormal, traps=traps, stages=stages,
                      counts=tuple(counts), quantile=quantile, vectors=vectors, check_draws=check_draws, seed=seed)
