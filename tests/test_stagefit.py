import copy
import math

import pytest

from mutad import bench, currents, devices, grids
from mutad.characterise import ARC_CLASSES, simulate_points, truth_table
from mutad.stagefit import StageFitError, check_hand, fit_result, fit_row, two_point_current

PS = 1e-12
FF = 1e-15

# The committed nominal grid of inv_1
LOADS = [v * 1e-12 for v in (0.001, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.0312, 0.039, 0.0519, 0.0648,
                             0.0864, 0.108, 0.144, 0.18, 0.3)]


def stage(intrinsic, current, vdd, loads=LOADS):
    return [intrinsic + load * vdd / current for load in loads]


def shifted(values, shift):
    """Odd points moved by shift(value); even points stay on the line."""
    return [shift(v) if i % 2 else v for i, v in enumerate(values)]


def one_state(loads, rows, vdd=1.2, cell="sg13g2_inv_1"):
    slews = [20 * PS * (k + 1) for k in range(len(rows))]
    record = {"pin": "A", "sense": "negative_unate", "when": "", "index_1": slews, "index_2": list(loads),
              "tables": {name: copy.deepcopy(rows) for name in ARC_CLASSES}}
    return {"cell": cell, "corner": "typ_1p20V_25C", "vdd": vdd, "states": {"A": record}}


# Exact rows

@pytest.mark.parametrize("intrinsic, current, vdd", [(10 * PS, 300e-6, 1.2), (50e-9, 20e-9, 0.3)])
def test_exact_row_fits_back(intrinsic, current, vdd):
    fit = fit_row(LOADS, stage(intrinsic, current, vdd), vdd)
    assert fit.intrinsic == pytest.approx(intrinsic, rel=0.01)
    assert fit.current == pytest.approx(current, rel=0.01)
    assert not fit.miss


# Bound on the odd points

@pytest.mark.parametrize("off, miss", [(0.06, True), (0.04, False)])
def test_relative_bound(off, miss):
    values = shifted(stage(50e-9, 20e-9, 0.3), lambda v: v * (1 + off))
    assert fit_row(LOADS, values, 0.3).miss is miss


@pytest.mark.parametrize("off, miss", [(1.9 * PS, False), (2.1 * PS, True)])
def test_two_picosecond_floor(off, miss):
    loads = [1 * FF, 2 * FF, 3 * FF, 4 * FF, 5 * FF]
    values = shifted(stage(8 * PS, 3e-3, 1.2, loads), lambda v: v + off)
    assert 0.05 * max(values) < 2 * PS
    assert fit_row(loads, values, 1.2).miss is miss


def test_worst_wherever_it_stands():
    loads = [1 * FF, 5 * FF, 10 * FF, 20 * FF, 40 * FF]
    line = stage(100 * PS, 50e-6, 1.2, loads)
    first = [line[0], line[1] / 1.045, line[2], line[3] / 1.03, line[4]]
    last = [line[0], line[1] / 1.03, line[2], line[3] / 1.045, line[4]]
    early, late = fit_row(loads, first, 1.2), fit_row(loads, last, 1.2)
    assert early.worst_ratio == pytest.approx(late.worst_ratio) == pytest.approx(0.9)
    assert (early.worst_load, late.worst_load) == (loads[1], loads[3])
    assert early.worst_error == pytest.approx(0.045)


@pytest.mark.parametrize("values", [[50 * PS, 45 * PS, 40 * PS, 35 * PS, 30 * PS], [40 * PS] * 5])
def test_slope_not_positive_is_a_miss(values):
    fit = fit_row([1 * FF, 2 * FF, 3 * FF, 4 * FF, 5 * FF], values, 1.2)
    assert fit.miss
    assert not (math.isfinite(fit.current) and fit.current > 0)


# Garbled input

def nan_value(result):
    result["states"]["A"]["tables"]["cell_fall"][0][2] = math.nan


def short_row(result):
    result["states"]["A"]["tables"]["rise_transition"][0].pop()


def no_tables(result):
    del result["states"]["A"]["tables"]


def zero_vdd(result):
    result["vdd"] = 0.0


def no_vdd(result):
    del result["vdd"]


def loads_out_of_order(result):
    loads = result["states"]["A"]["index_2"]
    loads[1], loads[2] = loads[2], loads[1]


def two_loads(result):
    state = result["states"]["A"]
    state["index_2"] = state["index_2"][:2]
    state["tables"] = {name: [row[:2] for row in rows] for name, rows in state["tables"].items()}


GARBLED = [(nan_value, "cell_fall.*not finite"), (short_row, "rise_transition"), (no_tables, "lacks tables"),
           (zero_vdd, "vdd"), (no_vdd, "lacks vdd"), (loads_out_of_order, "ascending"), (two_loads, "fewer than 3")]


