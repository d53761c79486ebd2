import dataclasses

import pytest

from mutad import bench, grids, tables
from mutad.characterise import simulate_points, truth_table
from mutad.kit import read_corners

FF = 1e-15


@pytest.mark.xfail(strict=True, reason="project:slew_range: at 0.30 V inv_1's fastest rise lies below the first "
                                       "slew index, and lookup extrapolated from the first interval misses (DR-29)")
def test_inverter_driven_by_an_inverter_stays_within_the_bound(kit, header, limits, run_dir):
    corner = read_corners()["typ_0p30V_25C"]
    path = grids.grid_file(corner.name)
    scale = grids.slew_scale(path, kit_axis=False)
    cell, _ = truth_table(kit, corner, "sg13g2_inv_1", run_dir)
    state = cell.states[0]
    grid = grids.read_grid(path, cell.name, [state.key], header, scale)[state.key]
    first, second = grid.slews[:2]

    def point(slew, load):
        made = bench.make_point(state, max(slew, first), load, corner, header.slew_band, grid.estimates, pace=scale)
        return dataclasses.replace(made, slew=slew, ramp=slew / header.slew_band)

    # The driver sees the fastest slew of the axis and drives 3.8 fF; its rising output is the
    # input slew of a receiving inv_1 at 1 fF
    (driver,), _ = simulate_points(kit, corner, cell, [point(first, 3.8 * FF)], run_dir, "driver", limits)
    slew = driver.rise_slew
    assert slew < first

    measured, at_first, at_second = simulate_points(
        kit, corner, cell, [point(slew, 1 * FF), point(first, 1 * FF), point(second, 1 * FF)], run_dir, "receiver",
        limits)[0]
    for name in ("rise_slew", "fall_slew", "rise_delay", "fall_delay"):
        low, high = getattr(at_first, name), getattr(at_second, name)
        extrapolated = low + (slew - first) * (high - low) / (second - first)
        assert tables.bound_ratio(extrapolated, getattr(measured, name)) <= 1.0, name
