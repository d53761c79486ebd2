"""Response models of a threshold-shift vector at an arc's chain point, against full ngspice.

Three models turn one shift per transistor into the stage delay of one output edge at the chain
point. The linear model is eq. 3: the delay moves by k_i times each shift, with k_i in seconds per
volt from the central differences of the sensitivity runs. The log-linear model moves ln d by the
central difference of ln d over the same runs. The device-curve model reads each device's own curve,
tabulated at -50, -10, 0, +10, +50, +100 and +150 mV and interpolated monotonically in ln d, and adds
the devices' changes in delay, because each device's on-resistance adds its own share to the stage's
delay. One ngspice process per cell and supply runs the new curve points, the sampled vectors and the
tail vectors of every arc."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicHermiteSpline

from .. import bench, characterise, measure, rawfile, waveforms
from ..grids import corner_axes, grid_file, read_grid
from ..kit import Corner, Kit
from ..ngspice import cpu_seconds
from . import VariationError, chain, distributions, samplers, sensitivity
from .mismatch import area
from .params import Parameters
from .samplers import cell_transistors

MODELS = ("linear", "log-linear", "device-curve")
# The same curves multiplied, their changes summed in ln d: a column of the report, never chosen
LOG_CURVES = "curves in ln d"
COLUMNS = MODELS + (LOG_CURVES,)
# Shifts of each device's curve in volts; the sensitivity runs give -10, 0 and +10 mV
CURVE_SHIFTS = (-0.050, -0.010, 0.0, 0.010, 0.050, 0.100, 0.150)
NEW_CURVE_SHIFTS = tuple(shift for shift in CURVE_SHIFTS if abs(shift) > sensitivity.STEP * 1.0001)
# Per-sample bound of every model, in percent of ngspice's delay
BOUND_PCT = 5.0
# At the nominal supply, where ngspice's change exceeds CHANGE_FLOOR_PCT of the nominal delay, the
# linear model's change must lie within CHANGE_BOUND_PCT of that change, less the second-order part
# that the curve points measure
CHANGE_FLOOR_PCT = 2.0
CHANGE_BOUND_PCT = 10.0
# The longest grid of a density, so that a step far too fine for its range fails instead of filling memory
MOST_CELLS = 20_000_000
# The nominal run of this process against the sensitivity record's nominal run of the same point
NOMINAL_AGREEMENT = 1e-4


# Curves and models

@dataclass
class Curve:
    """ln d of one device and edge against its own shift in volts, the others at zero."""

    shifts: np.ndarray
    logs: np.ndarray

    def __post_init__(self):
        self.shifts = np.asarray(self.shifts, dtype=float)
        self.logs = np.asarray(self.logs, dtype=float)
        if self.shifts.ndim != 1 or self.shifts.shape != self.logs.shape or len(self.shifts) < 2:
            raise VariationError(f"a response curve needs matching shifts and ln d, at least two ({self.shifts!r})")
        if not (np.all(np.isfinite(self.shifts)) and np.all(np.isfinite(self.logs))):
            raise VariationError(f"a response curve holds a value that is not finite: {self.logs!r}")
        if np.any(np.diff(self.shifts) <= 0):
            raise VariationError(f"response curve shifts {self.shifts!r} do not rise")
        self._inside = CubicHermiteSpline(self.shifts, self.logs, steffen_slopes(self.shifts, self.logs),
                                          extrapolate=False)
        self._low_slope = (self.logs[1] - self.logs[0]) / (self.shifts[1] - self.shifts[0])
        self._high_slope = (self.logs[-1] - self.logs[-2]) / (self.shifts[-1] - self.shifts[-2])

    def __call__(self, shift) -> np.ndarray:
        """Steffen's monotone cubic between the points; beyond the ends, the straight line of the end
        interval."""
        shift = np.asarray(shift, dtype=float)
        found = np.asarray(self._inside(np.clip(shift, self.shifts[0], self.shifts[-1])), dtype=float)
        below, above = shift < self.shifts[0], shift > self.shifts[-1]
        found = np.where(below, self.logs[0] + self._low_slope * (shift - self.shifts[0]), found)
        return np.where(above, self.logs[-1] + self._high_slope * (shift - self.shifts[-1]), found)


def steffen_slopes(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Node slopes of Steffen's monotone cubic (Astronomy and Astrophysics 239, 443, 1990): the slope
    of the parabola through each node and its neighbours, limited to twice the smaller neighbouring
    secant and set to zero at a local extremum. Unlike the harmonic mean of Fritsch and Carlson it
    reproduces a parabola wherever the limit does not act, which matters on the unequal spacing of
    the curve's shifts: on ln d = 15.1 s + 93.5 s^2 the harmonic mean misses by 1.1% between the
    points, this rule by nothing."""
    h = np.diff(x)
    secant = np.diff(y) / h
    slopes = np.empty_like(y)
    if len(x) == 2:
        slopes[:] = secant[0]
        return slopes
    parabola = (secant[:-1] * h[1:] + secant[1:] * h[:-1]) / (h[:-1] + h[1:])
    same = np.sign(secant[:-1]) == np.sign(secant[1:])
    limit = 2 * np.minimum(np.abs(secant[:-1]), np.abs(secant[1:]))
    slopes[1:-1] = np.where(same & (secant[:-1] != 0), np.sign(parabola) * np.minimum(np.abs(parabola), limit), 0.0)
    for end, first, second, width, other in ((0, secant[0], secant[1], h[0], h[1]),
                                            (-1, secant[-1], secant[-2], h[-1], h[-2])):
        guess = first * (1 + width / (width + other)) - second * width / (width + other)
        if guess * first <= 0:
            slopes[end] = 0.0
        elif abs(guess) > 2 * abs(first):
            slopes[end] = 2 * first
        else:
            slopes[end] = guess
    return slopes


