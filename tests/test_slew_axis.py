"""The slew axis of a sweep corner spans the library's own output transitions there (architecture,
Tables and grids): the rule, its rounding, its reader and the estimates moved onto a new axis."""

import json

import numpy as np
import pytest

from mutad import grids, refine
from mutad.grids import Axes, Estimates, GridError
from mutad.kit import read_corners

NS = 1e-9
FF = 1e-15
LOADS = (1 * FF, 30 * FF, 300 * FF)
SCALED = Axes(100.0, (50 * NS, 200 * NS, 1000 * NS, 6000 * NS), LOADS)


def table(first_load, last_load, slews=SCALED.slews):
    """Estimates whose rise transitions are first_load(slew) at the first load, last_load(slew) at
    the last and their mean between, with delays that differ at every corner. The fall transition
    is 1.1 times the rise at the first load and 0.9 times elsewhere, so the rise is both the fastest
    and the slowest."""
    slews = np.array(slews)
    columns = [[first_load(s) for s in slews], [(first_load(s) + last_load(s)) / 2 for s in slews],
               [last_load(s) for s in slews]]
    transition = np.array(columns).T
    delay = np.array([[s / 3 + (j + 1) * 7 * NS for j in range(len(LOADS))] for s in slews])
    return Estimates(slews, np.array(LOADS), {"cell_rise": delay, "cell_fall": delay * 1.1,
                                              "rise_transition": transition,
                                              "fall_transition": transition * np.array([1.1, 0.9, 0.9])})


def linear(intercept_ns, slope):
    return lambda slew: intercept_ns * NS + slope * slew


# Rounding outward

@pytest.mark.parametrize("value, up, expected", [
    (12.87e-9, False, 12.8e-9), (12.87e-9, True, 12.9e-9), (8161e-9, True, 8170e-9), (8161e-9, False, 8160e-9),
    (12.9e-9, False, 12.9e-9), (12.9e-9, True, 12.9e-9), (0.0998, True, 0.0998), (0.09981, True, 0.0999)])
def test_rounds_outward_to_three_figures(value, up, expected):
    assert grids.outward(value, up) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), float("inf")])
def test_rounding_a_garbled_value_fails(value):
    with pytest.raises(GridError):
        grids.outward(value, up=True)


# One load's column along the slew axis

def test_column_is_linear_inside_and_beyond_its_ends():
    slews, column = [1.0, 2.0, 4.0], [10.0, 12.0, 20.0]
    assert grids.along_slew(slews, column, 1.5) == pytest.approx(11.0)
    assert grids.along_slew(slews, column, 3.0) == pytest.approx(16.0)   # last interval, off the grid
    assert grids.along_slew(slews, column, 6.0) == pytest.approx(28.0)   # beyond, from the last interval
    assert grids.along_slew(slews, column, 0.5) == pytest.approx(9.0)    # below, from the first interval


def test_column_of_another_length_fails():
    with pytest.raises(GridError):
        grids.along_slew([1.0, 2.0, 4.0], [10.0, 12.0], 1.5)


# The rule

def test_axis_that_already_spans_stays():
    axis = grids.spanning_slews(SCALED, [table(linear(60, 0.1), linear(3000, 0.1))])
    assert axis == SCALED.slews


def test_first_index_settles_at_the_fastest_transition_there():
    # t = 10 ns + 0.2 s at the first load equals its input at 12.5 ns. Less half a unit of the third
    # figure that estimates are written with, the first index where t - 0.05 ns is not below it is
    # 12.4375 ns, rounded down to 12.4 ns
    axis = grids.spanning_slews(SCALED, [table(linear(10, 0.2), linear(3000, 0.1))])
    assert axis[0] == pytest.approx(12.4 * NS, rel=1e-9)
    assert axis[1:] == SCALED.slews[1:]
    assert grids.span_misses(Axes(SCALED.scale, axis, LOADS), [table(linear(10, 0.2), linear(3000, 0.1))]) == []


def test_last_index_settles_at_the_slowest_transition_there_rounded_up():
    # t = 5000 ns + 0.3 s at the last load: plus half a unit of its third figure (5 ns) it equals its
    # input at 7150 ns
    tables = [table(linear(60, 0.1), linear(5000, 0.3))]
    axis = grids.spanning_slews(SCALED, tables)
    assert axis[-1] == pytest.approx(7150 * NS, rel=1e-9)
    assert axis[:-1] == SCALED.slews[:-1]
    assert grids.span_misses(Axes(SCALED.scale, axis, LOADS), tables) == []


