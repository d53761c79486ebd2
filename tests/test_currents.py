import math

import numpy as np
import pytest

from mutad import currents, devices, rawfile
from mutad.currents import CurrentFitError

SUPPLIES = [1.2, 1.0, 0.8, 0.6, 0.5, 0.4, 0.3]
RATIO = 0.74 / 0.13
THERMAL = currents.thermal_voltage(25.0)


def sweep_record(top=1.2, step=0.005, ratio=RATIO):
    supply = np.round(np.arange(0, top + step / 2, step), 9)
    current = ratio * currents.ekv(supply, 2.75e-7, 0.427, 2.13, 1.2, THERMAL)
    return {"model": "sg13_lv_nmos", "w": 0.74e-6, "l": 0.13e-6, "ng": 1, "temp": 25.0,
            "vdd": supply.tolist(), "current": current.tolist()}


# Thermal voltage

def test_thermal_voltage_at_room_temperature():
    assert currents.thermal_voltage(25.0) == pytest.approx(0.025693, rel=1e-4)


# Synthetic currents fitted back

def test_alpha_power_fits_back():
    b1, vt, alpha = 9e-5, 0.44, 1.9
    measured = RATIO * currents.alpha_power(SUPPLIES, b1, vt, alpha)
    fit = currents.fit_alpha_power(SUPPLIES[:4], measured[:4], RATIO, 0.46, THERMAL)
    assert fit.params["b"] == pytest.approx(b1, rel=0.01)
    assert fit.params["vt"] == pytest.approx(vt, rel=0.01)
    assert fit.params["alpha"] == pytest.approx(alpha, rel=0.01)
    assert fit.fitted == (1.2, 1.0, 0.8, 0.6)


def test_alpha_power_uses_only_strong_inversion():
    measured = RATIO * currents.ekv(SUPPLIES, 2.8e-7, 0.43, 2.1, 1.2, THERMAL)
    fit = currents.fit_alpha_power(SUPPLIES, measured, RATIO, 0.456, THERMAL)
    assert fit.fitted == (1.2, 1.0, 0.8, 0.6)


def test_weak_inversion_fits_back():
    b2, n, vt = 3.3e-7, 1.37, 0.456
    measured = RATIO * currents.weak_inversion(SUPPLIES, b2, vt, n, THERMAL)
    fit = currents.fit_weak_inversion(SUPPLIES, measured, RATIO, vt, THERMAL)
    assert fit.params["b"] == pytest.approx(b2, rel=0.01)
    assert fit.params["n"] == pytest.approx(n, rel=0.01)
    assert fit.fitted == (0.4, 0.3)


def test_ekv_fits_back():
    b3, vt, alpha, n = 2.75e-7, 0.427, 2.13, 1.2
    measured = RATIO * currents.ekv(SUPPLIES, b3, vt, alpha, n, THERMAL)
    fit = currents.fit_ekv(SUPPLIES, measured, RATIO, 0.456, THERMAL)
    for name, value in (("b", b3), ("vt", vt), ("alpha", alpha), ("n", n)):
        assert fit.params[name] == pytest.approx(value, rel=0.01), name


def test_ekv_limits_are_the_other_two_models():
    # Far above VT eq. 22 tends to eq. 20 with b1 = b3 / (alpha n UT)^alpha, far below to eq. 21
    b3, vt, alpha, n = 2.75e-7, 0.43, 2.0, 1.2
    high = currents.ekv(3.0, b3, vt, alpha, n, THERMAL)
    assert high == pytest.approx(b3 * ((3.0 - vt) / (alpha * n * THERMAL)) ** alpha, rel=0.01)
    low = currents.ekv(0.0, b3, vt, alpha, n, THERMAL)
    assert low == pytest.approx(b3 * math.exp(-vt / (n * THERMAL)), rel=0.01)


def test_weak_inversion_is_tested_at_the_supplies_it_never_saw():
    device = currents.fit_device(sweep_record(), 0.456, SUPPLIES)
    fitted = np.array(device.fits["weak_inversion"].fitted)
    assert fitted.min() == pytest.approx(0.305) and fitted.max() == pytest.approx(0.455)
    assert len(fitted) == 30 and not np.any(np.isclose(fitted, 0.4)) and not np.any(np.isclose(fitted, 0.3))
    assert device.fits["alpha_power"].fitted == (1.2, 1.0, 0.8, 0.6)
    assert len(device.fits["ekv"].fitted) == 7


# Threshold window