@dataclass
class Models:
    """The three response models of one state and edge at its chain point. devices fixes the order
    of a vector's columns."""

    devices: list[str]
    nominal: float
    k: dict[str, float]
    slopes: dict[str, float] | None
    curves: dict[str, Curve] | None
    points: dict[str, dict[float, float]]

    def curve_table(self) -> dict:
        """Each device's curve points, from the sensitivity runs and the new runs, by rising shift."""
        return {name: {"shifts": sorted(found), "delays": [found[shift] for shift in sorted(found)]}
                for name, found in self.points.items()}

    def columns(self, vectors) -> np.ndarray:
        vectors = np.asarray(vectors, dtype=float)
        if vectors.ndim != 2 or vectors.shape[1] != len(self.devices):
            raise VariationError(f"shift vectors of shape {vectors.shape} do not have one column for each of "
                                 f"{len(self.devices)} devices")
        if not np.all(np.isfinite(vectors)):
            raise VariationError("a shift vector holds a value that is not finite")
        return vectors

    def predict(self, model: str, vectors) -> np.ndarray:
        """Delays in seconds, one per row of vectors; nan where the model is not defined (a log model
        of an edge whose delays are not all positive)."""
        vectors = self.columns(vectors)
        if model == "linear":
            return self.nominal + vectors @ np.array([self.k[name] for name in self.devices])
        if model == "log-linear":
            if self.slopes is None:
                return np.full(len(vectors), np.nan)
            return self.nominal * np.exp(vectors @ np.array([self.slopes[name] for name in self.devices]))
        if model in ("device-curve", LOG_CURVES):
            if self.curves is None:
                return np.full(len(vectors), np.nan)
            logs = [self.curves[name](vectors[:, column]) for column, name in enumerate(self.devices)]
            if model == LOG_CURVES:
                return self.nominal * np.exp(sum(log - math.log(self.nominal) for log in logs))
            return self.nominal + sum(np.exp(log) - self.nominal for log in logs)
        raise VariationError(f"no response model {model!r}; the models are {', '.join(COLUMNS)}")

    def second_order(self, vectors) -> np.ndarray:
        """Per vector, the sum over devices of c s^2 / 2, with c each device's second difference of
        the delay over the plus and minus step runs, in seconds."""
        vectors = self.columns(vectors)
        found = np.zeros(len(vectors))
        for column, name in enumerate(self.devices):
            points = self.points[name]
            step = min(shift for shift in points if shift > 0)
            if -step not in points:
                raise VariationError(f"{name}: no curve point at {-step * 1e3:g} mV beside {step * 1e3:+g} mV")
            bend = (points[step] + points[-step] - 2 * self.nominal) / step ** 2
            found += 0.5 * bend * vectors[:, column] ** 2
        return found


def _delay(value, where: str) -> float:
    return distributions._finite(f"{where}: delay", value)


