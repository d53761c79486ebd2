import re
import shutil

import numpy as np
import pytest

from mutad import cli, devices, rawfile
from mutad.devices import DeviceError, Size
from mutad.kit import Corner, read_corners
from mutad.ngspice import SimulationError, run_deck

MV = 1e-3
VGS = np.linspace(0.0, 1.2, 241)


@pytest.fixture(scope="module")
def records(kit, nominal, tmp_path_factory):
    return devices.extract(kit, nominal, tmp_path_factory.mktemp("idvg"))


# Sizes from the netlists

@pytest.mark.parametrize("text, value", [("740.00n", 740e-9), ("1.12u", 1.12e-6), ("130.00n", 130e-9),
                                         ("1.000u", 1e-6), ("2meg", 2e6), ("3", 3.0)])
def test_spice_number(text, value):
    assert devices.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_device_sizes(kit):
    sizes = devices.device_sizes(kit)
    assert Size("sg13_lv_nmos", 740e-9, 130e-9, 1) in sizes
    assert Size("sg13_lv_pmos", 1e-6, 130e-9, 1) in sizes
    assert Size("sg13_lv_nmos", 5.92e-6, 130e-9, 8) in sizes
    assert len(sizes) == len(set(sizes))
    assert {size.model for size in sizes} == {"sg13_lv_nmos", "sg13_lv_pmos"}


# Constant current on synthetic curves

def subthreshold_then_square(vt=0.4, slope=0.035, knee=1e-7, gain=2e-4):
    below = knee * np.exp((VGS - vt) / slope)
    above = knee + knee / slope * (VGS - vt) + gain * (VGS - vt) ** 2
    return np.where(VGS < vt, below, above)


def test_constant_current_crossing():
    vt, knee, gain = 0.4, 1e-7, 2e-4
    crossing = 0.4213
    level = knee + knee / 0.035 * (crossing - vt) + gain * (crossing - vt) ** 2
    found = devices.constant_current_vt(VGS, -subthreshold_then_square(vt, 0.035, knee, gain), level)
    assert found == pytest.approx(crossing, abs=1 * MV)


def test_constant_current_never_reached():
    current = subthreshold_then_square()
    with pytest.raises(DeviceError, match="0 times"):
        devices.constant_current_vt(VGS, current, current.max() * (1 + 1e-6))


def test_constant_current_two_crossings():
    bump = 1e-6 * np.exp(-((VGS - 0.6) / 0.1) ** 2)
    with pytest.raises(DeviceError, match="2 times"):
        devices.constant_current_vt(VGS, bump, 0.5e-6)


# Peak transconductance on synthetic curves

def test_extrapolation_linear_region():
    vt, vds, smooth = 0.45, 0.05, 0.03
    current = 1e-3 * vds * smooth * np.log1p(np.exp((VGS - vt) / smooth))
    assert devices.extrapolated_vt(VGS, current, vds) == pytest.approx(vt - vds / 2, abs=2 * MV)


def test_extrapolation_square_law():
    vt = 0.4
    current = 1e-4 * np.clip(VGS - vt, 0, None) ** 2
    assert devices.extrapolated_vt(VGS, current) == pytest.approx((VGS[-1] + vt) / 2, abs=1e-9)


def test_extrapolation_square_law_in_saturation():
    vt = 0.4
    current = 1e-4 * np.clip(VGS - vt, 0, None) ** 2
    assert devices.extrapolated_vt(VGS, current, saturation=True) == pytest.approx(vt, abs=1e-9)


# Against ngspice measure

def test_constant_current_matches_ngspice_measure(kit, run_dir, cases):
    deck = run_dir / "nmos_vt.sp"
    shutil.copy(cases / "nmos_vt.sp", deck)
    run = run_deck(kit, deck)
    spice = float(re.search(r"^vt_cc\s*=\s*([-+0-9.eE]+)", run.log.read_text(), re.M).group(1))

    plot = rawfile.read_raw(run_dir / "nmos_vt.raw")[0]
    level = devices.current_level(Size("sg13_lv_nmos", 740e-9, 130e-9, 1))
    assert level == pytest.approx(5.692307692e-7, rel=1e-9)
    found = devices.constant_current_vt(plot["v(g)"], plot["i(vd)"], level)
    assert found == pytest.approx(spice, abs=1 * MV)


