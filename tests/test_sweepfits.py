import json
import math

import numpy as np
import pytest

from mutad import currents, devices, sweepfits
from mutad.characterise import ARC_CLASSES
from mutad.kit import read_corners
from mutad.stagefit import ArcFit, RowFit
from mutad.sweepfits import SweepFitError

CORNERS = list(read_corners().values())
THERMAL = currents.thermal_voltage(25.0)
EKV = (2.75e-7, 0.427, 2.13, 1.2)
LOADS = [1e-15, 3.8e-15, 6.6e-15, 12.2e-15, 17.8e-15, 23.4e-15, 31.2e-15]
INVERTER = "sg13g2_inv_1"


def on_record(size, temp=25.0):
    supply = np.round(np.arange(0, 1.2 + 0.0025, 0.005), 9)
    current = size.w / size.l * currents.ekv(supply, *EKV, THERMAL)
    return {"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "temp": temp,
            "vdd": supply.tolist(), "current": current.tolist()}


def threshold_record(size, vt=0.456, temp=25.0):
    return {"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "temp": temp, "vds": devices.LOW_VDS,
            "vt_cc": vt, "vt_gm": vt + 0.1}


@pytest.fixture(scope="module")
def sizes(kit):
    return devices.device_sizes(kit)


@pytest.fixture(scope="module")
def device_inputs(sizes):
    return [threshold_record(size) for size in sizes], [on_record(size) for size in sizes]


def inverter_result(corner, current_scale=0.6, bend=0.0):
    """Tables that follow eq. 18 with an effective current that is a share of the EKV on current of
    the inverter's 0.74 um nMOS; bend moves the odd points of the fastest cell_fall row."""
    current = current_scale * 0.74 / 0.13 * float(currents.ekv(corner.vdd, *EKV, THERMAL))
    row = [2e-12 * 1.2 / corner.vdd + load * corner.vdd / current for load in LOADS]
    tables = {}
    for name in ARC_CLASSES:
        rows = [list(row), [value * 1.5 for value in row]]
        if name == "cell_fall":
            rows[0] = [value * (1 + bend) if index % 2 else value for index, value in enumerate(rows[0])]
        tables[name] = rows
    state = {"pin": "A", "sense": "negative_unate", "when": "", "index_1": [1e-11, 1e-10], "index_2": LOADS,
             "tables": tables}
    return {"cell": INVERTER, "corner": corner.name, "vdd": corner.vdd, "states": {"A": state}}


def build(kit, device_inputs, results):
    thresholds, on_records = device_inputs
    return sweepfits.build(kit, CORNERS, [INVERTER], thresholds, on_records, results, "make sweep-fits", "today")


# Worst picks

@pytest.mark.parametrize("first, second, worst", [
    (0.02, -0.07, -0.07), (-0.07, 0.02, -0.07), (0.03, math.nan, math.nan), (math.nan, 0.03, math.nan),
    (math.inf, 0.5, math.inf), (0.5, -math.inf, -math.inf),
])
def test_worse_in_both_orders(first, second, worst):
    found = sweepfits.worse(sweepfits.worse(None, first), second)
    assert found == worst or (math.isnan(found) and math.isnan(worst))


def test_lowest_holding_supply():
    worst = {1.2: {"alpha_power": 0.01}, 0.6: {"alpha_power": -0.049}, 0.5: {"alpha_power": -0.51},
             0.3: {"alpha_power": math.nan}}
    assert sweepfits.lowest_holding(worst, "alpha_power") == (0.6, True)
    worst[0.3]["alpha_power"] = 0.0
    assert sweepfits.lowest_holding(worst, "alpha_power") == (0.6, False)
    worst[1.2]["alpha_power"] = 0.051
    assert sweepfits.lowest_holding(worst, "alpha_power") == (None, False)


def test_row_ranges():
    assert sweepfits.row_ranges([0, 5, 6, 7, 9]) == "1, 6–8, 10"
    assert sweepfits.row_ranges([]) == ""


@pytest.mark.parametrize("table, model", [("cell_rise", "sg13_lv_pmos"), ("rise_transition", "sg13_lv_pmos"),
                                          ("cell_fall", "sg13_lv_nmos"), ("fall_transition", "sg13_lv_nmos")])
def test_output_edge_picks_the_device(table, model):
    assert sweepfits.class_device(table) == model


# Effective current against a model, by hand