@pytest.mark.parametrize("offset, held", [(0.049, False), (0.051, True), (-0.051, True)])
def test_alpha_power_threshold_stays_in_its_window(offset, held):
    true_vt = 0.45
    measured = RATIO * currents.alpha_power(SUPPLIES[:4], 9e-5, true_vt, 1.9)
    fit = currents.fit_alpha_power(SUPPLIES[:4], measured, RATIO, true_vt - offset, THERMAL)
    assert abs(fit.params["vt"] - (true_vt - offset)) <= currents.VT_WINDOW + 1e-12
    assert ("vt" in fit.at_bound) is held


# Below the threshold (DR-7)

def test_supply_below_vt_is_a_miss():
    predicted = currents.alpha_power([0.3, 0.6], 9e-5, 0.45, 1.9)
    assert math.isnan(predicted[0]) and math.isfinite(predicted[1])
    errors = currents.relative_errors(predicted, [2e-8, 1.5e-5])
    assert list(currents.misses(errors)) == [True, errors[1] > 0.05 or errors[1] < -0.05]


@pytest.mark.parametrize("error, miss", [(0.0499, False), (0.0501, True), (-0.0499, False), (-0.0501, True),
                                         (math.inf, True), (-math.inf, True), (math.nan, True)])
def test_miss_bound(error, miss):
    assert bool(currents.misses([error])[0]) is miss


# Records and supplies

def test_current_at_takes_the_sweep_point():
    record = sweep_record()
    assert currents.current_at(record, 0.6) == pytest.approx(RATIO * currents.ekv(0.6, 2.75e-7, 0.427, 2.13, 1.2, THERMAL),
                                                            rel=1e-9)


def test_missing_supply_fails():
    record = sweep_record(top=1.0)
    with pytest.raises(CurrentFitError, match="no on current at 1.2 V"):
        currents.fit_device(record, 0.456, SUPPLIES)


def test_supply_off_the_sweep_points_fails():
    record = sweep_record()
    with pytest.raises(CurrentFitError, match="no on current at 0.6025 V"):
        currents.current_at(record, 0.6025)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("current"), "lacks current"),
    (lambda record: record["current"].__setitem__(100, math.nan), "not finite"),
    (lambda record: record["current"].__setitem__(100, "0.3m"), "not a number"),
    (lambda record: record["current"].pop(), "supplies against"),
    (lambda record: record["vdd"].reverse(), "not ascending"),
])
def test_garbled_record_fails(change, message):
    record = sweep_record()
    change(record)
    with pytest.raises(CurrentFitError, match=message):
        currents.fit_device(record, 0.456, SUPPLIES)


def test_zero_current_at_a_supply_fails():
    record = sweep_record()
    record["current"][120] = 0.0
    with pytest.raises(CurrentFitError, match="not positive"):
        currents.fit_device(record, 0.456, SUPPLIES)


@pytest.mark.parametrize("fitter, supplies, message", [
    (currents.fit_alpha_power, [1.2, 1.0, 0.5, 0.4], "three supplies"),
    (currents.fit_weak_inversion, [1.2, 1.0, 0.4], "two points below"),
    (currents.fit_ekv, [1.2, 0.6, 0.3], "four supplies"),
])
def test_too_few_supplies_fail(fitter, supplies, message):
    measured = RATIO * currents.ekv(supplies, 2.75e-7, 0.427, 2.13, 1.2, THERMAL)
    with pytest.raises(CurrentFitError, match=message):
        fitter(supplies, measured, RATIO, 0.456, THERMAL)


# Second simulation: the Id-Vg deck's last point at full drain bias

def test_on_current_agrees_with_the_idvg_run(kit, nominal, tmp_path):
    on_records = devices.on_currents(kit, nominal, tmp_path)
    devices.extract(kit, nominal, tmp_path)
    plots = rawfile.read_raw(tmp_path / f"idvg_{nominal.name}.raw")
    sizes = devices.device_sizes(kit)
    for name, size, record in zip(devices.deck_names(sizes), sizes, on_records):
        assert (record["model"], record["w"]) == (size.model, size.w)
        full_bias = abs(plots[1][f"i(vd_{name})"][-1])
        assert currents.current_at(record, nominal.vdd) == pytest.approx(full_bias, rel=1e-3), size.label

    inverter = devices.output_size(kit, "sg13g2_inv_1", "sg13_lv_nmos")
    record = on_records[sizes.index(inverter)]
    assert 100e-6 < currents.current_at(record, nominal.vdd) < 1e-3
