import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from mutad import cli
from mutad.variation import VariationError, distributions, response, responsereport
from mutad.variation.params import read_parameters

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
STEP = 0.010


# Curves

CURVE_SHIFTS = np.array([-0.05, -0.01, 0.0, 0.01, 0.05, 0.10, 0.15])
CURVE_LOGS = np.array([-1.3, -1.0, -0.9, -0.75, -0.2, 0.8, 2.4])


def test_curve_passes_its_points_and_stays_between_them():
    curve = response.Curve(CURVE_SHIFTS, CURVE_LOGS)
    assert curve(CURVE_SHIFTS) == pytest.approx(CURVE_LOGS, abs=1e-12)
    # Off the points, inside the first and the last interval: monotone, so between its neighbours
    for low, high in ((0, 1), (5, 6), (3, 4)):
        middle = float(curve((CURVE_SHIFTS[low] + CURVE_SHIFTS[high]) / 2))
        assert CURVE_LOGS[low] < middle < CURVE_LOGS[high]
    # In the last interval, against a hand value: Steffen's slope at 0.10 V is that of the parabola
    # through its neighbours, the mean of the secants 20 and 32 on equal spacing (26, below twice the
    # smaller secant); at 0.15 V the end rule gives 32 * 1.5 - 20 * 0.5 = 38, below twice the end
    # secant. The Hermite cubic at the interval's middle is (y0 + y1) / 2 + h (m0 - m1) / 8.
    h = 0.05
    expected = (0.8 + 2.4) / 2 + h * (26 - 38) / 8
    assert float(curve(0.125)) == pytest.approx(expected, rel=1e-9)


def test_curve_reproduces_a_parabola_on_unequal_spacing():
    logs = 15.1 * CURVE_SHIFTS + 93.5 * CURVE_SHIFTS ** 2
    curve = response.Curve(CURVE_SHIFTS, logs)
    between = (CURVE_SHIFTS[:-1] + CURVE_SHIFTS[1:]) / 2 + 0.001
    assert curve(between) == pytest.approx(15.1 * between + 93.5 * between ** 2, abs=1e-12)


def test_curve_is_flat_at_a_local_extremum():
    """An off-path device whose ln d dips and rises again: no overshoot below the lowest point."""
    logs = np.array([0.002, 0.001, 0.0, 0.0005, 0.003, 0.004, 0.0041])
    curve = response.Curve(CURVE_SHIFTS, logs)
    assert float(curve(-0.005)) >= 0.0 and float(curve(0.005)) >= 0.0


def test_curve_is_straight_beyond_its_ends():
    curve = response.Curve(CURVE_SHIFTS, CURVE_LOGS)
    assert float(curve(0.20)) == pytest.approx(2.4 + 32 * 0.05)
    assert float(curve(-0.07)) == pytest.approx(-1.3 - 7.5 * 0.02)


@pytest.mark.parametrize("shifts, logs, message", [
    ([0.0, 0.01], [0.0, float("nan")], "not finite"),
    ([0.01, 0.0], [0.0, 1.0], "do not rise"),
    ([0.0], [0.0], "at least two"),
])
def test_garbled_curve_fails(shifts, logs, message):
    with pytest.raises(VariationError, match=message):
        response.Curve(shifts, logs)


# Models

def figures_of(law, devices, nominal):
    """Sensitivity figures and new curve points of a response law ln d = law(device, shift)."""
    delay = {name: (lambda shift, name=name: nominal * math.exp(law(name, shift))) for name in devices}
    plus = {name: delay[name](STEP) for name in devices}
    minus = {name: delay[name](-STEP) for name in devices}
    figures = {"delay": nominal, "plus": plus, "minus": minus,
               "k": {name: (plus[name] - minus[name]) / (2 * STEP) for name in devices}}
    curves = {name: {shift: delay[name](shift) for shift in response.NEW_CURVE_SHIFTS} for name in devices}
    return figures, curves


def test_linear_model_by_hand():
    figures = {"delay": 100e-12, "k": {"XN0": 2e-10, "XP0": -1e-11}, "plus": {"XN0": 102e-12, "XP0": 99.9e-12},
               "minus": {"XN0": 98e-12, "XP0": 100.1e-12}}
    curves = {name: {shift: 100e-12 for shift in response.NEW_CURVE_SHIFTS} for name in ("XN0", "XP0")}
    models = response.build_models(figures, curves, ["XN0", "XP0"], STEP, "hand")
    # 100 ps + 200 ps/V * 0.015 V - 10 ps/V * (-0.02 V) = 103.2 ps
    assert models.predict("linear", [[0.015, -0.02]])[0] == pytest.approx(103.2e-12)
    # ln d slope of XN0 is (ln 102 - ln 98) / 0.02 = 2.0003 per volt
    assert models.predict("log-linear", [[0.015, 0.0]])[0] == pytest.approx(
        100e-12 * math.exp(0.015 * math.log(102 / 98) / 0.02))