def log_slope(figures: dict, name: str, step: float) -> float:
    """The central difference of ln d over the sensitivity runs, per volt; k over the nominal delay
    where a delay of those runs is not positive, which only sizes windows."""
    plus, minus = figures["plus"][name], figures["minus"][name]
    if min(plus, minus) > 0:
        return (math.log(plus) - math.log(minus)) / (2 * step)
    return figures["k"][name] / figures["delay"]


def build_models(figures: dict, curve_delays: dict[str, dict[float, float]], devices: list[str], step: float,
                 where: str) -> Models:
    """Models from the sensitivity record's chain-point figures (delay, k, plus and minus) and the
    new curve points, {device: {shift: delay}}. The log models need every delay positive."""
    nominal = _delay(figures.get("delay"), f"{where} nominal")
    if nominal <= 0:
        raise VariationError(f"{where}: nominal delay {nominal:.4g} s at the chain point is not positive")
    missing = [name for name in devices if name not in figures.get("k", {}) or name not in figures.get("plus", {})
               or name not in figures.get("minus", {}) or name not in curve_delays]
    if missing:
        raise VariationError(f"{where}: no sensitivity figures or curve points for {missing}")
    k = {name: _delay(figures["k"][name], f"{where} k of {name}") for name in devices}
    points = {}
    for name in devices:
        found = {-step: _delay(figures["minus"][name], f"{where} {name} -{step * 1e3:g} mV"), 0.0: nominal,
                 step: _delay(figures["plus"][name], f"{where} {name} +{step * 1e3:g} mV")}
        for shift, delay in curve_delays[name].items():
            found[float(shift)] = _delay(delay, f"{where} {name} {shift * 1e3:+g} mV")
        points[name] = found
    positive = all(delay > 0 for found in points.values() for delay in found.values())
    slopes = curves = None
    if positive:
        slopes = {name: log_slope(figures, name, step) for name in devices}
        curves = {}
        for name in devices:
            shifts = sorted(points[name])
            curves[name] = Curve(np.array(shifts), np.log([points[name][shift] for shift in shifts]))
    return Models(list(devices), nominal, k, slopes, curves, points)


def models_of(entry: dict, devices: list[str], where: str) -> Models:
    """The models of one edge of a response record, from its nominal delay, k and curve points."""
    try:
        points = {name: dict(zip(map(float, entry["curves"][name]["shifts"]), entry["curves"][name]["delays"]))
                  for name in devices}
        nominal, k = entry["nominal"], entry["k"]
    except (KeyError, TypeError) as problem:
        raise VariationError(f"{where}: the record lacks its curve points ({problem})") from None
    step = min((shift for shift in points[devices[0]] if shift > 0), default=None) if devices else None
    if step is None or any(-step not in found or step not in found for found in points.values()):
        raise VariationError(f"{where}: a curve lacks the plus and minus step points")
    figures = {"delay": nominal, "k": k, "plus": {name: points[name][step] for name in devices},
               "minus": {name: points[name][-step] for name in devices}}
    new = {name: {shift: delay for shift, delay in points[name].items() if abs(shift) > step * 1.0001}
           for name in devices}
    return build_models(figures, new, devices, step, where)


def spread(lows: np.ndarray, highs: np.ndarray, masses: np.ndarray, step: float) -> tuple[np.ndarray, np.ndarray]:
    """Slices of probability, each spread evenly between its low and high value (an atom where they
    meet), gathered on a uniform grid whose cells are centred on whole multiples of the step: the
    cells' centres and the density on them. A change that is nearly zero then lands on a centre of
    zero, where a grid with an edge at zero would move it half a cell, and a sum of many devices'
    changes would gather those halves."""
    if not (math.isfinite(step) and step > 0):
        raise VariationError(f"density grid step {step!r} is not a positive number")
    lows, highs, masses = (np.asarray(values, dtype=float) for values in (lows, highs, masses))
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))) or np.any(highs < lows):
        raise VariationError("a slice of probability has no finite, ordered ends")
    lows, highs = lows + step / 2, highs + step / 2
    first = math.floor(lows.min() / step)
    count = math.floor(highs.max() / step) - first + 1
    if count > MOST_CELLS:
        raise VariationError(f"a density from {lows.min():.4g} to {highs.max():.4g} on a step of {step:.4g} takes "
                             f"{count} cells, more than {MOST_CELLS}")
    low_cells = np.floor(lows / step).astype(np.int64) - first
    high_cells = np.minimum(np.floor(highs / step).astype(np.int64) - first, count - 1)
    cells = np.zeros(count)

    # A slice inside one cell, an atom among them, puts its whole probability there
    inside = low_cells == high_cells
    cells += np.bincount(low_cells[inside], weights=masses[inside], minlength=count)

    # A wider one fills its end cells in part and the cells between in full, these by a running sum
    wide = ~inside
    rates = masses[wide] / (highs[wide] - lows[wide])
    low_ends = (first + low_cells[wide] + 1) * step
    high_ends = (first + high_cells[wide]) * step
    cells += np.bincount(low_cells[wide], weights=rates * (low_ends - lows[wide]), minlength=count)
    cells += np.bincount(high_cells[wide], weights=rates * (highs[wide] - high_ends), minlength=count)
    middle = high_cells[wide] > low_cells[wide] + 1
    steps = np.zeros(count + 1)
    np.add.at(steps, low_cells[wide][middle] + 1, rates[middle] * step)
    np.add.at(steps, high_cells[wide][middle], -rates[middle] * step)
    cells += np.cumsum(steps[:-1])
    centres = (first + np.arange(count)) * step
    return centres, np.clip(cells, 0.0, None) / step


