import math
import re
from pathlib import Path

import pytest

from mutad import pending, refine, tables
from mutad.characterise import PointResult
from mutad.refine import StateGrid, refine_levels


def result(delay):
    return PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15, 1e-15, 1e-15)


def curved(slew, load):
    """A delay with strong curvature along the slew axis, worst in the last slew interval."""
    return result(10e-12 * math.exp(slew / 0.3e-9) + 2e3 * load)


def load_curved(slew, load):
    """Curvature along the load axis only: a square root of the load."""
    return result(20e-12 + 0.1 * slew + 20e-12 * math.sqrt(load / 1e-15))


def both_curved(slew, load):
    return result(curved(slew, load).rise_delay + load_curved(slew, load).rise_delay)


def run(header, max_levels, function=curved):
    slews = [value * header.time_scale for value in header.index_1]
    loads = [value * header.cap_scale for value in header.index_2]
    grids = {"A": StateGrid(slews, loads)}
    calls = []

    def simulate(wanted):
        calls.append(len(wanted))
        return [function(slew, load) for _, slew, load in wanted]

    refine_levels(grids, simulate, header, max_levels)
    return grids["A"], calls


def levels_needed(header):
    for depth in range(8):
        grid, _ = run(header, depth)
        if grid.log[-1]["missed"] == 0:
            return depth
    raise AssertionError("curvature never met the bound")


def test_centre_miss_adds_both_midpoints_where_both_axes_curve(header):
    grid, calls = run(header, 1, both_curved)
    first = grid.log[0]
    assert first["probed"] == 36 and first["missed"] > 0
    assert first["split_slew"] > 0 and first["split_load"] > 0
    assert len(grid.slews) > 7 and len(grid.loads) > 7
    assert (1.263e-9 + 2.5074e-9) / 2 == pytest.approx(grid.slews[-2], rel=1e-4)

    # Level 1 runs the 49 grid points and 36 centres, then the quarter points of its steep cells,
    # then the edge midpoints of its misses; level 2 runs its new points and its quarter points.
    # The steep cells are the first one (along load), the six of the last slew interval and the
    # two lightest of the interval before (along slew), each with two quarter points
    assert first["steep"] == 9
    assert calls[:2] == [49 + 36, 18]
    assert len(calls) == 5


def test_curvature_along_slew_splits_only_slew(header):
    grid, _ = run(header, 1)
    assert grid.log[0]["split_slew"] > 0 and grid.log[0]["split_load"] == 0
    assert len(grid.slews) > 7 and len(grid.loads) == 7


def test_curvature_along_load_splits_only_load(header):
    grid, _ = run(header, 1, load_curved)
    assert grid.log[0]["split_load"] > 0 and grid.log[0]["split_slew"] == 0
    assert len(grid.loads) > 7 and len(grid.slews) == 7


def test_centre_miss_without_edge_miss_splits_both(header):
    # Each axis alone uses 0.3 of the bound at its edge midpoints, the centre 0.6
    slews, loads = [0.1e-9, 0.2e-9], [0.01e-12, 0.02e-12]
    flat = 1e-9
    bump = 0.3 * refine.SPLIT_SHARE * 2 * tables.BOUND_FRACTION * flat

    def tent(x, low, high):
        return 1 - abs(2 * (x - low) / (high - low) - 1)

    def simulate(wanted):
        values = []
        for _, slew, load in wanted:
            delay = flat + bump * (tent(slew, *slews) + tent(load, *loads))
            values.append(PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15, 1e-15, 1e-15))
        return values

    grids = {"A": StateGrid(list(slews), list(loads))}
    refine_levels(grids, simulate, header, max_levels=1)
    assert grids["A"].log[0]["missed"] == 1
    assert grids["A"].log[0]["split_slew"] == 1 and grids["A"].log[0]["split_load"] == 1


def test_depth_limit_stops_refinement(header):
    needed = levels_needed(header)
    assert needed == 4
    enough, _ = run(header, needed)
    assert enough.log[-1]["missed"] == 0
    short, calls = run(header, needed - 1)
    assert short.log[-1]["missed"] > 0 and short.log[-1]["split_slew"] == 0 and short.log[-1]["split_load"] == 0

    # Levels 1 and 2 each run their points, the quarter points of their steep cells and the edge
    # midpoints of their misses. Level 3 has no steep cell, and level 4 splits nothing. The steep
    # cells of level 1 are the three fastest of the first load interval (along load), the six of the
    # last slew interval and the four lightest of the interval before (along slew)
    assert [entry["steep"] > 0 for entry in short.log] == [True, True, False, False]
    assert short.log[0]["steep"] == 13
    assert calls[:2] == [49 + 36, 26]
    assert len(calls) == 3 + 3 + 2 + 1