def test_synthetic_quadratic_response():
    """Each device's ln d quadratic in its shift, as at 0.30 V (DR-38), and the devices' changes adding in
    delay: the device-curve model follows it, and the straight models miss the bound on the tail vectors."""
    devices = ["XN0", "XP0"]
    slope, bend = {"XN0": 15.1, "XP0": 9.0}, {"XN0": 187.0, "XP0": 120.0}

    def law(name, shift):
        return slope[name] * shift + 0.5 * bend[name] * shift ** 2

    figures, curves = figures_of(law, devices, 137e-9)
    models = response.build_models(figures, curves, devices, STEP, "synthetic")
    rng = np.random.default_rng(1)
    sampled = rng.normal(0, 0.0125, (200, 2)) + rng.lognormal(math.log(0.00086), 0.9, (200, 2))
    tails = np.diag([0.0769, 0.0769])
    truth = lambda vectors: 137e-9 * (1 + sum(np.exp(law(name, vectors[:, i])) - 1 for i, name in enumerate(devices)))
    found = response.evaluate(models, sampled, truth(sampled), tails, truth(tails))
    errors = found["errors"]
    assert abs(errors["device-curve"]["sampled"]) < 0.5 and abs(errors["device-curve"]["tail"]) < 0.5
    assert abs(errors["log-linear"]["tail"]) > response.BOUND_PCT
    assert abs(errors["linear"]["tail"]) > response.BOUND_PCT
    assert abs(errors["linear"]["sampled"]) > response.BOUND_PCT
    edges = {"rise": found, "fall": found}
    assert response.choose(response.state_worst(edges)) == "device-curve"
    table = models.curve_table()["XN0"]
    assert table["shifts"] == list(response.CURVE_SHIFTS)
    assert table["delays"][2] == 137e-9 and table["delays"][3] == figures["plus"]["XN0"]


# Device changes summed in delay, against the same curves multiplied (DR-64)

def two_exponentials(a=15.1, b=9.0, nominal=100e-12):
    """d = d0 (exp(a s1) + exp(b s2)) / 2: each device's change adds in delay."""
    law = {"XN0": a, "XN1": b}
    delay = lambda vectors: nominal * (np.exp(a * vectors[:, 0]) + np.exp(b * vectors[:, 1])) / 2
    alone = lambda name, shift: math.log((math.exp(law[name] * shift) + 1) / 2)
    figures, curves = figures_of(alone, ["XN0", "XN1"], nominal)
    return response.build_models(figures, curves, ["XN0", "XN1"], STEP, "two exponentials"), delay


def test_sum_in_delay_is_exact_where_changes_add():
    models, delay = two_exponentials()
    # On the curves' own points the interpolation is exact
    vectors = np.array([[0.05, 0.05], [-0.05, 0.10], [0.15, -0.01], [0.0, 0.15]])
    assert models.predict("device-curve", vectors) == pytest.approx(delay(vectors), rel=1e-12)
    # Multiplied, the factors (1 + e^0.755) / 2 = 1.5639 and (1 + e^0.45) / 2 = 1.2842 give 2.0083 against
    # (e^0.755 + e^0.45) / 2 = 1.8480: 8.67% high at the first vector
    product = models.predict(response.LOG_CURVES, vectors[:1])[0] / delay(vectors[:1])[0] - 1
    assert product == pytest.approx(((1 + math.exp(0.755)) * (1 + math.exp(0.45)) / 4)
                                    / ((math.exp(0.755) + math.exp(0.45)) / 2) - 1, rel=1e-9)
    assert product == pytest.approx(0.0867, abs=5e-4)


def test_both_sums_agree_where_one_device_dominates():
    models, _ = two_exponentials(a=15.1, b=0.05)
    vectors = np.array([[0.05, 0.05], [0.10, -0.05], [-0.05, 0.15]])
    summed, multiplied = models.predict("device-curve", vectors), models.predict(response.LOG_CURVES, vectors)
    assert summed == pytest.approx(multiplied, rel=2e-3)


def test_changes_of_opposite_sign_cancel_in_delay():
    """One device's change passes zero with its shift and another's goes the other way: their sum in
    delay returns the nominal delay, their product does not."""
    nominal = 50e-12
    alone = {"XN0": lambda shift: math.log(1 + 4 * shift), "XP0": lambda shift: math.log(1 - 4 * shift)}
    figures, curves = figures_of(lambda name, shift: alone[name](shift), ["XN0", "XP0"], nominal)
    models = response.build_models(figures, curves, ["XN0", "XP0"], STEP, "opposite")
    vectors = np.array([[0.05, 0.05], [-0.05, -0.05], [0.10, 0.10]])
    assert models.predict("device-curve", vectors) == pytest.approx([nominal] * 3, rel=1e-12)
    # (1 + 0.2)(1 - 0.2) = 0.96 at the first vector
    assert models.predict(response.LOG_CURVES, vectors[:1])[0] == pytest.approx(0.96 * nominal, rel=1e-12)


def record_edge(models):
    return {"nominal": models.nominal, "k": models.k, "curves": models.curve_table()}


def test_models_rebuilt_from_a_record():
    models, _ = two_exponentials()
    rebuilt = response.models_of(record_edge(models), ["XN0", "XN1"], "record")
    vectors = np.array([[0.03, -0.02], [0.12, 0.07]])
    for model in response.COLUMNS:
        assert rebuilt.predict(model, vectors) == pytest.approx(models.predict(model, vectors), rel=1e-12)


@pytest.mark.parametrize("damage, message", [
    (lambda entry: entry["curves"].pop("XN1"), "lacks its curve points"),
    (lambda entry: entry["curves"]["XN1"].__setitem__("shifts", [0.0, 0.01, 0.05]), "plus and minus step"),
    (lambda entry: entry.pop("k"), "lacks its curve points"),
])
def test_record_missing_a_curve_fails(damage, message):
    models, _ = two_exponentials()
    entry = record_edge(models)
    if "XN1" in entry["curves"]:
        entry["curves"]["XN1"] = dict(entry["curves"]["XN1"])
    damage(entry)
    with pytest.raises(VariationError, match=message):
        response.models_of(entry, ["XN0", "XN1"], "record")


def test_log_models_are_undefined_where_a_delay_is_not_positive():
    figures = {"delay": 10e-12, "k": {"XN0": 1e-10}, "plus": {"XN0": 11e-12}, "minus": {"XN0": 9e-12}}
    curves = {"XN0": {-0.05: -1e-12, 0.05: 15e-12, 0.10: 20e-12, 0.15: 25e-12}}
    models = response.build_models(figures, curves, ["XN0"], STEP, "negative")
    assert np.isnan(models.predict("log-linear", [[0.01]])[0])
    errors = response.errors_pct(models.predict("device-curve", [[0.01]]), [11e-12])
    assert errors[0] == np.inf
    assert response.choose({"linear": {"sampled": 6.0, "tail": 1.0}, "log-linear": {"sampled": np.inf, "tail": np.inf},
                            "device-curve": {"sampled": np.inf, "tail": np.inf}}) is None