def shift_axis(shift: distributions.ShiftDistribution, tail: float = 1e-12, highest: float = samplers.BOUND,
               slices: int = 20_000) -> tuple[np.ndarray, np.ndarray]:
    """Equal slices of a shift's axis from its lower tail quantile to its upper one or to highest (by
    default the bound beyond which no shift is physical), whichever is lower: the slices' ends and the
    cdf at them. Devices of one size share it, so it is made once for all of them."""
    if not (isinstance(slices, int) and slices >= 2):
        raise VariationError(f"change density: {slices!r} slices of the shift axis; two at least")
    low, high = shift.quantile(tail), min(shift.quantile(1 - tail), highest)
    if not high > low:
        raise VariationError(f"{shift.name}: no shift between {low:.4g} and {high:.4g} V")
    edges = np.linspace(low, high, slices + 1)
    cdf = np.asarray(shift.cdf(edges), dtype=float)
    if not np.all(np.isfinite(cdf)) or np.any(np.diff(cdf) < -1e-15):
        raise VariationError(f"{shift.name}: its cdf is not finite and rising between {low:.4g} and {high:.4g} V")
    return edges, cdf


def change_density(change, axis: tuple[np.ndarray, np.ndarray], step: float) -> tuple[np.ndarray, np.ndarray, float]:
    """A device's shift, sliced on its axis (shift_axis), carried through change(shift), its change of
    delay or of ln d: the centres of a grid of the given step, the density on it, and the probability
    that the axis leaves out. Each slice's probability spreads evenly over the changes between its
    ends, so a curve that turns back or stays flat is carried too."""
    edges, cdf = axis
    changes = np.asarray(change(edges), dtype=float)
    if changes.shape != edges.shape or not np.all(np.isfinite(changes)):
        raise VariationError(f"the change of delay is not finite between {edges[0]:.4g} and {edges[-1]:.4g} V")
    lows, highs = np.minimum(changes[:-1], changes[1:]), np.maximum(changes[:-1], changes[1:])
    centres, density = spread(lows, highs, np.clip(np.diff(cdf), 0.0, None), step)
    return centres, density, float(1 - (cdf[-1] - cdf[0]))


def curve_change(curve: Curve, nominal: float):
    """A device's change of delay against its shift, from its curve in ln d."""
    return lambda shift: np.exp(curve(shift)) - nominal


# Errors and choices

def errors_pct(predicted, simulated) -> np.ndarray:
    """Per sample, 100 (model - ngspice) / ngspice; inf where the model is undefined."""
    predicted, simulated = np.asarray(predicted, dtype=float), np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape:
        raise VariationError(f"{predicted.shape} predictions for {simulated.shape} simulated delays")
    if not np.all(np.isfinite(simulated)) or np.any(simulated <= 0):
        raise VariationError("a simulated delay at the chain point is not a positive number")
    found = 100 * (predicted - simulated) / simulated
    return np.where(np.isfinite(found), found, np.inf)