def test_refined_grid_meets_bound_at_new_centres(header):
    grid, _ = run(header, levels_needed(header))
    for box in refine.all_boxes(grid.slews, grid.loads):
        grid.values.setdefault(refine.centre(box), curved(*refine.centre(box)))
    last = [box for box in refine.all_boxes(grid.slews, grid.loads) if box[1] == grid.slews[-1]]
    assert max(refine.centre_ratio(grid, box) for box in last) <= refine.SPLIT_SHARE


def test_midpoints_are_exact_in_liberty_units(header):
    value = refine.rounded((0.0186e-9 + 0.0966e-9) / 2, header.time_scale)
    assert f"{value / header.time_scale:.6g}" == "0.0576"


@pytest.mark.parametrize("share, splits", [(0.99, 0), (1.01, 1)])
def test_split_share_is_a_sharp_limit(header, share, splits):
    slews, loads = [0.1e-9, 0.2e-9], [0.01e-12, 0.02e-12]
    middle = (0.15e-9, 0.015e-12)
    flat = 1e-9
    ratio = share * refine.SPLIT_SHARE * tables.BOUND_FRACTION
    offset = ratio * flat / (1 - ratio)

    def simulate(wanted):
        values = []
        for _, slew, load in wanted:
            delay = flat + (offset if (slew, load) == middle else 0.0)
            values.append(PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15, 1e-15, 1e-15))
        return values

    grids = {"A": StateGrid(list(slews), list(loads))}
    refine_levels(grids, simulate, header, max_levels=1)
    assert grids["A"].log[0]["missed"] == splits


def tent(x, low, high):
    return max(0.0, 1 - abs(2 * (x - low) / (high - low) - 1))


def refine_surface(delay, slews, loads, header):
    """One level of refinement on a delay surface given in seconds, with its log."""
    def simulate(wanted):
        return [result(delay(slew, load)) for _, slew, load in wanted]

    grids = {"A": StateGrid(list(slews), list(loads))}
    refine_levels(grids, simulate, header, max_levels=1)
    return grids["A"].log


FLAT = 1e-9
BUMP = 0.2 * FLAT


def across_second_box(slew):
    return min(max((slew - 0.2e-9) / 0.1e-9, 0.0), 1.0)


def test_cells_cut_by_another_split_are_probed_whole(header):
    # Box A curves along slew only, box D beside it along load only. D's new load line then cuts
    # A's halves, so the next level must probe four quarters of A and not the two cut halves
    loads = [0.01e-12, 0.02e-12]

    def delay(slew, load):
        return FLAT + BUMP * tent(slew, 0.1e-9, 0.2e-9) + BUMP * across_second_box(slew) * tent(load, *loads)

    first, second = refine_surface(delay, [0.1e-9, 0.2e-9, 0.3e-9], loads, header)
    assert first["missed"] == 2
    assert first["split_slew"] == 1 and first["split_load"] == 1
    assert second["probed"] == 6


def test_boxes_cut_by_a_line_from_elsewhere_are_probed(header):
    # Box Q curves along load and is split there. The new load line also cuts box P, whose centre
    # passed, and P's lower half hides a bump that only its own centre shows
    loads = [0.01e-12, 0.03e-12]

    def delay(slew, load):
        in_q = BUMP * across_second_box(slew) * tent(load, *loads)
        in_p = BUMP * tent(slew, 0.1e-9, 0.2e-9) * tent(load, 0.01e-12, 0.02e-12)
        return FLAT + in_q + in_p

    first, second = refine_surface(delay, [0.1e-9, 0.2e-9, 0.3e-9], loads, header)
    assert (first["probed"], first["missed"], first["split_load"]) == (2, 1, 1)
    assert second["probed"] == 4
    assert second["missed"] == 1


# Steep edges

PS = 1e-12


def ends(name, first, second):
    """Two edge ends that differ in one class only."""
    one = {other: 100 * PS for other in refine.ARC_CLASSES}
    two = dict(one)
    one[name], two[name] = first, second
    return one, two


