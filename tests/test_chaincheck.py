import dataclasses
import json
import time

import pytest

from mutad import cli, tables
from mutad.cells import State
from mutad.kit import LIMITS_FILE
from mutad.ngspice import cpu_seconds
from mutad.variation import VariationError, chain, chaincheck

PS = 1e-12
FF = 1e-15

# Synthetic tables, linear in slew and load so that lookup is exact
SLEWS = [10 * PS, 400 * PS]
LOADS = [1 * FF, 20 * FF]
LOAD = 5 * FF
INTRINSIC, PER_SLEW, PER_LOAD = 20 * PS, 0.2, 2 * PS / FF
RISE_OVER_FALL = 3


def plane(intrinsic, per_slew, per_load, slews):
    return [[intrinsic + per_slew * slew + per_load * load for load in LOADS] for slew in slews]


def synthetic(sense, slews=SLEWS):
    fall = plane(INTRINSIC, PER_SLEW, PER_LOAD, slews)
    rise = [[RISE_OVER_FALL * value for value in row] for row in fall]
    return {"pin": "A", "sense": sense, "index_1": slews, "index_2": LOADS, "tables": {
        "fall_transition": fall, "rise_transition": rise,
        "cell_fall": plane(30 * PS, 0.3, 4 * PS / FF, slews),
        "cell_rise": plane(50 * PS, 0.4, 6 * PS / FF, slews)}}


def cell_fall(slew):
    return 30 * PS + 0.3 * slew + 4 * PS / FF * LOAD


def cell_rise(slew):
    return 50 * PS + 0.4 * slew + 6 * PS / FF * LOAD


def test_synthetic_table_corners_differ():
    corners = synthetic("negative_unate")["tables"]["fall_transition"]
    assert len({value for row in corners for value in row}) == 4


def test_inverting_chain_solves_both_edges_together():
    # s_r = 3 (k + b s_f) and s_f = k + b s_r, with k the transition's load part
    k = INTRINSIC + PER_LOAD * LOAD
    fall_out = k * (1 + RISE_OVER_FALL * PER_SLEW) / (1 - RISE_OVER_FALL * PER_SLEW ** 2)
    rise_out = RISE_OVER_FALL * (k + PER_SLEW * fall_out)

    point = chain.chain_point(synthetic("negative_unate"), LOAD)

    assert point.transitions["rise"] == pytest.approx(rise_out, rel=1e-6)
    assert point.transitions["fall"] == pytest.approx(fall_out, rel=1e-6)
    assert point.slews["rise"] == pytest.approx(fall_out, rel=1e-6)
    assert point.slews["fall"] == pytest.approx(rise_out, rel=1e-6)
    assert point.delays["rise"] == pytest.approx(cell_rise(fall_out), rel=1e-6)
    assert point.delays["fall"] == pytest.approx(cell_fall(rise_out), rel=1e-6)


def test_positive_chain_solves_each_edge_alone():
    k = INTRINSIC + PER_LOAD * LOAD
    rise_out = RISE_OVER_FALL * k / (1 - RISE_OVER_FALL * PER_SLEW)
    fall_out = k / (1 - PER_SLEW)

    point = chain.chain_point(synthetic("positive_unate"), LOAD)

    assert point.slews["rise"] == pytest.approx(rise_out, rel=1e-6)
    assert point.slews["fall"] == pytest.approx(fall_out, rel=1e-6)
    assert point.delays["rise"] == pytest.approx(cell_rise(rise_out), rel=1e-6)
    assert point.delays["fall"] == pytest.approx(cell_fall(fall_out), rel=1e-6)


def test_fixed_point_below_slew_axis_fails():
    # The inverting fixed point sits near 55 ps, under this axis
    with pytest.raises(VariationError, match="outside the slew axis"):
        chain.chain_point(synthetic("negative_unate", [100 * PS, 400 * PS]), LOAD)


def test_transition_leaving_the_table_fails():
    # At the axis's last slew the rise transition is 150 ps, past the last index
    with pytest.raises(VariationError, match="leaves the table"):
        chain.chain_point(synthetic("negative_unate", [10 * PS, 100 * PS]), LOAD)


# nor3_1 A at 1.20 V, at the chain point of its characterised tables

PIN_CAPACITANCE = 3.69 * FF
NOR3_POINT = {
    "sense": "negative_unate", "load": chain.FANOUT * PIN_CAPACITANCE,
    "slews": {"rise": 87.1 * PS, "fall": 221.8 * PS},
    "delays": {"rise": 225.2 * PS, "fall": 142.9 * PS},
    "transitions": {"rise": 221.8 * PS, "fall": 87.1 * PS},
}
NOR3_STATE = State("A", "negative_unate", {"B": 0, "C": 0})