@pytest.mark.parametrize("damage, message", [
    (lambda f, c: f.__setitem__("delay", float("nan")), "not a finite number"),
    (lambda f, c: f.__setitem__("delay", -1e-12), "not positive"),
    (lambda f, c: f["plus"].pop("XN0"), "no sensitivity figures"),
    (lambda f, c: c["XN0"].__setitem__(0.05, "garbled"), "not a number"),
])
def test_garbled_figures_fail(damage, message):
    figures, curves = figures_of(lambda name, shift: 2 * shift, ["XN0"], 50e-12)
    damage(figures, curves)
    with pytest.raises(VariationError, match=message):
        response.build_models(figures, curves, ["XN0"], STEP, "garbled")


def test_vectors_of_the_wrong_shape_fail():
    figures, curves = figures_of(lambda name, shift: 2 * shift, ["XN0"], 50e-12)
    models = response.build_models(figures, curves, ["XN0"], STEP, "shape")
    with pytest.raises(VariationError, match="one column"):
        models.predict("linear", [[0.01, 0.02]])
    with pytest.raises(VariationError, match="not finite"):
        models.predict("linear", [[float("nan")]])
    with pytest.raises(VariationError, match="no response model"):
        models.predict("quadratic", [[0.01]])


# Errors, worst and choice

def test_worst_keeps_the_sign_in_both_orders():
    assert response.worst([1.0, -3.0, 2.0]) == (-3.0, 1)
    assert response.worst([-1.0, 3.0, -2.0]) == (3.0, 1)
    assert response.worst([]) == (0.0, None)


def test_missing_simulated_delay_fails():
    with pytest.raises(VariationError, match="not a positive number"):
        response.errors_pct([1e-12], [float("nan")])
    with pytest.raises(VariationError, match="predictions"):
        response.errors_pct([1e-12, 2e-12], [1e-12])


def edge_with(errors):
    return {"errors": {model: {"sampled": errors[model][0], "tail": errors[model][1]} for model in response.COLUMNS}}


@pytest.mark.parametrize("rise, fall, expected", [
    ((-4.0, 1.0), (2.0, -6.0), (-4.0, -6.0)),
    ((2.0, -6.0), (-4.0, 1.0), (-4.0, -6.0)),
])
def test_state_worst_over_edges_in_both_orders(rise, fall, expected):
    errors = lambda pair: {model: pair for model in response.COLUMNS}
    found = response.state_worst({"rise": edge_with(errors(rise)), "fall": edge_with(errors(fall))})
    assert (found["linear"]["sampled"], found["linear"]["tail"]) == expected


@pytest.mark.parametrize("errors, chosen", [
    ({"linear": (4.9, 5.1), "log-linear": (3.0, 4.0), "device-curve": (0.5, 0.5)}, "log-linear"),
    ({"linear": (5.1, 4.9), "log-linear": (4.0, 3.0), "device-curve": (0.5, 0.5)}, "log-linear"),
    ({"linear": (4.0, 3.0), "log-linear": (6.0, 7.0), "device-curve": (0.5, 0.5)}, "linear"),
    ({"linear": (6.0, 7.0), "log-linear": (4.0, 3.0), "device-curve": (0.5, 0.5)}, "log-linear"),
    ({"linear": (6.0, 1.0), "log-linear": (1.0, 6.0), "device-curve": (-5.01, 0.5)}, None),
    ({"linear": (6.0, 1.0), "log-linear": (1.0, 6.0), "device-curve": (-5.0, 0.5)}, "device-curve"),
])
def test_choice_is_the_simplest_that_meets_both(errors, chosen):
    worsts = {model: {"sampled": pair[0], "tail": pair[1]} for model, pair in errors.items()}
    assert response.choose(worsts) == chosen


# The nominal gate

def gate_edge(sampled_error, nominal, linear, simulated):
    change = response.change_check(nominal, linear, simulated)
    return {"errors": {"linear": {"sampled": sampled_error, "sampled_at": 0}}, "change": change}


@pytest.mark.parametrize("sampled_error, passed", [(5.0, True), (5.01, False), (-5.01, False)])
def test_nominal_gate_per_sample(sampled_error, passed):
    edge = gate_edge(sampled_error, 100.0, [100.0], [100.0])
    assert (not response.nominal_gate({"fall": edge})) == passed


@pytest.mark.parametrize("simulated, linear, passed, counted", [
    (103.0, 102.71, True, 1),    # change 3, model 2.71: 9.7% short
    (103.0, 102.69, False, 1),   # 10.3% short
    (97.0, 97.29, True, 1),      # the same below the nominal delay
    (97.0, 97.31, False, 1),
    (101.99, 100.0, True, 0),    # a change of 1.99% does not count
    (102.01, 100.0, False, 1),   # one of 2.01% does
])
def test_change_rule_limits(simulated, linear, passed, counted):
    change = response.change_check(100.0, [linear], [simulated])
    assert change["passed"] == passed and change["counted"] == counted


def test_change_rule_takes_the_worst_in_both_orders():
    first = response.change_check(100.0, [102.9, 102.0], [103.0, 103.0])
    second = response.change_check(100.0, [102.0, 102.9], [103.0, 103.0])
    assert first["worst_pct"] == pytest.approx(second["worst_pct"]) == pytest.approx(100 / 3)
    assert (first["at"], second["at"]) == (1, 0)


