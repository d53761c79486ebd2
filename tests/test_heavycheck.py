import dataclasses
import json
import time

import pytest

from mutad import cli
from mutad.cells import State
from mutad.kit import LIMITS_FILE
from mutad.ngspice import cpu_seconds
from mutad.variation import VariationError, chaincheck

PS = 1e-12
FF = 1e-15

# Synthetic planes, so that lookup and its extension past the last load are exact
SLEWS = [10 * PS, 3000 * PS]
LOADS = [1 * FF, 300 * FF]
PIN = 5 * FF
INVERTER = State("A", "negative_unate", {})


def plane(intrinsic, per_slew, per_load, slews, loads, factor=1.0):
    return [[factor * (intrinsic + per_slew * slew + per_load * load) for load in loads] for slew in slews]


def synthetic(slews=SLEWS, loads=LOADS):
    return {"pin": "A", "sense": "negative_unate", "side": {}, "index_1": slews, "index_2": loads, "tables": {
        "fall_transition": plane(20 * PS, 0.2, 2 * PS / FF, slews, loads),
        "rise_transition": plane(20 * PS, 0.2, 2 * PS / FF, slews, loads, factor=3),
        "cell_fall": plane(30 * PS, 0.3, 4 * PS / FF, slews, loads),
        "cell_rise": plane(50 * PS, 0.4, 6 * PS / FF, slews, loads)}}


@pytest.fixture(scope="module")
def nominal_corner(kit):
    return kit.corner("typ_1p20V_25C", LIMITS_FILE)


def plan(corner, record=None, capacitance=PIN, slew_band=0.6):
    return chaincheck.plan_heavy("sg13g2_inv_1", INVERTER, record or synthetic(), capacitance, corner, slew_band)


def test_synthetic_table_corners_differ():
    corners = synthetic()["tables"]["cell_rise"]
    assert len({value for row in corners for value in row}) == 4


def test_plan_against_hand_calculation(nominal_corner):
    # Chain at 20 fF: k = 60 ps, fall 60 (1 + 0.6) / (1 - 0.12) = 109.09 ps, rise 3 (60 + 21.82) = 245.45 ps.
    # Rising input: stage 1 falls from a 245.45 ps ramp into 305 fF, 20 + 49.09 + 610 = 679.09 ps; stage 2
    # rises behind it, delay 50 + 271.64 + 120 = 441.64 ps, transition 3 (20 + 135.82 + 40) = 587.45 ps.
    # Falling input: stage 1 rises from 109.09 ps into 305 fF, 3 (20 + 21.82 + 610) = 1955.45 ps; stage 2
    # falls, delay 30 + 586.64 + 80 = 696.64 ps, transition 20 + 391.09 + 40 = 451.09 ps.
    made = plan(nominal_corner)

    rising, falling = made.expected
    assert [stage["edge"] for stage in rising] == ["fall", "rise", "fall"]
    assert [stage["edge"] for stage in falling] == ["rise", "fall", "rise"]
    assert made.slews == pytest.approx((245.4545 * PS, 109.0909 * PS), rel=1e-6)
    assert rising[0]["load"] == pytest.approx(305 * FF)
    assert rising[0]["transition"] == pytest.approx(679.0909 * PS, rel=1e-6)
    assert rising[1]["slew"] == rising[0]["transition"]
    assert rising[1]["load"] == pytest.approx(20 * FF)
    assert rising[1]["delay"] == pytest.approx(441.6364 * PS, rel=1e-6)
    assert rising[1]["transition"] == pytest.approx(587.4545 * PS, rel=1e-6)
    assert falling[0]["transition"] == pytest.approx(1955.4545 * PS, rel=1e-6)
    assert falling[1]["delay"] == pytest.approx(696.6364 * PS, rel=1e-6)
    assert falling[1]["transition"] == pytest.approx(451.0909 * PS, rel=1e-6)
    # Stage 3 falls 20 + 117.49 + 40 = 177.49 ps behind the rise, the fastest edge after stage 1
    assert made.tmax == pytest.approx(0.05 * 177.4909 * PS, rel=1e-6)
    assert made.loads == pytest.approx((300 * FF, 15 * FF, 20 * FF))