def worst(errors) -> tuple[float, int | None]:
    """The error of largest magnitude with its index, the first on a tie; (0, None) for no errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        return 0.0, None
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def change_check(nominal: float, linear, simulated, second=None) -> dict:
    """The change rule: where ngspice's delay change exceeds CHANGE_FLOOR_PCT of the nominal delay,
    the model's change must lie within CHANGE_BOUND_PCT of ngspice's change less its second-order
    part (second, per vector, from the curve points; none without it). A correct k then meets the
    rule where the delay bends on a 3 sigma draw (DR-65), while a halved k misses by half the change.
    worst_pct is the largest miss in percent of ngspice's change, over the vectors that count."""
    linear, simulated = np.asarray(linear, dtype=float), np.asarray(simulated, dtype=float)
    second = np.zeros_like(simulated) if second is None else np.asarray(second, dtype=float)
    if not (linear.shape == simulated.shape == second.shape):
        raise VariationError(f"change rule: {linear.shape} linear, {simulated.shape} simulated and {second.shape} "
                             f"second-order delays")
    change = simulated - nominal
    counted = np.abs(change) > CHANGE_FLOOR_PCT / 100 * nominal
    first = change - second
    misses = np.where(counted, 100 * np.abs((linear - nominal) - first) / np.where(counted, np.abs(change), 1.0), 0.0)
    value, index = worst(misses[counted]) if counted.any() else (0.0, None)
    at = int(np.flatnonzero(counted)[index]) if index is not None else None
    return {"counted": int(counted.sum()), "worst_pct": value, "at": at, "passed": value <= CHANGE_BOUND_PCT}


def evaluate(models: Models, sampled_vectors, sampled_delays, tail_vectors, tail_delays) -> dict:
    """Each model's predictions and worst per-sample errors on the sampled and the tail vectors,
    and the linear model's change rule on the sampled ones."""
    found = {"nominal": models.nominal, "k": models.k, "slopes": models.slopes,
             "sampled": {"delays": [float(d) for d in sampled_delays], "predicted": {}},
             "tail": {"delays": [float(d) for d in tail_delays], "predicted": {}}, "errors": {}}
    for model in COLUMNS:
        entry = {}
        for kind, vectors, delays in (("sampled", sampled_vectors, sampled_delays), ("tail", tail_vectors, tail_delays)):
            predicted = models.predict(model, vectors) if len(delays) else np.zeros(0)
            found[kind]["predicted"][model] = [float(value) for value in predicted]
            entry[kind], entry[f"{kind}_at"] = worst(errors_pct(predicted, delays))
        found["errors"][model] = entry
    second = models.second_order(sampled_vectors) if len(sampled_delays) else np.zeros(0)
    found["change"] = change_check(models.nominal, found["sampled"]["predicted"]["linear"], sampled_delays, second)
    return found


def state_worst(edges: dict[str, dict]) -> dict[str, dict[str, float]]:
    """Per model, the worst error over both edges on sampled and on tail vectors (largest magnitude,
    the first edge on a tie)."""
    found = {}
    for model in COLUMNS:
        found[model] = {}
        for kind in ("sampled", "tail"):
            values = [edges[edge]["errors"][model][kind] for edge in edges]
            found[model][kind] = worst(values)[0]
    return found


def choose(worsts: dict[str, dict[str, float]], linear_allowed: bool = True) -> str | None:
    """The simplest model that meets the bound on both sampled and tail vectors, or None. At the
    nominal supply the linear model must also meet the nominal gate (linear_allowed)."""
    for model in MODELS:
        if model == "linear" and not linear_allowed:
            continue
        errors = worsts[model]
        if abs(errors["sampled"]) <= BOUND_PCT and abs(errors["tail"]) <= BOUND_PCT:
            return model
    return None


def nominal_gate(edges: dict[str, dict]) -> list[str]:
    """At the nominal supply, the linear model on the sampled vectors: within BOUND_PCT per sample
    and within CHANGE_BOUND_PCT of every change past CHANGE_FLOOR_PCT, less its second-order part."""
    misses = []
    for edge, entry in edges.items():
        error, at = entry["errors"]["linear"]["sampled"], entry["errors"]["linear"]["sampled_at"]
        if abs(error) > BOUND_PCT:
            misses.append(f"{edge}: linear model {error:+.2f}% on sampled vector {at}, beyond {BOUND_PCT:g}%")
        change = entry["change"]
        if not change["passed"]:
            misses.append(f"{edge}: linear change misses ngspice's, less its second-order part, by "
                          f"{change['worst_pct']:.1f}% of ngspice's change on sampled vector "
                          f"{change['at']}, beyond {CHANGE_BOUND_PCT:g}% ({change['counted']} vectors change the "
                          f"delay by more than {CHANGE_FLOOR_PCT:g}%)")
    return misses


