"""Driver waveform records: the input edge of every simulated table point."""

from __future__ import annotations

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MutadError, tables

# The record's normalized voltages. An edge reaches its rails only after an infinite time, so 0 and
# 1 stand for the crossings of END_SHARE and 1 - END_SHARE of the swing.
LEVELS = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0)
END_SHARE = 0.005
# Figures printed in the Liberty header, to which the record's times are rounded
TIME_DIGITS = 6
DRIVER_CELL = "sg13g2_inv_1"
DRIVER_STATE = "A"
NAMES = {"rise": "mutad_driver_rise", "fall": "mutad_driver_fall"}
TEMPLATE = "mutad_driver_template"
TIE = 1e-9
EDGES = ("rise", "fall")


class WaveformError(MutadError):
    pass


@dataclass(frozen=True)
class Shape:
    """One row: the times in seconds at each normalized voltage, for one input_net_transition."""

    slew: float
    voltages: tuple[float, ...]
    times: tuple[float, ...]


@dataclass(frozen=True)
class DriverWaveforms:
    """A corner's rise and fall rows, each sorted by slew, and the library thresholds that scale them."""

    corner: str
    rise: tuple[Shape, ...]
    fall: tuple[Shape, ...]
    lower: float
    upper: float
    middle: float
    derate: float

    def rows(self, rising: bool) -> tuple[Shape, ...]:
        return self.rise if rising else self.fall

    def nearest(self, rising: bool, slew: float) -> Shape:
        """The row nearest the slew. Of two at the same distance (a refined index halfway between two
        rows) it takes the faster, as signoff does, and distances within rounding count as equal."""
        rows = self.rows(rising)
        distances = [abs(row.slew - slew) for row in rows]
        best = min(distances)
        return next(row for row, distance in zip(rows, distances) if distance <= best + TIE * slew)

    def edge(self, rising: bool, slew: float) -> tuple[np.ndarray, np.ndarray]:
        """Times relative to the edge's 50% point and shares of the swing travelled."""
        return scaled(self.nearest(rising, slew), slew, self.lower, self.upper, self.middle, self.derate)

    def only(self, rise: Shape, fall: Shape) -> "DriverWaveforms":
        """The same thresholds with a single row per edge, which every slew then uses."""
        return dataclasses.replace(self, rise=(rise,), fall=(fall,))


def stretched(shape: Shape) -> np.ndarray:
    voltages = np.asarray(shape.voltages, dtype=float)
    return (voltages - voltages[0]) / (voltages[-1] - voltages[0])


def share_time(times, shares, share: float) -> float:
    """The time at which a PWL of increasing shares passes the share, linear between its points."""
    times, shares = np.asarray(times, dtype=float), np.asarray(shares, dtype=float)
    if not shares[0] <= share <= shares[-1]:
        raise WaveformError(f"share {share:g} lies outside the waveform's {shares[0]:g} to {shares[-1]:g}")
    return float(np.interp(share, shares, times))


def scaled(shape: Shape, slew: float, lower: float, upper: float, middle: float, derate: float
           ) -> tuple[np.ndarray, np.ndarray]:
    """signoff's rule for one row at one slew: times relative to the middle crossing."""
    if not slew > 0:
        raise WaveformError(f"a driver edge needs a positive slew, not {slew!r}")
    shares = stretched(shape)
    times = np.asarray(shape.times, dtype=float)
    t_lower, t_upper = share_time(times, shares, lower), share_time(times, shares, upper)
    factor = slew * derate / (t_upper - t_lower)
    return factor * (times - share_time(times, shares, middle)), shares


def check_shape(shape: Shape, where: str) -> None:
    voltages, times = np.asarray(shape.voltages, dtype=float), np.asarray(shape.times, dtype=float)
    if not (np.isfinite(shape.slew) and shape.slew > 0):
        raise WaveformError(f"{where}: slew {shape.slew!r} is not a positive number")
    if len(voltages) < 2 or len(voltages) != len(times):
        raise WaveformError(f"{where}: needs as many times as normalized voltages, two at least")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(times))):
        raise WaveformError(f"{where}: holds a value that is not a finite number")
    if voltages[0] < 0 or voltages[-1] > 1:
        raise WaveformError(f"{where}: normalized voltages must lie between 0 and 1")
    if np.any(np.diff(voltages) <= 0):
        raise WaveformError(f"{where}: normalized voltages are not increasing")
    if np.any(np.diff(times) <= 0):
        raise WaveformError(f"{where}: times are not increasing, so the edge is not monotonic")


def build(corner: str, rise, fall, thresholds: dict[str, float]) -> DriverWaveforms:
    if thresholds["slew_lower"] + thresholds["slew_upper"] != 1 or thresholds["input"] != 0.5:
        raise WaveformError("driver waveforms need slew thresholds symmetric about a 50% input threshold")
    record = DriverWaveforms(corner, tuple(sorted(rise, key=lambda row: row.slew)),
                             tuple(sorted(fall, key=lambda row: row.slew)),
                             thresholds["slew_lower"], thresholds["slew_upper"], thresholds["input"],
                             thresholds["derate"])
    for name in EDGES:
        rows = record.rows(name == "rise")
        if not rows:
            raise WaveformError(f"{corner}: no {name} rows")
        for index, row in enumerate(rows):
            check_shape(row, f"{corner} {name} row {index}")
        if any(b.slew <= a.slew for a, b in zip(rows, rows[1:])):
            raise WaveformError(f"{corner}: two {name} rows share a slew")
    return record