@pytest.mark.parametrize("order", [1, -1], ids=["fast first", "fast last"])
def test_fastest_and_slowest_of_two_tables_in_either_order(order):
    fast = table(linear(10, 0.2), linear(5000, 0.3))     # the fastest at the first load, the slowest at the last
    slow = table(linear(40, 0.2), linear(4000, 0.3))
    axis = grids.spanning_slews(SCALED, [fast, slow][::order])
    assert axis[0] == pytest.approx(12.4 * NS, rel=1e-9)
    assert axis[-1] == pytest.approx(7150 * NS, rel=1e-9)
    other = [table(linear(40, 0.2), linear(5000, 0.3)), table(linear(10, 0.2), linear(4000, 0.3))][::order]
    assert grids.spanning_slews(SCALED, other) == axis


def test_fall_transition_counts_as_well_as_rise():
    tables = [table(linear(10, 0.2), linear(5000, 0.3))]
    axis = grids.spanning_slews(SCALED, tables)
    swapped = table(linear(10, 0.2), linear(5000, 0.3))
    swapped.values["rise_transition"], swapped.values["fall_transition"] = (swapped.values["fall_transition"],
                                                                            swapped.values["rise_transition"])
    assert grids.spanning_slews(SCALED, [swapped]) == pytest.approx(axis, rel=1e-12)


def convex(floor_ns, slope):
    return lambda slew: float(np.hypot(floor_ns * NS, slope * slew))


def test_rule_reads_the_estimates_points_not_a_chord():
    # A transition flat at fast inputs: a chord from 3.2 ns to 200 ns lies above it, so the first
    # index is taken from the point at 3.2 ns, 12.816 ns less 0.05 ns rounded down
    tables = [table(convex(12.8, 0.2), linear(3000, 0.1), slews=(3.2 * NS, 200 * NS, 1000 * NS, 6000 * NS))]
    axis = grids.spanning_slews(SCALED, tables)
    assert axis[0] == pytest.approx(12.7 * NS, rel=1e-12)
    assert grids.along_slew(tables[0].slews, tables[0].values["rise_transition"][:, 0], axis[0]) > 13.4 * NS


def test_refining_again_settles_on_an_axis_that_the_rule_gives_again():
    # Each refinement simulates the base points of the axis that the one before made. With
    # t = hypot(12.8 ns, 0.2 s) the first index goes 9.23, 12.8 and 13.0 ns, where it stays: the
    # transition there is 13.06 ns, less 0.05 ns 13.01 ns, and 13.1 ns would lie above it
    axes, made = [], SCALED.slews
    for _ in range(5):
        made = grids.spanning_slews(SCALED, [table(convex(12.8, 0.2), linear(5000, 0.3), slews=made)])
        axes.append(made[0] / NS)
    assert axes[:4] == pytest.approx([9.23, 12.8, 13.0, 13.0], rel=1e-12)
    assert made[-1] == pytest.approx(7150 * NS, rel=1e-12)
    assert grids.span_misses(Axes(SCALED.scale, made, LOADS),
                             [table(convex(12.8, 0.2), linear(5000, 0.3), slews=made)]) == []


@pytest.mark.parametrize("slew, lower, upper", [
    (2.0, 12.0, 12.0), (3.0, 12.0, 20.0), (4.0, 20.0, 20.0), (0.5, 9.0, None), (6.0, None, 28.0)])
def test_bounds_of_a_column(slew, lower, upper):
    slews, column = [1.0, 2.0, 4.0], [10.0, 12.0, 20.0]
    if lower is not None:
        assert grids.lower_at(slews, column, slew) == pytest.approx(lower)
    if upper is not None:
        assert grids.upper_at(slews, column, slew) == pytest.approx(upper)


def test_upper_bound_beyond_a_falling_last_interval_keeps_the_last_value():
    assert grids.upper_at([1.0, 2.0, 4.0], [10.0, 22.0, 20.0], 6.0) == pytest.approx(20.0)