def test_change_rule_takes_off_the_second_order_part():
    # ngspice changes 3 ps, of which 0.4 ps is second order: a linear change of 2.35 ps lies 0.25 ps,
    # 8.3% of the change, from the first-order 2.6 ps; 2.29 ps lies 10.3% from it
    assert response.change_check(100.0, [102.35], [103.0], [0.4])["passed"]
    assert not response.change_check(100.0, [102.29], [103.0], [0.4])["passed"]
    # Without the second-order part the same 2.35 ps misses by 21.7%
    assert not response.change_check(100.0, [102.35], [103.0])["passed"]
    with pytest.raises(VariationError, match="second-order"):
        response.change_check(100.0, [102.35], [103.0], [0.4, 0.1])


def test_second_order_part_by_hand():
    # The plus and minus step runs 102 and 98.1 ps around 100 ps: c = 0.1 ps / (10 mV)^2, so c s^2 / 2 at
    # 30 mV is 0.45 ps
    figures = {"delay": 100e-12, "k": {"XN0": 195e-12 / 1}, "plus": {"XN0": 102e-12}, "minus": {"XN0": 98.1e-12}}
    curves = {"XN0": {shift: 100e-12 + 195e-12 * shift for shift in response.NEW_CURVE_SHIFTS}}
    models = response.build_models(figures, curves, ["XN0"], STEP, "hand")
    assert models.second_order([[0.03], [-0.03]]) == pytest.approx([0.45e-12, 0.45e-12], rel=1e-9)


def nominal_case(name="response_inv_1_typ_1p20V_25C.json"):
    case = json.loads((CASES / name).read_text())
    assert case["generated_by"].startswith("tests/cases/make_response_case.py")
    return case


def case_edges(case, scale=1.0):
    devices = case["devices"]
    vectors = np.array(case["sampled_vectors"])
    tails = np.diag([case["tail_shifts"][name] for name in devices])
    edges = {}
    for edge, data in case["edges"].items():
        curves = {name: {float(shift): delay for shift, delay in points.items()} for name, points in data["curves"].items()}
        figures = {"delay": data["nominal"], "k": {name: scale * data["k"][name] for name in devices},
                   "plus": {name: curves[name][STEP] for name in devices},
                   "minus": {name: curves[name][-STEP] for name in devices}}
        new = {name: {shift: delay for shift, delay in curves[name].items() if abs(shift) > 1.0001 * STEP}
               for name in devices}
        models = response.build_models(figures, new, devices, case["step"], edge)
        edges[edge] = response.evaluate(models, vectors, data["sampled"], tails, data["tail"])
    return edges


def test_nominal_gate_on_ngspice_runs_of_inv_1():
    """The committed nominal case of inv_1 meets the gate with its own k and fails it with every k
    halved, which still meets 5% per sample on most vectors (DR-11)."""
    case = nominal_case()
    assert len(case["sampled_vectors"]) == 100
    assert response.nominal_gate(case_edges(case)) == []
    halved = case_edges(case, 0.5)
    misses = response.nominal_gate(halved)
    assert misses and all("linear change misses" in miss for miss in misses)
    assert {miss.split(":")[0] for miss in misses} == {"rise", "fall"}


def test_nominal_gate_where_the_delay_bends():
    """nand2_1 B with A high at 1.20 V, 200 vectors of the whole library: on sampled vector 120 (XN0 at
    -38.6 mV) the linear change was 10.8% of the change away from ngspice's, past the old rule, while its
    per-sample error is -0.29% (DR-65). Less the second-order part of the curve points it meets the rule,
    and every k halved still fails it."""
    case = nominal_case("response_nand2_1_typ_1p20V_25C.json")
    assert len(case["sampled_vectors"]) == 200
    edges = case_edges(case)
    assert response.nominal_gate(edges) == []
    fall = edges["fall"]
    old = response.change_check(fall["nominal"], fall["sampled"]["predicted"]["linear"], fall["sampled"]["delays"])
    assert not old["passed"] and old["at"] == 120 and old["worst_pct"] == pytest.approx(10.8, abs=0.05)
    misses = response.nominal_gate(case_edges(case, 0.5))
    assert misses and all("linear change misses" in miss for miss in misses)


# The delay change of one device, for the numerical worst of N

def inverter_curve():
    """XN0's fall curve of inv_1 at 0.30 V from the whole library's build, and its nominal delay."""
    case = nominal_case("response_inv_1_typ_0p30V_25C.json")
    data = case["edges"]["fall"]
    points = {float(shift): delay for shift, delay in data["curves"]["XN0"].items()}
    shifts = sorted(points)
    return response.Curve(np.array(shifts), np.log([points[shift] for shift in shifts])), data["nominal"]


# WID sigma of inv_1's nMOS (0.74/0.13 um) at 25 C, predicted from the kit's mismatch terms (mutad wid)
NMOS_SIGMA = 12.855e-3


def ks_distance(centres, density, step, changes):
    cumulative = np.cumsum(density) * step
    found = np.searchsorted(changes, centres + step / 2, side="right") / len(changes)
    return float(np.max(np.abs(found - cumulative)))