@pytest.mark.parametrize("name", refine.ARC_CLASSES)
@pytest.mark.parametrize("low, high, expected", [
    (20 * PS, refine.STEEP_FACTOR * 20 * PS * 1.001, True),
    (20 * PS, refine.STEEP_FACTOR * 20 * PS * 0.999, False),
    (5 * PS, 5 * PS + refine.STEEP_SECONDS + 0.02 * PS, True),
    (5 * PS, 5 * PS + refine.STEEP_SECONDS - 0.02 * PS, False),
    (-20 * PS, -refine.STEEP_FACTOR * 20 * PS * 1.001, True),
])
def test_steep_limits_in_both_orders(name, low, high, expected):
    assert refine.steep(*ends(name, low, high)) is expected
    assert refine.steep(*ends(name, high, low)) is expected


@pytest.mark.parametrize("first, second", [(-5 * PS, 100 * PS), (0.0, 100 * PS)])
def test_sign_change_is_not_steep(first, second):
    assert not refine.steep(*ends("cell_rise", first, second))
    assert not refine.steep(*ends("cell_rise", second, first))


def test_missing_class_is_not_read_as_gentle():
    first, second = ends("cell_fall", 100 * PS, 110 * PS)
    del second["fall_transition"]
    with pytest.raises(KeyError):
        refine.steep(first, second)


# Quarter points

BOX = (0.1e-9, 0.2e-9, 0.01e-12, 0.03e-12)


def corner_grid(values):
    """A one-cell grid with the given delays at its corners, keyed (slew end, load end)."""
    s0, s1, c0, c1 = BOX
    grid = StateGrid([s0, s1], [c0, c1])
    for (i, j), delay in values.items():
        grid.values[((s0, s1)[i], (c0, c1)[j])] = result(delay)
    return grid


def in_liberty_units(points):
    return [(round(slew / 1e-9, 9), round(load / 1e-12, 9)) for slew, load in points]


@pytest.mark.parametrize("values, expected", [
    ({(0, 0): 10 * PS, (0, 1): 100 * PS, (1, 0): 12 * PS, (1, 1): 102 * PS}, [(0.15, 0.015), (0.15, 0.025)]),
    ({(0, 0): 10 * PS, (0, 1): 12 * PS, (1, 0): 100 * PS, (1, 1): 102 * PS}, [(0.125, 0.02), (0.175, 0.02)]),
    ({(0, 0): 10 * PS, (0, 1): 100 * PS, (1, 0): 100 * PS, (1, 1): 1000 * PS},
     [(0.15, 0.015), (0.15, 0.025), (0.125, 0.02), (0.175, 0.02)]),
    ({(0, 0): 100 * PS, (0, 1): 110 * PS, (1, 0): 105 * PS, (1, 1): 115 * PS}, []),
], ids=["load", "slew", "both", "neither"])
def test_quarter_points_lie_along_each_steep_axis(header, values, expected):
    grid = corner_grid(values)
    assert in_liberty_units(refine.quarter_points(grid, BOX, header)) == expected


@pytest.mark.parametrize("values", [
    {(0, 0): 10 * PS, (0, 1): 100 * PS, (1, 0): 100 * PS, (1, 1): 110 * PS},
    {(0, 0): 100 * PS, (0, 1): 110 * PS, (1, 0): 100 * PS, (1, 1): 10 * PS},
], ids=["fast light corner", "slow heavy corner"])
def test_one_steep_corner_gives_both_axes(header, values):
    grid = corner_grid(values)
    points = in_liberty_units(refine.quarter_points(grid, BOX, header))
    assert points == [(0.15, 0.015), (0.15, 0.025), (0.125, 0.02), (0.175, 0.02)]


def test_quarter_points_of_an_unsimulated_corner_fail(header):
    grid = corner_grid({(0, 0): 10 * PS, (0, 1): 100 * PS, (1, 0): 12 * PS})
    with pytest.raises(KeyError):
        refine.quarter_points(grid, BOX, header)


# A bend near the light-load edge

LIGHT, HEAVY = 1e-15, 3.8e-15
BEND_SLEWS = [3.6e-6, 7.2e-6]


def bent(slew, load):
    """Like inv_1's cell_rise at 0.30 V, from 31.5 ns at 1 fF to 459.8 ns at 3.8 fF and 10% slower at
    the slower slew, with a bend that peaks a quarter along load and is gone at the centre. Lookup
    from the corners falls about 11% short at 1.7 fF."""
    chord = 31.5e-9 + (459.8e-9 - 31.5e-9) * (load - LIGHT) / (HEAVY - LIGHT)
    slower = 1 + 0.1 * (slew - BEND_SLEWS[0]) / (BEND_SLEWS[1] - BEND_SLEWS[0])
    return result(chord * slower + 18.9e-9 * tent(load, LIGHT, (LIGHT + HEAVY) / 2))