def test_transition_that_grows_as_fast_as_its_input_fails():
    with pytest.raises(GridError, match="did not settle"):
        grids.spanning_slews(SCALED, [table(linear(60, 0.1), linear(5000, 1.0))])


@pytest.mark.parametrize("tables", [[], [Estimates(np.array(SCALED.slews), np.array((2 * FF, 30 * FF, 300 * FF)),
                                                   table(linear(60, 0.1), linear(3000, 0.1)).values)]],
                         ids=["none", "other loads"])
def test_missing_or_misplaced_estimates_fail(tables):
    with pytest.raises(GridError):
        grids.spanning_slews(SCALED, tables)


def test_transition_extrapolated_below_zero_fails():
    with pytest.raises(GridError):
        grids.spanning_slews(SCALED, [table(linear(-20, 0.5), linear(3000, 0.1))])


# The check of a committed axis, just past each end

# With half a unit of the third figure, t - 0.05 ns at the first load reaches the first index at
# 12.4375 ns, and t + 5 ns at the last load the last index at 7150 ns
@pytest.mark.parametrize("first, last, misses", [
    (12.4375, 7150, 0), (12.4375 * (1 + 1e-6), 7150, 1), (12.4375, 7150 * (1 - 1e-6), 1), (13, 7000, 2)])
def test_axis_just_past_either_end_misses(first, last, misses):
    tables = [table(linear(10, 0.2), linear(5000, 0.3))]
    axes = Axes(SCALED.scale, (first * NS, *SCALED.slews[1:-1], last * NS), LOADS)
    assert len(grids.span_misses(axes, tables)) == misses


# The grid file states the axis

def stated(header, scale, slews):
    return grids.format_grid({}, scale, slews)


def scaled_slews(header, scale):
    return [float(f"{value * scale:.6g}") for value in header.index_1]


def test_written_axis_reads_back(tmp_path, header):
    slews = scaled_slews(header, 2480)
    slews[0], slews[-1] = 3.2, 8180
    path = tmp_path / "grid.toml"
    path.write_text(stated(header, 2480, slews))
    axes = grids.corner_axes(path, header, kit_axis=False)
    assert axes.scale == 2480
    assert [value / header.time_scale for value in axes.slews] == pytest.approx(slews, rel=1e-12)
    assert axes.loads == grids.header_axes(header).loads


@pytest.mark.parametrize("change", ["short", "falling", "middle", "narrow first", "narrow last", "text", "zero"])
def test_garbled_axis_fails(tmp_path, header, change):
    slews = scaled_slews(header, 2480)
    if change == "short":
        slews = slews[:-1]
    elif change == "falling":
        slews[1], slews[2] = slews[2], slews[1]
    elif change == "middle":
        slews[3] *= 1.01
    elif change == "narrow first":
        slews[0] *= 1.01
    elif change == "narrow last":
        slews[-1] *= 0.99
    elif change == "zero":
        slews[0] = 0.0
    text = stated(header, 2480, slews)
    if change == "text":
        text = text.replace("index_1 = [", 'index_1 = ["a", ', 1)
    path = tmp_path / "grid.toml"
    path.write_text(text)
    with pytest.raises(GridError):
        grids.corner_axes(path, header, kit_axis=False)


def test_sweep_axis_without_its_slews_fails(tmp_path, header):
    path = tmp_path / "grid.toml"
    path.write_text(f"{grids.FIRST_LINE}\n[axes]\nslew_scale = 2480\n")
    with pytest.raises(GridError, match="no base index_1"):
        grids.corner_axes(path, header, kit_axis=False)
    with pytest.raises(GridError):
        grids.format_grid({}, 2480)


def test_kit_axis_keeps_the_header_and_states_no_slews(tmp_path, header):
    assert grids.corner_axes(tmp_path / "absent.toml", header, kit_axis=True) == grids.header_axes(header)
    path = tmp_path / "grid.toml"
    path.write_text(f"{grids.FIRST_LINE}\n[axes]\nindex_1 = {list(header.index_1)}\n")
    with pytest.raises(GridError, match="kit tables"):
        grids.corner_axes(path, header, kit_axis=True)
    with pytest.raises(GridError):
        grids.format_grid({}, 1.0, list(header.index_1))


# Estimates moved onto a wider axis, for windows and step caps

