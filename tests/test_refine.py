import math

import pytest

from mutad import refine, tables
from mutad.characterise import PointResult
from mutad.refine import StateGrid, refine_levels


def result(delay):
    return PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15)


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
    assert len(calls) == 3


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
            values.append(PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15))
        return values

    grids = {"A": StateGrid(list(slews), list(loads))}
    refine_levels(grids, simulate, header, max_levels=1)
    assert grids["A"].log[0]["missed"] == 1
    assert grids["A"].log[0]["split_slew"] == 1 and grids["A"].log[0]["split_load"] == 1


def test_depth_limit_stops_refinement(header):
    needed = levels_needed(header)
    assert needed >= 2
    enough, _ = run(header, needed)
    assert enough.log[-1]["missed"] == 0
    short, calls = run(header, needed - 1)
    assert short.log[-1]["missed"] > 0 and short.log[-1]["split_slew"] == 0 and short.log[-1]["split_load"] == 0
    assert len(calls) == 2 * (needed - 1) + 1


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
            values.append(PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15))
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