def test_bend_near_the_light_load_edge_passes_the_centre_alone(header):
    grid = StateGrid(list(BEND_SLEWS), [LIGHT, HEAVY])
    box = refine.all_boxes(grid.slews, grid.loads)[0]
    for point in [(s, c) for s in grid.slews for c in grid.loads] + [refine.centre(box)]:
        grid.values[point] = bent(*point)
    assert refine.centre_ratio(grid, box) <= 1e-9

    quarters = refine.quarter_points(grid, box, header)
    assert in_liberty_units(quarters) == [(5400.0, 0.0017), (5400.0, 0.0031)]
    grid.values[quarters[0]] = bent(*quarters[0])
    assert refine.point_ratio(grid, *quarters[0]) > 1


def test_bend_near_the_light_load_edge_is_split(header, monkeypatch):
    def simulate(wanted):
        return [bent(slew, load) for _, slew, load in wanted]

    grids = {"A": StateGrid(list(BEND_SLEWS), [LIGHT, HEAVY])}
    refine_levels(grids, simulate, header, max_levels=1)
    first = grids["A"].log[0]
    assert (first["probed"], first["steep"], first["missed"]) == (1, 1, 1)
    assert first["split_load"] == 1
    assert [round(load / 1e-12, 9) for load in grids["A"].loads] == [0.001, 0.0024, 0.0038]

    # Without its quarter points the same cell passes
    monkeypatch.setattr(refine, "quarter_points", lambda grid, box, header: [])
    grids = {"A": StateGrid(list(BEND_SLEWS), [LIGHT, HEAVY])}
    refine_levels(grids, simulate, header, max_levels=1)
    assert grids["A"].log[0]["missed"] == 0
    assert grids["A"].loads == [LIGHT, HEAVY]


# Levels left with misses

def test_refinement_that_stops_with_misses_fails(header):
    needed = levels_needed(header)
    short, _ = run(header, needed - 1)
    with pytest.raises(refine.RefineError, match=r"after 3 levels .* sign: A \(\d+: slew "):
        refine.require_met({"A": short}, needed - 1, "curved")
    enough, _ = run(header, needed)
    refine.require_met({"A": enough}, needed, "curved")


def test_estimates_only_run_is_not_held_to_the_bound(header):
    base, _ = run(header, 0)
    assert refine.unmet({"A": base}) == {"A": base.log[-1]["missed"]} and base.log[-1]["missed"] > 0
    refine.require_met({"A": base}, 0, "curved")


def test_unmet_names_each_state_in_either_order(header):
    short, _ = run(header, 1)
    enough, _ = run(header, levels_needed(header))
    assert refine.unmet({"A": short, "B": enough}) == {"A": short.log[-1]["missed"]}
    assert refine.unmet({"B": enough, "A": short}) == {"A": short.log[-1]["missed"]}


def test_unprobed_state_fails(header):
    slews = [value * header.time_scale for value in header.index_1]
    loads = [value * header.cap_scale for value in header.index_2]
    with pytest.raises(refine.RefineError, match="never probed"):
        refine.unmet({"A": StateGrid(slews, loads)})


def test_level_limit_converges_on_the_test_surface(header):
    grid, _ = run(header, refine.MAX_LEVELS)
    assert grid.log[-1]["missed"] == 0 and len(grid.log) == levels_needed(header) + 1


# Cells left at a sign change

def left_grid(values, ratio=0.8):
    """A one-cell grid whose last level left its cell beyond half the bound."""
    grid = corner_grid(values)
    grid.log = [{"level": 1, "probed": 1, "missed": 1, "steep": 0, "split_slew": 0, "split_load": 0}]
    grid.misses = [(BOX, ratio)]
    return grid


CROSSING = {(0, 0): 30 * PS, (0, 1): 90 * PS, (1, 0): -40 * PS, (1, 1): 20 * PS}
ONE_SIGN = {(0, 0): 30 * PS, (0, 1): 90 * PS, (1, 0): 40 * PS, (1, 1): 120 * PS}


@pytest.mark.parametrize("values, expected", [
    (CROSSING, True),
    ({(0, 0): -30 * PS, (0, 1): -90 * PS, (1, 0): 40 * PS, (1, 1): -20 * PS}, True),
    ({(0, 0): 0.0, (0, 1): 90 * PS, (1, 0): 40 * PS, (1, 1): 120 * PS}, True),
    (ONE_SIGN, False),
    ({(0, 0): -30 * PS, (0, 1): -90 * PS, (1, 0): -40 * PS, (1, 1): -120 * PS}, False),
])
def test_changes_sign(values, expected):
    assert refine.changes_sign(corner_grid(values), BOX) is expected