def test_change_density_against_draws():
    """The density of XN0's fall delay change at 0.30 V against 100,000 draws of the same shifts through
    the same curve: the Kolmogorov-Smirnov distance within its two-sided level of 1e-4, plus one cell's
    share for the grid, and the mean within 4.5 standard errors. The density of a WID sigma twice as
    large misses the same bound."""
    curve, nominal = inverter_curve()
    params = read_parameters()
    rtn = params.rtn_lognormal("sg13_lv_nmos", 0.74e-6 * 0.13e-6)
    shift = distributions.with_normal(NMOS_SIGMA, distributions.lognormal(rtn.mu, rtn.sigma), "lognormal")
    step = nominal / 500
    centres, density, left = response.change_density(response.curve_change(curve, nominal), response.shift_axis(shift), step)
    assert 0 <= left < 1e-8

    rng = np.random.default_rng(20261221)
    draws = rng.normal(0, NMOS_SIGMA, 100_000) + rng.lognormal(rtn.mu, rtn.sigma, 100_000)
    changes = np.sort(np.exp(curve(draws)) - nominal)
    bound = math.sqrt(-0.5 * math.log(1e-4 / 2)) / math.sqrt(len(changes)) + step * density.max()
    assert ks_distance(centres, density, step, changes) < bound
    mean = float(np.sum(centres * density) * step)
    assert abs(mean - changes.mean()) < 4.5 * changes.std() / math.sqrt(len(changes))

    wider = distributions.with_normal(2 * NMOS_SIGMA, distributions.lognormal(rtn.mu, rtn.sigma), "lognormal")
    centres, density, _ = response.change_density(response.curve_change(curve, nominal), response.shift_axis(wider), step)
    assert ks_distance(centres, density, step, changes) > bound


def test_change_density_of_a_flat_and_a_falling_curve():
    """A curve that falls and then stays flat: the flat part is an atom of the change, and the density
    holds its probability in the one cell around zero change."""
    curve = response.Curve(np.array([-0.05, -0.01, 0.0, 0.01, 0.05]), np.log([1.3, 1.05, 1.0, 1.0, 1.0]))
    shift = distributions.with_normal(0.01, distributions.lognormal(math.log(1e-4), 0.5), "lognormal")
    centres, density, left = response.change_density(response.curve_change(curve, 1.0), response.shift_axis(shift), 1e-3)
    total = density.sum() * 1e-3
    assert total == pytest.approx(1 - left, abs=1e-10)
    # The cell centred on zero change, up to 0.5 ms, holds every shift above the one whose change is
    # 0.5 ms: the atom of every shift above 0 V and a little below it, where the curve flattens into its
    # minimum
    first = int(np.argmin(np.abs(centres)))
    edge = brentq(lambda value: math.exp(float(curve(value))) - 1 - 0.5e-3, -0.01, 0.0)
    atom = 1 - float(shift.cdf(np.array([0.0]))[0])
    expected = 1 - float(shift.cdf(np.array([edge]))[0])
    assert density[first] * 1e-3 == pytest.approx(expected, abs=2e-4) and expected > atom
    assert np.all(density >= 0)


def test_change_density_needs_a_positive_step_and_slices():
    curve, nominal = inverter_curve()
    shift = distributions.with_normal(NMOS_SIGMA, distributions.lognormal(-0.15 + math.log(1e-3), 0.9), "lognormal")
    change = response.curve_change(curve, nominal)
    axis = response.shift_axis(shift, slices=2000)
    with pytest.raises(VariationError, match="not a positive number"):
        response.change_density(change, axis, 0.0)
    with pytest.raises(VariationError, match="two at least"):
        response.shift_axis(shift, slices=1)
    with pytest.raises(VariationError, match="not finite"):
        response.change_density(lambda values: np.full_like(values, np.nan), axis, nominal / 100)
    with pytest.raises(VariationError, match="no shift between"):
        response.shift_axis(shift, highest=-1.0)


def test_spread_by_hand():
    # Half the probability spread over -0.5 to 1.5, a quarter as an atom at 2.2 and a quarter over 0.5
    # to 1.0, on cells of 1 centred on 0, 1 and 2: [-0.5, 0.5) holds 0.25, [0.5, 1.5) 0.25 + 0.25 and
    # [1.5, 2.5) the atom
    centres, density = response.spread([-0.5, 2.2, 0.5], [1.5, 2.2, 1.0], [0.5, 0.25, 0.25], 1.0)
    assert list(centres) == [0.0, 1.0, 2.0]
    assert density == pytest.approx([0.25, 0.5, 0.25], abs=1e-12)
    # A change a hair either side of zero lands on the cell centred on zero
    centres, density = response.spread([-1e-9, 0.0], [0.0, 1e-9], [0.5, 0.5], 1.0)
    assert list(centres) == [0.0] and density[0] == pytest.approx(1.0)
    with pytest.raises(VariationError, match="finite, ordered"):
        response.spread([1.0], [0.5], [1.0], 1.0)


def test_spread_keeps_the_probability_of_slices_far_narrower_than_a_cell():
    """Thousands of slices a million times narrower than a cell, each across a cell edge, lose none of
    their probability."""
    rng = np.random.default_rng(2)
    lows = 2.5e-12 - rng.uniform(1e-21, 3e-19, 20000)
    highs = 2.5e-12 + rng.uniform(1e-22, 3e-20, 20000)
    masses = np.full(20000, 1 / 20000)
    centres, density = response.spread(lows, highs, masses, 5e-12)
    assert len(centres) == 2
    assert density.sum() * 5e-12 == pytest.approx(1.0, abs=1e-14)


# Shift vectors, tails and windows

def test_tail_shift_by_hand():
    params = read_parameters()
    assert response.tail_probability(params) == pytest.approx((1 - 0.997) / 10000)
    # ln of the shift in mV is normal with mu -0.15 and sigma 0.90; its 3e-7 upper quantile
    hand = math.exp(-0.15 + 0.90 * norm.isf(3e-7)) * 1e-3
    assert hand == pytest.approx(76.87e-3, abs=0.01e-3)
    found = response.rtn_distribution(params, "sg13_lv_nmos", 1e-12).quantile(1 - 3e-7)
    assert found == pytest.approx(hand, rel=1e-6)


