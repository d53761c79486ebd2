import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mutad.variation import VariationError, response, samplers, worst, worstreport
from mutad.variation.params import PARAMETERS, read_parameters

ROOT = Path(__file__).resolve().parents[1]
STEP = 0.010


def exponential(scale=1.0, step=1e-3, end=40.0):
    """P(x) = 1 - exp(-x / scale) on a grid of the given step, each cell holding its exact probability."""
    edges = np.arange(0.0, end + step / 2, step)
    masses = np.exp(-edges[:-1] / scale) - np.exp(-edges[1:] / scale)
    return worst.Density(step / 2, step, masses / step)


# Eq. 14 on a parent whose worst of N has a closed form

def test_worst_quantile_of_an_exponential_by_hand():
    # q = 0.997, N = 10: P(x) = 0.997^(1/10) = 0.99969958..., so x = -ln(1 - 0.99969958) = 8.1106
    found = worst.worst_quantile(exponential(), 10, 0.997)
    assert found == pytest.approx(-math.log(1 - 0.997 ** 0.1), rel=1e-3)
    assert found == pytest.approx(8.1106, abs=0.01)
    # The smallest of ten, 1 - (1 - P)^10, would put the same quantile at 0.58
    assert -math.log(1 - 0.997) / 10 == pytest.approx(0.581, abs=0.001)


def test_worst_quantile_rises_with_the_count():
    density = exponential()
    figures = [worst.worst_quantile(density, count, 0.997) for count in (1, 10, 100, 1000, 10000)]
    assert figures == sorted(figures)
    assert figures[-1] == pytest.approx(-math.log(1 - 0.997 ** 1e-4), rel=2e-3)


def test_density_that_ends_before_the_quantile_fails():
    with pytest.raises(VariationError, match="reaches only"):
        worst.worst_quantile(exponential(end=5.0), 10, 0.997)
    with pytest.raises(VariationError, match="below its"):
        exponential(end=5.0).quantile(0.999)


def test_density_quantile_between_edges():
    # Uniform on [0, 4) in cells of 1: the 0.3 quantile lies 0.2 into the second cell
    density = worst.Density(0.5, 1.0, np.full(4, 0.25))
    assert density.quantile(0.3) == pytest.approx(1.2)


def test_sums_of_densities():
    uniform = worst.Density(0.5, 1.0, np.full(4, 0.25))
    pair = worst.convolve(uniform, uniform)
    assert pair.start == 1.0 and pair.values.sum() == pytest.approx(1.0)
    # The sum of two draws peaks at the middle cell
    assert int(np.argmax(pair.values)) == 3
    triple = worst.power(uniform, 3)
    assert triple.values == pytest.approx(worst.convolve(pair, uniform).values, abs=1e-12)
    assert triple.start == pytest.approx(1.5)
    with pytest.raises(VariationError, match="steps"):
        worst.convolve(uniform, worst.Density(0.25, 0.5, np.full(8, 0.25)))


# The empirical maxima

def test_maxima_follow_eq_14_and_not_the_minimum():
    density = exponential(step=2e-3)
    draws = np.random.default_rng(5).exponential(1.0, 400_000)
    for count in (1, 10, 100, 1000):
        check = worst.maxima_check(draws, density, count, 7)
        assert check["passed"], check
    assert worst.maxima_check(draws, density, 10_000, 7) is None


@pytest.mark.parametrize("order", [1, -1])
def test_maxima_of_groups_in_either_order(order):
    """The largest of each group counts wherever it stands in the group."""
    density = exponential(step=2e-3)
    draws = np.random.default_rng(6).exponential(1.0, 200_000)[::order]
    assert worst.maxima_check(draws, density, 10, 3)["passed"]