# Nominal extraction

def test_nominal_thresholds(kit, nominal, records):
    sizes = devices.device_sizes(kit)
    assert len(records) == 2 * len(sizes)
    assert {record["temp"] for record in records} == {nominal.temp}
    low = [record for record in records if record["vds"] == devices.LOW_VDS]
    for record in low:
        if record["model"] == "sg13_lv_nmos":
            assert 0.2 < record["vt_cc"] < 0.7
    table = devices.format_table(records)
    assert table.count("\n") == len(records) + 2
    assert table.splitlines()[0].startswith("| temperature (C) | device |")
    assert all(line.startswith("| 25 | sg13_lv_") for line in table.splitlines()[2:])


def test_lowest_supply_rule(nominal, records):
    corners = list(read_corners().values())
    devices.lowest_supply_below_threshold(records, corners)

    smallest = min(record["vt_cc"] for record in records if record["vds"] == devices.LOW_VDS)
    devices.lowest_supply_below_threshold(records, [nominal, Corner("low", "tt", smallest - 5 * MV, nominal.temp)])
    with pytest.raises(DeviceError, match="sg13_lv_"):
        devices.lowest_supply_below_threshold(records, [nominal, Corner("low", "tt", smallest + 5 * MV, nominal.temp)])


# Hand-made records at two temperatures

def hand_made(temp, vt_cc, vds=devices.LOW_VDS, model="sg13_lv_nmos", w=740e-9, l=130e-9):
    return {"model": model, "w": w, "l": l, "ng": 1, "temp": temp, "vds": vds, "vt_cc": vt_cc, "vt_gm": vt_cc + 0.05}


# Thresholds fall with temperature. The full drain bias rows lie below the 50 mV ones and must not count.
HOT_AND_COLD = [
    hand_made(-40, 0.52), hand_made(-40, 0.50, model="sg13_lv_pmos", w=1e-6), hand_made(-40, 0.40, vds=1.32),
    hand_made(125, 0.38), hand_made(125, 0.36, model="sg13_lv_pmos", w=1e-6), hand_made(125, 0.28, vds=1.08),
]


# One run per temperature

def test_temperature_corners():
    corners = [Corner("ss_hot", "ss", 1.08, 125), Corner("tt_low", "tt", 0.3, 25), Corner("ff_cold", "ff", 1.32, -40),
               Corner("tt_nominal", "tt", 1.2, 25), Corner("tt_hot", "tt", 1.0, 125)]
    runs = devices.temperature_corners(corners)
    assert [(run.process, run.vdd, run.temp) for run in runs] == [("tt", 1.32, -40), ("tt", 1.2, 25), ("tt", 1.08, 125)]
    assert len({run.name for run in runs}) == len(runs)


def test_one_extraction_per_temperature(monkeypatch, tmp_path):
    calls = []

    def fake_extract(kit, corner, run_dir):
        calls.append(corner)
        return [hand_made(corner.temp, 0.4)]

    monkeypatch.setattr(devices, "extract", fake_extract)
    corners = [Corner("a", "tt", 1.2, 25), Corner("b", "tt", 0.3, 25), Corner("c", "tt", 1.0, 125)]
    records = devices.extract_temperatures(None, corners, tmp_path)
    assert [(corner.vdd, corner.temp) for corner in calls] == [(1.2, 25), (1.0, 125)]
    assert [record["temp"] for record in records] == [25, 125]


def test_no_corners_fails(tmp_path):
    with pytest.raises(DeviceError, match="no corners"):
        devices.temperature_corners([])
    with pytest.raises(DeviceError, match="no corners"):
        devices.lowest_supply_below_threshold(HOT_AND_COLD, [])

    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "models"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["sg13g2_inv_1"]\n')
    with pytest.raises(DeviceError, match="no corners"):
        devices.read_limit_corners(limits)


