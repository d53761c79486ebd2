"""Worst of N parallel paths of one arc and supply, by eq. 14 of the Islam and Onodera paper.

A path is a chain of L_d stages of the arc at its chain point, each stage a cell of its own with its
own shift vector, and its delay distribution P comes from the response model chosen for that arc
and supply. P is estimated twice: from sampled shift vectors through the model, and numerically, by
carrying each device's shift density through the model into a density of its stage's delay and
convolving the stages. The q quantile of the worst of N follows from P(x)^N."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.signal import fftconvolve

from . import VariationError, distributions, response, samplers
from .params import Parameters

# The sampled estimate stands while at least this many draws lie beyond the tail that a count needs
BEYOND = 100
# Where both estimates stand, their quantiles must agree within this share
AGREEMENT = 0.02
# Sampled paths per arc, supply and variant, drawn in chunks of this many
PATHS = 400_000
CHUNK = 50_000
# Density grid: a cell is the smaller of the nominal stage delay over CELLS_PER_DELAY and the spread of
# the sampled WID path delays over CELLS_PER_SPREAD, and each device's shift axis is cut where either
# tail holds less than TAIL
CELLS_PER_DELAY = 200
CELLS_PER_SPREAD = 100
TAIL = 1e-11
# Eq. 14 against the maxima of groups of N sampled paths: counts with at least this many groups,
# each judged by the Kolmogorov-Smirnov distance at this two-sided level
FEWEST_GROUPS = 100
LEVEL = 1e-4
# The paper's outlier: a worst-of-N delay beyond this many times the worst-case (q quantile) delay,
# counted per this many worst-of-N draws, as in its experiment
OUTLIER_FACTOR = 1.5
OUTLIER_DRAWS = 50_000
VARIANTS = ("wid", "wid_rtn")


def worst_cdf(cdf, count: int):
    """Eq. 14: the distribution of the largest of count independent paths."""
    return np.asarray(cdf, dtype=float) ** count


def path_edges(sense: str, stages: int) -> list[str]:
    """The output edge of each stage: an inverting chain alternates, starting on a fall, and a
    positive-unate chain repeats the fall, as the chain point's own path delay does."""
    if stages < 1:
        raise VariationError(f"a path needs at least one stage, not {stages}")
    if sense == "negative_unate":
        return ["fall" if stage % 2 == 0 else "rise" for stage in range(stages)]
    if sense == "positive_unate":
        return ["fall"] * stages
    raise VariationError(f"no path for sense {sense!r}")


@dataclass
class Arc:
    """One arc and supply: its chosen model, each edge's models and the devices' shift parts."""

    cell: str
    state: str
    corner: str
    sense: str
    chosen: str
    models: dict[str, response.Models]
    devices: list[str]
    transistors: list[samplers.Transistor]
    sigmas: np.ndarray
    axes: dict = field(default_factory=dict)

    @property
    def where(self) -> str:
        return f"{self.cell} {self.state} at {self.corner}"


def arc_of(record: dict, samples: dict, kit_transistors: list[samplers.Transistor], key: str) -> Arc:
    """The arc of a response record's state, with the WID sigmas that its shift vectors were drawn with.
    An arc whose runs did not settle, or that no model meets, has no worst-of-N figure."""
    where = f"{record.get('cell')} {key} at {record.get('corner')}"
    entry = record.get("states", {}).get(key)
    if entry is None:
        raise VariationError(f"{where}: the response record has no such state")
    if entry.get("chosen") not in response.MODELS:
        raise VariationError(f"{where}: no response model meets the bound, so the arc has no worst-of-N figure")
    devices = record["devices"]
    models = {edge: response.models_of(entry["edges"][edge], devices, f"{where} {edge}") for edge in ("rise", "fall")}
    found = samples.get("temps", {}).get(f"{record['temp']:g}")
    if samples.get("cell") != record["cell"] or found is None:
        raise VariationError(f"{where}: the shift vectors are not of this cell at {record['temp']:g} C")
    sigma = {transistor["name"]: transistor["sigma"] for transistor in found["transistors"]}
    by_name = {transistor.name: transistor for transistor in kit_transistors}
    if sorted(sigma) != sorted(devices) or sorted(by_name) != sorted(devices):
        raise VariationError(f"{where}: the shift vectors hold {sorted(sigma)}, the record {sorted(devices)}")
    return Arc(record["cell"], key, record["corner"], entry["sense"], entry["chosen"], models, list(devices),
               [by_name[name] for name in devices], np.array([sigma[name] for name in devices], dtype=float))


