from pathlib import Path

import pytest

from mutad.devices import Size
from mutad.variation import VariationError, samplercheck
from mutad.variation.params import read_parameters

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def fixed():
    return read_parameters(CASES / "variation_spread.toml")


def test_arcs_group_by_cell():
    assert samplercheck.arc_cells(["sg13g2_nor3_1/A__B0_C0", "sg13g2_inv_1", "sg13g2_nor3_1/B__A0_C0"]) == {
        "sg13g2_nor3_1": ["A__B0_C0", "B__A0_C0"], "sg13g2_inv_1": []}


@pytest.mark.parametrize("arcs", [[], ["/A"]])
def test_garbled_arcs_fail(arcs):
    with pytest.raises(VariationError):
        samplercheck.arc_cells(arcs)


def test_classes_name_their_arcs(kit):
    # inv_1 and nand2_1 share their two sizes, and nor3_1 adds its nMOS
    classes = samplercheck.device_classes(kit, ["sg13g2_inv_1/A", "sg13g2_nand2_1/A__B1", "sg13g2_nor3_1"])
    both = ["sg13g2_inv_1/A", "sg13g2_nand2_1/A__B1"]
    assert classes[Size("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1)] == both
    assert classes[Size("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1)] == both + ["sg13g2_nor3_1"]
    assert classes[Size("sg13_lv_nmos", 0.77e-6, 0.13e-6, 1)] == ["sg13g2_nor3_1"] and len(classes) == 3


@pytest.fixture(scope="module")
def record(kit, fixed):
    return samplercheck.check(kit, fixed, ["sg13g2_inv_1/A"], None, 25.0)


def test_inverter_classes_pass(record):
    assert record["passed"], record["misses"]
    assert record["eq11"]["passed"]
    assert [row["arcs"] for row in record["classes"]] == [["sg13g2_inv_1/A"], ["sg13g2_inv_1/A"]]
    for row in record["classes"]:
        assert set(row["sources"]) == {"lognormal", "traps"}
        assert row["sources"]["lognormal"]["sum"]["count"] == 10_000
        assert len(row["sources"]["lognormal"]["qq"]) == len(samplercheck.QQ_PROBABILITIES)


def test_a_spread_ten_percent_wide_is_named(kit, fixed, monkeypatch):
    drawn = samplercheck.sample_shifts
    monkeypatch.setattr(samplercheck, "sample_shifts", lambda *args, **kwargs: 1.1 * drawn(*args, **kwargs))
    found = samplercheck.check(kit, fixed, ["sg13g2_inv_1/A"], None, 25.0)
    assert not found["passed"]
    assert any(miss.startswith("sampler miss: sg13g2_inv_1/A: sg13_lv_nmos w=0.74u") and "variance" in miss
               for miss in found["misses"])


def test_kit_source_needs_its_record(kit):
    with pytest.raises(VariationError, match="no predicted sigmas were given"):
        samplercheck.check(kit, read_parameters(), ["sg13g2_inv_1/A"], None, 25.0)
