import json
import math
import re

import numpy as np
import pytest

from mutad import bench, cells, characterise, rawfile, tables
from mutad.ngspice import run_deck
from mutad.variation import VariationError, handcheck, sensitivity
from mutad.variation import report as variation_report
from mutad.variation.sensitivity import Run, Target

SIGNS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
INVERTER_DEVICES = [("XN0", "sg13_lv_nmos"), ("XP0", "sg13_lv_pmos")]


@pytest.fixture(scope="module")
def inverter(kit):
    netlist = cells.parse_subckt(kit.subckt("sg13g2_inv_1"))
    cell = cells.Cell("sg13g2_inv_1", ["A"], "Y", "!A", {(0,): 1, (1,): 0}, netlist)
    cell.states = [cells.State("A", "negative_unate", {})]
    return cell


# Places, edges and vectors

def test_subset_places():
    assert sensitivity.subset_places(7) == [0, 3, 6]
    assert sensitivity.subset_places(3) == [0, 1, 2]
    with pytest.raises(VariationError, match="no 3 by 3"):
        sensitivity.subset_places(2)


def test_input_edge():
    inverting = cells.State("A", "negative_unate", {})
    following = cells.State("A", "positive_unate", {})
    assert (sensitivity.input_edge(inverting, "rise"), sensitivity.input_edge(inverting, "fall")) == (1, 0)
    assert (sensitivity.input_edge(following, "rise"), sensitivity.input_edge(following, "fall")) == (0, 1)
    with pytest.raises(VariationError, match="sense"):
        sensitivity.input_edge(cells.State("A", "non_unate", {}), "rise")


def test_slowdown_takes_the_largest_raise():
    thermal = 8.617333262e-5 * 298.15
    assert sensitivity.slowdown({}, 25.0) == 1.0
    assert sensitivity.slowdown({"XN0": -0.05}, 25.0) == 1.0
    assert sensitivity.slowdown({"XN0": 0.01, "XP0": 0.05}, 25.0) == pytest.approx(math.exp(0.05 / thermal))
    assert sensitivity.slowdown({"XN0": 0.05, "XP0": 0.01}, 25.0) == pytest.approx(math.exp(0.05 / thermal))


def test_vectors_move_one_device_at_a_time():
    found = sensitivity.vectors(INVERTER_DEVICES)
    assert found == [{}, {"XN0": 0.01}, {"XN0": -0.01}, {"XP0": 0.01}, {"XP0": -0.01}]


def test_alters_only_where_the_vector_changes(inverter, kit, nominal, header, drive):
    point = bench.make_point(inverter.states[0], 50e-12, 15e-15, nominal, header.slew_band, drive=drive)
    target = Target("A", "chain", "fall", 50e-12, 15e-15)
    runs = [Run(target, vector, point, 0) for vector in ({}, {"XN0": 0.01}, {"XN0": -0.01}, {"XP0": 0.01})]
    sensitivity.with_alters(runs, inverter, INVERTER_DEVICES, SIGNS)
    delvto = [[line for line in run.alters if "delvto" in line] for run in runs]
    assert delvto[0] == []
    assert delvto[1] == ["alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = 1.000000e-02"]
    assert delvto[2] == ["alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = -1.000000e-02"]
    assert delvto[3] == ["alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = 0.000000e+00",
                         "alter @n.xdut.xp0.nsg13_lv_pmos[delvto] = 1.000000e-02"]
    with pytest.raises(VariationError, match="unknown devices"):
        sensitivity.with_alters([Run(target, {"XN9": 0.01}, point, 0)], inverter, INVERTER_DEVICES, SIGNS)


# Central differences and the subset's interpolation

def test_central_difference():
    found = {"XN0": {"plus": 72.0e-12, "minus": 70.0e-12}, "XP0": {"plus": 71.0e-12, "minus": 71.1e-12}}
    k = sensitivity.central_differences(found, INVERTER_DEVICES)
    assert k["XN0"] == pytest.approx(100e-12)
    assert k["XP0"] == pytest.approx(-5e-12)