# Shift distributions

def shift_distribution(params: Parameters, transistor: samplers.Transistor, sigma: float,
                       rtn: bool) -> distributions.ShiftDistribution:
    """A device's WID shift, with its RTN part where rtn holds."""
    if not rtn:
        return distributions.normal(sigma)
    part = response.rtn_distribution(params, transistor.model, response.area(transistor.size))
    return distributions.with_normal(sigma, part, params.rtn_source)


def draw(params: Parameters, arc: Arc, count: int, seed, rtn: bool) -> np.ndarray:
    """count shift vectors of the arc's devices, WID first and then RTN from the same generator, so the
    WID parts of both variants are the same draws."""
    rng = np.random.default_rng(seed)
    shifts = rng.standard_normal((count, len(arc.devices))) * arc.sigmas
    if rtn:
        shifts = shifts + samplers.rtn_draws(rng, params, arc.transistors, count)
    samplers.check_bound(shifts, arc.transistors, arc.where)
    return shifts


# The sampled estimate

def sampled_paths(params: Parameters, arc: Arc, edges: list[str], paths: int, seed: int, rtn: bool) -> np.ndarray:
    """Delays of paths built from independent stages, each stage's delay from the chosen model."""
    found = []
    for chunk, start in enumerate(range(0, paths, CHUNK)):
        count = min(CHUNK, paths - start)
        total = np.zeros(count)
        for stage, edge in enumerate(edges):
            vectors = draw(params, arc, count, [seed, chunk, stage], rtn)
            total += arc.models[edge].predict(arc.chosen, vectors)
        found.append(total)
    delays = np.concatenate(found)
    if not np.all(np.isfinite(delays)):
        raise VariationError(f"{arc.where}: a sampled path delay is not finite")
    return np.sort(delays)


def sampled_quantile(delays: np.ndarray, probability: float) -> float | None:
    """The sampled quantile, or None where fewer than BEYOND draws lie beyond it."""
    if len(delays) * (1 - probability) < BEYOND:
        return None
    return float(np.quantile(delays, probability, method="linear"))


# The numerical estimate

@dataclass
class Density:
    """A density on a uniform grid: the first cell's centre, the step and the values, with the
    probability that the grid leaves out beyond either end."""

    start: float
    step: float
    values: np.ndarray
    left: float = 0.0

    @property
    def centres(self) -> np.ndarray:
        return self.start + self.step * np.arange(len(self.values))

    def cdf_at_edges(self) -> tuple[np.ndarray, np.ndarray]:
        """The upper edge of each cell and the probability below it."""
        return self.centres + self.step / 2, np.cumsum(self.values) * self.step

    def quantile(self, probability: float) -> float:
        edges, below = self.cdf_at_edges()
        if probability > below[-1]:
            raise VariationError(f"the density holds {below[-1]:.12g} of the probability, below its {probability!r} "
                                 "quantile")
        return crossing(edges, below, probability, self.step)


def crossing(edges: np.ndarray, cumulative: np.ndarray, probability: float, step: float) -> float:
    """Where a cumulative probability, given at the upper edges of cells of one step and linear within
    each, first reaches probability."""
    index = int(np.searchsorted(cumulative, probability, side="left"))
    before = cumulative[index - 1] if index else 0.0
    mass = cumulative[index] - before
    share = (probability - before) / mass if mass > 0 else 1.0
    return float(edges[index] - step + share * step)