@pytest.fixture(scope="module")
def nor3_chain(kit, tmp_path_factory):
    corner = kit.corner("typ_1p20V_25C", LIMITS_FILE)
    run_dir = tmp_path_factory.mktemp("chain")
    wall, before = time.perf_counter(), cpu_seconds()["ngspice"]
    record = chaincheck.check_chain(kit, corner, "sg13g2_nor3_1", NOR3_STATE, NOR3_POINT, PIN_CAPACITANCE, run_dir)
    record["spent"] = {"wall": time.perf_counter() - wall, "ngspice": cpu_seconds()["ngspice"] - before}
    plan = chaincheck.plan_chain("sg13g2_nor3_1", NOR3_STATE, NOR3_POINT, PIN_CAPACITANCE, corner,
                                 kit.header().slew_band)
    return record, plan, run_dir / chaincheck.RAW


def test_nor3_chain_middle_stages_match_chain_point(nor3_chain):
    record, _, _ = nor3_chain
    middle = [(row["stage"], row["edge"]) for row in record["rows"] if row["gated"]]
    assert sorted(middle) == sorted((stage, edge) for stage in range(4, 8) for edge in ("rise", "fall"))
    assert record["passed"], chaincheck.format_report(record)


def test_nor3_chain_cpu_is_this_run_alone(nor3_chain):
    record, _, _ = nor3_chain
    assert record["cpu_seconds"] == pytest.approx(record["spent"]["ngspice"], rel=0.01)
    assert 0 < record["cpu_seconds"] <= record["spent"]["wall"]