# Shift vectors

def tail_probability(params: Parameters) -> float:
    """The tail that the q quantile of the worst of the largest N needs, (1 - q) / N."""
    return (1 - params.quantile) / max(params.counts)


def rtn_distribution(params: Parameters, model: str, gate_area: float) -> distributions.ShiftDistribution:
    if params.rtn_source == "lognormal":
        found = params.rtn_lognormal(model, gate_area)
        return distributions.lognormal(found.mu, found.sigma)
    if params.rtn_source == "traps":
        found = params.rtn_traps(model, gate_area)
        return distributions.traps(found.count, found.amplitude)
    raise VariationError(f"RTN source {params.rtn_source!r} has no distribution")


def tail_shifts(kit: Kit, params: Parameters, cell: str) -> dict[str, float]:
    """Each transistor's RTN shift at the upper tail probability that the largest N needs."""
    probability = tail_probability(params)
    return {transistor.name: rtn_distribution(params, transistor.model, area(transistor.size)).quantile(1 - probability)
            for transistor in cell_transistors(kit, cell)}


def sampled_vectors(samples: dict, temp: float, devices: list[str], cell: str) -> np.ndarray:
    """The cell's vectors at the temperature, columns in the order of devices."""
    if samples.get("cell") != cell:
        raise VariationError(f"the shift vectors are of {samples.get('cell')!r}, not {cell}")
    found = samples.get("temps", {}).get(f"{temp:g}")
    if found is None:
        raise VariationError(f"{cell}: no shift vectors at {temp:g} C")
    names = [transistor["name"] for transistor in found["transistors"]]
    if sorted(names) != sorted(devices):
        raise VariationError(f"{cell}: the shift vectors hold {sorted(names)}, the cell has {sorted(devices)}")
    vectors = np.asarray(found["vectors"], dtype=float)
    if vectors.ndim != 2 or vectors.shape[1] != len(names) or len(vectors) == 0:
        raise VariationError(f"{cell}: shift vectors of shape {vectors.shape} for {len(names)} transistors")
    if not np.all(np.isfinite(vectors)):
        raise VariationError(f"{cell}: a shift vector holds a value that is not finite")
    return vectors[:, [names.index(name) for name in devices]]


# Settling of a shifted run

# The bench's rule: the output ends within measure.SETTLE_TOLERANCE of the supply from its rail. A large shift
# can leave the output at a ratioed level off the rail (nand2_1 at 0.30 V with +150 mV on its lower
# nMOS settles at 6.06 mV, 2.02% of the supply, because the off pMOS leaks against the weakened
# stack), and no window meets that rule. Such a run counts as settled where its output ends past
# the far slew threshold and moved by no more than RATIOED_DRIFT of the supply over the last
# RATIOED_TAIL of its window.
RATIOED_DRIFT = 0.002
RATIOED_TAIL = 0.2


@dataclass
class Shifted:
    """A shifted run's delay and slew in seconds, and where its output ended, off its rail in shares of
    the supply."""

    delay: float
    slew: float
    offset: float


def settled_off_rail(time, out, window: float, vdd: float, rising: bool, limits: dict) -> bool:
    """The ratioed rule: past the far slew threshold at the window's end, and flat over its tail."""
    inside = time <= window
    final = out[inside][-1]
    far = (limits["slew_upper"] if rising else limits["slew_lower"]) * vdd
    if (final < far) if rising else (final > far):
        return False
    tail = out[inside & (time >= (1 - RATIOED_TAIL) * window)]
    return len(tail) >= 2 and float(tail.max() - tail.min()) <= RATIOED_DRIFT * vdd


def measure_run(run: sensitivity.Run, plot: rawfile.Plot, cell, limits: dict) -> Shifted | None:
    """The shifted run's edge, or None where its window ran short or its output has not settled by
    the bench's rule or the ratioed one."""
    point, edge = run.point, run.edge
    window = point.window(edge)
    time = plot["time"]
    if time[-1] < window:
        return None
    pin, out = point.state.pin.lower(), plot[f"v({cell.output.lower()})"]
    rising = point.output_rising(edge)
    final = float(out[time <= window][-1])
    offset = abs(final - (point.vdd if rising else 0.0)) / point.vdd
    if offset > measure.SETTLE_TOLERANCE and not settled_off_rail(time, out, window, point.vdd, rising, limits):
        return None
    found = measure.measure_edge(time, plot[f"v({pin})"], out, plot[f"i(v{pin})"], point.vdd, 0.0, window, edge == 0,
                                 rising, limits, settle_tolerance=1.0, input_time=point.input_time(edge, limits["input"]))
    return Shifted(found.delay, found.slew, offset)


