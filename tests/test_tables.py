import numpy as np
import pytest

from mutad import tables
from mutad.tables import TableError

# x*y + 2x + 3y + 1 + x^2: corners of every cell differ, and the square term
# makes each cell's plane differ from its neighbours'
SLEWS = [0.0, 1.0, 3.0]
LOADS = [0.0, 2.0, 5.0]
VALUES = [
    [1.0, 7.0, 16.0],
    [4.0, 12.0, 24.0],
    [16.0, 28.0, 46.0],
]


# Bilinear lookup

def test_lookup_inside_first_cell():
    # u = 0.25, v = 0.75 on corners 1, 4, 7, 12
    expected = 0.75 * 0.25 * 1 + 0.25 * 0.25 * 4 + 0.75 * 0.75 * 7 + 0.25 * 0.75 * 12
    assert tables.bilinear(SLEWS, LOADS, VALUES, 0.25, 1.5) == pytest.approx(expected)
    assert expected == pytest.approx(6.625)


def test_lookup_in_last_interval_of_both_axes():
    # u = 0.75, v = 0.2 on corners 12, 28, 24, 46
    expected = 0.25 * 0.8 * 12 + 0.75 * 0.8 * 28 + 0.25 * 0.2 * 24 + 0.75 * 0.2 * 46
    assert tables.bilinear(SLEWS, LOADS, VALUES, 2.5, 2.6) == pytest.approx(expected)
    assert expected == pytest.approx(27.3)


def test_lookup_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert tables.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


@pytest.mark.parametrize("slew, load", [(-0.1, 1.0), (3.1, 1.0), (1.0, -0.1), (1.0, 5.1)])
def test_lookup_outside_table_fails(slew, load):
    with pytest.raises(TableError):
        tables.bilinear(SLEWS, LOADS, VALUES, slew, load)


# Unseen points

def header_axes(header):
    return ([value * header.time_scale for value in header.index_1],
            [value * header.cap_scale for value in header.index_2])


def intervals_used(points, slews, loads):
    cells = []
    for slew, load in points:
        i = int(np.searchsorted(slews, slew)) - 1
        j = int(np.searchsorted(loads, load)) - 1
        assert slews[i] < slew < slews[i + 1] and loads[j] < load < loads[j + 1]
        cells.append((i, j))
    return cells


@pytest.mark.parametrize("slew_count, load_count", [(7, 13), (13, 7), (7, 7)])
def test_unseen_points_cover_every_interval_and_the_last_cell(slew_count, load_count):
    slews = list(np.geomspace(0.02e-9, 2.5e-9, slew_count))
    loads = list(np.geomspace(1e-15, 3e-13, load_count))
    for seed in range(20):
        points = tables.unseen_points(slews, loads, np.random.default_rng(seed))
        assert len(points) == max(slew_count, load_count) - 1
        cells = intervals_used(points, slews, loads)
        assert {i for i, _ in cells} == set(range(slew_count - 1))
        assert {j for _, j in cells} == set(range(load_count - 1))
        assert (slew_count - 2, load_count - 2) in cells


def test_unseen_points_repeat_with_seed(header):
    slews, loads = header_axes(header)
    first = tables.unseen_points(slews, loads, np.random.default_rng(7))
    second = tables.unseen_points(slews, loads, np.random.default_rng(7))
    assert first == second


# Bound of 5% or 2 ps

def test_bound_five_percent_at_large_delay():
    simulated = 1e-9
    assert not tables.within_bound(simulated * 1.0501, simulated)
    assert tables.within_bound(simulated * 1.0499, simulated)
    assert not tables.within_bound(simulated * 0.9499, simulated)


def test_bound_two_picoseconds_at_small_delay():
    simulated = 10e-12
    assert not tables.within_bound(simulated + 2.01e-12, simulated)
    assert tables.within_bound(simulated + 1.99e-12, simulated)
    assert not tables.within_bound(simulated - 2.01e-12, simulated)


@pytest.mark.parametrize("order", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_keeps_larger_ratio(order):
    worst = tables.Worst("cell_rise")
    for ratio in order:
        worst.offer(ratio, 1.0 + ratio, 1.0, f"ratio {ratio}")
    assert worst.ratio == 1.5
    assert worst.where == "ratio 1.5"
    assert not worst.passed