def test_min_for_max_patch_misses_the_maxima(tmp_path):
    """The planted patch, applied to a copy of the package, takes the smallest of N: the maxima of
    groups of ten exponential draws then miss eq. 14 by far."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "mutad", copy / "mutad", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "min_for_max.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = ("import numpy as np\n"
              "from mutad.variation import worst\n"
              "edges = np.arange(0.0, 40.001, 2e-3)\n"
              "density = worst.Density(1e-3, 2e-3, (np.exp(-edges[:-1]) - np.exp(-edges[1:])) / 2e-3)\n"
              "draws = np.random.default_rng(5).exponential(1.0, 400_000)\n"
              "check = worst.maxima_check(draws, density, 10, 7)\n"
              "print(check['passed'], check['distance'])\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    passed, distance = done.stdout.split()
    assert passed == "False" and float(distance) > 0.5


# The gates

def result_with(agreements, figures, passed=True):
    rows = [{"count": count, "agreement": agreement, "sampled": 1.0, "numerical": 1.0 + (agreement or 0),
             "figure": figure} for count, agreement, figure in zip((1, 10, 100), agreements, figures)]
    maxima = [{"count": 10, "distance": 0.01, "bound": 0.02 if passed else 0.005, "groups": 40000, "passed": passed}]
    return {"cell": "sg13g2_inv_1", "state": "A", "corner": "typ_0p30V_25C",
            "variants": {"wid_rtn": {"rows": rows, "maxima": maxima}}}


@pytest.mark.parametrize("agreement, failed", [(0.0199, False), (-0.0199, False), (0.0201, True), (-0.0201, True)])
def test_hand_over_just_past_two_percent(agreement, failed):
    found = worst.problems(result_with([agreement, None, None], [1.0, 1.1, 1.2]))
    assert bool(found) == failed
    if failed:
        assert found[0].startswith("hand-over: sg13g2_inv_1 A at typ_0p30V_25C wid_rtn N 1")


@pytest.mark.parametrize("figures, failed", [([1.0, 1.1, 1.2], False), ([1.0, 1.2, 1.1], True),
                                              ([1.1, 1.0, 1.2], True)])
def test_figure_must_not_fall_as_n_grows(figures, failed):
    found = worst.problems(result_with([0.0, None, None], figures))
    assert bool(found) == failed


def test_eq_14_miss_is_a_problem():
    found = worst.problems(result_with([0.0, None, None], [1.0, 1.1, 1.2], passed=False))
    assert found == ["eq. 14 against the empirical maxima: sg13g2_inv_1 A at typ_0p30V_25C wid_rtn N 10: distance "
                     "0.01 over 40000 groups, beyond 0.005"]


# Paths

def test_path_edges():
    assert worst.path_edges("negative_unate", 4) == ["fall", "rise", "fall", "rise"]
    assert worst.path_edges("positive_unate", 3) == ["fall", "fall", "fall"]
    with pytest.raises(VariationError):
        worst.path_edges("non_unate", 3)
    with pytest.raises(VariationError):
        worst.path_edges("negative_unate", 0)


@pytest.mark.parametrize("stages, counts, quantile, message", [
    (0, None, None, "stages"),
    (True, None, None, "stages"),
    (None, [10, 1], None, "do not rise"),
    (None, [1, 10, 10], None, "do not rise"),
    (None, [0, 10], None, "whole numbers"),
    (None, [], None, "whole numbers"),
    (None, None, 1.0, "quantile"),
    (None, None, 0.0, "quantile"),
])
def test_garbled_path_settings_fail(stages, counts, quantile, message):
    with pytest.raises(VariationError, match=message):
        worst.path_settings(read_parameters(), stages, counts, quantile)


def test_garbled_paths_table_of_the_parameter_file_fails(tmp_path):
    path = tmp_path / "variation.toml"
    path.write_text(PARAMETERS.read_text().replace("counts = [1, 10, 100, 1000, 10000]", "counts = [10, 1]"))
    with pytest.raises(VariationError, match="do not rise"):
        read_parameters(path)


# A synthetic arc: two devices whose changes add in delay, run both ways

def synthetic_arc(chosen="device-curve"):
    nominal = 100e-12
    law = {"XN0": 12.0, "XP0": 5.0}
    models = {}
    for edge in ("rise", "fall"):
        figures = {"delay": nominal, "k": {}, "plus": {}, "minus": {}}
        curves = {}
        for name, rate in law.items():
            delay = lambda shift, rate=rate: nominal * (1 + (math.exp(rate * shift) - 1) / 2)
            figures["plus"][name], figures["minus"][name] = delay(STEP), delay(-STEP)
            figures["k"][name] = (delay(STEP) - delay(-STEP)) / (2 * STEP)
            curves[name] = {shift: delay(shift) for shift in response.NEW_CURVE_SHIFTS}
        models[edge] = response.build_models(figures, curves, list(law), STEP, edge)
    transistors = [samplers.Transistor("XN0", FakeSize("sg13_lv_nmos")), samplers.Transistor("XP0", FakeSize("sg13_lv_pmos"))]
    return worst.Arc("sg13g2_inv_1", "A", "typ_0p30V_25C", "negative_unate", chosen, models, list(law), transistors,
                     np.array([0.0128, 0.0058]))


class FakeSize:
    def __init__(self, model):
        self.model, self.w, self.l, self.ng = model, 0.74e-6, 0.13e-6, 1
        self.label = f"{model} 0.74/0.13"


@pytest.mark.parametrize("chosen", ["linear", "log-linear", "device-curve"])
def test_sampled_and_numerical_agree_on_a_synthetic_arc(chosen):
    params = read_parameters()
    arc = synthetic_arc(chosen)
    result = worst.evaluate(params, arc, 4, (1, 10, 100), 0.997, 50_000, 11)
    assert worst.problems(result) == []
    for variant in worst.VARIANTS:
        rows = result["variants"][variant]["rows"]
        assert rows[0]["source"] == "sampled" and rows[-1]["source"] == "numerical"
        assert abs(rows[0]["agreement"]) < 0.005
    # The RTN tail makes every worst case slower
    for wid, both in zip(result["variants"]["wid"]["rows"], result["variants"]["wid_rtn"]["rows"]):
        assert both["figure"] > wid["figure"]


# The report


def state_result(figures_wid, figures_rtn, agreement=0.001, share=0.5, outliers=0.0):
    counts = (1, 10, 100)
    variants = {}
    for variant, figures in (("wid", figures_wid), ("wid_rtn", figures_rtn)):
        rows = [{"count": count, "figure": figure, "agreement": agreement if count == 1 else None,
                 "outliers": outliers if variant == "wid_rtn" else 0.0} for count, figure in zip(counts, figures)]
        variants[variant] = {"rows": rows, "maxima": [{"count": 10, "distance": share, "bound": 1.0, "groups": 100,
                                                       "passed": True}]}
    return {"chosen": "device-curve", "variants": variants, "problems": [], "nominal_path": 1.0}


def report_record(corner, vdd, states):
    return {"cell": "sg13g2_inv_1", "corner": corner, "vdd": vdd, "parameters": "config/variation.toml",
            "rtn_source": "lognormal", "scale_with_area": False, "stages": 10, "counts": [1, 10, 100],
            "quantile": 0.997, "paths": 400000, "states": states}


def test_report_names_where_rtn_first_costs_ten_percent():
    records = [report_record("typ_1p20V_25C", 1.2, {"A": state_result([1e-9, 1.1e-9, 1.2e-9], [1e-9, 1.11e-9, 1.21e-9])}),
               report_record("typ_0p50V_25C", 0.5, {"A": state_result([1e-8, 1.1e-8, 1.2e-8],
                                                                      [1.01e-8, 1.15e-8, 1.4e-8])}),
               report_record("typ_0p30V_25C", 0.3, {"A": state_result([1e-7, 1.1e-7, 1.2e-7],
                                                                      [1.2e-7, 1.3e-7, 1.5e-7])})]
    for order in (1, -1):
        text, problems = worstreport.build(records[::order], "stamp", "make")
        assert problems == []
        # 0.50 V is the highest supply past 10%, first at N = 100 (+16.7%); N = 10 there costs 4.5%
        assert "| sg13g2_inv_1 A | 0.50 | 100 |" in text
        assert "| sg13g2_inv_1 A | 0.50 | device-curve | 10 / 10.1, +1.00 | 11 / 11.5, +4.55 | 12 / 14, +16.67 |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_report_checks_take_the_largest_in_either_order(order):
    records = [report_record("typ_1p20V_25C", 1.2, {"A": state_result([1, 2, 3], [1, 2, 3], 0.004, 0.3)}),
               report_record("typ_0p30V_25C", 0.3, {"A": state_result([1, 2, 3], [1, 2, 3], -0.009, 0.8, 2.0)})][::order]
    text, _ = worstreport.build(records, "stamp", "make")
    assert "| sg13g2_inv_1 A | -0.900 | 0.30 V wid N 1 | 0.80 | 0.30 V wid N 10 |" in text
    # Only the supply with outliers has a row in that table
    assert "| sg13g2_inv_1 A | 0.30 | 0 / 2 |" in text and "| sg13g2_inv_1 A | 1.20 | 0 / 0 |" not in text


def test_report_lists_arcs_without_a_model_and_fails_on_a_gate():
    records = [report_record("typ_0p30V_25C", 0.3, {"A": {"chosen": None}}),
               report_record("typ_1p20V_25C", 1.2, {"A": dict(state_result([1, 2, 3], [1, 2, 3]),
                                                               problems=["hand-over: planted"])})]
    text, problems = worstreport.build(records, "stamp", "make")
    assert "no model meets the bound, see the pending list" in text
    assert problems == ["hand-over: planted"]


@pytest.mark.parametrize("damage, message", [
    (lambda record: record.pop("quantile"), "lacks quantile"),
    (lambda record: record["states"]["A"]["variants"].pop("wid"), "lacks a variant"),
])
def test_garbled_report_records_fail(damage, message):
    record = report_record("typ_1p20V_25C", 1.2, {"A": state_result([1, 2, 3], [1, 2, 3])})
    damage(record)
    with pytest.raises(VariationError, match=message):
        worstreport.build([record], "stamp", "make")


def test_records_of_two_parameter_files_fail():
    first = report_record("typ_1p20V_25C", 1.2, {"A": state_result([1, 2, 3], [1, 2, 3])})
    second = dict(report_record("typ_0p30V_25C", 0.3, {"A": state_result([1, 2, 3], [1, 2, 3])}), quantile=0.99)
    with pytest.raises(VariationError, match="different quantile"):
        worstreport.build([first, second], "stamp", "make")