# Windows

def curvatures(figures: dict, devices: list[str], step: float) -> dict[str, float]:
    """Second difference of ln d over the sensitivity runs, per volt squared."""
    nominal = figures["delay"]
    found = {}
    for name in devices:
        plus, minus = figures["plus"][name], figures["minus"][name]
        if min(plus, minus, nominal) <= 0:
            found[name] = 0.0
            continue
        found[name] = (math.log(plus) + math.log(minus) - 2 * math.log(nominal)) / step ** 2
    return found


def window_factor(vector: dict[str, float], slopes: dict[str, float], bends: dict[str, float], temp: float) -> float:
    """The slowdown that sizes a shifted run's window: ln d quadratic in each shift, from the slope and
    bend of the sensitivity runs, with the bend taken no lower than zero so that a large shift is not
    underestimated; never more than the weak-inversion bound of sensitivity.slowdown."""
    moved = sum(slopes[name] * shift + 0.5 * max(bends[name], 0.0) * shift ** 2 for name, shift in vector.items())
    return min(math.exp(moved), sensitivity.slowdown(vector, temp))


# Runs

def collate(slots: list[tuple], results: list, where: str) -> dict:
    """Delays by state, edge and kind of run. A run that did not settle after its retries (None) is
    named in its edge's unsettled list, which fails the arc; a garbled result fails the whole record."""
    if len(slots) != len(results):
        raise VariationError(f"{where}: {len(results)} results for {len(slots)} runs")
    found: dict = {}
    for (key, edge, kind, label, vector), measured in zip(slots, results):
        slot = found.setdefault(key, {}).setdefault(edge, {"curve": {}, "sampled": [], "tail": [], "unsettled": []})
        if measured is None:
            slot["unsettled"].append(label)
            continue
        delay = getattr(measured, "delay", None)
        if delay is None or not isinstance(delay, (int, float)) or not math.isfinite(delay):
            raise VariationError(f"{where} {key} {edge} {label}: no delay measured ({measured!r})")
        if kind == "nominal":
            slot["nominal"] = float(delay)
        elif kind == "curve":
            (name, shift), = vector.items()
            slot["curve"].setdefault(name, {})[shift] = float(delay)
        elif kind in ("sampled", "tail"):
            slot[kind].append(float(delay))
        else:
            raise VariationError(f"{where} {key} {edge}: run of unknown kind {kind!r}")
    return found


def check_nominal(here: float, recorded: float, where: str) -> float:
    """This process's nominal run against the sensitivity record's run of the same point: a second
    simulation that catches a record of another point, edge or build."""
    if abs(here - recorded) > NOMINAL_AGREEMENT * abs(recorded):
        raise VariationError(f"{where}: the nominal run gives {here:.6g} s against {recorded:.6g} s in the sensitivity "
                             f"record, more than {NOMINAL_AGREEMENT:g} of it apart")
    return here