def test_effective_current_prediction_by_hand(kit, device_inputs):
    thresholds, on_records = device_inputs
    corners = [corner for corner in CORNERS if corner.vdd in (1.2, 0.6, 0.3)]
    fits = sweepfits.fit_devices(CORNERS, thresholds, on_records)
    size = devices.output_size(kit, INVERTER, "sg13_lv_nmos")
    record = next(record for record in on_records if record["w"] == size.w and record["model"] == size.model)
    ratio = currents.current_at(record, 0.6) / currents.current_at(record, 1.2)

    # 500 uA at nominal; at 0.6 V the arc gives 1.25 times less than the on current's ratio predicts
    top, low = 500e-6, 500e-6 * ratio / 1.25

    def arc(corner, current):
        return ArcFit(INVERTER, corner.name, corner.vdd, "A", "A", "cell_fall", 0, 1e-11,
                      RowFit(1e-12, current, 0.1, 0.001, 1e-15, False))

    arcs = [arc(corner, top if corner.vdd == 1.2 else low) for corner in corners]
    found = {item.corner: item for item in sweepfits.compare_currents(kit, CORNERS, arcs, fits, on_records)}
    assert found["typ_0p60V_25C"].errors["ngspice"] == pytest.approx(0.25, abs=1e-9)

    # Each model the same way, from its own parameters
    device = fits["sg13_lv_nmos", size.w, size.l, size.ng, 25.0]
    alpha = device.fits["alpha_power"].params
    alpha_ratio = ((0.6 - alpha["vt"]) / (1.2 - alpha["vt"])) ** alpha["alpha"]
    assert found["typ_0p60V_25C"].errors["alpha_power"] == pytest.approx(alpha_ratio / ratio * 1.25 - 1, abs=1e-9)
    ekv = device.fits["ekv"].params
    ekv_ratio = (math.log1p(math.exp((0.6 - ekv["vt"]) / (ekv["alpha"] * ekv["n"] * THERMAL)))
                 / math.log1p(math.exp((1.2 - ekv["vt"]) / (ekv["alpha"] * ekv["n"] * THERMAL)))) ** ekv["alpha"]
    assert found["typ_0p60V_25C"].errors["ekv"] == pytest.approx(ekv_ratio / ratio * 1.25 - 1, abs=1e-9)

    # Eq. 21 from the lowest supply, where the arc gives the same current as at 0.6 V
    weak = device.fits["weak_inversion"].params
    weak_ratio = math.exp((0.6 - 0.3) / (weak["n"] * THERMAL))
    assert found["typ_0p60V_25C"].errors["weak_inversion"] == pytest.approx(weak_ratio - 1, rel=1e-9)
    assert found["typ_1p20V_25C"].errors["ngspice"] is None
    assert found["typ_0p30V_25C"].errors["weak_inversion"] is None
    assert math.isnan(found["typ_0p30V_25C"].errors["alpha_power"])


def test_miss_between_supplies_is_named(sizes):
    size = sizes[0]
    record = on_record(size)
    bump = [1.06 if abs(supply - 0.7) < 0.001 else 1.0 for supply in record["vdd"]]
    record["current"] = [current * factor for current, factor in zip(record["current"], bump)]
    fits = sweepfits.fit_devices(CORNERS, [threshold_record(size)], [record])
    found = sweepfits.span_misses(fits, [record], size.model, 25.0)
    assert [name for name, _ in found.get("ekv", [])] == ["w=0.55u l=0.13u ng=1"]
    assert found["ekv"][0][1] < -0.05
    sentence = sweepfits.holding_sentence(size.model, 25.0, sweepfits.device_verdicts(fits, size.model, 25.0), found)
    assert "eq. 22 misses for w=0.55u l=0.13u ng=1" in sentence


@pytest.mark.parametrize("offset, named", [(0.045, False), (0.08, True)])
def test_parameter_at_its_bound_is_named(sizes, offset, named):
    # The data's own VT is 0.427 V; a threshold far above it holds eq. 20's VT at the window's edge
    size = sizes[0]
    thresholds = [threshold_record(size, vt=0.427 + offset)]
    fits = sweepfits.fit_devices(CORNERS, thresholds, [on_record(size)])
    row = next(line for line in sweepfits.device_table(fits, [on_record(size)]) if "| eq. 22 |" in line)
    assert (row.split(" | ")[8] == "VT") is named


