import re
import shutil

import numpy as np
import pytest

from mutad import devices, rawfile
from mutad.devices import DeviceError, Size
from mutad.kit import read_corners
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

def test_nominal_thresholds(kit, records):
    sizes = devices.device_sizes(kit)
    assert len(records) == 2 * len(sizes)
    low = [record for record in records if record["vds"] == devices.LOW_VDS]
    for record in low:
        if record["model"] == "sg13_lv_nmos":
            assert 0.2 < record["vt_cc"] < 0.7
    table = devices.format_table(records)
    assert table.count("\n") == len(records) + 2


def test_lowest_supply_rule(records):
    lowest_vdd = min(corner.vdd for corner in read_corners().values())
    devices.lowest_supply_below_threshold(records, lowest_vdd)

    smallest = min(record["vt_cc"] for record in records if record["vds"] == devices.LOW_VDS)
    devices.lowest_supply_below_threshold(records, smallest - 5 * MV)
    with pytest.raises(DeviceError, match="sg13_lv_"):
        devices.lowest_supply_below_threshold(records, smallest + 5 * MV)


def test_wrong_model_fails(kit, nominal, run_dir):
    deck = run_dir / "wrong_model.sp"
    deck.write_text(devices.render_idvg_deck(nominal, [Size("sg13_lv_nmoz", 740e-9, 130e-9, 1)], "wrong_model.raw"))
    with pytest.raises(SimulationError):
        run_deck(kit, deck)