def subset_table():
    """k that is bilinear in log slew and log load, so lookup is exact; all corners differ."""
    slews, loads = [20e-12, 300e-12, 2.5e-9], [1e-15, 65e-15, 300e-15]

    def k(slew, load):
        x, y = math.log(slew / 1e-12), math.log(load / 1e-15)
        return 1e-10 * (1 + 0.7 * x + 0.3 * y + 0.11 * x * y)

    subset = {(i, j): k(slew, load) for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    return slews, loads, subset, k


@pytest.mark.parametrize("slew, load", [(51e-12, 15e-15), (1.1e-9, 200e-15), (2.4e-9, 290e-15), (25e-12, 1.2e-15)])
def test_interpolation_off_the_grid(slew, load):
    slews, loads, subset, k = subset_table()
    assert len({round(value, 20) for value in subset.values()}) == 9
    assert sensitivity.interpolated(subset, slews, loads, slew, load) == pytest.approx(k(slew, load), rel=1e-9)


@pytest.mark.parametrize("slew, load", [(51e-12, 15e-15), (1.1e-9, 200e-15), (2.4e-9, 290e-15)])
def test_linear_interpolation_off_the_grid(slew, load):
    slews, loads = [20e-12, 300e-12, 2.5e-9], [1e-15, 65e-15, 300e-15]

    def k(slew, load):
        return 1e-10 + 3e2 * slew + 2e3 * load + 7e13 * slew * load

    subset = {(i, j): k(s, c) for i, s in enumerate(slews) for j, c in enumerate(loads)}
    assert len(set(subset.values())) == 9
    found = sensitivity.interpolated(subset, slews, loads, slew, load, logarithmic=False)
    assert found == pytest.approx(k(slew, load), rel=1e-9)


def test_interpolation_outside_the_subset_fails():
    slews, loads, subset, _ = subset_table()
    with pytest.raises(tables.TableError):
        sensitivity.interpolated(subset, slews, loads, 3e-9, 15e-15)


# Sign rule at the chain point

@pytest.mark.parametrize("chain_k, subset_k, misses, exceptions", [
    ({"XN0": -1e-15, "XP0": 1e-12}, {"XN0": 1e-12, "XP0": 1e-12}, 1, 0),
    ({"XN0": 1e-15, "XP0": -1e-12}, {"XN0": 1e-12, "XP0": -1e-12}, 0, 0),
    ({"XN0": 1e-15, "XP0": 1e-12}, {"XN0": -1e-15, "XP0": 1e-12}, 0, 1),
    ({"XN0": 0.0, "XP0": 1e-12}, {"XN0": -1e-15, "XP0": 1e-12}, 1, 1),
])
def test_sign_rule_gates_the_chain_point(chain_k, subset_k, misses, exceptions):
    figures = {"chain": {"k": chain_k}, "slew2_load0": {"k": subset_k}}
    found = sensitivity.judge_signs(figures, ["XN0"])
    assert (len(found[0]), len(found[1])) == (misses, exceptions)
    if misses:
        assert found[0][0].startswith("chain: XN0")
    with pytest.raises(VariationError, match="chain point"):
        sensitivity.judge_signs({"slew2_load0": {"k": subset_k}}, ["XN0"])


# Raw files

@pytest.mark.parametrize("content, message", [(None, "cannot read the shifted runs"),
                                              (b"Title: garbled\nNo. Variables: x\n", "cannot read the shifted runs"),
                                              (b"", "cannot read the shifted runs")])
def test_missing_or_garbled_raw_file_fails(inverter, nominal, header, drive, run_dir, limits, monkeypatch, kit, content,
                                           message):
    point = bench.make_point(inverter.states[0], 50e-12, 15e-15, nominal, header.slew_band, drive=drive)
    runs = [Run(Target("A", "chain", "fall", 50e-12, 15e-15), {}, point, 0)]

    def fake_run(kit, deck, aborts_checked):
        if content is not None:
            deck.with_suffix(".raw").write_bytes(content)
        return type("Run", (), {"model_loads": 1})

    monkeypatch.setattr(sensitivity, "run_deck", fake_run)
    with pytest.raises(VariationError, match=message):
        sensitivity.simulate(kit, nominal, inverter, runs, INVERTER_DEVICES, SIGNS, run_dir, "shifted", limits)


# k against a second simulation

SECOND_DECK = """* inv_1 fall with .meas
.lib cornerMOSlv.lib {section}
.include {spice}
.temp {temp}
.option reltol={reltol}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL({wave})
Cload Y 0 {load:.6e}
Xdut Y A VDD VSS sg13g2_inv_1
.control
set num_threads=1
{runs}
quit
.endc
.end
"""


def test_k_against_meas(inverter, kit, nominal, header, limits, drive, tmp_path):
    slew, load = 66.87e-12, 15e-15
    state = inverter.states[0]
    point = bench.make_point(state, slew, load, nominal, header.slew_band, drive=drive)
    target = Target("A", "chain", "fall", slew, load)
    runs = [Run(target, vector, point, 0) for vector in ({}, {"XN0": 0.01}, {"XN0": -0.01})]
    found, loads = sensitivity.simulate(kit, nominal, inverter, runs, INVERTER_DEVICES, SIGNS, tmp_path / "ours",
                                        "shifted", limits)
    assert loads == 1
    ours = (found[1].delay - found[2].delay) / 0.02

    # Same input edge, own deck, delvto set directly and ngspice's .meas as the timer
    half = nominal.vdd / 2
    blocks = []
    for name, value in (("d0", 0.0), ("dp", 0.01), ("dm", -0.01)):
        blocks.append(f"alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = {value}\n"
                      f"tran {point.tmax[0]:.4e} {point.tsim(0):.6e} 0 {point.tmax[0]:.4e}\n"
                      f"meas tran {name} trig v(a) val={half} rise=1 targ v(y) val={half} fall=1\n"
                      f"print {name}\ndestroy all")
    second = tmp_path / "second"
    second.mkdir()
    deck = second / "meas.sp"
    deck.write_text(SECOND_DECK.format(section=nominal.model_section, spice=kit.cell_spice.name, temp=nominal.temp,
                                       reltol=bench.RELTOL, vdd=nominal.vdd, wave=point.wave(0), load=load,
                                       runs="\n".join(blocks)))
    log = run_deck(kit, deck).log.read_text()
    measured = {name: float(value) for name, value in re.findall(r"^(d[0pm])\s*=\s*([-+0-9.eE]+)", log, re.M)}
    assert set(measured) == {"d0", "dp", "dm"}
    assert found[0].delay == pytest.approx(measured["d0"], rel=2e-3)
    assert ours == pytest.approx((measured["dp"] - measured["dm"]) / 0.02, rel=0.02)
    assert ours > 0


# Hand check

def test_hand_estimate_by_hand():
    # ramp 100 ps; ramp part 100 (1/2 - (2/3)/3) = 27.78 ps; share 52.22 ps;
    # k = 100 / (3 * 1.2) + 2 * 52.22 / 0.8 = 27.78 + 130.56 = 158.33 ps/V
    found = handcheck.estimate(158.33e-12, 80e-12, 60e-12, 0.6, 1.2, 0.4, 2.0)
    assert found["ramp_part"] == pytest.approx(27.78e-12, rel=1e-3)
    assert found["hand"] == pytest.approx(158.33e-12, rel=1e-4)
    assert found["passed"]


@pytest.mark.parametrize("ratio, passed", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False),
                                           (2.0, False), (0.5, False), (-1.0, False)])