@pytest.mark.parametrize("garble, message", GARBLED, ids=[garble.__name__ for garble, _ in GARBLED])
def test_garbled_input_fails(garble, message):
    result = one_state(LOADS, [stage(10 * PS, 300e-6, 1.2)])
    garble(result)
    with pytest.raises(StageFitError, match=f"sg13g2_inv_1 typ_1p20V_25C.*{message}"):
        fit_result(result)


# Whole result

def test_one_fit_per_state_class_and_row():
    result = one_state(LOADS[:5], [stage(10 * PS, 300e-6, 1.2, LOADS[:5])] * 2, cell="sg13g2_nand2_1")
    other = one_state(LOADS[:7], [stage(12 * PS, 200e-6, 1.2, LOADS[:7])] * 3)["states"]["A"]
    result["states"]["B"] = dict(other, pin="B")
    fits = fit_result(result)
    assert len(fits) == 4 * (2 + 3)
    assert [(f.state, f.table, f.row) for f in fits[:3]] == [("A", "cell_rise", 0), ("A", "cell_rise", 1),
                                                              ("A", "cell_fall", 0)]
    assert {f.pin for f in fits if f.state == "B"} == {"B"}
    assert not any(f.fit.miss for f in fits)


# Hand check

def test_two_point_current_by_hand():
    loads = [1 * FF, 4 * FF, 7 * FF, 10 * FF, 13 * FF]
    values = [14 * PS, 26 * PS, 38 * PS, 50 * PS, 62 * PS]
    # 1.2 V times 12 fF over 48 ps
    assert two_point_current(loads, values, 1.2, 0, 4) == pytest.approx(300e-6)


def test_hand_check_on_a_bent_row():
    loads = [1 * FF, 4 * FF, 7 * FF, 10 * FF, 13 * FF, 16 * FF, 19 * FF]
    values = stage(10 * PS, 300e-6, 1.2, loads)
    hand, fitted = check_hand(one_state(loads, [values]))
    assert hand == pytest.approx(fitted, rel=1e-9)

    # A bend at the second even load moves the fit by about 4% and leaves the end points alone
    values[2] += 10 * PS
    with pytest.raises(StageFitError, match="two-point current .* and fitted"):
        check_hand(one_state(loads, [values]))


def test_hand_check_needs_its_cell_and_table():
    result = one_state(LOADS, [stage(10 * PS, 300e-6, 1.2)])
    with pytest.raises(StageFitError, match="sg13g2_buf_8"):
        check_hand(result, cell="sg13g2_buf_8")
    with pytest.raises(StageFitError, match="cell_delay"):
        check_hand(result, table="cell_delay")
    result["states"]["A"]["index_1"] = []
    with pytest.raises(StageFitError, match="index_1"):
        check_hand(result)


# Against ngspice

def test_inverter_fall_current_from_ngspice(kit, nominal, header, limits, drive, run_dir):
    cell, _ = truth_table(kit, nominal, "sg13g2_inv_1", run_dir)
    state = cell.states[0]
    grid = grids.read_grid(grids.grid_file(nominal.name), cell.name, [state.key], header)[state.key]
    points = [bench.make_point(state, grid.slews[0], load, nominal, header.slew_band, grid.estimates, drive=drive)
              for load in grid.loads]
    measured, _ = simulate_points(kit, nominal, cell, points, run_dir, "stage", limits)
    assert all(point is not None for point in measured)

    values = {"cell_rise": "rise_delay", "cell_fall": "fall_delay",
              "rise_transition": "rise_slew", "fall_transition": "fall_slew"}
    record = {"pin": state.pin, "index_1": grid.slews[:1], "index_2": grid.loads,
              "tables": {name: [[getattr(point, field) for point in measured]] for name, field in values.items()}}
    result = {"cell": cell.name, "corner": nominal.name, "vdd": nominal.vdd, "states": {state.key: record}}
    hand, fitted = check_hand(result)
    assert 50e-6 < hand < 1e-3 and 50e-6 < fitted < 1e-3

    # Second figure: a step into a saturated pull-down moves the output by VDD/2 in the delay, so the
    # effective current is at most twice the on current, and less by the drop of the current with VDS.
    # A factor of 2, or the rise arc in place of the fall arc (0.75), falls outside 0.8 to 1.0.
    on_records = devices.on_currents(kit, nominal, run_dir / "on")
    size = devices.output_size(kit, cell.name, "sg13_lv_nmos")
    on = next(record for record in on_records if (record["model"], record["w"], record["l"]) == (size.model, size.w, size.l))
    assert 0.8 < fitted / (2 * currents.current_at(on, nominal.vdd)) < 1.0