def test_rebased_estimates_err_long_in_windows_and_fine_in_steps():
    committed = table(linear(60, 0.1), linear(3000, 0.3))
    wide = [10 * NS, 200 * NS, 3000 * NS, 9000 * NS]
    moved = committed.rebased(wide)
    delay, transition = committed.values["cell_rise"], committed.values["rise_transition"]
    # Below the first base slew a delay keeps its value there; beyond the last it grows
    assert moved.values["cell_rise"][0] == pytest.approx(delay[0])
    assert np.all(moved.values["cell_rise"][3] > delay[-1])
    assert moved.values["cell_rise"][3] == pytest.approx(delay[-1] + (delay[-1] - delay[-2]) * 3000 / 5000)
    # Inside, off the grid, in the last interval: linear
    assert moved.values["cell_rise"][2] == pytest.approx(delay[-2] + (delay[-1] - delay[-2]) * 2000 / 5000)
    # Transitions follow their first interval downwards, never below half the first base value
    assert moved.values["rise_transition"][0, 0] == pytest.approx(65 * NS - 0.1 * 40 * NS)
    steep = table(linear(1, 2.0), linear(3000, 0.3)).rebased(wide)
    assert steep.values["rise_transition"][0, 0] == pytest.approx(101 * NS / 2)


# A sweep corner's refinement starts on the spanning axis

PS = 1e-12
SWEEP = "typ_0p30V_25C"


def fanout_record(tmp_path, corner):
    here = {"corner": corner, "cell_rise": 280000 * PS, "cell_fall": 110000 * PS, "rise_transition": 56000 * PS,
            "fall_transition": 160000 * PS}
    there = {"corner": "typ_1p20V_25C", "cell_rise": 100 * PS, "cell_fall": 50 * PS, "rise_transition": 50 * PS,
             "fall_transition": 55 * PS}
    path = tmp_path / "fanout.json"
    path.write_text(json.dumps({"corner": here, "nominal": there}))
    return path


@pytest.fixture
def grid_dir(tmp_path, monkeypatch):
    nominal = grids.grid_file("typ_1p20V_25C")
    folder = tmp_path / "grids"
    folder.mkdir()
    monkeypatch.setattr(grids, "GRID_DIR", folder)
    (folder / nominal.name).write_text(nominal.read_text())
    return folder


def test_first_sweep_refinement_spans_the_scaled_nominal_estimates(kit, header, tmp_path, grid_dir):
    corner = read_corners()[SWEEP]
    record = fanout_record(tmp_path, corner.name)
    axes, chain, estimates = refine.corner_start(kit, corner, "sg13g2_inv_1", ["A"], header, record)
    scale = chain["ratios"]["slew"]
    scaled = grids.header_axes(header, scale)
    assert axes.scale == scale and axes.slews[1:-1] == scaled.slews[1:-1] and axes.loads == scaled.loads
    library = [table.scaled(chain["ratios"], list(scaled.slews))
               for table in grids.library_estimates(grids.grid_file("typ_1p20V_25C"), header).values()]
    assert grids.span_misses(axes, library) == []
    assert axes.slews[0] < scaled.slews[0] and axes.slews[-1] >= scaled.slews[-1]
    assert list(estimates["A"].slews) == list(axes.slews)

    # Every pin job of the corner reads the same files and so takes the same axis
    again, _, _ = refine.corner_start(kit, corner, "sg13g2_nand2_1", ["A__B1"], header, record)
    assert again == axes


