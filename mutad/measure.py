"""Crossings, delays, slews and pin charge on the solver's own time points."""

from __future__ import annotations

from . import MutadError

from dataclasses import dataclass

import numpy as np


class MeasureError(MutadError):
    pass


@dataclass
class Crossing:
    time: float
    count: int

    @property
    def glitch(self) -> bool:
        return self.count > 1


def crossings(time: np.ndarray, wave: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where wave passes level in the given direction, on the cubic through the two solver
    points either side of the crossing and one more beyond each (linear where there are only two, or
    where that cubic turns between the two points). Linear interpolation put the 20% crossing of
    a221oi_1 C1 at 0.40 V, where the output bends sharply under a slow input, 0.68 ns away from a run
    with a fifty times smaller cap, and the cubic 0.30 ns."""
    if len(time) != len(wave) or len(time) < 2:
        raise MeasureError("waveform needs at least two points and equal lengths")
    above = wave >= level if rising else wave <= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([_crossing(time, wave, level, int(i)) for i in index], dtype=float)


def _crossing(time: np.ndarray, wave: np.ndarray, level: float, i: int) -> float:
    t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if i == 0 or i + 2 >= len(time):
        return float(linear)
    ts, vs = time[i - 1:i + 3] - t0, wave[i - 1:i + 3] - level
    if np.any(np.diff(ts) <= 0):
        return float(linear)
    # Scaled to the interval, so that the fit does not depend on the time unit
    span = t1 - t0
    coefficients = np.polyfit(ts / span, vs, 3)
    slope = np.polyder(coefficients)
    turns = [r.real for r in np.roots(slope) if abs(r.imag) < 1e-12 and 0 < r.real < 1]
    if turns:
        return float(linear)
    roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
    if len(roots) != 1:
        return float(linear)
    return float(t0 + span * min(max(roots[0], 0.0), 1.0))


def last_crossing(time, wave, level, rising, start, stop) -> Crossing:
    """Last crossing in the given direction within [start, stop]; the count of crossings in either
    direction at that level marks glitches."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    if len(t) < 2:
        raise MeasureError(f"no solver points between {start:.4g} and {stop:.4g} s")
    wanted = crossings(t, v, level, rising)
    if len(wanted) == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} V between {start:.4g} and {stop:.4g} s")
    against = crossings(t, v, level, not rising)
    return Crossing(float(wanted[-1]), len(wanted) + len(against))


# The output must end within this share of the supply from its final rail for a run to count as settled
SETTLE_TOLERANCE = 0.02


@dataclass
class Edge:
    """charge runs from the start of the window to the input's delay threshold, swing_charge over the
    whole window; both are what the input source delivered, negative on a falling input."""

    delay: float
    slew: float
    glitch: bool
    settled: bool
    charge: float
    swing_charge: float


def delivered(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Charge that a source delivers from start to stop, trapezoidal on the solver's points and
    linear in the current up to stop. ngspice's branch current flows into the source's positive
    node, so the delivered charge is its negative."""
    if not start <= stop <= time[-1]:
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} s leaves the run (0 to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    if len(t) == 0 or t[-1] < stop:
        t = np.append(t, stop)
        i = np.append(i, np.interp(stop, time, current))
    if t[0] > start:
        t = np.insert(t, 0, start)
        i = np.insert(i, 0, np.interp(start, time, current))
    return -float(np.trapezoid(i, t))


def measure_edge(time, vin, vout, iin, vdd, start, stop, input_rising, output_rising, thresholds,
                 settle_tolerance=SETTLE_TOLERANCE, input_time: float | None = None) -> Edge:
    """One input edge of a point: delay, slew, input charge and settling.

    input_time is the input's threshold crossing where the caller knows it from the source's PWL;
    without it the crossing is taken from vin, as in a chain whose inputs are other cells' outputs.
    The charge to the input's threshold counts what the driving stage must deliver before its own
    delay is measured; the Miller charge that flows back later while the output swings does not.

    thresholds holds fractions (input, output, slew_lower, slew_upper) and the library's slew derate.
    Liberty defines the derate as table slew times derate equals the trip-point time, so we divide.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("window holds no solver points")
    final = vdd if output_rising else 0.0
    settled = abs(vout[inside][-1] - final) <= settle_tolerance * vdd
    swing_charge = delivered(time, iin, start, min(stop, float(time[-1])))
    if not settled:
        return Edge(float("nan"), float("nan"), False, False, float("nan"), swing_charge)

    if input_time is None:
        input_time = last_crossing(time, vin, thresholds["input"] * vdd, input_rising, start, stop).time
    charge = delivered(time, iin, start, input_time)
    output_cross = last_crossing(time, vout, thresholds["output"] * vdd, output_rising, start, stop)
    low = last_crossing(time, vout, thresholds["slew_lower"] * vdd, output_rising, start, stop)
    high = last_crossing(time, vout, thresholds["slew_upper"] * vdd, output_rising, start, stop)
    span = high.time - low.time if output_rising else low.time - high.time
    if span <= 0:
        raise MeasureError("slew thresholds crossed out of order")
    glitch = output_cross.glitch or low.glitch or high.glitch
    return Edge(output_cross.time - input_time, span / thresholds["derate"], glitch, True, charge, swing_charge)
