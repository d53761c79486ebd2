import math
import re

import pytest

from mutad.variation import VariationError
from mutad.variation.params import PARAMETERS, read_parameters

MV = 1e-3
TEXT = PARAMETERS.read_text()


def written(tmp_path, text):
    path = tmp_path / "variation.toml"
    path.write_text(text)
    return path


def edited(tmp_path, old, new, count=1):
    assert old in TEXT
    return written(tmp_path, TEXT.replace(old, new, count))


# The committed file

def test_units_converted_once():
    params = read_parameters()
    nmos, pmos = params.wid["sg13_lv_nmos"], params.wid["sg13_lv_pmos"]
    assert nmos.avt == pytest.approx(3.9e-3 * 1e-6)
    assert pmos.avt == pytest.approx(2.2e-3 * 1e-6)
    assert nmos.mobility == pytest.approx(0.005 * 1e-6)
    assert nmos.length == pytest.approx(2e-9) and nmos.width == pytest.approx(4e-9)
    assert nmos.sigma == pytest.approx(15 * MV)
    assert params.lognormal["sg13_lv_nmos"].mu == pytest.approx(math.log(math.exp(-0.15) * MV))
    assert params.lognormal["sg13_lv_nmos"].sigma == pytest.approx(0.90)
    assert params.traps["sg13_lv_pmos"].amplitude == pytest.approx(0.967 * MV)
    assert params.reference_area == pytest.approx(140e-9 * 60e-9)
    assert (params.stages, params.counts, params.quantile) == (10, (1, 10, 100, 1000, 10000), 0.997)


def test_unscaled_by_default():
    params = read_parameters()
    assert not params.scale_with_area
    assert params.rtn_lognormal("sg13_lv_nmos", 1e-12) == params.lognormal["sg13_lv_nmos"]
    assert params.rtn_traps("sg13_lv_nmos", 1e-12) == params.traps["sg13_lv_nmos"]


@pytest.mark.parametrize("ratio", [0.5, 11.0])
def test_area_scaling_both_ways(tmp_path, ratio):
    params = read_parameters(edited(tmp_path, "scale_with_area = false", "scale_with_area = true"))
    gate = ratio * params.reference_area
    base, traps = params.lognormal["sg13_lv_pmos"], params.traps["sg13_lv_pmos"]
    assert params.rtn_lognormal("sg13_lv_pmos", gate).mu == pytest.approx(base.mu - math.log(ratio))
    assert params.rtn_traps("sg13_lv_pmos", gate).count == pytest.approx(traps.count * ratio)
    assert params.rtn_traps("sg13_lv_pmos", gate).amplitude == pytest.approx(traps.amplitude / ratio)


# Garbled files

@pytest.mark.parametrize("old, new, message", [
    ("sigma_mV = 15.0\n", "", "lacks sigma_mV"),
    ("sigma_mV = 15.0", "sigma_V = 0.015", "has sigma_V where sigma_mV is expected: wrong unit"),
    ("mu_ln_mV = -0.15", "mu_ln_V = -7.06", "wrong unit"),
    ("sigma_ln = 0.90", "sigma_ln_mV = 0.90", "wrong unit"),
    ("length_nm = 2.0", "length_nm = 2.0\nspread_mV = 3.0", "unknown key spread_mV"),
    ("avt_mV_um = 3.9", "avt_mV_um = nan", "not a finite number"),
    ("amplitude_mV = 0.967", "amplitude_mV = inf", "not a finite number"),
    ("sigma_mV = 15.0", "sigma_mV = \"15\"", "not a finite number"),
    ("sigma_mV = 15.0", "sigma_mV = 0.0", "must be above 0"),
    ('source = "kit"', 'source = "nokit"', "not one of kit, fixed"),
    ('source = "lognormal"', 'source = "normal"', "not one of lognormal, traps"),
    ("scale_with_area = false", "scale_with_area = 0", "not true or false"),
    ("counts = [1, 10, 100, 1000, 10000]", "counts = [1, 100, 10]", "do not rise"),
    ("counts = [1, 10, 100, 1000, 10000]", "counts = [0, 10]", "whole numbers of at least 1"),
    ("stages = 10", "stages = 0", "stages = 0 is not a whole number of at least 1"),
    ("quantile = 0.997", "quantile = 1.0", "must be below 1"),
    ("quantile = 0.997", "quantile = 0.0", "must be above 0"),
    ("check_draws = 10000", "check_draws = 999", "check_draws = 999 is not a whole number of at least 1000"),
    ("[rtn.traps.sg13_lv_pmos]\ntraps = 1.2\namplitude_mV = 0.967\n", "", "lacks sg13_lv_pmos"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(VariationError, match=re.escape(message)):
        read_parameters(edited(tmp_path, old, new))


def test_limits_just_inside_pass(tmp_path):
    text = TEXT.replace("quantile = 0.997", "quantile = 0.999999").replace("check_draws = 10000", "check_draws = 1000")
    params = read_parameters(written(tmp_path, text))
    assert params.quantile == 0.999999 and params.check_draws == 1000


def test_unknown_table_fails(tmp_path):
    with pytest.raises(VariationError, match=r"\[\] has unknown key extra"):
        read_parameters(written(tmp_path, TEXT + "\n[extra]\nvalue = 1\n"))


def test_missing_and_broken_files_fail(tmp_path):
    with pytest.raises(VariationError, match="cannot read the variation parameters"):
        read_parameters(tmp_path / "none.toml")
    with pytest.raises(VariationError, match="not valid TOML"):
        read_parameters(written(tmp_path, TEXT.replace("stages = 10", "stages = ")))