def response(kit: Kit, corner: Corner, result: dict, record: dict, samples: dict, params: Parameters, run_dir: Path,
             *, drive: waveforms.DriverWaveforms) -> dict:
    """The curve points, sampled and tail vectors of every state of the sensitivity record, in one
    ngspice process, and each model against them."""
    started = cpu_seconds()
    header = kit.header()
    limits = characterise.thresholds(header)
    cell = characterise.cell_from_result(kit, result)
    if (record.get("cell"), record.get("corner")) != (cell.name, corner.name):
        raise VariationError(f"the sensitivity record is of {record.get('cell')} at {record.get('corner')}, not "
                             f"{cell.name} at {corner.name}")
    step = float(record["step"])
    signs = record["signs"]
    device_models = sensitivity.shifted_devices(cell)
    devices = [name for name, _ in device_models]
    vectors = sampled_vectors(samples, corner.temp, devices, cell.name)
    tails = tail_shifts(kit, params, cell.name)
    axes = corner_axes(grid_file(corner.name), header, kit.ships_tables(corner))
    grids = read_grid(grid_file(corner.name), cell.name, [state.key for state in cell.states], header, axes,
                      corner.name == kit.header_corner)
    states = {state.key: state for state in cell.states}
    unknown = sorted(set(record["states"]) - set(states))
    if unknown:
        raise VariationError(f"{cell.name} has no states {unknown}")

    runs, slots = [], []
    for key, entry in record["states"].items():
        state = states[key]
        estimates = grids[key].estimates
        if estimates is None:
            raise VariationError(f"{cell.name} {corner.name} {key}: no committed window estimates")
        for edge in chain.EDGES:
            figures = entry["edges"][edge]["points"]["chain"]
            slopes = {name: log_slope(figures, name, step) for name in devices}
            bends = curvatures(figures, devices, step)
            target = sensitivity.Target(key, "response", edge, figures["slew"], figures["load"])
            base = bench.make_point(state, target.slew, target.load, corner, header.slew_band, estimates,
                                    pace=axes.scale, drive=drive)
            edge_in = sensitivity.input_edge(state, edge)

            def add(kind, label, vector):
                point = bench.stretched(base, window_factor(vector, slopes, bends, corner.temp))
                runs.append(sensitivity.Run(sensitivity.Target(key, label, edge, target.slew, target.load), vector,
                                            point, edge_in))
                slots.append((key, edge, kind, label, vector))

            add("nominal", "nominal", {})
            for name in devices:
                for shift in NEW_CURVE_SHIFTS:
                    add("curve", f"curve {name}", {name: shift})
            for index, row in enumerate(vectors):
                add("sampled", f"sampled {index}", dict(zip(devices, map(float, row))))
            for name in devices:
                add("tail", f"tail {name}", {name: tails[name]})

    results, model_loads, retried = sensitivity.run_all(kit, corner, cell, runs, device_models, signs, run_dir, limits,
                                                        measure_run, keep_unsettled=True)
    ratioed = [(slot, result.offset) for slot, result in zip(slots, results)
               if result is not None and result.offset > measure.SETTLE_TOLERANCE]

    found = collate(slots, results, f"{cell.name} {corner.name}")

    out = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "step": step,
           "devices": devices, "vectors": len(vectors), "seed": samples.get("seed"),
           "tail_probability": tail_probability(params), "tail_shifts": tails, "curve_shifts": list(CURVE_SHIFTS),
           "states": {}, "runs": len(runs), "retries": retried, "model_loads": model_loads,
           "ratioed": [{"state": slot[0], "edge": slot[1], "run": slot[3], "offset": offset} for slot, offset in ratioed]}
    tail_vectors = np.diag([tails[name] for name in devices])
    for key, entry in record["states"].items():
        unsettled = {edge: found[key][edge]["unsettled"] for edge in chain.EDGES if found[key][edge]["unsettled"]}
        if unsettled:
            # The arc fails by name: no model can be judged without every one of its runs
            out["states"][key] = {"pin": entry["pin"], "sense": entry["sense"], "chain": entry["chain"],
                                  "unsettled": unsettled, "edges": {}, "worst": None, "chosen": None}
            continue
        edges = {}
        for edge in chain.EDGES:
            figures = entry["edges"][edge]["points"]["chain"]
            where = f"{cell.name} {corner.name} {key} {edge}"
            slot = found[key][edge]
            here = check_nominal(slot["nominal"], figures["delay"], where)
            models = build_models(figures, slot["curve"], devices, step, where)
            evaluated = evaluate(models, vectors, slot["sampled"], tail_vectors, slot["tail"])
            evaluated.update({"slew": figures["slew"], "load": figures["load"], "nominal_here": here,
                              "curves": models.curve_table()})
            edges[edge] = evaluated
        worsts = state_worst(edges)
        gate = nominal_gate(edges) if corner.name == kit.header_corner else []
        out["states"][key] = {"pin": entry["pin"], "sense": entry["sense"], "chain": entry["chain"], "edges": edges,
                              "worst": worsts, "nominal_gate": gate, "chosen": choose(worsts, not gate)}
    out["cpu_seconds"] = characterise.spent(started)
    return out


# The pending list

def pending_key(cell: str, state: str, corner: str) -> str:
    """The row of an arc and supply where no response model meets the bound."""
    return f"project:response_model:{cell}/{state}/{corner}"


def linear_key(cell: str, state: str, corner: str) -> str:
    """The row of an arc outside the fixed gated list whose linear model misses the nominal gate."""
    return f"project:linear_model:{cell}/{state}/{corner}"