# Whole report on synthetic inputs

def test_report_holds_where_the_data_follow_the_models(kit, device_inputs):
    results = {(corner.name, INVERTER): inverter_result(corner) for corner in CORNERS}
    text, data = build(kit, device_inputs, results)
    assert not any(arc.fit.miss for arc in data["arcs"])
    assert "No fastest-slew row missed." in text and "No row missed." in text
    assert "misses the on current by more than 5% below 0.60 V" in text

    # EKV data bend away from one exponential as VDD nears the threshold
    assert "eq. 21 misses for w=0.55u l=0.13u ng=1" in text

    # Below VT eq. 20 is reported as a miss, never as a pass (DR-7)
    lines = [line for line in text.splitlines() if line.startswith("| sg13_lv_nmos | 0.740 | 0.130 | 1 | eq. 20 |")]
    assert lines and lines[0].count("**not finite**") == 2
    verdict = next(line for line in text.splitlines() if line.startswith("| 25 | cell_fall |"))
    assert verdict.split(" | ")[4] == "0.50, 0.40, 0.30"
    assert all(item.errors["ngspice"] is None or abs(item.errors["ngspice"]) < 1e-6 for item in data["comparisons"])


def test_report_lists_a_bent_row(kit, device_inputs):
    results = {(corner.name, INVERTER): inverter_result(corner) for corner in CORNERS}
    results["typ_0p40V_25C", INVERTER] = inverter_result(CORNERS[5], bend=0.06)
    assert CORNERS[5].name == "typ_0p40V_25C"
    text, data = build(kit, device_inputs, results)
    missed = [arc for arc in data["arcs"] if arc.fit.miss]
    assert [(arc.corner, arc.table, arc.row) for arc in missed] == [("typ_0p40V_25C", "cell_fall", 0)]
    assert "| inv_1 A | cell_fall | 0.40 | -5.7 |" in text
    row = next(line for line in text.splitlines() if line.startswith("| inv_1 A | cell_fall | ") and "–" not in line
               and line.count("|") == 10)
    assert row.split(" | ")[7] == "1"


def test_hand_check_stands_in_the_report(kit, device_inputs):
    results = {(corner.name, INVERTER): inverter_result(corner) for corner in CORNERS}
    text, _ = build(kit, device_inputs, results)
    assert "## Hand check" in text and "within the 2% that the check allows" in text


# Missing or garbled inputs

def test_missing_result_fails(tmp_path):
    with pytest.raises(SweepFitError, match="misses a supply"):
        sweepfits.load_results(CORNERS, [INVERTER], tmp_path)


def test_result_of_another_supply_fails(tmp_path):
    for corner in CORNERS:
        path = tmp_path / corner.name / INVERTER / "result.json"
        path.parent.mkdir(parents=True)
        result = inverter_result(corner)
        if corner.vdd == 0.5:
            result["vdd"] = 0.6
        path.write_text(json.dumps(result))
    with pytest.raises(SweepFitError, match="run at 0.6 V, not 0.5 V"):
        sweepfits.load_results(CORNERS, [INVERTER], tmp_path)


def test_missing_threshold_fails(device_inputs):
    thresholds, on_records = device_inputs
    with pytest.raises(SweepFitError, match="no threshold"):
        sweepfits.fit_devices(CORNERS, thresholds[1:], on_records)


def test_supply_beyond_the_on_current_sweep_fails(device_inputs, sizes):
    thresholds, on_records = device_inputs
    short = on_record(sizes[0])
    short["vdd"], short["current"] = short["vdd"][:201], short["current"][:201]
    with pytest.raises(SweepFitError, match="no on current at 1.2 V"):
        sweepfits.fit_devices(CORNERS, thresholds, [short] + on_records[1:])


def test_garbled_threshold_fails(device_inputs):
    thresholds, on_records = device_inputs
    garbled = [dict(thresholds[0], vt_cc="0.45")] + thresholds[1:]
    with pytest.raises(devices.DeviceError, match="not a finite number"):
        sweepfits.fit_devices(CORNERS, garbled, on_records)


def test_hand_check_needs_the_inverter(kit, device_inputs):
    results = {(corner.name, INVERTER): inverter_result(corner) for corner in CORNERS}
    del results["typ_1p20V_25C", INVERTER]
    with pytest.raises(SweepFitError, match="hand check needs"):
        build(kit, device_inputs, results)