def to_json(record: DriverWaveforms, extra: dict | None = None) -> dict:
    data = {"corner": record.corner, "lower": record.lower, "upper": record.upper, "middle": record.middle,
            "derate": record.derate}
    for name in EDGES:
        data[name] = [{"slew": row.slew, "voltages": list(row.voltages), "times": list(row.times)}
                      for row in record.rows(name == "rise")]
    if extra:
        data.update(extra)
    return data


def save(record: DriverWaveforms, path: Path, extra: dict | None = None) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(to_json(record, extra), indent=1))


def read(path: Path, corner: str | None = None) -> DriverWaveforms:
    """A waveform record; a missing, garbled or non-monotonic one fails with its name."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as problem:
        raise WaveformError(f"driver waveform record {path}: {problem.strerror or problem}") from None
    except json.JSONDecodeError as problem:
        raise WaveformError(f"driver waveform record {path} is not JSON: {problem}") from None
    try:
        rows = {name: [Shape(number(row["slew"]), tuple(number(v) for v in row["voltages"]),
                             tuple(number(t) for t in row["times"])) for row in data[name]] for name in EDGES}
        thresholds = {"slew_lower": number(data["lower"]), "slew_upper": number(data["upper"]),
                      "input": number(data["middle"]), "derate": number(data["derate"])}
        name = data["corner"]
        if not isinstance(name, str):
            raise TypeError(f"corner {name!r} is not a name")
    except (KeyError, TypeError, ValueError) as problem:
        raise WaveformError(f"driver waveform record {path} lacks or garbles {problem}") from None
    if corner is not None and name != corner:
        raise WaveformError(f"driver waveform record {path} is for {name}, not {corner}")
    try:
        return build(name, rows["rise"], rows["fall"], thresholds)
    except WaveformError as problem:
        raise WaveformError(f"driver waveform record {path}: {problem}") from None


def number(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{value!r} is not a number")
    return float(value)


def liberty_groups(record: DriverWaveforms, time_scale: float) -> dict:
    """The header's template and its two groups, in Liberty units, as the header template prints."""
    voltages = {row.voltages for name in EDGES for row in record.rows(name == "rise")}
    if len(voltages) != 1:
        raise WaveformError(f"{record.corner}: rows on different normalized voltages need templates of their own")
    levels = next(iter(voltages))
    groups = []
    for name in EDGES:
        rows = record.rows(name == "rise")
        groups.append({
            "name": NAMES[name],
            "index_1": ", ".join(f"{row.slew / time_scale:.{TIME_DIGITS}g}" for row in rows),
            "index_2": ", ".join(f"{v:g}" for v in levels),
            "values": [", ".join(f"{t / time_scale:.{TIME_DIGITS}g}" for t in row.times) for row in rows],
        })
    return {"template": TEMPLATE, "levels": ", ".join(f"{v:g}" for v in levels), "groups": groups}


def rounded_time(value: float, time_scale: float) -> float:
    """A time as the Liberty header prints it, back in seconds."""
    return float(f"{value / time_scale:.{TIME_DIGITS}g}") * time_scale


def shape_from_edge(time, wave, vdd: float, rising: bool, slew: float, time_scale: float,
                    levels=LEVELS, end_share: float = END_SHARE) -> Shape:
    """The record row of one simulated output edge: the last crossing of each level's share of the
    swing, with 0 and 1 at end_share and 1 - end_share, times from the first and rounded as the
    header prints them."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    progress = wave / vdd if rising else 1.0 - wave / vdd
    shares = [end_share if v == 0 else 1 - end_share if v == 1 else v for v in levels]
    found = []
    for share in shares:
        up = np.nonzero((progress[:-1] < share) & (progress[1:] >= share))[0]
        if len(up) == 0:
            raise WaveformError(f"the driver's {'rising' if rising else 'falling'} edge never reaches "
                                f"{share:.3%} of its swing")
        k = up[-1]
        found.append(time[k] + (share - progress[k]) * (time[k + 1] - time[k]) / (progress[k + 1] - progress[k]))
    times = np.array(found) - found[0]
    return Shape(slew, tuple(levels), tuple(rounded_time(t, time_scale) for t in times))


def transition_of(shape: Shape, lower: float, upper: float, derate: float) -> float:
    """The row's own 20% to 80% time over the derate, on its stretched voltages."""
    shares = stretched(shape)
    return (share_time(shape.times, shares, upper) - share_time(shape.times, shares, lower)) / derate


def pair_ratio(first: dict[str, float], second: dict[str, float]) -> float:
    """The largest difference between two points' delays and transitions, as a share of the bound,
    each against the larger of the two values."""
    worst = 0.0
    for name in first:
        a, b = first[name], second[name]
        reference = a if abs(a) >= abs(b) else b
        other = b if reference is a else a
        worst = max(worst, tables.bound_ratio(other, reference))
    return worst
