import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.special import ndtr
from scipy.stats import norm

from mutad.variation import VariationError, distributions
from mutad.variation.distributions import (check_draws, check_eq11, compare_eq11, convolved_densities,
                                           erlang_density, lognormal, qq_points, traps, with_normal)

MU = math.log(1e-3) - 0.15
S = 0.90
LAM = 1.2
AMPLITUDE = 0.97e-3
SIGMA = 12.6e-3
NAMES = ("lognormal", "traps", "normal + lognormal", "normal + traps")


def lognormal_draws(rng, count):
    return np.exp(rng.normal(MU, S, count))


def trap_draws(rng, count):
    traps_each = rng.poisson(LAM, count)
    owners = np.repeat(np.arange(count), traps_each)
    return np.bincount(owners, weights=rng.exponential(AMPLITUDE, traps_each.sum()), minlength=count)


def sample(name, count, seed, sigma=SIGMA):
    rng = np.random.default_rng(seed)
    wid = rng.normal(0.0, sigma, count) if name.startswith("normal") else 0.0
    rtn = trap_draws(rng, count) if name.endswith("traps") else lognormal_draws(rng, count)
    return wid + rtn


@pytest.fixture(scope="module")
def stated():
    slow, trapped = lognormal(MU, S), traps(LAM, AMPLITUDE)
    return {"lognormal": slow, "traps": trapped,
            "normal + lognormal": with_normal(SIGMA, slow, "lognormal"),
            "normal + traps": with_normal(SIGMA, trapped, "traps")}


# Eq. 11 against the convolution

def test_eq11_holds_for_one_to_ten_traps():
    result = check_eq11()
    assert result["passed"]
    assert [row["count"] for row in result["rows"]] == list(range(1, 11))
    assert all(row["density_ratio"] <= 1 and row["survival_ratio"] <= 1 for row in result["rows"])
    assert all(row["smallest"] >= 3e-7 for row in result["rows"])


def test_eq11_with_a_wrong_factorial_fails(monkeypatch):
    right = distributions.erlang_density
    monkeypatch.setattr(distributions, "erlang_density", lambda x, count, amplitude: right(x, count, amplitude) / count)
    result = check_eq11(counts=range(1, 4))
    assert not result["passed"]
    assert [row["passed"] for row in result["rows"]] == [True, False, False]


@pytest.mark.parametrize("scale, passed", [(1 + 1.01e-4, False), (1 + 0.99e-4, True)])
def test_eq11_density_limit(scale, passed):
    numerical = convolved_densities(2, 0.005, 60.0)[1]
    row = compare_eq11(2, scale * numerical, 0.005)
    assert row["passed"] is passed
    assert row["density_ratio"] == pytest.approx(1.0, abs=0.02)
    assert row["survival_ratio"] < 0.1