def test_tail_shift_of_the_trap_source():
    """The trap model's 3e-7 upper quantile against the Poisson sum of Erlang survivals, solved here."""
    from dataclasses import replace
    from scipy.optimize import brentq
    from scipy.stats import gamma, poisson
    params = replace(read_parameters(), rtn_source="traps")
    lam, amplitude = 1.2, 0.967e-3

    def survival(x):
        return sum(poisson.pmf(n, lam) * gamma.sf(x, n, scale=amplitude) for n in range(1, 60))

    hand = brentq(lambda x: survival(x) - 3e-7, 1e-3, 0.1, xtol=1e-9)
    found = response.rtn_distribution(params, "sg13_lv_pmos", 1e-12).quantile(1 - 3e-7)
    assert found == pytest.approx(hand, rel=1e-4)
    assert 0.010 < found < 0.020


def samples_record(names, vectors, cell="sg13g2_inv_1"):
    return {"cell": cell, "temps": {"25": {"transistors": [{"name": name} for name in names], "vectors": vectors}}}


def test_sampled_vectors_follow_the_device_order():
    record = samples_record(["XP0", "XN0"], [[0.001, 0.002], [0.003, 0.004]])
    found = response.sampled_vectors(record, 25.0, ["XN0", "XP0"], "sg13g2_inv_1")
    assert found.tolist() == [[0.002, 0.001], [0.004, 0.003]]


@pytest.mark.parametrize("record, message", [
    (samples_record(["XN0", "XP0"], [[0.001, 0.002]], "sg13g2_nand2_1"), "not sg13g2_inv_1"),
    (samples_record(["XN0", "XP1"], [[0.001, 0.002]]), "the cell has"),
    (samples_record(["XN0", "XP0"], [[0.001, float("nan")]]), "not finite"),
    (samples_record(["XN0", "XP0"], []), "shape"),
    ({"cell": "sg13g2_inv_1", "temps": {}}, "no shift vectors at 25 C"),
])
def test_missing_or_garbled_vectors_fail(record, message):
    with pytest.raises(VariationError, match=message):
        response.sampled_vectors(record, 25.0, ["XN0", "XP0"], "sg13g2_inv_1")


def test_window_factor():
    slopes, bends = {"XN0": 15.0, "XP0": 2.0}, {"XN0": 180.0, "XP0": -50.0}
    # Quadratic below the weak-inversion bound; a negative bend counts as none
    assert response.window_factor({"XN0": 0.02, "XP0": 0.0}, slopes, bends, 25.0) == pytest.approx(
        math.exp(15 * 0.02 + 90 * 0.02 ** 2))
    assert response.window_factor({"XP0": 0.1}, slopes, bends, 25.0) == pytest.approx(math.exp(0.2))
    # The bound of the largest raise where the quadratic passes it
    assert response.window_factor({"XN0": 0.15}, slopes, bends, 25.0) == pytest.approx(
        math.exp(15 * 0.15 + 90 * 0.15 ** 2))
    assert response.window_factor({"XN0": 0.15}, slopes, {"XN0": 1000.0}, 25.0) == pytest.approx(
        math.exp(0.15 / (8.617333262e-5 * 298.15)), rel=1e-6)
    assert response.window_factor({"XN0": -0.02}, slopes, bends, 25.0) == pytest.approx(
        math.exp(-0.3 + 90 * 0.0004))


# Results of the runs

SLOTS = [("A", "fall", "nominal", "nominal", {}), ("A", "fall", "curve", "curve XN0", {"XN0": 0.05}),
         ("A", "fall", "sampled", "sampled 0", {"XN0": 0.001}), ("A", "fall", "tail", "tail XN0", {"XN0": 0.077})]


def test_collate_sorts_the_runs():
    found = response.collate(SLOTS, [SimpleNamespace(delay=d) for d in (1e-11, 2e-11, 3e-11, 4e-11)], "inv")
    assert found["A"]["fall"] == {"nominal": 1e-11, "curve": {"XN0": {0.05: 2e-11}}, "sampled": [3e-11],
                                  "tail": [4e-11], "unsettled": []}


def test_collate_names_the_runs_that_never_settled():
    found = response.collate(SLOTS, [SimpleNamespace(delay=1e-11), None, SimpleNamespace(delay=3e-11), None], "inv")
    assert found["A"]["fall"]["unsettled"] == ["curve XN0", "tail XN0"]
    assert found["A"]["fall"]["tail"] == [] and found["A"]["fall"]["curve"] == {}


@pytest.mark.parametrize("results, message", [
    ([SimpleNamespace(delay=1e-11)] * 2 + [SimpleNamespace(delay=float("nan")), SimpleNamespace(delay=1e-11)],
     "sampled 0: no delay measured"),
    ([SimpleNamespace(delay="1e-11")] + [SimpleNamespace(delay=1e-11)] * 3, "nominal: no delay measured"),
    ([SimpleNamespace(delay=1e-11)] * 3, "3 results for 4 runs"),
])
def test_missing_or_garbled_results_fail(results, message):
    with pytest.raises(VariationError, match=message):
        response.collate(SLOTS, results, "inv")


@pytest.mark.parametrize("here, recorded, passed", [(1.00009e-10, 1e-10, True), (1.00011e-10, 1e-10, False),
                                                    (0.99989e-10, 1e-10, False), (1e-10, 1.00011e-10, False)])
def test_nominal_against_the_sensitivity_run(here, recorded, passed):
    if passed:
        assert response.check_nominal(here, recorded, "inv") == here
    else:
        with pytest.raises(VariationError, match="sensitivity record"):
            response.check_nominal(here, recorded, "inv")


# The ratioed settling rule

THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "derate": 1.0}


def falling_to(level, drift):
    """A falling output of a 1 us window at 0.3 V: flat at level plus drift from 0.5 us, then down to
    level over the last fifth of the window."""
    time = np.linspace(0, 1e-6, 1001)
    out = np.interp(time, [0, 0.1e-6, 0.5e-6, 0.8e-6, 1e-6], [0.3, 0.3, level + drift, level + drift, level])
    return time, out


