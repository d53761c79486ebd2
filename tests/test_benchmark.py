import pytest

from mutad import benchmark, bench, grids
from mutad.benchmark import BenchError
from mutad.cells import State
from mutad.characterise import PointResult

PS = 1e-12
FF = 1e-15


def result(delay):
    return PointResult(delay, delay, delay, delay, False, 1e-15, 1e-15, 1e-15, 1e-15)


def test_worst_share_keeps_the_larger_difference_in_either_order(nominal, header, drive):
    state = State("A", "negative_unate", {})
    points = [bench.make_point(state, 100 * PS, load * FF, nominal, header.slew_band, drive=drive) for load in (1, 2)]
    reference = [result(100 * PS), result(100 * PS)]
    small, large = result(100.5 * PS), result(103 * PS)
    for order in ((small, large), (large, small)):
        share, where = benchmark.worst_share(points, list(order), reference)
        assert share == pytest.approx(0.6)
        assert "+3.000 ps" in where


def row(same, step):
    return {"same_share": same, "step_share": step}


@pytest.mark.parametrize("same, step, passed", [
    (benchmark.SAME_SHARE * 0.99, benchmark.STEP_SHARE * 0.99, True),
    (benchmark.SAME_SHARE * 1.01, benchmark.STEP_SHARE * 0.99, False),
    (benchmark.SAME_SHARE * 0.99, benchmark.STEP_SHARE * 1.01, False),
])
def test_bench_limits_are_sharp(same, step, passed):
    assert benchmark.judge([row(0.0, 0.0), row(same, step)]) is passed


def test_bench_without_rows_fails():
    with pytest.raises(BenchError):
        benchmark.judge([])


def test_bench_needs_committed_estimates(kit, nominal, drive, tmp_path):
    grid = tmp_path / "grid.toml"
    grid.write_text(grids.FIRST_LINE + "\n")
    with pytest.raises(BenchError):
        benchmark.bench_points(kit, nominal, tmp_path / "run", grid, drive)


def test_draw_starts_at_the_four_corners():
    import numpy as np
    points = benchmark.draw([1.0, 2.0, 8.0], [3.0, 9.0], 10, np.random.default_rng(1))
    assert points[:4] == [(1.0, 3.0), (1.0, 9.0), (8.0, 3.0), (8.0, 9.0)]
    assert all(1.0 <= s <= 8.0 and 3.0 <= c <= 9.0 for s, c in points)


# The slow end of the sweep corners

def test_slow_end_is_the_last_base_interval():
    assert benchmark.slow_end([1.0, 2.0, 8.0]) == [2.0, 8.0]


def test_slow_end_of_one_slew_fails():
    with pytest.raises(BenchError):
        benchmark.slow_end([8.0])


@pytest.mark.parametrize("step", [benchmark.STEP_SHARE * 0.99, benchmark.STEP_SHARE * 1.01])
def test_slow_end_rows_are_judged_by_the_step_alone(step):
    rows = [{"step_share": 0.0}, {"step_share": step}]
    assert benchmark.judge(rows, nominal=False) is (step <= benchmark.STEP_SHARE)
    assert benchmark.judge(list(reversed(rows)), nominal=False) is (step <= benchmark.STEP_SHARE)


@pytest.mark.parametrize("nominal, row", [(True, {"cell": "sg13g2_inv_1", "step_share": 0.0}),
                                          (False, {"cell": "sg13g2_inv_1", "same_share": 0.0})])
def test_rows_without_their_figures_fail(nominal, row):
    with pytest.raises(BenchError, match="sg13g2_inv_1"):
        benchmark.judge([row], nominal)


def test_slow_end_points_lie_in_the_last_base_interval_and_keep_the_fixed_point(kit, corner_drive, tmp_path):
    from mutad.kit import read_corners
    corner = read_corners()["typ_0p30V_25C"]
    path = grids.grid_file(corner.name)
    chosen = benchmark.bench_points(kit, corner, tmp_path / "run", path, corner_drive(corner))
    assert list(chosen) == list(benchmark.SLOW_END)
    axes = grids.corner_axes(path, kit.header(), False)
    low, high = axes.slews[-2], axes.slews[-1]
    for name, (cell, points, _) in chosen.items():
        assert len(points) == benchmark.SLOW_END[name][1] + len(benchmark.SLOW_FIXED.get(name, {}).get(corner.name, []))
        assert all(low * (1 - 1e-9) <= point.slew <= high * (1 + 1e-9) for point in points), name
        assert all(point.pace == axes.scale for point in points)
    first = chosen["sg13g2_inv_1"][1][0]
    assert (first.state.key, first.slew, first.load) == ("A", 8570e-9, 1.175e-15)


def test_bench_at_a_kit_corner_other_than_nominal_fails(kit, made_up_drive, tmp_path):
    from mutad.kit import PROJECT_ROOT, read_corners
    corner = read_corners(PROJECT_ROOT / "signoff" / "kit.limits.toml")["slow_1p08V_125C"]
    with pytest.raises(BenchError, match="scaled corners"):
        benchmark.bench_points(kit, corner, tmp_path / "run", grids.grid_file(corner.name),
                               made_up_drive(corner.name))
