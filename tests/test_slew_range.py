"""A stage at 0.30 V driven by another cell of the library is looked up inside its table, at both
ends of the slew axis (DR-28, DR-29), and the lookup there agrees with ngspice."""

import numpy as np
import pytest

from mutad import bench, grids, tables
from mutad.characterise import simulate_points, truth_table
from mutad.kit import read_corners

FF = 1e-15
FIELDS = ("rise_slew", "fall_slew", "rise_delay", "fall_delay")


def state_grid(kit, header, corner, cell_name, run_dir, key=None):
    path = grids.grid_file(corner.name)
    axes = grids.corner_axes(path, header, kit.ships_tables(corner))
    cell, _ = truth_table(kit, corner, cell_name, run_dir / cell_name)
    keys = [state.key for state in cell.states]
    found = grids.read_grid(path, cell.name, keys, header, axes)
    return axes, cell, found


def slowest_fall_state(found, load):
    """The state whose fall transition estimate at the last slew and the given load is the greatest."""
    def fall(key):
        estimates = found[key].estimates
        return estimates.transition("fall_transition", estimates.slews[-1], load)
    return max(found, key=fall)


def assert_line_meets_ngspice(slew, low, high, at_low, at_high, measured):
    """Lookup along the slew axis is the line through the two grid points, extended beyond them."""
    for name in FIELDS:
        looked_up = grids.along_slew([low, high], [getattr(at_low, name), getattr(at_high, name)], slew)
        assert tables.bound_ratio(looked_up, getattr(measured, name)) <= 1.0, name


def receiver_lookup(kit, corner, drive, header, limits, run_dir, slew, load):
    """An inv_1 at load driven by slew, in ngspice and by linear lookup between the two grid slews of
    its committed table around slew, simulated as well. load must be an index of the table."""
    axes, cell, found = state_grid(kit, header, corner, "sg13g2_inv_1", run_dir)
    state = cell.states[0]
    grid = found[state.key]
    assert grid.slews[0] <= slew <= grid.slews[-1], "the driving transition lies outside the receiver's table"
    assert any(np.isclose(load, index, rtol=1e-9, atol=0) for index in grid.loads)
    i = min(int(np.searchsorted(grid.slews, slew, side="right")) - 1, len(grid.slews) - 2)
    low, high = grid.slews[i], grid.slews[i + 1]

    def point(s):
        return bench.make_point(state, s, load, corner, header.slew_band, grid.estimates, pace=axes.scale, drive=drive)

    measured, at_low, at_high = simulate_points(kit, corner, cell, [point(slew), point(low), point(high)], run_dir,
                                                "receiver", limits)[0]
    assert_line_meets_ngspice(slew, low, high, at_low, at_high, measured)


def test_inverter_driven_by_an_inverter_stays_within_the_bound(kit, header, limits, corner_drive, run_dir):
    corner = read_corners()["typ_0p30V_25C"]
    drive = corner_drive(corner)
    axes, cell, found = state_grid(kit, header, corner, "sg13g2_inv_1", run_dir)
    state = cell.states[0]
    first = axes.slews[0]
    point = bench.make_point(state, first, 3.8 * FF, corner, header.slew_band, found[state.key].estimates,
                             pace=axes.scale, drive=drive)
    # The driver sees the fastest slew of the axis and drives 3.8 fF; its rising output is the
    # input slew of a receiving inv_1 at 1 fF, the first load
    (driver,), _ = simulate_points(kit, corner, cell, [point], run_dir, "driver", limits)
    assert driver.rise_slew >= first
    receiver_lookup(kit, corner, drive, header, limits, run_dir, driver.rise_slew, axes.loads[0])


def test_nand_at_the_last_load_drives_an_inverter_within_its_table(kit, header, limits, corner_drive, run_dir):
    corner = read_corners()["typ_0p30V_25C"]
    drive = corner_drive(corner)
    axes, cell, found = state_grid(kit, header, corner, "sg13g2_nand2_1", run_dir)
    last_slew, last_load = axes.slews[-1], axes.loads[-1]
    key = slowest_fall_state(found, last_load)
    state = next(state for state in cell.states if state.key == key)
    point = bench.make_point(state, last_slew, last_load, corner, header.slew_band, found[key].estimates,
                             pace=axes.scale, drive=drive)
    # The slowest input of the axis into the heaviest load gives nand2_1's slowest fall, which a
    # receiving inv_1 at the same load sees
    (driver,), _ = simulate_points(kit, corner, cell, [point], run_dir, "driver", limits)
    assert driver.fall_slew <= last_slew
    receiver_lookup(kit, corner, drive, header, limits, run_dir, driver.fall_slew, last_load)


# slow_1p08V_125C gained a last index of 6.21 ns that spans nor3_1's rise at 0.3 pF, which passed the
# kit's last index 2.26 times on the ramp bench and was then looked up by extrapolation (DR-50)
def test_nor_at_the_last_load_of_a_kit_corner_drives_a_nor_within_the_bound(kit, header, limits, corner_drive,
                                                                            run_dir):
    corner = kit.corner("slow_1p08V_125C", grids.PROJECT_ROOT / "signoff" / "kit.limits.toml")
    drive = corner_drive(corner)
    axes, cell, found = state_grid(kit, header, corner, "sg13g2_nor3_1", run_dir)
    state = next(state for state in cell.states if state.key == "A__B0_C0")
    grid = found[state.key]
    last_slew, last_load = axes.slews[-1], axes.loads[-1]

    def point(slew):
        estimates = grid.estimates
        if slew > estimates.slews[-1]:
            estimates = estimates.rebased([*estimates.slews, slew])
        return bench.make_point(state, slew, last_load, corner, header.slew_band, estimates, pace=axes.scale,
                                drive=drive)

    (driver,), _ = simulate_points(kit, corner, cell, [point(last_slew)], run_dir, "driver", limits)
    slew = driver.rise_slew
    assert grid.slews[-2] < slew <= last_slew
    low, high = grid.slews[-2], grid.slews[-1]
    measured, at_low, at_high = simulate_points(kit, corner, cell, [point(slew), point(low), point(high)], run_dir,
                                                "receiver", limits)[0]
    assert_line_meets_ngspice(slew, low, high, at_low, at_high, measured)
