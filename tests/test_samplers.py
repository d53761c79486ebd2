import json
import math
import tomllib

import numpy as np
import pytest

from mutad.devices import Size
from mutad.variation import VariationError
from mutad.variation.params import PARAMETERS, read_parameters
from mutad.variation.samplers import (BOUND, Transistor, cell_transistors, check_bound, draw_shifts, rtn_draws,
                                      sample_cell, sample_shifts, wid_sigmas)

MV = 1e-3
DRAWS = 10_000
NMOS = Size("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1)
PMOS = Size("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1)


@pytest.fixture(scope="module")
def params():
    return read_parameters()


# Spread against a literal

def test_spread_against_literal(cases):
    """The expected spread is a literal of the case file, never a figure of the product's reader. The draws
    skip the shift bound, so that this comparison is what sees a wrong unit."""
    params = read_parameters(cases / "variation_spread.toml")
    expected = tomllib.loads((cases / "variation_spread_expected.toml").read_text())
    transistors = [Transistor("XN0", NMOS)]
    shifts = draw_shifts(params, transistors, wid_sigmas(params, transistors, None, 25.0), DRAWS, 20261220,
                           "spread test")[:, 0]
    spread, mean = float(np.std(shifts, ddof=1)), float(np.mean(shifts))

    # About four standard errors of each figure at 10,000 draws
    assert abs(spread / expected["sigma_V"] - 1) <= 0.03, \
        f"spread {spread:.6g} V against the literal {expected['sigma_V']} V"
    assert abs(mean - expected["mean_V"]) <= 4 * expected["sigma_V"] / math.sqrt(DRAWS), \
        f"mean {mean:.6g} V against the literal {expected['mean_V']} V"


# Shift bound

@pytest.mark.parametrize("value", [BOUND * 1.0001, -BOUND * 1.0001, math.nan, math.inf])
def test_shift_just_past_the_bound_fails(value):
    shifts = np.zeros((3, 2))
    shifts[2, 1] = value
    with pytest.raises(VariationError, match=r"shift bound: sg13g2_nor3_1 typ_1p20V_25C A__B0_C0 XP0 .* draw 2"):
        check_bound(shifts, [Transistor("XN0", NMOS), Transistor("XP0", PMOS)], "sg13g2_nor3_1 typ_1p20V_25C A__B0_C0")


def test_shift_just_inside_the_bound_passes():
    check_bound(np.array([[BOUND * 0.9999, -BOUND * 0.9999]]), [Transistor("XN0", NMOS), Transistor("XP0", PMOS)], "inside")


def test_first_of_two_misses_is_named():
    shifts = np.zeros((4, 2))
    shifts[1, 1], shifts[3, 0] = 0.5, -0.5
    with pytest.raises(VariationError, match="XP0 .* draw 1"):
        check_bound(shifts, [Transistor("XN0", NMOS), Transistor("XP0", PMOS)], "order")


# Draws

def test_draws_follow_the_seed(params):
    transistors = [Transistor("XN0", NMOS), Transistor("XP0", PMOS)]
    sigmas = np.array([12.8 * MV, 5.8 * MV])
    first = sample_shifts(params, transistors, sigmas, 50, 7, "seed")
    assert first.shape == (50, 2)
    assert np.array_equal(first, sample_shifts(params, transistors, sigmas, 50, 7, "seed"))
    assert not np.array_equal(first, sample_shifts(params, transistors, sigmas, 50, 8, "seed"))


def test_columns_take_their_own_sigma(params):
    transistors = [Transistor("XN0", NMOS), Transistor("XP0", PMOS)]
    shifts = sample_shifts(params, transistors, np.array([12.0 * MV, 3.0 * MV]), DRAWS, 3, "columns")
    spreads = np.std(shifts, axis=0)
    assert spreads[0] == pytest.approx(math.hypot(12.0, 1.44) * MV, rel=0.03)
    assert spreads[1] == pytest.approx(math.hypot(3.0, 1.44) * MV, rel=0.03)


def test_trap_counts_follow_poisson(params):
    alone = rtn_draws(np.random.default_rng(5), params, [Transistor("XN0", NMOS)], DRAWS, "traps")[:, 0]
    traps = params.traps["sg13_lv_nmos"]
    share = np.mean(alone == 0)
    assert abs(share - math.exp(-traps.count)) <= 4 * math.sqrt(share * (1 - share) / DRAWS)
    assert np.all(alone >= 0)


@pytest.mark.parametrize("sigmas", [[0.01], [0.01, -0.01], [0.01, math.nan], [0.01, 0.0]])
def test_bad_sigmas_fail(params, sigmas):
    with pytest.raises(VariationError, match="WID sigmas"):
        sample_shifts(params, [Transistor("XN0", NMOS), Transistor("XP0", PMOS)], np.array(sigmas), 5, 1, "sigmas")


def test_unknown_rtn_source_fails(params):
    with pytest.raises(VariationError, match="RTN source 'normal'"):
        rtn_draws(np.random.default_rng(1), params, [Transistor("XN0", NMOS)], 5, "normal")


# WID sigma per transistor

def test_kit_sigmas_by_size(params):
    transistors = [Transistor("XN0", NMOS), Transistor("XP0", PMOS)]
    predicted = {("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1, 25.0): 12.9 * MV, ("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1, 25.0): 5.8 * MV}
    assert list(wid_sigmas(params, transistors, predicted, 25.0)) == [12.9 * MV, 5.8 * MV]
    with pytest.raises(VariationError, match="no predicted WID sigma for sg13_lv_pmos"):
        wid_sigmas(params, transistors, {key: value for key, value in predicted.items() if "pmos" not in key[0]}, 25.0)
    with pytest.raises(VariationError, match="no predicted WID sigma"):
        wid_sigmas(params, transistors, predicted, 125.0)
    with pytest.raises(VariationError, match="no predicted sigmas were given"):
        wid_sigmas(params, transistors, None, 25.0)


def test_cell_vectors(kit, params, tmp_path):
    transistors = cell_transistors(kit, "sg13g2_nor3_1")
    assert sorted(transistor.name for transistor in transistors) == ["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"]
    rows = [{"model": transistor.model, "w": transistor.size.w, "l": transistor.size.l, "ng": transistor.size.ng,
             "temp": 25.0, "predicted": 10 * MV} for transistor in transistors]
    path = tmp_path / "wid.json"
    path.write_text(json.dumps({"rows": rows}))
    record = sample_cell(kit, params, "sg13g2_nor3_1", [25.0], path, "A__B0_C0")
    found = record["temps"]["25"]
    assert np.asarray(found["vectors"]).shape == (params.vectors, 6)
    assert {entry["sigma"] for entry in found["transistors"]} == {10 * MV}
    # The whole library's count, given on the command line
    more = sample_cell(kit, params, "sg13g2_nor3_1", [25.0], path, "A__B0_C0", 200)
    assert np.asarray(more["temps"]["25"]["vectors"]).shape == (200, 6)
    with pytest.raises(VariationError, match="0 draws asked for"):
        sample_cell(kit, params, "sg13g2_nor3_1", [25.0], path, "A__B0_C0", 0)
    with pytest.raises(VariationError, match="no predicted WID sigma .* at 125 C"):
        sample_cell(kit, params, "sg13g2_nor3_1", [25.0, 125.0], path, "A__B0_C0")


def test_garbled_wid_record_fails(kit, params, tmp_path):
    path = tmp_path / "wid.json"
    path.write_text("{\"rows\": [{\"model\": 1}]")
    with pytest.raises(VariationError, match="cannot read the WID sigmas"):
        sample_cell(kit, params, "sg13g2_inv_1", [25.0], path, "garbled")
