import math

import pytest

from mutad import refine, tables
from mutad.characterise import PointResult, estimate
from mutad.refine import RefineError, StateGrid, read_grid, refine_levels


def curved(slew, load):
    """A delay with strong curvature along the slew axis, worst in the last slew interval."""
    delay = 10e-12 * math.exp(slew / 0.3e-9) + 2e3 * load
    return PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15)


def run(header, max_levels):
    slews = [value * header.time_scale for value in header.index_1]
    loads = [value * header.cap_scale for value in header.index_2]
    grids = {"A": StateGrid(slews, loads)}
    calls = []

    def simulate(wanted):
        calls.append(len(wanted))
        return [curved(slew, load) for _, slew, load in wanted]

    refine_levels(grids, simulate, header, max_levels)
    return grids["A"], calls


def levels_needed(header):
    for depth in range(8):
        grid, _ = run(header, depth)
        if grid.log[-1]["missed"] == 0:
            return depth
    raise AssertionError("curvature never met the bound")


def test_centre_miss_adds_both_midpoints(header):
    grid, calls = run(header, 1)
    first = grid.log[0]
    assert first["probed"] == 36 and first["missed"] > 0
    assert len(grid.slews) > 7 and len(grid.loads) > 7
    assert (1.263e-9 + 2.5074e-9) / 2 == pytest.approx(grid.slews[-2], rel=1e-4)
    assert len(calls) == 2


def test_depth_limit_stops_refinement(header):
    needed = levels_needed(header)
    assert needed >= 2
    enough, _ = run(header, needed)
    assert enough.log[-1]["missed"] == 0
    short, calls = run(header, needed - 1)
    assert short.log[-1]["missed"] > 0 and short.log[-1]["split"] == 0
    assert len(calls) == needed


def test_refined_grid_meets_bound_at_new_centres(header):
    grid, _ = run(header, levels_needed(header))
    for box in refine.all_boxes(grid.slews, grid.loads):
        grid.values.setdefault(refine.centre(box), curved(*refine.centre(box)))
    last = [box for box in refine.all_boxes(grid.slews, grid.loads) if box[1] == grid.slews[-1]]
    assert max(refine.centre_ratio(grid, box) for box in last) <= refine.SPLIT_SHARE


def test_midpoints_are_exact_in_liberty_units(header):
    value = refine.rounded((0.0186e-9 + 0.0966e-9) / 2, header.time_scale)
    assert f"{value / header.time_scale:.6g}" == "0.0576"


def write(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


def test_grid_file_needs_generator_line(tmp_path, header):
    path = write(tmp_path, "[sg13g2_inv_1.A]\nindex_1 = [0.1, 0.2]\nindex_2 = [0.001, 0.3]\nsettle_ns = [0.1, 2.0]\n")
    with pytest.raises(RefineError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_grid_file_with_other_states_fails(tmp_path, header):
    path = write(tmp_path, refine.FIRST_LINE + "\n[sg13g2_inv_1.B]\nindex_1 = [0.1, 0.2]\nindex_2 = [0.001, 0.3]\nsettle_ns = [0.1, 2.0]\n")
    with pytest.raises(RefineError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_grid_file_with_unordered_index_fails(tmp_path, header):
    path = write(tmp_path, refine.FIRST_LINE + "\n[sg13g2_inv_1.A]\nindex_1 = [0.2, 0.1]\nindex_2 = [0.001, 0.3]\nsettle_ns = [0.1, 2.0]\n")
    with pytest.raises(RefineError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_cell_missing_from_grid_file_keeps_header_grid(tmp_path, header):
    path = write(tmp_path, refine.FIRST_LINE + "\n")
    grids = read_grid(path, "sg13g2_inv_1", ["A"], header)
    assert len(grids["A"][0]) == 7 and len(grids["A"][1]) == 7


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


def test_grid_file_without_estimates_fails(tmp_path, header):
    path = write(tmp_path, refine.FIRST_LINE + "\n[sg13g2_inv_1.A]\nindex_1 = [0.1, 0.2]\nindex_2 = [0.001, 0.3]\n")
    with pytest.raises(RefineError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_grid_file_with_zero_estimate_fails(tmp_path, header):
    path = write(tmp_path, refine.FIRST_LINE + "\n[sg13g2_inv_1.A]\nindex_1 = [0.1, 0.2]\n"
                 "index_2 = [0.001, 0.3]\nsettle_ns = [0.0, 2.0]\n")
    with pytest.raises(RefineError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


@pytest.mark.parametrize("first, second", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_estimate_takes_larger_neighbour_off_grid(first, second):
    grid = ([1e-11, 1e-10], [1e-15, 1e-14, 1e-13], [first, second, 5e-10])
    assert estimate(grid, 1e-15) == first
    assert estimate(grid, 5e-15) == max(first, second)
    assert estimate(grid, 5e-14) == 5e-10
    assert estimate(grid, 1e-13) == 5e-10
    assert estimate((grid[0], grid[1], None), 5e-15) is None


def test_template_sizes_need_a_readable_grid_file(tmp_path):
    with pytest.raises(RefineError):
        refine.grid_sizes(write(tmp_path, "[sg13g2_inv_1.A]\nindex_1 = [0.1, 0.2]\n"))
    with pytest.raises(RefineError):
        refine.grid_sizes(write(tmp_path, refine.FIRST_LINE + "\n[sg13g2_inv_1.A\n"))
    assert refine.grid_sizes(tmp_path / "absent.toml") == {}
