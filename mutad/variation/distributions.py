"""Stated distributions of threshold shifts (WID plus RTN) and the checks that sampled shifts follow them."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np
from scipy.optimize import brentq
from scipy.special import gammainc, gammaincc, gammaln, ndtr, xlogy
from scipy.stats import binom, norm

from . import VariationError

POISSON_TAIL = 1e-15
NEGLIGIBLE = 1e-17
GAUSS_ORDER = 8
CHUNK = 2_000_000
CONVOLUTION_BLOCK = 4096
BRACKET_DOUBLINGS = 80
FEWEST_DRAWS = 1000
PROBABILITIES = (0.001, 0.01, 0.1, 0.5, 0.9, 0.99, 0.999)


@dataclass(frozen=True)
class ShiftDistribution:
    """A threshold shift in volts with its first moments and its cdf."""

    name: str
    mean: float
    variance: float
    fourth: float
    cdf: Callable[[np.ndarray], np.ndarray]

    def quantile(self, p: float) -> float:
        """The smallest shift whose cdf reaches p. An atom answers for every p inside its jump."""
        try:
            p = float(p)
        except (TypeError, ValueError):
            raise VariationError(f"{self.name}: quantile probability {p!r} is not a number") from None
        if not 0 < p < 1:
            raise VariationError(f"{self.name}: quantile probability {p!r} is not inside (0, 1)")
        for place, mass in _atoms(self):
            top = _value(self.cdf, place)
            if top - mass < p <= top:
                return place

        spread = math.sqrt(self.variance)
        low, high = self.mean - spread, self.mean + spread
        for _ in range(BRACKET_DOUBLINGS):
            if _value(self.cdf, low) < p <= _value(self.cdf, high):
                break
            low, high = low - (high - low), high + (high - low)
        else:
            raise VariationError(f"{self.name}: no bracket for the {p:g} quantile between {low:.3g} and "
                                 f"{high:.3g} V")
        return float(brentq(lambda x: _value(self.cdf, x) - p, low, high,
                            xtol=1e-12 * spread, rtol=1e-12, maxiter=200))


def _atoms(distribution: ShiftDistribution) -> tuple[tuple[float, float], ...]:
    """Places and masses where the cdf jumps; none for a cdf that is not one of ours."""
    return getattr(distribution.cdf, "atoms", ())


def _value(cdf, x: float) -> float:
    return float(cdf(np.array([x], dtype=float))[0])


def _finite(name: str, value: float) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise VariationError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise VariationError(f"{name} {value!r} is not a finite number")
    return value


def _positive(name: str, value: float) -> float:
    value = _finite(name, value)
    if value <= 0:
        raise VariationError(f"{name} {value!r} must be above zero")
    return value


def _count(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise VariationError(f"{name} {value!r} must be a whole number of at least 1")
    return int(value)


# Cdfs

class _Lognormal:
    atoms = ()

    def __init__(self, mu: float, s: float):
        self.mu, self.s = mu, s

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        found = np.zeros(x.shape)
        positive = x > 0
        found[positive] = ndtr((np.log(x[positive]) - self.mu) / self.s)
        return found


class _Traps:
    def __init__(self, lam: float, amplitude: float):
        self.lam, self.amplitude = lam, amplitude
        self.counts = np.arange(1, _largest_count(lam) + 1)
        self.weights = np.exp(-lam + self.counts * math.log(lam) - gammaln(self.counts + 1))
        self.atoms = ((0.0, math.exp(-lam)),)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        flat = x.reshape(-1)
        found = np.zeros(flat.shape)
        inside = flat >= 0
        scaled = flat[inside, None] / self.amplitude
        found[inside] = math.exp(-self.lam) + (self.weights * gammainc(self.counts, scaled)).sum(axis=1)
        return found.reshape(x.shape)


class _Smoothed:
    """Normal(0, sigma) added to point masses: an optional one at zero and one per node."""

    atoms = ()

    def __init__(self, sigma: float, zero_mass: float, nodes: np.ndarray, weights: np.ndarray):
        kept = weights > NEGLIGIBLE
        self.sigma, self.zero_mass = sigma, zero_mass
        self.nodes, self.weights = nodes[kept], weights[kept]

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        flat = x.reshape(-1)
        found = self.zero_mass * ndtr(flat / self.sigma)
        rows = max(1, CHUNK // len(self.nodes))
        for start in range(0, len(flat), rows):
            part = flat[start:start + rows, None]
            found[start:start + rows] += ndtr((part - self.nodes) / self.sigma) @ self.weights
        return found.reshape(x.shape)


def _largest_count(lam: float) -> int:
    """The trap count beyond which the Poisson tail holds less than POISSON_TAIL."""
    count = 1
    while gammainc(count + 1, lam) >= POISSON_TAIL:
        count += 1
    return count


class _Normal:
    atoms = ()

    def __init__(self, sigma: float):
        self.sigma = sigma

    def __call__(self, x):
        return ndtr(np.asarray(x, dtype=float) / self.sigma)


def normal(sigma: float) -> ShiftDistribution:
    """The WID part alone: Normal(0, sigma)."""
    sigma = _positive("WID sigma", sigma)
    return ShiftDistribution(f"normal {sigma * 1e3:.3g} mV", 0.0, sigma ** 2, 3 * sigma ** 4, _Normal(sigma))


# RTN parts

def lognormal(mu: float, s: float) -> ShiftDistribution:
    """exp(U) volts with U normal of mean mu and deviation s."""
    mu = _finite("lognormal mu", mu)
    s = _positive("lognormal s", s)
    spread = math.exp(s * s)
    variance = math.exp(2 * mu + s * s) * (spread - 1)
    kurtosis = spread ** 4 + 2 * spread ** 3 + 3 * spread ** 2 - 3
    mean = math.exp(mu + s * s / 2)
    return ShiftDistribution("lognormal", mean, variance, kurtosis * variance ** 2, _Lognormal(mu, s))


def traps(lam: float, amplitude: float) -> ShiftDistribution:
    """A Poisson number of traps, each of exponential amplitude, with the atom exp(-lam) at zero shift."""
    lam = _positive("trap count mean lam", lam)
    amplitude = _positive("trap amplitude", amplitude)
    variance = 2 * lam * amplitude ** 2
    fourth = 24 * lam * amplitude ** 4 + 3 * variance ** 2
    return ShiftDistribution("traps", lam * amplitude, variance, fourth, _Traps(lam, amplitude))


def erlang_density(x: np.ndarray, count: int, amplitude: float) -> np.ndarray:
    """Density of the summed shift of count traps, zero below zero."""
    count = _count("trap count", count)
    amplitude = _positive("trap amplitude", amplitude)
    x = np.asarray(x, dtype=float)
    scaled = np.maximum(x, 0.0) / amplitude
    density = np.exp(xlogy(count - 1, scaled) - scaled - gammaln(count)) / amplitude
    return np.where(x >= 0, density, 0.0)


# WID plus RTN

def with_normal(sigma: float, rtn: ShiftDistribution, kind: str) -> ShiftDistribution:
    """Normal(0, sigma) WID plus an independent RTN part; cumulants add."""
    sigma = _positive("WID sigma", sigma)
    if kind == "lognormal" and isinstance(rtn.cdf, _Lognormal):
        nodes, weights = _lognormal_rule(rtn.cdf.mu, rtn.cdf.s, sigma)
        zero_mass = 0.0
    elif kind == "traps" and isinstance(rtn.cdf, _Traps):
        nodes, weights = _traps_rule(rtn.cdf, sigma)
        zero_mass = math.exp(-rtn.cdf.lam)
    elif kind in ("lognormal", "traps"):
        raise VariationError(f"RTN part {rtn.name!r} was not made by {kind}(), so it has no {kind} parameters")
    else:
        raise VariationError(f"no WID sum for RTN kind {kind!r}; it takes 'lognormal' or 'traps'")

    variance = sigma ** 2 + rtn.variance
    kappa4 = rtn.fourth - 3 * rtn.variance ** 2
    return ShiftDistribution(f"normal {sigma * 1e3:.3g} mV + {rtn.name}", rtn.mean, variance,
                             kappa4 + 3 * variance ** 2, _Smoothed(sigma, zero_mass, nodes, weights))


def _lognormal_rule(mu: float, s: float, sigma: float) -> tuple[np.ndarray, np.ndarray]:
    """Trapezoid over z in [-12, 12] for the lognormal exp(mu + s z).

    Phi((x - exp(mu + s z)) / sigma) turns sharp in z where exp(mu + s z) is large against sigma, so
    the step follows that width at z = 6. The 1e-3 floor keeps the rule to 24,001 nodes. For a
    lognormal of median 0.86 mV and s 0.9 it costs the 1e-9 accuracy only below a sigma of 20 uV."""
    width = sigma / (s * math.exp(mu + 6 * s))
    step = max(1e-3, min(0.02, 2 * width))
    count = int(math.ceil(24 / step))
    z = np.linspace(-12, 12, count + 1)
    weights = (24 / count) * norm.pdf(z)
    weights[[0, -1]] /= 2
    return np.exp(mu + s * z), weights


def _traps_rule(part: _Traps, sigma: float) -> tuple[np.ndarray, np.ndarray]:
    """Panels of Gauss-Legendre over the summed trap shift, in units of the amplitude.

    A trapezoid would lose its accuracy at zero, where the one-trap density starts at its peak."""
    end = 1.0
    while (part.weights * gammaincc(part.counts, end)).sum() >= NEGLIGIBLE:
        end += 1.0
    width = min(1.0, max(0.02, sigma / part.amplitude))
    edges = np.linspace(0.0, end, int(math.ceil(end / width)) + 1)
    roots, factors = np.polynomial.legendre.leggauss(GAUSS_ORDER)
    low, high = edges[:-1, None], edges[1:, None]
    shifts = (part.amplitude * ((low + high) / 2 + (high - low) / 2 * roots)).ravel()
    rule = (part.amplitude * (high - low) / 2 * factors).ravel()

    # sum of eq. 11 over trap counts
    density = np.zeros(shifts.shape)
    for count, weight in zip(part.counts, part.weights):
        density += weight * erlang_density(shifts, int(count), part.amplitude)
    return shifts, rule * density


# Eq. 11 against the convolution of eq. 7

def _grid_length(step: float, span: float) -> int:
    steps = span / step
    nearest = round(steps)
    if abs(steps - nearest) <= 1e-9 * steps:
        return int(nearest) + 1
    return int(math.floor(steps)) + 1


def _grid_arguments(step: float, span: float) -> tuple[float, float]:
    step = _positive("grid step", step)
    span = _positive("grid span", span)
    if span <= step:
        raise VariationError(f"grid span {span!r} must exceed its step {step!r}")
    return step, span


def _leading_convolution(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    """The first len(first) terms of np.convolve(first, second), summed block by block.

    np.convolve takes one BLAS dot per term, and OpenBLAS threads a dot of 10,000 terms or more.
    On a loaded machine that made one 12,001-point convolution take 30 s instead of 0.05 s, so the
    blocks keep every dot shorter."""
    length = len(first)
    found = np.zeros(length)
    for start in range(0, length, CONVOLUTION_BLOCK):
        block = first[start:start + CONVOLUTION_BLOCK]
        found[start:] += np.convolve(block, second[:length - start])[:length - start]
    return found


def convolved_densities(count: int, step: float, span: float) -> np.ndarray:
    """P_1 to P_count for an amplitude of 1 on the grid 0, step, ..., span, each from the one before."""
    count = _count("trap count", count)
    step, span = _grid_arguments(step, span)
    grid = step * np.arange(_grid_length(step, span))
    single = np.exp(-grid)
    densities = np.empty((count, len(grid)))
    densities[0] = single
    for row in range(1, count):
        previous = densities[row - 1]
        sums = _leading_convolution(previous, single)
        densities[row] = step * (sums - 0.5 * (previous[0] * single + previous * single[0]))
    return densities


def _limits(density_share: float, survival_share: float, smallest: float) -> tuple[float, float, float]:
    smallest = _positive("smallest survival", smallest)
    if smallest > 1:
        raise VariationError(f"smallest survival {smallest!r} is above 1, which leaves nothing to compare")
    return _positive("density share", density_share), _positive("survival share", survival_share), smallest


def compare_eq11(count: int, numerical: np.ndarray, step: float, density_share: float = 1e-4,
                 survival_share: float = 0.01, smallest: float = 3e-7) -> dict:
    """One row of the eq. 11 check: a numerical P_count on the grid 0, step, ... against eq. 11."""
    count = _count("trap count", count)
    step = _positive("grid step", step)
    density_share, survival_share, smallest = _limits(density_share, survival_share, smallest)
    numerical = np.asarray(numerical, dtype=float)
    if numerical.ndim != 1 or len(numerical) < 2 or not np.all(np.isfinite(numerical)):
        raise VariationError(f"the numerical density for {count} traps is not a finite 1-D grid of two points or more")

    grid = step * np.arange(len(numerical))
    stated = erlang_density(grid, count, 1.0)
    peak = float(stated.max())
    density_error = float(np.abs(numerical - stated).max())

    # survival from the right end
    pieces = step * (numerical[1:] + numerical[:-1]) / 2
    survival = np.append(np.cumsum(pieces[::-1])[::-1], 0.0)
    exact = gammaincc(count, grid)
    compared = exact >= smallest
    relative = np.abs(survival[compared] - exact[compared]) / exact[compared]
    survival_error = float(relative.max())

    density_ratio = density_error / (density_share * peak)
    survival_ratio = survival_error / survival_share
    return {"count": count, "peak": peak, "density_error": density_error, "density_ratio": density_ratio,
            "survival_error": survival_error, "survival_ratio": survival_ratio,
            "smallest": float(exact[compared].min()), "passed": density_ratio <= 1 and survival_ratio <= 1}


def check_eq11(counts=range(1, 11), step: float = 0.005, span: float = 60.0, density_share: float = 1e-4,
               survival_share: float = 0.01, smallest: float = 3e-7) -> dict:
    """Eq. 11 against the repeated convolution of eq. 10 for each trap count, in x over the amplitude.
    A miss is reported in the rows, never raised."""
    counts = [_count("trap count", count) for count in counts]
    if not counts:
        raise VariationError("the eq. 11 check needs at least one trap count")
    step, span = _grid_arguments(step, span)
    _limits(density_share, survival_share, smallest)
    densities = convolved_densities(max(counts), step, span)
    rows = [compare_eq11(count, densities[count - 1], step, density_share, survival_share, smallest)
            for count in counts]
    return {"rows": rows, "passed": all(row["passed"] for row in rows), "step": step, "span": span}


# Draws against the stated distribution

def _draws(draws, fewest: int = 1) -> np.ndarray:
    draws = np.asarray(draws, dtype=float)
    if draws.size == 0:
        raise VariationError("no draws to check")
    if draws.ndim != 1:
        raise VariationError(f"draws must be one-dimensional, not of shape {draws.shape}")
    if not np.all(np.isfinite(draws)):
        raise VariationError(f"{np.count_nonzero(~np.isfinite(draws))} of {draws.size} draws are not finite")
    if draws.size < fewest:
        raise VariationError(f"{draws.size} draws are too few for the check; it takes at least {fewest}")
    return draws


def _moment(value: float, expected: float, spread: float, limit: float) -> dict:
    z = (value - expected) / spread
    return {"value": value, "expected": expected, "z": z, "limit": limit, "passed": abs(z) <= limit}


def _kolmogorov(draws: np.ndarray, distribution: ShiftDistribution) -> float:
    """sup |ECDF - cdf|, taken on both sides of each draw and of each atom."""
    ordered = np.sort(np.asarray(draws, dtype=float))
    count = len(ordered)
    places = [place for place, _ in _atoms(distribution)]
    values = np.unique(np.concatenate([ordered, places]))
    below = np.searchsorted(ordered, values, side="left") / count
    upto = np.searchsorted(ordered, values, side="right") / count
    stated = distribution.cdf(values)
    left = stated.copy()
    for place, mass in _atoms(distribution):
        left[values == place] -= mass
    return float(max(np.abs(upto - stated).max(), np.abs(below - left).max()))


def check_draws(draws: np.ndarray, distribution: ShiftDistribution, alpha: float = 1e-4,
                probabilities=PROBABILITIES) -> dict:
    """Mean, variance, quantile counts and Kolmogorov-Smirnov, each two-sided at level alpha."""
    draws = _draws(draws, FEWEST_DRAWS)
    alpha = _positive("test level alpha", alpha)
    if alpha >= 1:
        raise VariationError(f"test level alpha {alpha!r} must be below 1")
    count = draws.size
    limit = float(norm.isf(alpha / 2))

    # moments
    excess = distribution.fourth - distribution.variance ** 2
    if excess <= 0:
        raise VariationError(f"{distribution.name}: fourth moment {distribution.fourth:.3g} leaves the sample "
                             f"variance no spread")
    mean = _moment(float(draws.mean()), distribution.mean, math.sqrt(distribution.variance / count), limit)
    variance = _moment(float(draws.var(ddof=1)), distribution.variance, math.sqrt(excess / count), limit)

    # quantile counts
    quantiles = []
    for p in probabilities:
        x = distribution.quantile(p)
        # At an atom the share of draws at or below x is the cdf there, not p.
        share = min(1.0, max(0.0, _value(distribution.cdf, x)))
        low = int(binom.ppf(alpha / 2, count, share))
        high = int(binom.isf(alpha / 2, count, share))
        found = int(np.count_nonzero(draws <= x))
        quantiles.append({"p": p, "x": x, "share": share, "count": found, "low": low, "high": high,
                          "passed": low <= found <= high})

    distance = _kolmogorov(draws, distribution)
    bound = math.sqrt(-math.log(alpha / 2) / (2 * count))
    ks = {"value": distance, "limit": bound, "passed": distance <= bound}

    misses = []
    if not mean["passed"]:
        misses.append(f"mean {mean['value'] * 1e3:.4g} mV against {mean['expected'] * 1e3:.4g} mV "
                      f"(z {mean['z']:.2f}, limit {limit:.2f})")
    if not variance["passed"]:
        misses.append(f"variance {variance['value']:.4g} V^2 against {variance['expected']:.4g} V^2 "
                      f"(z {variance['z']:.2f}, limit {limit:.2f})")
    for row in quantiles:
        if not row["passed"]:
            misses.append(f"{row['count']} draws at or below the {row['p']:g} quantile {row['x'] * 1e3:.4g} mV, "
                          f"outside {row['low']} to {row['high']}")
    if not ks["passed"]:
        misses.append(f"Kolmogorov-Smirnov distance {distance:.4g} above {bound:.4g}")
    return {"count": count, "mean": mean, "variance": variance, "ks": ks, "quantiles": quantiles,
            "misses": misses, "passed": not misses}


def qq_points(draws: np.ndarray, distribution: ShiftDistribution, probabilities) -> list[dict]:
    draws = _draws(draws)
    return [{"p": p, "sampled": float(np.quantile(draws, p)), "stated": distribution.quantile(p)}
            for p in probabilities]