@pytest.mark.parametrize("level, drift, settled", [
    (0.0599, 0.0, True),       # just past the 20% slew threshold of 0.3 V
    (0.0601, 0.0, False),      # just short of it
    (0.03, 0.00059, True),     # a drift just under 0.2% of the supply over the last fifth
    (0.03, 0.00061, False),    # just over it
])
def test_ratioed_rule_limits(level, drift, settled):
    time, out = falling_to(level, drift)
    assert response.settled_off_rail(time, out, 1e-6, 0.3, False, THRESHOLDS) == settled


def test_ratioed_rule_for_a_rising_output():
    time = np.linspace(0, 1e-6, 1001)
    out = np.minimum(0.3, time / 0.5e-6 * 0.25)
    assert response.settled_off_rail(time, out, 1e-6, 0.3, True, THRESHOLDS)
    # Flat short of the 80% threshold, and past it but still rising over the last fifth
    assert not response.settled_off_rail(time, np.minimum(0.2, out), 1e-6, 0.3, True, THRESHOLDS)
    assert not response.settled_off_rail(time, time / 1e-6 * 0.3, 1e-6, 0.3, True, THRESHOLDS)


# Report and pending rows

def record_of(cell, corner, vdd, chosen, linear=(1.0, 1.0), loads=1, gate_edge_entry=None):
    worst = {model: {"sampled": 1.0, "tail": 1.0} for model in response.COLUMNS}
    worst["linear"] = {"sampled": linear[0], "tail": linear[1]}
    edge = gate_edge_entry or {"errors": {"linear": {"sampled": linear[0], "sampled_at": 0}},
                               "change": {"counted": 0, "worst_pct": 0.0, "at": None, "passed": True},
                               "nominal": 1e-10, "curves": {}}
    return {"cell": cell, "corner": corner, "vdd": vdd, "devices": ["XN0"], "vectors": 100, "tail_probability": 3e-7,
            "tail_shifts": {"XN0": 0.0769}, "runs": 10, "retries": 0, "model_loads": {"main": loads, "retry": 0},
            "cpu_seconds": {"ngspice": 1.0},
            "states": {"A": {"edges": {"rise": edge, "fall": edge}, "worst": worst, "chosen": chosen}}}


CORNERS = [SimpleNamespace(name=name) for name in ("typ_1p20V_25C", "typ_0p60V_25C", "typ_0p30V_25C")]


def test_report_lists_arcs_without_a_model(tmp_path):
    pending = tmp_path / "pending"
    key = response.pending_key("sg13g2_inv_1", "A", "typ_0p30V_25C")
    records = [record_of("sg13g2_inv_1", "typ_1p20V_25C", 1.2, "linear"),
               record_of("sg13g2_inv_1", "typ_0p30V_25C", 0.3, None, (30.0, 50.0))]
    pending.write_text("")
    text, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")
    assert problems == [f"'{key}' misses and is not on {pending}"]
    pending.write_text(f"{key} no model meets 5%\n")
    text, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")
    assert problems == [] and key in text
    records[1]["states"]["A"]["chosen"] = "device-curve"
    text, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")
    assert problems == [f"'{key}' stands on {pending} but that check passes; remove the row"]


def test_rows_are_judged_stale_only_by_the_build_with_most_vectors(tmp_path):
    pending = tmp_path / "pending"
    listed = response.pending_key("sg13g2_inv_1", "A", "typ_0p30V_25C")
    pending.write_text(f"{listed} no model meets 5% on the whole library's vectors\n")
    records = [record_of("sg13g2_inv_1", "typ_1p20V_25C", 1.2, "linear"),
               record_of("sg13g2_inv_1", "typ_0p30V_25C", 0.3, "device-curve"),
               record_of("sg13g2_inv_1", "typ_0p60V_25C", 0.6, None)]
    _, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make", strict_rows=False)
    unlisted = response.pending_key("sg13g2_inv_1", "A", "typ_0p60V_25C")
    assert problems == [f"'{unlisted}' misses and is not on {pending}"]
    _, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")
    assert len(problems) == 2 and any("remove the row" in problem for problem in problems)


def test_unsettled_arc_needs_its_row_and_fails_the_nominal_gate(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    records = [record_of("sg13g2_inv_1", "typ_1p20V_25C", 1.2, None), record_of("sg13g2_inv_1", "typ_0p30V_25C", 0.3, None)]
    for record in records:
        record["states"]["A"].update({"unsettled": {"fall": ["curve XN0"]}, "worst": None, "edges": {}})
    text, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")
    assert len(problems) == 3 and "curve XN0" in problems[0]
    assert "1 runs did not settle, the first curve XN0" in text


def test_nominal_miss_off_the_gated_arcs_stands_on_the_list(tmp_path):
    """On the whole library an arc outside the gated list whose linear model misses the nominal gate
    must stand on the list by name; on a gated arc no row stands for the miss."""
    pending = tmp_path / "pending"
    edge = dict(gate_edge(0.3, 100.0, [102.9], [102.6]), nominal=1e-10, curves={})   # the change misses by 11.5%
    records = [record_of("sg13g2_nand2_1", "typ_1p20V_25C", 1.2, "log-linear", (0.3, 1.0), gate_edge_entry=edge)]
    records[0]["states"]["B__A1"] = records[0]["states"].pop("A")
    key = response.linear_key("sg13g2_nand2_1", "B__A1", "typ_1p20V_25C")
    gated = {("sg13g2_inv_1", "A")}
    pending.write_text("")
    _, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make", gated_arcs=gated)
    assert problems == [f"'{key}' misses and is not on {pending}"]
    pending.write_text(f"{key} the linear change misses by 11.5%\n")
    text, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make", gated_arcs=gated)
    assert problems == [] and key in text
    _, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make",
                                       gated_arcs=gated | {("sg13g2_nand2_1", "B__A1")})
    assert len(problems) == 3 and all("linear change misses" in problem for problem in problems[:2])
    assert "cannot stand on the list" in problems[2]