def test_hand_check_limit(ratio, passed):
    hand = handcheck.estimate(1.0, 80e-12, 60e-12, 0.6, 1.2, 0.4, 2.0)["hand"]
    assert handcheck.estimate(ratio * hand, 80e-12, 60e-12, 0.6, 1.2, 0.4, 2.0)["passed"] is passed


@pytest.mark.parametrize("vt, alpha", [(1.2, 2.0), (1.3, 2.0), (0.4, 0.0), (float("nan"), 2.0)])
def test_hand_check_garbled_fit(vt, alpha):
    with pytest.raises(VariationError):
        handcheck.estimate(1e-10, 80e-12, 60e-12, 0.6, 1.2, vt, alpha)


# Report

def record(corner, vdd, k_on, k_off, difference, misses=()):
    points = {"chain": {"slew": 5e-11, "load": 1.5e-14, "delay": 7e-11, "transition": 8e-11,
                        "k": {"XN0": k_on, "XP0": k_off}, "plus": {}, "minus": {}}}
    edge = {"conducting": ["XN0"], "points": points, "relative_k": {"XN0": k_on / 7e-11, "XP0": k_off / 7e-11},
            "interpolation": {"XN0": {"direct": k_on, "interpolated": k_on, "difference_pct": difference,
                                      "linear": k_on, "linear_difference_pct": -difference / 2},
                              "XP0": {"direct": k_off, "interpolated": k_off, "difference_pct": 0.0,
                                      "linear": k_off, "linear_difference_pct": 0.0}},
            "sign_misses": list(misses), "subset_exceptions": []}
    chain = {"sense": "negative_unate", "load": 1.5e-14, "slews": {"rise": 6e-11, "fall": 5e-11},
             "delays": {"rise": 7e-11, "fall": 7e-11}, "transitions": {"rise": 5e-11, "fall": 6e-11}}
    return {"cell": "sg13g2_inv_1", "corner": corner, "vdd": vdd, "temp": 25.0,
            "states": {"A": {"pin": "A", "sense": "negative_unate", "side": {}, "chain": chain,
                             "edges": {"rise": edge, "fall": edge}}},
            "large": [], "runs": 20, "retries": 0, "model_loads": {"main": 1, "retry": 0},
            "cpu_seconds": {"python": 0.1, "ngspice": 1.0}, "passed": not misses, "sign_misses": list(misses)}