@pytest.mark.parametrize("scale, passed", [(1.0101, False), (1.0099, True)])
def test_eq11_survival_limit(scale, passed):
    numerical = convolved_densities(2, 0.005, 60.0)[1]
    row = compare_eq11(2, scale * numerical, 0.005, density_share=1.0)
    assert row["passed"] is passed
    assert row["survival_ratio"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("arguments", [{"counts": [0]}, {"step": 0.0}, {"step": 0.5, "span": 0.5},
                                       {"span": math.nan}, {"density_share": math.inf}])
def test_eq11_rejects_garbled_arguments(arguments):
    with pytest.raises(VariationError):
        check_eq11(**arguments)


def test_erlang_density():
    x = np.array([-1e-3, 0.0, 0.5e-3, 2e-3])
    inside = x >= 0
    assert erlang_density(x, 1, AMPLITUDE) == pytest.approx(inside * np.exp(-x / AMPLITUDE) / AMPLITUDE, rel=1e-12)
    assert erlang_density(x, 3, AMPLITUDE) == pytest.approx(
        inside * x ** 2 * np.exp(-x / AMPLITUDE) / (2 * AMPLITUDE ** 3), rel=1e-12)


# Moments, cdfs and quantiles

def test_moments(stated):
    raw = [math.exp(k * MU + k * k * S * S / 2) for k in range(5)]
    mean = raw[1]
    variance = raw[2] - mean ** 2
    fourth = raw[4] - 4 * raw[3] * mean + 6 * raw[2] * mean ** 2 - 3 * mean ** 4
    slow = stated["lognormal"]
    assert (slow.mean, slow.variance, slow.fourth) == pytest.approx((mean, variance, fourth), rel=1e-9)

    trapped = stated["traps"]
    trap_variance = 2 * LAM * AMPLITUDE ** 2
    trap_kappa4 = 24 * LAM * AMPLITUDE ** 4
    assert (trapped.mean, trapped.variance) == pytest.approx((LAM * AMPLITUDE, trap_variance), rel=1e-12)
    assert trapped.fourth == pytest.approx(trap_kappa4 + 3 * trap_variance ** 2, rel=1e-12)

    for name, rtn_kappa4 in (("normal + lognormal", fourth - 3 * variance ** 2), ("normal + traps", trap_kappa4)):
        total = stated[name]
        rtn = stated[name.split(" + ")[1]]
        assert total.mean == rtn.mean
        assert total.variance == pytest.approx(SIGMA ** 2 + rtn.variance, rel=1e-12)
        assert total.fourth == pytest.approx(rtn_kappa4 + 3 * total.variance ** 2, rel=1e-9)


@pytest.mark.parametrize("name", NAMES)
def test_cdf_against_monte_carlo(stated, name):
    draws = np.sort(sample(name, 200_000, seed=11))
    x = np.quantile(draws, np.linspace(0.002, 0.998, 49))
    sampled = np.searchsorted(draws, x, side="right") / len(draws)
    assert np.abs(stated[name].cdf(x) - sampled).max() < 0.005


def test_trap_atom_at_zero(stated):
    trapped = stated["traps"]
    assert trapped.cdf(np.array([0.0]))[0] == pytest.approx(math.exp(-LAM), rel=1e-14)
    assert trapped.cdf(np.array([-1e-12]))[0] == 0.0
    assert trapped.quantile(0.1) == 0.0
    assert trapped.quantile(math.exp(-LAM)) == 0.0
    assert trapped.quantile(math.exp(-LAM) + 1e-6) > 0


@pytest.mark.parametrize("name", NAMES)
def test_quantile_inverts_the_cdf(stated, name):
    distribution = stated[name]
    for x in (0.2e-3, 1e-3, 4e-3) if name in ("lognormal", "traps") else (-20e-3, 0.0, 1.5e-3, 30e-3):
        p = float(distribution.cdf(np.array([x]))[0])
        assert distribution.quantile(p) == pytest.approx(x, abs=1e-12)


def test_summed_cdfs_against_quadrature(stated):
    def with_lognormal(x):
        return quad(lambda z: norm.pdf(z) * ndtr((x - math.exp(MU + S * z)) / SIGMA), -12, 12,
                    epsabs=1e-13, epsrel=1e-12, limit=200)[0]

    def with_traps(x):
        continuous = sum(math.exp(-LAM) * LAM ** count / math.factorial(count) *
                         quad(lambda t: ndtr((x - t) / SIGMA) * erlang_density(t, count, AMPLITUDE),
                              0, 80 * AMPLITUDE, epsabs=1e-14, epsrel=1e-12, limit=200)[0]
                         for count in range(1, 25))
        return math.exp(-LAM) * ndtr(x / SIGMA) + continuous

    for x in (-30e-3, -5e-3, 0.0, 2e-3, 25e-3):
        assert stated["normal + lognormal"].cdf(np.array([x]))[0] == pytest.approx(with_lognormal(x), abs=1e-9)
        assert stated["normal + traps"].cdf(np.array([x]))[0] == pytest.approx(with_traps(x), abs=1e-9)


@pytest.mark.parametrize("make, arguments", [
    (lognormal, (math.nan, S)), (lognormal, (MU, 0.0)), (lognormal, (MU, -0.9)),
    (traps, (0.0, AMPLITUDE)), (traps, (LAM, -AMPLITUDE)), (traps, (math.inf, AMPLITUDE)),
])
def test_constructors_reject_bad_parameters(make, arguments):
    with pytest.raises(VariationError):
        make(*arguments)


def test_with_normal_rejects_bad_arguments(stated):
    with pytest.raises(VariationError, match="sigma"):
        with_normal(0.0, stated["traps"], "traps")
    with pytest.raises(VariationError, match="not made by"):
        with_normal(SIGMA, stated["traps"], "lognormal")
    with pytest.raises(VariationError, match="kind"):
        with_normal(SIGMA, stated["traps"], "telegraph")


# Draws against the stated distribution

@pytest.mark.parametrize("name", NAMES[2:])
def test_check_draws_passes_the_sums(stated, name):
    result = check_draws(sample(name, 10_000, seed=5), stated[name])
    assert result["passed"], result["misses"]
    assert result["count"] == 10_000
    assert [row["p"] for row in result["quantiles"]] == [0.001, 0.01, 0.1, 0.5, 0.9, 0.99, 0.999]


def test_check_draws_counts_the_atom(stated):
    result = check_draws(sample("traps", 10_000, seed=5), stated["traps"])
    assert result["passed"], result["misses"]
    at_zero = [row for row in result["quantiles"] if row["x"] == 0.0]
    assert [row["p"] for row in at_zero] == [0.001, 0.01, 0.1]
    assert all(row["low"] > 2500 for row in at_zero)


@pytest.mark.parametrize("name", NAMES[2:])
def test_check_draws_fails_without_rtn(stated, name):
    wid = np.random.default_rng(5).normal(0.0, SIGMA, 10_000)
    result = check_draws(wid, stated[name])
    assert not result["passed"]
    assert not result["mean"]["passed"]


@pytest.mark.parametrize("factor, passed", [(1.01, False), (0.99, True), (-1.01, False), (-0.99, True)])
def test_mean_limit(stated, factor, passed):
    distribution = stated["normal + traps"]
    draws = sample("normal + traps", 10_000, seed=5)
    spread = math.sqrt(distribution.variance / len(draws))
    limit = norm.isf(0.5e-4)
    target = distribution.mean + factor * limit * spread
    result = check_draws(draws + (target - draws.mean()), distribution)
    assert result["mean"]["z"] == pytest.approx(factor * limit)
    assert result["mean"]["passed"] is passed
    assert result["passed"] is passed


def test_wrong_variance_fails(stated):
    result = check_draws(sample("normal + traps", 10_000, seed=5, sigma=1.1 * SIGMA), stated["normal + traps"])
    assert not result["passed"]
    assert not result["variance"]["passed"]


@pytest.mark.parametrize("draws", [np.array([]), np.zeros((100, 20)), np.append(np.zeros(1999), np.nan),
                                   np.zeros(999)])
def test_check_draws_rejects_bad_input(stated, draws):
    with pytest.raises(VariationError):
        check_draws(draws, stated["normal + traps"])


def test_qq_points_agree_at_the_median(stated):
    points = qq_points(sample("normal + traps", 200_000, seed=3), stated["normal + traps"], [0.1, 0.5, 0.9])
    assert [point["p"] for point in points] == [0.1, 0.5, 0.9]
    assert points[1]["sampled"] == pytest.approx(points[1]["stated"], abs=2e-4)