@pytest.mark.parametrize("damage", ["missing", "truncated", "doubled"])
def test_broken_raw_file_fails(nor3_chain, tmp_path, damage):
    _, plan, raw = nor3_chain
    blob = raw.read_bytes()
    broken = tmp_path / "chain.raw"
    if damage == "truncated":
        broken.write_bytes(blob[:len(blob) // 2])
    elif damage == "doubled":
        broken.write_bytes(blob + blob)
    with pytest.raises(VariationError):
        chaincheck.read_chain(broken, plan)


def test_unsettled_stage_fails(nor3_chain, limits):
    _, plan, raw = nor3_chain
    plots = chaincheck.read_chain(raw, plan)
    with pytest.raises(VariationError, match="not within 2% of its rail"):
        chaincheck.measure_chain(plots, dataclasses.replace(plan, window=plan.window / 10), limits)


# inv_1 A at 1.20 V. On the ramp bench the chain point missed the middle stages' cell_fall by -8.6%;
# the chain point of the driven-edge tables (CI build of the nominal sample, 2026-12-21) meets them
INV_CAPACITANCE = 3.749 * FF
INV_POINT = {
    "sense": "negative_unate", "load": chain.FANOUT * INV_CAPACITANCE,
    "slews": {"rise": 59.56 * PS, "fall": 70.95 * PS},
    "delays": {"rise": 81.27 * PS, "fall": 80.36 * PS},
    "transitions": {"rise": 70.95 * PS, "fall": 59.56 * PS},
}


def test_inv_chain_middle_stages_match_chain_point(kit, tmp_path):
    corner = kit.corner("typ_1p20V_25C", LIMITS_FILE)
    record = chaincheck.check_chain(kit, corner, "sg13g2_inv_1", State("A", "negative_unate", {}), INV_POINT,
                                    INV_CAPACITANCE, tmp_path)
    assert record["passed"], chaincheck.format_report(record)


# The gate and its message, with the ngspice run replaced

def stage_row(stage, edge, chain_delay, ngspice_delay):
    return {"stage": stage, "edge": edge, "gated": 4 <= stage <= 7, "chain_delay": chain_delay,
            "ngspice_delay": ngspice_delay, "error": chain_delay - ngspice_delay,
            "ratio": tables.bound_ratio(chain_delay, ngspice_delay),
            "within": tables.within_bound(chain_delay, ngspice_delay)}


def synthetic_check(state, rows, corner="typ_0p30V_25C", vdd=0.3):
    gated = [row for row in rows if row["gated"]]
    return {"cell": "sg13g2_nor3_1", "state": state, "corner": corner, "vdd": vdd, "rows": rows,
            "worst_ratio": max(row["ratio"] for row in gated), "passed": all(row["within"] for row in gated),
            "cpu_seconds": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_gate_message_names_the_worst_middle_stage_in_either_order(order):
    # Stage 2 misses by more, but it is an outer stage
    rows = [stage_row(2, "fall", 200 * PS, 300 * PS), stage_row(5, "fall", 295.2 * PS, 324.6 * PS),
            stage_row(6, "rise", 390 * PS, 400 * PS)]
    check = synthetic_check("A__B0_C0", rows[::order])

    message = chaincheck.gate_message(check)

    assert message == ("sg13g2_nor3_1 A__B0_C0 at typ_0p30V_25C (0.30 V): stage 5 fall chain point 295.2 ps against "
                       "ngspice 324.6 ps (-9.1%, 1.81 of the bound)")


def chain_result(path, corner="typ_0p30V_25C"):
    states = {key: dict(synthetic("negative_unate"), side=side, rise_capacitance=1e-15, fall_capacitance=1e-15)
              for key, side in (("A__B0_C0", {"B": 0, "C": 0}), ("A__B1_C0", {"B": 1, "C": 0}))}
    path.write_text(json.dumps({"cell": "sg13g2_nor3_1", "corner": corner, "vdd": 0.3, "states": states}))
    return path


def chain_command(tmp_path, result, *gate):
    """The command with an empty pending list of its own, so that no row of the project's list stands."""
    pending = tmp_path / "pending"
    pending.write_text("")
    return ["chain-check", "--corner", "typ_0p30V_25C", "--limits", str(LIMITS_FILE), "--result", str(result),
            "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "chain.json"), "--pending", str(pending), *gate]


@pytest.fixture
def replaced_runs(monkeypatch):
    """The B1 chain just inside the bound at every middle stage, the B0 chain just past it at stage 5."""
    def run_check(kit, corner, result, key, run_dir):
        inside = [stage_row(stage, "fall", 104.99 * PS, 100 * PS) for stage in range(1, 11)]
        if key == "A__B1_C0":
            return synthetic_check(key, inside)
        return synthetic_check(key, inside[:4] + [stage_row(5, "fall", 105.01 * PS, 100 * PS)] + inside[5:])

    monkeypatch.setattr(chaincheck, "run_check", run_check)
    monkeypatch.setattr(chaincheck, "format_report", lambda check: "")


def test_gate_all_fails_with_arc_supply_and_error(tmp_path, replaced_runs, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(chain_command(tmp_path, chain_result(tmp_path / "result.json"), "--gate-all"))

    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert ("sg13g2_nor3_1 A__B0_C0 at typ_0p30V_25C (0.30 V): stage 5 fall chain point 105 ps against ngspice "
            "100 ps (+5.0%, 1.00 of the bound)") in message
    assert "A__B1_C0" not in message
    record = json.loads((tmp_path / "chain.json").read_text())
    assert record["gated"] == ["A__B0_C0", "A__B1_C0"] and record["passed"] is False


def test_gate_just_inside_passes(tmp_path, replaced_runs):
    cli.main(chain_command(tmp_path, chain_result(tmp_path / "result.json"), "--gate", "A__B1_C0"))

    record = json.loads((tmp_path / "chain.json").read_text())
    assert record["gated"] == ["A__B1_C0"] and record["passed"] is True


def test_gated_state_not_checked_fails(tmp_path, replaced_runs, capsys):
    with pytest.raises(SystemExit):
        cli.main(chain_command(tmp_path, chain_result(tmp_path / "result.json"), "--states", "A__B1_C0",
                               "--gate", "A__B0_C0"))
    assert "not among the states checked" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["missing", "garbled", "no states", "short table", "no capacitance", "other corner"])
def test_missing_or_garbled_result_fails(tmp_path, capsys, damage):
    result = chain_result(tmp_path / "result.json", "typ_1p20V_25C" if damage == "other corner" else "typ_0p30V_25C")
    content = json.loads(result.read_text())
    if damage == "missing":
        result.unlink()
    elif damage == "garbled":
        result.write_bytes(result.read_bytes()[:300])
    elif damage == "no states":
        result.write_text(json.dumps({"cell": "sg13g2_nor3_1"}))
    elif damage == "short table":
        content["states"]["A__B0_C0"]["tables"]["rise_transition"].pop()
        result.write_text(json.dumps(content))
    elif damage == "no capacitance":
        del content["states"]["A__B1_C0"]["fall_capacitance"]
        result.write_text(json.dumps(content))

    with pytest.raises(SystemExit) as stop:
        cli.main(chain_command(tmp_path, result, "--gate-all"))

    assert stop.value.code == 1
    assert capsys.readouterr().err.startswith("mutad: ")
    assert not (tmp_path / "run").exists()
