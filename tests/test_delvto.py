import json
import math
import re

import pytest

from mutad.variation import VariationError, delvto
from mutad.variation.shifts import DEVICE_TYPES

MV = 1e-3
SHIFT = delvto.SHIFT


@pytest.fixture(scope="module")
def record(kit, nominal, tmp_path_factory):
    return delvto.check(kit, [nominal], tmp_path_factory.mktemp("delvto"))


# One run at 25 C

def test_measured_signs(record):
    assert record["signs"] == {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}


def test_rows_within_two_percent(record):
    rows = record["rows"]
    assert record["passed"] is True
    assert sorted((row["model"], row["vds"], row["shift"]) for row in rows) == sorted(
        (model, vds, shift) for model in DEVICE_TYPES for vds in (0.05, 0.30, 1.20) for shift in (SHIFT, -SHIFT))
    for row in rows:
        assert abs(row["mapped"] - row["shift"]) <= 0.02 * SHIFT
        assert abs(row["mapped"] - row["source"]) <= 0.02 * SHIFT


def test_record_and_report(record, tmp_path):
    path = tmp_path / "delvto.json"
    path.write_text(json.dumps(record))
    assert delvto.read_signs(path) == record["signs"]
    table = [line for line in delvto.format_report(record).splitlines() if line.startswith("| 25 |")]
    assert len(table) == len(record["rows"])


def test_missing_raw_file_fails(kit, nominal, tmp_path, monkeypatch):
    monkeypatch.setattr(delvto, "run_deck", lambda kit, deck: None)
    with pytest.raises(VariationError, match="delvto check at 25 C"):
        delvto.sweep_thresholds(kit, nominal, delvto.inverter_devices(kit), delvto.FIRST_RUN, {}, tmp_path, "none")


# Comparison on made-up changes

@pytest.mark.parametrize("model", DEVICE_TYPES)
@pytest.mark.parametrize("shift", [SHIFT, -SHIFT])
@pytest.mark.parametrize("against", ["shift", "source"])
@pytest.mark.parametrize("size, passes", [(49.1 * MV, True), (48.9 * MV, False), (50.9 * MV, True), (51.1 * MV, False)])
def test_two_percent_limit(model, shift, against, size, passes):
    change = math.copysign(size, shift)
    mapped, source = (change, change) if against == "shift" else (shift, change)
    row = delvto.compare(model, 25.0, 0.30, shift, 0.4, mapped, source)
    record = {"passed": row["passed"], "rows": [row]}
    if passes:
        delvto.judge(record)
    else:
        place = f"{model} at 25 C and 300 mV drain bias, shift {shift * 1e3:+.0f} mV"
        with pytest.raises(VariationError, match=re.escape(place)):
            delvto.judge(record)


# Signs from the raw runs

def pair(model, vds, plus, minus):
    return {"model": model, "temp": 25.0, "vds": vds, "plus": plus * MV, "minus": minus * MV}


def test_sign_of_raw_runs():
    pairs = [pair("sg13_lv_nmos", 0.05, 50.0, -50.0), pair("sg13_lv_pmos", 0.05, -50.3, 50.2)]
    assert delvto.measured_signs(pairs) == {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}


@pytest.mark.parametrize("plus, minus", [(50, 50), (-50, -50), (5, -5), (50, -100)],
                         ids=["same_way_up", "same_way_down", "too_small", "too_large"])
def test_bad_raw_run_fails(plus, minus):
    with pytest.raises(VariationError, match=r"sg13_lv_nmos at 25 C .*delvto [+-]50 mV"):
        delvto.measured_signs([pair("sg13_lv_nmos", 0.05, plus, minus), pair("sg13_lv_pmos", 0.05, 50, -50)])


def test_raw_run_of_the_other_sign_fails():
    pairs = [pair("sg13_lv_nmos", 0.05, 50, -50), pair("sg13_lv_pmos", 0.05, 50, -50),
             pair("sg13_lv_nmos", 1.20, -50, 50)]
    with pytest.raises(VariationError, match=r"sg13_lv_nmos: delvto \+50 mV raises .* lowers it at 25 C and 1200 mV"):
        delvto.measured_signs(pairs)


# Reading the signs back

GOOD = {"signs": {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}, "passed": True}


def test_read_signs(tmp_path):
    path = tmp_path / "delvto.json"
    path.write_text(json.dumps(GOOD))
    assert delvto.read_signs(path) == GOOD["signs"]


@pytest.mark.parametrize("text", [
    None, "{not json", json.dumps({**GOOD, "signs": {"sg13_lv_nmos": 1}}),
    json.dumps({**GOOD, "signs": {"sg13_lv_nmos": 0, "sg13_lv_pmos": 1}}),
    json.dumps({**GOOD, "signs": {"sg13_lv_nmos": 1, "sg13_lv_pmos": 2}}), json.dumps({**GOOD, "passed": False}),
], ids=["missing", "garbled", "missing_type", "zero", "two", "failed"])
def test_read_signs_refuses(tmp_path, text):
    path = tmp_path / "delvto.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(VariationError):
        delvto.read_signs(path)