def test_thresholds_command_without_corners(tmp_path, capsys):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "models"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(SystemExit) as stop:
        cli.main(["thresholds", "--limits", str(limits), "--run-dir", str(tmp_path / "run"),
                  "--out", str(tmp_path / "thresholds.md")])
    assert stop.value.code == 1
    assert "no corners" in capsys.readouterr().err
    assert not (tmp_path / "thresholds.md").exists()


# Lowest supply across temperatures

@pytest.mark.parametrize("records", [HOT_AND_COLD, HOT_AND_COLD[::-1]], ids=["cold_first", "hot_first"])
@pytest.mark.parametrize("lowest_temp, other_temp, passes", [(125, -40, False), (-40, 125, True)],
                         ids=["lower_threshold_at_lowest_supply", "lower_threshold_elsewhere"])
def test_lowest_supply_temperature_decides(records, lowest_temp, other_temp, passes):
    corners = [Corner("nominal", "tt", 1.2, other_temp), Corner("lowest", "tt", 0.45, lowest_temp)]
    if passes:
        assert devices.lowest_supply_below_threshold(records, corners) == [corners[1]]
    else:
        with pytest.raises(DeviceError, match=r"0\.45 V \(lowest\).*sg13_lv_pmos.*125 C, 0\.3600 V"):
            devices.lowest_supply_below_threshold(records, corners)


@pytest.mark.parametrize("offset, passes", [(-1 * MV, True), (1 * MV, False)], ids=["below", "above"])
def test_lowest_supply_one_millivolt_from_threshold(offset, passes):
    corners = [Corner("nominal", "tt", 1.2, -40), Corner("lowest", "tt", 0.36 + offset, 125)]
    if passes:
        devices.lowest_supply_below_threshold(HOT_AND_COLD, corners)
    else:
        with pytest.raises(DeviceError, match="is not below"):
            devices.lowest_supply_below_threshold(HOT_AND_COLD, corners)


def test_tied_lowest_supplies_are_each_checked():
    corners = [Corner("cold", "tt", 0.45, -40), Corner("hot", "tt", 0.45, 125)]
    with pytest.raises(DeviceError, match="125 C"):
        devices.lowest_supply_below_threshold(HOT_AND_COLD, corners)


@pytest.mark.parametrize("lowest_temp, other_temp", [(25, 125), (125, 25)])
def test_temperature_without_records_fails(lowest_temp, other_temp):
    corners = [Corner("nominal", "tt", 1.2, other_temp), Corner("lowest", "tt", 0.3, lowest_temp)]
    with pytest.raises(DeviceError, match="no thresholds at 25 C"):
        devices.lowest_supply_below_threshold(HOT_AND_COLD, corners)


@pytest.mark.parametrize("change", [
    {"temp": None}, {"vt_cc": "0.38"}, {"vt_cc": float("nan")}, {"vds": True}, {"model": "sg13_lv_nmoz"},
], ids=["no_temp", "text", "nan", "bool", "model"])
def test_garbled_record_fails(change):
    record = hand_made(125, 0.38)
    for key, value in change.items():
        if value is None:
            del record[key]
        else:
            record[key] = value
    corners = [Corner("nominal", "tt", 1.2, -40), Corner("lowest", "tt", 0.3, 125)]
    with pytest.raises(DeviceError, match="threshold record"):
        devices.lowest_supply_below_threshold(HOT_AND_COLD + [record], corners)


# Wrong model name

def test_wrong_model_fails(kit, nominal, run_dir):
    deck = run_dir / "wrong_model.sp"
    deck.write_text(devices.render_idvg_deck(nominal, [Size("sg13_lv_nmoz", 740e-9, 130e-9, 1)], "wrong_model.raw"))
    with pytest.raises(SimulationError):
        run_deck(kit, deck)