MODELS = {"sg13g2_inv_1": dict(INVERTER_DEVICES), "sg13g2_nand2_1": dict(INVERTER_DEVICES)}


def test_report_picks_the_worst_in_both_orders():
    first = record("typ_1p20V_25C", 1.2, 1e-10, -2e-12, 12.0)
    second = record("typ_1p20V_25C", 1.2, 3e-10, -9e-12, -40.0)
    second["cell"] = "sg13g2_nand2_1"
    for records in ([first, second], [second, first]):
        lines = variation_report.interpolation_table(records)
        assert "| -40.0 | sg13g2_nand2_1 A rise XN0 |" in lines[-1]
        assert lines[-1].endswith("| +20.0 |")
        relative = variation_report.relative_table(records, MODELS)
        assert relative[2].startswith("| 1.20 | cell_rise | nMOS | 2 | ")
        assert f"| {1e-10 / 7e-11:.3g} | {3e-10 / 7e-11:.3g} | 0 |" in relative[2]
        assert relative[3].startswith("| 1.20 | cell_rise | pMOS | 0 | - | - | - | 2 | ")
        assert relative[3].endswith(f"| {-9e-12 / 7e-11:.3g} | {-2e-12 / 7e-11:.3g} |")
        text, _ = variation_report.sign_summary(records)
        assert "most negative is -0.009 ps/mV (sg13g2_nand2_1 A" in text[0]


def test_report_counts_sign_misses():
    lines, misses = variation_report.sign_summary([record("typ_1p20V_25C", 1.2, -1e-15, 0.0, 0.0,
                                                          ["typ_1p20V_25C A fall chain: XN0: k -0.001 ps/V"])])
    assert misses == 2
    assert lines[-1] == "- typ_1p20V_25C A fall chain: XN0: k -0.001 ps/V"


def test_report_reader_fails_on_garbled_records(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(record("typ_1p20V_25C", 1.2, 1e-10, 0.0, 0.0)))
    assert variation_report.load_records([good])[0]["cell"] == "sg13g2_inv_1"
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cell\": ")
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"cell": "sg13g2_inv_1"}))
    for path, message in ((tmp_path / "missing.json", "cannot read"), (garbled, "cannot read"), (short, "lacks")):
        with pytest.raises(VariationError, match=message):
            variation_report.load_records([good, path])
    with pytest.raises(VariationError, match="no sensitivity records"):
        variation_report.load_records([])


# Retries

def test_unsettled_runs_are_retried_and_counted(inverter, nominal, header, drive, monkeypatch, kit, run_dir, limits):
    point = bench.make_point(inverter.states[0], 50e-12, 15e-15, nominal, header.slew_band, drive=drive)
    target = Target("A", "chain", "fall", 50e-12, 15e-15)
    runs = [Run(target, vector, point, 0) for vector in ({}, {"XN0": 0.01}, {"XN0": -0.01})]
    windows = []

    def settles_late(kit, corner, cell, items, devices, signs, run_dir, name, limits, measure_with=None):
        windows.append((name, [item.point.settle[0] for item in items]))
        return [object() if item.point.settle[0] > 10 * point.settle[0] or not item.shifts else None
                for item in items], 1

    monkeypatch.setattr(sensitivity, "simulate", settles_late)
    results, loads, retried = sensitivity.run_all(kit, nominal, inverter, runs, INVERTER_DEVICES, SIGNS, run_dir,
                                                  limits)
    assert all(result is not None for result in results)
    assert retried == 4 and loads == {"main": 1, "retry": 2}
    assert [name for name, _ in windows] == ["shifted", "shifted_retry1", "shifted_retry2"]
    assert windows[2][1][0] == pytest.approx(16 * point.settle[0])

    monkeypatch.setattr(sensitivity, "simulate", lambda *args: ([None] * len(args[3]), 1))
    with pytest.raises(VariationError, match="A chain fall nominal and 2 more runs did not settle after 3 retries"):
        sensitivity.run_all(kit, nominal, inverter, runs, INVERTER_DEVICES, SIGNS, run_dir, limits)