def test_heavy_load_just_past_the_last_load_index_fails(nominal_corner):
    with pytest.raises(VariationError, match="past the last load index"):
        plan(nominal_corner, synthetic(loads=[1 * FF, 299.99 * FF]))


def test_stage_two_slew_past_the_slew_axis_fails(nominal_corner):
    plan(nominal_corner, synthetic(slews=[10 * PS, 1955.5 * PS]))
    with pytest.raises(VariationError, match="stage 2"):
        plan(nominal_corner, synthetic(slews=[10 * PS, 1955.4 * PS]))


def test_pin_capacitance_must_be_positive(nominal_corner):
    with pytest.raises(VariationError, match="not positive"):
        plan(nominal_corner, capacitance=0.0)


def row(edge, delay, transition):
    return {"stage_2": {"edge": edge, "slew": 500 * PS, "load": 20 * FF, "delay": delay, "transition": transition}}


@pytest.mark.parametrize("table, passed", [
    (420.01 * PS, False), (419.99 * PS, True), (379.99 * PS, False), (380.01 * PS, True)])
def test_gate_at_five_percent(table, passed):
    rows = [row("rise", chaincheck.judged(table, 400 * PS), chaincheck.judged(100 * PS, 100 * PS)),
            row("fall", chaincheck.judged(200 * PS, 200 * PS), chaincheck.judged(100 * PS, 100 * PS))]
    assert chaincheck.heavy_verdict(rows)[1] is passed


@pytest.mark.parametrize("table, passed", [(22.01 * PS, False), (21.99 * PS, True), (17.99 * PS, False)])
def test_gate_at_two_picoseconds(table, passed):
    rows = [row("fall", chaincheck.judged(20 * PS, 20 * PS), chaincheck.judged(table, 20 * PS))]
    assert chaincheck.heavy_verdict(rows)[1] is passed


def test_no_stage_two_figure_fails():
    with pytest.raises(VariationError, match="no stage 2"):
        chaincheck.heavy_verdict([])