def convolve(first: Density, second: Density) -> Density:
    if not math.isclose(first.step, second.step, rel_tol=1e-12):
        raise VariationError(f"densities of steps {first.step:.4g} and {second.step:.4g} cannot be convolved")
    values = np.clip(fftconvolve(first.values, second.values), 0.0, None) * first.step
    return Density(first.start + second.start, first.step, values, first.left + second.left)


def power(density: Density, count: int) -> Density:
    """The density of a sum of count independent draws."""
    if count < 1:
        raise VariationError(f"a sum of {count} draws")
    found, base = None, density
    while count:
        if count & 1:
            found = base if found is None else convolve(found, base)
        count >>= 1
        if count:
            base = convolve(base, base)
    return found


def from_centres(centres: np.ndarray, values: np.ndarray, step: float, left: float = 0.0) -> Density:
    return Density(float(centres[0]), step, np.asarray(values, dtype=float), left)


def shift_axes(params: Parameters, arc: Arc, rtn: bool) -> list[tuple[np.ndarray, np.ndarray]]:
    """Each device's sliced shift axis; devices of one size and sigma share theirs, and so do a stage's
    two edges, through the cache."""
    found = []
    for transistor, sigma in zip(arc.transistors, arc.sigmas):
        key = (transistor.model, round(transistor.size.w, 12), round(transistor.size.l, 12), float(sigma), rtn)
        if key not in arc.axes:
            arc.axes[key] = response.shift_axis(shift_distribution(params, transistor, sigma, rtn), TAIL)
        found.append(arc.axes[key])
    return found


def stage_density(params: Parameters, arc: Arc, edge: str, rtn: bool, step: float) -> Density:
    """The delay density of one stage in the chosen model's own domain: the devices' delay changes added
    for the linear and device-curve models, their ln d changes added and then taken to delay for the
    log-linear one."""
    models = arc.models[edge]
    nominal = models.nominal
    axes = shift_axes(params, arc, rtn)
    if arc.chosen == "log-linear":
        if models.slopes is None:
            raise VariationError(f"{arc.where} {edge}: the log-linear model is not defined")
        log_step = step / nominal
        total = None
        for name, axis in zip(arc.devices, axes):
            slope = models.slopes[name]
            centres, values, left = response.change_density(lambda s, slope=slope: slope * s, axis, log_step)
            found = from_centres(centres, values, log_step, left)
            total = found if total is None else convolve(total, found)
        # Each cell of ln d is a slice of delay between the delays at its ends
        centres = total.centres
        lows = nominal * np.exp(centres - log_step / 2)
        highs = nominal * np.exp(centres + log_step / 2)
        centres, values = response.spread(lows, highs, total.values * log_step, step)
        return from_centres(centres, values, step, total.left)

    total = None
    for name, axis in zip(arc.devices, axes):
        if arc.chosen == "linear":
            change = lambda s, k=models.k[name]: k * s
        elif arc.chosen == "device-curve":
            change = response.curve_change(models.curves[name], nominal)
        else:
            raise VariationError(f"{arc.where}: no numerical estimate for model {arc.chosen!r}")
        centres, values, left = response.change_density(change, axis, step)
        found = from_centres(centres, values, step, left)
        total = found if total is None else convolve(total, found)
    return Density(total.start + nominal, step, total.values, total.left)


def grid_step(arc: Arc, edges: list[str], spread: float) -> float:
    nominal = min(arc.models[edge].nominal for edge in set(edges))
    if not (math.isfinite(spread) and spread > 0):
        raise VariationError(f"{arc.where}: the sampled path delays have no spread ({spread!r} s)")
    return min(nominal / CELLS_PER_DELAY, spread / CELLS_PER_SPREAD)