def test_committed_estimates_move_onto_the_new_axis(kit, header, tmp_path, grid_dir):
    corner = read_corners()[SWEEP]
    record = fanout_record(tmp_path, corner.name)
    first, _, _ = refine.corner_start(kit, corner, "sg13g2_inv_1", ["A"], header, record)
    scale = first.scale
    scaled = grids.header_axes(header, scale)
    nominal = grids.library_estimates(grids.grid_file("typ_1p20V_25C"), header)
    cells = {}
    for (cell, key), table in nominal.items():
        moved = table.scaled({name: 1000.0 for name in grids.ESTIMATE_CLASSES}, list(scaled.slews))
        cells.setdefault(cell, {})[key] = {
            "index_1": [value / header.time_scale for value in scaled.slews],
            "index_2": [value / header.cap_scale for value in scaled.loads],
            "estimate": {name: (values / header.time_scale).tolist() for name, values in moved.values.items()}}
    grids.grid_file(corner.name).write_text(grids.format_grid(
        cells, scale, [value / header.time_scale for value in scaled.slews]))
    axes, _, estimates = refine.corner_start(kit, corner, "sg13g2_inv_1", ["A"], header, record)
    committed = grids.library_estimates(grids.grid_file(corner.name), header, scaled)
    assert grids.span_misses(axes, committed.values()) == []
    assert axes.slews != scaled.slews
    own = committed[("sg13g2_inv_1", "A")]
    assert list(estimates["A"].slews) == list(axes.slews)
    # Below the committed first slew the delay keeps its committed value
    assert estimates["A"].values["cell_rise"][0] == pytest.approx(own.values["cell_rise"][0], rel=1e-9)


# The generator refuses estimates that its own axis does not span

# Estimates are written to three figures and may lie half a unit of the last one from what was
# simulated, so the first index of 46.1 ns needs 46.2 ns written and the last of 6,220 ns 6,210 ns
@pytest.mark.parametrize("where, value, fails", [
    ("first", 46.2, False), ("first", 46.1, True), ("last", 6210, False), ("last", 6220, True)])
def test_merge_checks_the_new_estimates_against_the_axis(header, tmp_path, grid_dir, capsys, where, value, fails):
    from mutad import cli
    from mutad.kit import PROJECT_ROOT

    scaled = grids.header_axes(header, 2480)
    base = [value / header.time_scale for value in scaled.slews]
    base[0], base[-1] = 46.1, 6220.0
    loads = [value / header.cap_scale for value in scaled.loads]
    # Transitions between the ends of the axis, with one at an end
    table = [[base[0] * 1.5 + base[-1] * 0.5 * i / 6 + j for j in range(7)] for i in range(7)]
    if where == "first":
        table[0][0] = value
    else:
        table[6][6] = value
    estimate = {name: table for name in grids.ESTIMATE_CLASSES}
    result = {"cell": "sg13g2_inv_1", "corner": SWEEP, "points": 49, "retries": 0, "slew_scale": 2480.0,
              "base_slews": base, "scaled_ends": [base[0], base[-1]], "fanout_of_four": None,
              "states": {"A": {"index_1": base, "index_2": loads, "estimate": estimate, "log": []}}}
    path = tmp_path / "A.json"
    path.write_text(json.dumps(result))
    argv = ["refine-merge", "--corner", SWEEP, "--limits", str(PROJECT_ROOT / "signoff" / "mutad.limits.toml"),
            str(path)]
    if fails:
        with pytest.raises(SystemExit) as stop:
            cli.main(argv)
        assert stop.value.code == 1
        assert "refine CORNER=typ_0p30V_25C again" in capsys.readouterr().err
    else:
        cli.main(argv)
    read = grids.corner_axes(grids.grid_file(SWEEP), header, False).slews
    assert [value / header.time_scale for value in read] == pytest.approx(base, rel=1e-9)


# The committed grids

SWEEP_CORNERS = ["typ_1p00V_25C", "typ_0p80V_25C", "typ_0p60V_25C", "typ_0p50V_25C", "typ_0p40V_25C", SWEEP]


@pytest.mark.parametrize("corner", SWEEP_CORNERS)
def test_committed_sweep_axis_spans_its_own_estimates(header, corner):
    assert grids.committed_span_misses(grids.grid_file(corner), header) == []


@pytest.mark.parametrize("corner", SWEEP_CORNERS)
def test_committed_sweep_axis_is_the_rule_applied_to_its_estimates(header, corner):
    path = grids.grid_file(corner)
    axes = grids.corner_axes(path, header, kit_axis=False)
    made = grids.spanning_slews(grids.header_axes(header, axes.scale), grids.library_estimates(path, header, axes).values())
    assert grids.same_slews(made, axes.slews)


@pytest.mark.parametrize("slews", [[10 * NS, 10 * NS, 20 * NS], [20 * NS, 10 * NS], [0.0, 10 * NS], [10 * NS]])
def test_estimates_on_garbled_new_slews_fail(slews):
    with pytest.raises(GridError):
        table(linear(60, 0.1), linear(3000, 0.3)).rebased(slews)