def synthetic_check(rows):
    worst, passed = chaincheck.heavy_verdict(rows)
    return {"cell": "sg13g2_inv_1", "state": "A", "corner": "typ_0p30V_25C", "vdd": 0.3, "rows": rows,
            "worst_ratio": worst, "passed": passed, "cpu_seconds": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_in_either_order(order):
    small = row("rise", chaincheck.judged(1040 * PS, 1000 * PS), chaincheck.judged(1000 * PS, 1000 * PS))
    large = row("fall", chaincheck.judged(1000 * PS, 1000 * PS), chaincheck.judged(830 * PS, 1000 * PS))
    check = synthetic_check([small, large][::order])

    assert check["worst_ratio"] == pytest.approx(3.4)
    misses = chaincheck.heavy_misses(check)
    assert len(misses) == 1
    assert "stage 2 fall transition table 830 ps against ngspice 1 ns (-17.0%, 3.40 of the bound)" in misses[0]


# The command line, with the ngspice run replaced

def write_result(path, corner="typ_1p20V_25C"):
    result = {"cell": "sg13g2_inv_1", "corner": corner, "vdd": 1.2 if corner == "typ_1p20V_25C" else 0.3,
              "states": {"A": dict(synthetic(), rise_capacitance=PIN, fall_capacitance=PIN)}}
    path.write_text(json.dumps(result))
    return path


def heavy_command(tmp_path, result, corner="typ_1p20V_25C"):
    """The command with an empty pending list of its own, so that no row of the project's list stands."""
    pending = tmp_path / "pending"
    pending.write_text("")
    return ["heavy-check", "--corner", corner, "--limits", str(LIMITS_FILE), "--result", str(result),
            "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "heavy.json"), "--pending", str(pending)]


def test_command_fails_with_arc_supply_and_error(tmp_path, monkeypatch, capsys):
    missed = synthetic_check([row("rise", chaincheck.judged(1000 * PS, 1000 * PS),
                                  chaincheck.judged(1000 * PS, 1000 * PS)),
                              row("fall", chaincheck.judged(1000 * PS, 1000 * PS),
                                  chaincheck.judged(830 * PS, 1000 * PS))])
    monkeypatch.setattr(chaincheck, "run_heavy", lambda *args: missed)
    monkeypatch.setattr(chaincheck, "format_heavy", lambda check: "")
    result = write_result(tmp_path / "result.json", "typ_0p30V_25C")

    with pytest.raises(SystemExit) as stop:
        cli.main(heavy_command(tmp_path, result, "typ_0p30V_25C"))

    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert "sg13g2_inv_1 A at typ_0p30V_25C (0.30 V): stage 2 fall transition" in message
    assert "(-17.0%, 3.40 of the bound)" in message
    assert json.loads((tmp_path / "heavy.json").read_text())["passed"] is False


@pytest.mark.parametrize("damage", ["missing", "garbled", "no tables", "text in a table", "other corner"])
def test_missing_or_garbled_result_fails(tmp_path, capsys, damage):
    result = write_result(tmp_path / "result.json", "typ_0p30V_25C" if damage == "other corner" else
                          "typ_1p20V_25C")
    content = json.loads(result.read_text())
    if damage == "missing":
        result.unlink()
    elif damage == "garbled":
        result.write_text(result.read_text()[:200])
    elif damage == "no tables":
        del content["states"]["A"]["tables"]
        result.write_text(json.dumps(content))
    elif damage == "text in a table":
        content["states"]["A"]["tables"]["cell_fall"][1][0] = "fast"
        result.write_text(json.dumps(content))

    with pytest.raises(SystemExit) as stop:
        cli.main(heavy_command(tmp_path, result))

    assert stop.value.code == 1
    assert capsys.readouterr().err.startswith("mutad: ")
    assert not (tmp_path / "run").exists()


# inv_1 A at 1.20 V: its tables from a characterisation with the straight-ramp bench, on the index
# points around every lookup that the check makes (ps, by slew row and load column)
INV_SLEWS = [38.1, 57.6, 96.6, 174.0, 251.7, 640.8, 951.9, 1263.0]
INV_LOADS = [12.2, 17.8, 180.0, 300.0]
INV_TABLES = {
    "cell_rise": [[59.66, 75.32, 522.67, 853.18], [67.94, 83.59, 531.06, 861.55], [84.75, 100.35, 547.91, 878.27],
                  [113.48, 133.06, 581.48, 912.22], [135.51, 159.87, 615.52, 945.94],
                  [206.16, 247.98, 785.25, 1115.50], [242.72, 294.47, 921.35, 1251.52],
                  [271.19, 331.26, 1057.50, 1387.72]],
    "cell_fall": [[52.35, 64.80, 420.78, 683.61], [61.05, 73.52, 429.68, 692.50], [78.63, 91.16, 447.40, 710.28],
                  [107.05, 124.18, 482.64, 745.70], [129.48, 150.93, 518.01, 781.19],
                  [205.04, 242.67, 696.24, 958.93], [246.68, 293.74, 839.35, 1101.60],
                  [280.40, 335.45, 979.33, 1244.67]],
    "rise_transition": [[55.50, 77.89, 726.90, 1206.22], [56.07, 77.88, 727.09, 1206.20],
                        [61.51, 80.58, 727.08, 1206.00], [79.73, 94.81, 726.68, 1205.94],
                        [99.31, 114.44, 727.07, 1205.98], [173.99, 199.94, 731.81, 1207.38],
                        [220.44, 253.06, 765.85, 1210.19], [260.95, 299.75, 818.55, 1231.97]],
    "fall_transition": [[41.13, 57.75, 539.47, 896.31], [42.13, 57.81, 539.41, 896.48],
                        [48.10, 61.39, 539.35, 896.61], [66.60, 76.62, 539.46, 895.87],
                        [84.38, 96.07, 539.84, 896.22], [154.64, 175.14, 550.61, 895.79],
                        [199.62, 226.10, 591.78, 906.66], [239.69, 271.21, 649.47, 936.62]],
}
INV_CAPACITANCE = 3.749 * FF


def inverter_record():
    return {"pin": "A", "sense": "negative_unate", "side": {}, "index_1": [slew * PS for slew in INV_SLEWS],
            "index_2": [load * FF for load in INV_LOADS],
            "tables": {name: [[value * PS for value in values] for values in rows]
                       for name, rows in INV_TABLES.items()}}


@pytest.fixture(scope="module")
def inverter_heavy(kit, nominal_corner, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("heavy")
    wall, before = time.perf_counter(), cpu_seconds()["ngspice"]
    record = chaincheck.check_heavy(kit, nominal_corner, "sg13g2_inv_1", INVERTER, inverter_record(),
                                    INV_CAPACITANCE, run_dir)
    spent = {"wall": time.perf_counter() - wall, "ngspice": cpu_seconds()["ngspice"] - before}
    made = chaincheck.plan_heavy("sg13g2_inv_1", INVERTER, inverter_record(), INV_CAPACITANCE, nominal_corner,
                                 kit.header().slew_band)
    return record, made, run_dir / chaincheck.HEAVY_RAW, spent


def test_inverter_stage_two_matches_its_table(inverter_heavy):
    record, _, _, _ = inverter_heavy
    assert [row["stage_2"]["edge"] for row in record["rows"]] == ["rise", "fall"]
    assert [row["stage_1"]["edge"] for row in record["rows"]] == ["fall", "rise"]
    assert record["passed"], chaincheck.format_heavy(record)


def test_inverter_stage_one_matches_the_bench(inverter_heavy):
    # Stage 1 is a ramp into a lumped load, as the bench ran the table, so ngspice agrees with it here;
    # its rise and fall transitions at 0.3 pF lie 30% apart.
    record, _, _, _ = inverter_heavy
    for row in record["rows"]:
        figure = row["stage_1"]["transition"]
        assert figure["within"], chaincheck.format_heavy(record)
        assert row["stage_2"]["slew"] == figure["table"]


def test_inverter_cpu_is_this_run_alone(inverter_heavy):
    record, _, _, spent = inverter_heavy
    assert record["cpu_seconds"] == pytest.approx(spent["ngspice"], rel=0.01)
    assert 0 < record["cpu_seconds"] <= spent["wall"]


@pytest.mark.parametrize("damage", ["missing", "truncated", "doubled"])
def test_broken_heavy_raw_file_fails(inverter_heavy, tmp_path, damage):
    _, made, raw, _ = inverter_heavy
    blob = raw.read_bytes()
    broken = tmp_path / "heavy.raw"
    if damage == "truncated":
        broken.write_bytes(blob[:len(blob) // 2])
    elif damage == "doubled":
        broken.write_bytes(blob + blob)
    with pytest.raises(VariationError):
        chaincheck.read_plots(broken, chaincheck.HEAVY_STAGES + 1, made.window)


def test_unsettled_heavy_stage_fails(inverter_heavy, limits):
    _, made, raw, _ = inverter_heavy
    plots = chaincheck.read_plots(raw, chaincheck.HEAVY_STAGES + 1, made.window)
    with pytest.raises(VariationError, match="not within 2% of its rail"):
        chaincheck.measure_heavy(plots, dataclasses.replace(made, window=made.window / 10), limits)
