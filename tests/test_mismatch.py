import dataclasses
import json
import math

import pytest

from mutad.devices import Size, device_sizes
from mutad.variation import VariationError, mismatch
from mutad.variation.params import read_parameters

MV = 1e-3
BUF8_OUTPUT = Size("sg13_lv_nmos", 5.92e-6, 0.13e-6, 8)


@pytest.fixture(scope="module")
def params():
    return read_parameters()


def without_length(params):
    wid = {model: dataclasses.replace(terms, length=0.0) for model, terms in params.wid.items()}
    return dataclasses.replace(params, wid=wid)


# Terms and interval

def test_term_sigmas_of_the_inverter_nmos(params):
    sigmas = mismatch.term_sigmas(params, Size("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1))
    assert sigmas["delvto"] == pytest.approx(3.9 * MV / math.sqrt(0.74 * 0.13))
    assert sigmas["factuo"] == pytest.approx(0.005 / math.sqrt(0.74 * 0.13))
    assert (sigmas["l"], sigmas["w"]) == (pytest.approx(2e-9), pytest.approx(4e-9))


def test_fingers_share_one_draw(params):
    # The kit divides by the width of all fingers together, so buf_8's output nMOS has 4.45 mV
    assert mismatch.term_sigmas(params, BUF8_OUTPUT)["delvto"] == pytest.approx(3.9 * MV / math.sqrt(5.92 * 0.13))


def test_spread_interval():
    low, high = mismatch.spread_interval(200)
    assert low == pytest.approx(0.8722, abs=2e-4) and high == pytest.approx(1.1301, abs=2e-4)
    wide, narrow = mismatch.spread_interval(50), mismatch.spread_interval(2000)
    assert wide[0] < low < narrow[0] and narrow[1] < high < wide[1]
    with pytest.raises(VariationError, match="at least 2 draws"):
        mismatch.spread_interval(1)


def normal_draws(sigma, count=200):
    # Evenly spaced normal quantiles, rescaled to a sample deviation of exactly sigma
    from scipy import stats
    import numpy as np
    values = stats.norm.ppf((np.arange(count) + 0.5) / count)
    return list(0.45 + values * sigma / np.std(values, ddof=1))


@pytest.mark.parametrize("factor, passed", [(1.0001, True), (0.9999, False)])
def test_just_past_each_end(factor, passed):
    low, high = mismatch.spread_interval(200)
    row = {"model": "sg13_lv_nmos", "w": 1e-6, "l": 1e-7, "predicted": 5 * MV}
    assert mismatch.judge(row, normal_draws(5 * MV * low * factor), (low, high))["passed"] is passed
    assert mismatch.judge(row, normal_draws(5 * MV * high / factor), (low, high))["passed"] is passed


@pytest.mark.parametrize("values", [[0.45], [0.45, math.nan, 0.46]])
def test_too_few_or_broken_thresholds_fail(values):
    with pytest.raises(VariationError, match="Monte Carlo thresholds"):
        mismatch.judge({"model": "sg13_lv_nmos", "w": 1e-6, "predicted": 5 * MV}, values, (0.9, 1.1))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "wid.json"
    path.write_text(json.dumps({"rows": [{"model": "sg13_lv_nmos", "w": 1e-6}]}))
    with pytest.raises(VariationError, match="cannot read the WID sigmas"):
        mismatch.read_sigmas(path)
    with pytest.raises(VariationError, match="cannot read the WID sigmas"):
        mismatch.read_sigmas(tmp_path / "none.json")


def test_nokit_section_fails(kit, nominal):
    with pytest.raises(VariationError, match="no section mos_nokit_mismatch"):
        mismatch.mismatch_section(kit, dataclasses.replace(nominal, process="nokit"))


# Kit Monte Carlo as the flow runs it, on the sizes up to buf_8's output nMOS. The kit draws each
# instance in deck order, so that size gets the same draws as in the flow's deck of all 13 sizes
# (4.687 mV at the kit seed in both); the flow gates all 13 in every CI run.

@pytest.fixture(scope="module")
def record(kit, nominal, params, tmp_path_factory):
    sizes = device_sizes(kit)
    assert len(sizes) == 13 and BUF8_OUTPUT in sizes
    return mismatch.check(kit, [nominal], params, tmp_path_factory.mktemp("wid"),
                          sizes=sizes[:sizes.index(BUF8_OUTPUT) + 1])


def test_sizes_up_to_buf8_within_their_interval(record):
    assert len(record["rows"]) == 7
    assert record["passed"], record["misses"]


def test_delvto_term_moves_the_threshold_by_its_sigma(record):
    for row in record["rows"]:
        term = row["terms"]["delvto"]
        assert abs(term["effect"]) == pytest.approx(term["sigma"], rel=0.01)


def test_length_term_matters_on_buf8(record):
    row = next(row for row in record["rows"] if (row["model"], row["w"], row["ng"]) == ("sg13_lv_nmos", 5.92e-6, 8))
    assert abs(row["terms"]["l"]["effect"]) == pytest.approx(2.54 * MV, rel=0.05)
    assert row["predicted"] == pytest.approx(5.12 * MV, rel=0.02)
    assert row["measured"] == pytest.approx(4.687 * MV, abs=0.001 * MV)


@pytest.mark.xfail(strict=True, reason="project:wid_length_at_200: at the kit seed the 200 draws of buf_8's output nMOS give a "
                                       "spread 1.050 times the prediction without the length term, inside the 99% "
                                       "interval; 200 draws resolve 13%, the length term moves the prediction 15%")
def test_dropped_length_term_fails_at_200_draws(record):
    row = next(row for row in record["rows"] if (row["model"], row["w"], row["ng"]) == ("sg13_lv_nmos", 5.92e-6, 8))
    short = math.sqrt(sum(term["effect"] ** 2 for name, term in row["terms"].items() if name != "l"))
    low, high = record["interval"]
    assert not low <= row["measured"] / short <= high


# buf_8's output nMOS with more draws, where the interval is narrow enough to see the length term

@pytest.fixture(scope="module")
def buf8_draws(kit, nominal, params, tmp_path_factory):
    corner = mismatch.temperature_corners([nominal])[0]
    return corner, mismatch.monte_carlo(kit, corner, [BUF8_OUTPUT], 1000, params.seed, tmp_path_factory.mktemp("buf8"))[0]


@pytest.mark.parametrize("drop, passed", [(False, True), (True, False)])
def test_length_term_with_1000_draws(kit, params, buf8_draws, tmp_path, drop, passed):
    corner, values = buf8_draws
    used = without_length(params) if drop else params
    row = mismatch.predict(kit, corner, [BUF8_OUTPUT], used, tmp_path)[0]
    found = mismatch.judge(row, values, mismatch.spread_interval(1000))
    assert found["passed"] is passed, found["ratio"]