@pytest.mark.parametrize("errors", [{"linear": (1.0, 1.0), "log-linear": (2.0, 2.0), "device-curve": (0.5, 0.5)},
                                    {"linear": (2.0, 2.0), "log-linear": (1.0, 1.0), "device-curve": (0.5, 0.5)}])
def test_linear_model_left_out_where_it_misses_the_nominal_gate(errors):
    worsts = {model: {"sampled": pair[0], "tail": pair[1]} for model, pair in errors.items()}
    assert response.choose(worsts) == "linear"
    assert response.choose(worsts, linear_allowed=False) == "log-linear"


def test_report_fails_on_the_nominal_gate_and_on_extra_model_loads(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    records = [record_of("sg13g2_inv_1", "typ_1p20V_25C", 1.2, "log-linear", (5.2, 1.0)),
               record_of("sg13g2_inv_1", "typ_0p60V_25C", 0.6, "log-linear", (7.0, 1.0), loads=2)]
    _, problems = responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")
    assert len(problems) == 3
    assert any("linear model +5.20%" in problem and "rise" in problem for problem in problems)
    assert any("2 model loads" in problem for problem in problems)


@pytest.mark.parametrize("offsets", [(0.021, 0.035), (0.035, 0.021)])
def test_report_names_the_furthest_ratioed_run_in_both_orders(offsets):
    records = [record_of("sg13g2_nand2_1", "typ_0p30V_25C", 0.3, "device-curve")]
    records[0]["ratioed"] = [{"state": "A", "edge": "fall", "run": f"curve XN{i}", "offset": offset}
                             for i, offset in enumerate(offsets)]
    text = responsereport.ratioed_lines(records)[0]
    assert text.startswith("2 shifted runs") and f"curve XN{offsets.index(0.035)} at typ_0p30V_25C, ended 3.50%" in text
    assert responsereport.ratioed_lines([record_of("sg13g2_inv_1", "typ_1p20V_25C", 1.2, "linear")]) == [
        "Every shifted run ended within 2% of the supply from its rail."]


@pytest.mark.parametrize("order", [(1.2, 0.6, 0.3), (0.3, 0.6, 1.2)])
def test_first_break_from_the_highest_supply_down(order):
    linear = {1.2: (1.0, 1.0), 0.6: (6.0, 1.0), 0.3: (4.0, 1.0)}
    names = {1.2: "typ_1p20V_25C", 0.6: "typ_0p60V_25C", 0.3: "typ_0p30V_25C"}
    records = [record_of("sg13g2_inv_1", names[vdd], vdd, "log-linear", linear[vdd]) for vdd in order]
    assert responsereport.first_break(records, "sg13g2_inv_1", "A") == ("typ_0p60V_25C", ["typ_0p60V_25C"])


@pytest.mark.parametrize("damage, message", [
    (lambda records: records[0].pop("vectors"), "lacks vectors"),
    (lambda records: records[0].__setitem__("corner", "nokit_corner"), "which the limits do not name"),
    (lambda records: records.append(dict(records[0])), "two response records"),
    (lambda records: records[0]["states"]["A"]["edges"].pop("fall"), "lacks an edge"),
    (lambda records: records.clear(), "no response records"),
])
def test_garbled_records_fail(tmp_path, damage, message):
    pending = tmp_path / "pending"
    pending.write_text("")
    records = [record_of("sg13g2_inv_1", "typ_1p20V_25C", 1.2, "linear")]
    damage(records)
    with pytest.raises(VariationError, match=message):
        responsereport.build(records, CORNERS, "typ_1p20V_25C", pending, "stamp", "make")


# The command

def response_command(tmp_path, result, record):
    paths = {}
    for name, content in (("result", result), ("sensitivities", record),
                          ("samples", samples_record(["XN0", "XP0"], [[0.001, 0.002]]))):
        paths[name] = tmp_path / f"{name}.json"
        paths[name].write_text(json.dumps(content))
    return ["response", "--corner", "typ_1p20V_25C", "--limits", str(ROOT / "signoff" / "mutad.limits.toml"), "--cell", "sg13g2_inv_1",
            "--result", str(paths["result"]), "--sensitivities", str(paths["sensitivities"]), "--samples",
            str(paths["samples"]), "--params", str(ROOT / "config" / "variation.toml"), "--drive",
            str(CASES / "driver_typ_1p20V_25C.json"), "--run-dir", str(tmp_path / "run"), "--out",
            str(tmp_path / "out.json")]


INVERTER_RESULT = {"cell": "sg13g2_inv_1", "corner": "typ_1p20V_25C", "inputs": ["A"], "output": "Y", "function": "!A",
                   "states": {"A": {"pin": "A", "sense": "negative_unate", "side": {}}}}


@pytest.mark.parametrize("result, record, message", [
    (INVERTER_RESULT, {"cell": "sg13g2_nand2_1", "corner": "typ_1p20V_25C"}, "the sensitivity record is of sg13g2_nand2_1"),
    (INVERTER_RESULT, {"cell": "sg13g2_inv_1", "corner": "typ_0p30V_25C"}, "at typ_0p30V_25C, not sg13g2_inv_1 at typ_1p20V_25C"),
    (dict(INVERTER_RESULT, corner="typ_0p30V_25C"), {}, "holds sg13g2_inv_1 at typ_0p30V_25C"),
])
def test_records_of_another_cell_or_corner_fail(tmp_path, capsys, result, record, message):
    with pytest.raises(SystemExit):
        cli.main(response_command(tmp_path, result, record))
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()