def path_density(params: Parameters, arc: Arc, edges: list[str], rtn: bool, step: float) -> Density:
    """The path's delay density: each edge's stage density raised to its count of stages."""
    found = None
    for edge in sorted(set(edges)):
        part = power(stage_density(params, arc, edge, rtn, step), edges.count(edge))
        found = part if found is None else convolve(found, part)
    return found


def worst_quantile(density: Density, count: int, quantile: float) -> float:
    """The q quantile of the worst of count paths from eq. 14, on the numerical density."""
    edges, below = density.cdf_at_edges()
    worst = worst_cdf(below, count)
    if quantile > worst[-1]:
        raise VariationError(f"the worst of {count} reaches only {worst[-1]:.12g} on its grid, below {quantile!r}")
    return crossing(edges, worst, quantile, density.step)


# Eq. 14 against the empirical maxima

def maxima_check(delays: np.ndarray, density: Density, count: int, order_seed: int) -> dict | None:
    """The maxima of disjoint groups of count sampled paths against P(x)^count: the Kolmogorov-Smirnov
    distance and its bound, the two-sided level's critical distance plus one cell's share of the
    largest density. None where there are fewer than FEWEST_GROUPS groups."""
    groups = len(delays) // count
    if groups < FEWEST_GROUPS:
        return None
    shuffled = np.random.default_rng(order_seed).permutation(delays)[:groups * count]
    maxima = np.sort(shuffled.reshape(groups, count).max(axis=1))
    edges, below = density.cdf_at_edges()
    expected = worst_cdf(np.interp(maxima, edges, below, left=0.0), count)
    empirical_high = np.arange(1, groups + 1) / groups
    empirical_low = np.arange(groups) / groups
    distance = float(max(np.max(np.abs(empirical_high - expected)), np.max(np.abs(expected - empirical_low))))
    largest = float(np.max(np.diff(worst_cdf(np.concatenate([[0.0], below]), count))))
    bound = math.sqrt(-0.5 * math.log(LEVEL / 2)) / math.sqrt(groups) + largest
    return {"count": count, "groups": groups, "distance": distance, "bound": bound, "passed": distance <= bound}


# One arc and supply

def evaluate(params: Parameters, arc: Arc, stages: int, counts: tuple[int, ...], quantile: float, paths: int,
             seed: int) -> dict:
    """Both variants (WID alone, WID and RTN) of one arc and supply: the sampled and numerical quantiles
    of the worst of each count, the figure reported, the hand-over and eq. 14 checks, and outliers."""
    edges = path_edges(arc.sense, stages)
    nominal_path = sum(arc.models[edge].nominal for edge in edges)
    found = {"cell": arc.cell, "state": arc.state, "corner": arc.corner, "chosen": arc.chosen, "stages": stages,
             "edges": edges, "quantile": quantile, "paths": paths, "nominal_path": nominal_path, "variants": {}}
    draws = {variant: sampled_paths(params, arc, edges, paths, seed, variant == "wid_rtn") for variant in VARIANTS}
    step = grid_step(arc, edges, float(np.std(draws["wid"])))
    for variant in VARIANTS:
        rtn = variant == "wid_rtn"
        delays = draws[variant]
        density = path_density(params, arc, edges, rtn, step)
        edges_at, below = density.cdf_at_edges()
        rows = []
        for count in counts:
            probability = quantile ** (1 / count)
            sampled = sampled_quantile(delays, probability)
            numerical = worst_quantile(density, count, quantile)
            figure = sampled if sampled is not None else numerical
            # Only the grid's own probability counts: what the grid leaves out stands beside it
            threshold = OUTLIER_FACTOR * figure
            beyond = float(worst_cdf(below[-1], count) - worst_cdf(np.interp(threshold, edges_at, below), count))
            rows.append({"count": count, "probability": probability, "sampled": sampled, "numerical": numerical,
                         "figure": figure, "source": "sampled" if sampled is not None else "numerical",
                         "agreement": None if sampled is None else numerical / sampled - 1,
                         "outliers": beyond * OUTLIER_DRAWS})
        checks = [maxima_check(delays, density, count, seed + count) for count in counts]
        found["variants"][variant] = {
            "rows": rows, "maxima": [check for check in checks if check is not None],
            "left": density.left, "step": density.step, "mean": float(np.mean(delays))}
    return found