def test_cell_left_across_a_sign_change_is_returned():
    left = refine.require_met({"A": left_grid(CROSSING, 1.93)}, 8, "crossing")
    assert left == {"A": [{"slews": [BOX[0], BOX[1]], "loads": [BOX[2], BOX[3]], "ratio": 1.93}]}


def test_cell_left_of_one_sign_fails():
    with pytest.raises(refine.RefineError, match="where no class changes sign: A"):
        refine.require_met({"A": left_grid(ONE_SIGN)}, 8, "one sign")


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_one_failing_state_fails_whatever_the_order(order):
    grids = {"A": left_grid(ONE_SIGN), "B": left_grid(CROSSING)}
    with pytest.raises(refine.RefineError, match=r"sign: A \(1: ") as raised:
        refine.require_met({key: grids[key] for key in order}, 8, "mixed")
    assert "B (" not in str(raised.value)


def test_report_lists_cells_left_at_a_sign_change():
    record = {"index_1": [0.1, 0.2], "index_2": [0.01, 0.03], "estimate": {},
              "log": [{"level": 1, "probed": 1, "missed": 1, "steep": 0, "split_slew": 0, "split_load": 0}],
              "sign_change_misses": [{"slews": [0.1, 0.2], "loads": [0.01, 0.03], "ratio": 1.93}]}
    result = {"cell": "sg13g2_inv_1", "corner": "typ_0p30V_25C", "points": 10, "retries": 0, "slew_scale": 1.0,
              "base_slews": [0.1, 0.2], "scaled_ends": [0.1, 0.2], "fanout_of_four": None, "states": {"A": record}}
    text = refine.format_report([result], "make refine", "a test", 100, [])
    assert "| sg13g2_inv_1 | A | 0.1 to 0.2 | 0.01 to 0.03 | 1.93 |" in text
    record["sign_change_misses"] = []
    assert "sign change of a class:" not in refine.format_report([result], "make refine", "a test", 100, [])


# Cells left at a sign change in the committed reports stand on the pending list by name

REPORTS = Path(__file__).resolve().parent.parent / "reports"
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
SIGN_CHANGE_ROW = re.compile(r"^\| (sg13g2_\w+) \| (\S+) \| [\d.e+-]+ to [\d.e+-]+ \| [\d.e+-]+ to [\d.e+-]+ \| [\d.e+-]+ \|$")


def sign_change_keys(text: str, corner: str) -> set[str]:
    """Pending keys of the cells that a refine report lists at a sign change; a garbled row fails."""
    if "each across a sign change of a class:" not in text:
        return set()
    table = text.split("each across a sign change of a class:", 1)[1].strip().splitlines()[2:]
    keys = set()
    for line in table:
        match = SIGN_CHANGE_ROW.match(line)
        if not match:
            raise AssertionError(f"cannot read sign-change row '{line}'")
        keys.add(f"project:refine_sign_change:{match.group(1)}/{match.group(2)}/{corner}")
    return keys


def test_sign_change_rows_read_and_garbled_ones_fail():
    text = ("x\n\nCells left beyond 0.5 of the bound after 8 levels, each across a sign change of a class:\n\n"
            "| Cell | State | Slews (ns) | Loads (pF) | Share of the bound |\n|---|---|---|---|---|\n"
            "| sg13g2_inv_1 | A | 8230.1 to 8570 | 0.001 to 0.0010875 | 0.641 |\n")
    assert sign_change_keys(text, "typ_0p30V_25C") == {"project:refine_sign_change:sg13g2_inv_1/A/typ_0p30V_25C"}
    with pytest.raises(AssertionError, match="cannot read"):
        sign_change_keys(text.replace("0.641 |", "0.641"), "typ_0p30V_25C")
    assert sign_change_keys("x\n", "typ_0p30V_25C") == set()


def test_committed_sign_change_cells_and_pending_rows_match():
    listed = set()
    for report in sorted(REPORTS.glob("refine_*.md")):
        listed |= sign_change_keys(report.read_text(), report.stem.removeprefix("refine_"))
    rows = {row.key for row in pending.read_rows(PENDING) if row.key.startswith("project:refine_sign_change:")}
    assert listed == rows
    assert listed, "the 0.30 V report lists inv_1 A"