def problems(result: dict) -> list[str]:
    """The gates: sampled and numerical quantiles within AGREEMENT where both stand, a worst-of-N
    figure that never falls as N grows, and eq. 14 against the empirical maxima."""
    where = f"{result['cell']} {result['state']} at {result['corner']}"
    found = []
    for variant, data in result["variants"].items():
        figures = []
        for row in data["rows"]:
            if row["agreement"] is not None and abs(row["agreement"]) > AGREEMENT:
                found.append(f"hand-over: {where} {variant} N {row['count']}: numerical {row['numerical']:.6g} s "
                             f"against sampled {row['sampled']:.6g} s ({100 * row['agreement']:+.2f}%), beyond "
                             f"{100 * AGREEMENT:g}%")
            figures.append(row["figure"])
        for before, after, row in zip(figures, figures[1:], data["rows"][1:]):
            if after < before:
                found.append(f"hand-over: {where} {variant}: the worst of {row['count']} ({after:.6g} s) falls below "
                             f"the count before ({before:.6g} s)")
        for check in data["maxima"]:
            if not check["passed"]:
                found.append(f"eq. 14 against the empirical maxima: {where} {variant} N {check['count']}: distance "
                             f"{check['distance']:.4g} over {check['groups']} groups, beyond {check['bound']:.4g}")
    return found


# A cell and supply, and the path table

def path_settings(params: Parameters, stages=None, counts=None, quantile=None) -> tuple[int, tuple[int, ...], float]:
    """L_d, the counts N and the quantile q: the parameter file's [paths], each overridable."""
    stages = params.stages if stages is None else stages
    counts = params.counts if counts is None else tuple(counts)
    quantile = params.quantile if quantile is None else quantile
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise VariationError(f"paths: {stages!r} stages is not a whole number of at least 1")
    if not counts or any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in counts):
        raise VariationError(f"paths: counts {counts!r} are not whole numbers of at least 1")
    if list(counts) != sorted(set(counts)):
        raise VariationError(f"paths: counts {counts!r} do not rise")
    if isinstance(quantile, bool) or not isinstance(quantile, (int, float)) or not 0 < quantile < 1:
        raise VariationError(f"paths: quantile {quantile!r} does not lie between 0 and 1")
    return stages, tuple(counts), float(quantile)


def run_cell(params: Parameters, record: dict, samples: dict, transistors: list[samplers.Transistor],
             states: list[str] | None = None, stages=None, counts=None, quantile=None, paths: int = PATHS) -> dict:
    """Every state of a response record, or the states named: the worst of N where a model is chosen,
    and the reason where none is."""
    stages, counts, quantile = path_settings(params, stages, counts, quantile)
    keys = list(record["states"]) if states is None else list(states)
    unknown = sorted(set(keys) - set(record["states"]))
    if unknown:
        raise VariationError(f"{record['cell']} at {record['corner']} has no response states {unknown}")
    found = {"cell": record["cell"], "corner": record["corner"], "vdd": record["vdd"], "temp": record["temp"],
             "parameters": str(params.path), "rtn_source": params.rtn_source,
             "scale_with_area": params.scale_with_area, "seed": params.seed, "stages": stages, "counts": list(counts),
             "quantile": quantile, "paths": paths, "states": {}}
    for key in keys:
        if record["states"][key].get("chosen") not in response.MODELS:
            found["states"][key] = {"chosen": None}
            continue
        arc = arc_of(record, samples, transistors, key)
        result = evaluate(params, arc, stages, counts, quantile, paths, params.seed)
        result["problems"] = problems(result)
        found["states"][key] = result
    return found
