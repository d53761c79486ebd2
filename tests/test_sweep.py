import json
import re

import numpy as np
import pytest

from mutad import bench, characterise, grids, liberty, refine, scaling
from mutad.cells import State
from mutad.characterise import CharacteriseError
from mutad.grids import Estimates, GridError, read_grid
from mutad.kit import read_corners
from mutad.refine import RefineError
from mutad.scaling import ScalingError

PS = 1e-12
FF = 1e-15
SCALE = 2480
STATE = State("A", "negative_unate", {})
RATIOS = {"cell_rise": 2.0, "cell_fall": 3.0, "rise_transition": 5.0, "fall_transition": 7.0, "slew": 4.0}


@pytest.fixture(scope="module")
def sweep():
    return read_corners()["typ_0p30V_25C"]


def figures(rise, fall, rise_transition=50.0, fall_transition=40.0):
    return {"cell_rise": rise * PS, "cell_fall": fall * PS,
            "rise_transition": rise_transition * PS, "fall_transition": fall_transition * PS}


def grid_text(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


def flat_estimates(scale=1.0):
    slews = np.array([10 * PS, 1000 * PS]) * scale
    loads = np.array([1 * FF, 300 * FF])
    base = np.array([[1.0, 2.0], [3.0, 5.0]]) * 10 * PS * scale
    return Estimates(slews, loads, {name: base * (k + 1) for k, name in enumerate(grids.ESTIMATE_CLASSES)})


# Corner ratios

def test_slew_factor_is_the_ratio_of_mean_delays():
    assert scaling.ratios(figures(200, 300), figures(80, 70))["slew"] == 3.33


@pytest.mark.parametrize("total, factor", [(333.49, 3.33), (333.51, 3.34), (248490, 2480), (248510, 2490)])
def test_slew_factor_rounds_to_three_figures(total, factor):
    assert scaling.ratios(figures(total / 2, total / 2), figures(50, 50))["slew"] == factor


@pytest.mark.parametrize("corner", [(200, 300, 500, 900), (300, 200, 900, 500)], ids=["slow fall", "slow rise"])
def test_each_class_has_its_own_ratio(corner):
    found = scaling.ratios(figures(*corner), figures(80, 70, 40, 30))
    assert found["cell_rise"] == pytest.approx(corner[0] / 80)
    assert found["cell_fall"] == pytest.approx(corner[1] / 70)
    assert found["rise_transition"] == pytest.approx(corner[2] / 40)
    assert found["fall_transition"] == pytest.approx(corner[3] / 30)


MISSING = object()


@pytest.mark.parametrize("side", ["corner", "nominal"])
@pytest.mark.parametrize("name, value", [
    ("cell_fall", MISSING),
    ("cell_rise", "fast"),
    ("cell_rise", "200e-12"),
    ("cell_fall", True),
    ("rise_transition", 0.0),
    ("cell_fall", -70 * PS),
    ("fall_transition", float("nan")),
], ids=["missing", "string", "numeric string", "boolean", "zero", "negative", "nan"])
def test_bad_figure_fails(side, name, value):
    records = {"corner": figures(200, 300), "nominal": figures(80, 70)}
    if value is MISSING:
        del records[side][name]
    else:
        records[side][name] = value
    with pytest.raises(ScalingError):
        scaling.ratios(records["corner"], records["nominal"])


# Slew scale of a grid file

def test_sweep_grid_file_without_axes_fails(tmp_path):
    with pytest.raises(GridError):
        grids.slew_scale(grid_text(tmp_path, grids.FIRST_LINE + "\n"), kit_axis=False)
    with pytest.raises(GridError):
        grids.slew_scale(tmp_path / "absent.toml", kit_axis=False)


@pytest.mark.parametrize("value", ['"2480"', "0", "-2480", "true", "nan", "inf"])
def test_garbled_slew_scale_fails(tmp_path, value):
    path = grid_text(tmp_path, f"{grids.FIRST_LINE}\n[axes]\nslew_scale = {value}\n")
    with pytest.raises(GridError):
        grids.slew_scale(path, kit_axis=False)


def test_nominal_corner_scale_is_one(tmp_path):
    assert grids.slew_scale(tmp_path / "absent.toml", kit_axis=True) == 1
    assert grids.slew_scale(grid_text(tmp_path, grids.FIRST_LINE + "\n"), kit_axis=True) == 1


@pytest.mark.parametrize("value", [
    "2480",
    "true",
])
def test_nominal_grid_file_with_another_scale_fails(tmp_path, value):
    path = grid_text(tmp_path, f"{grids.FIRST_LINE}\n[axes]\nslew_scale = {value}\n")
    with pytest.raises(GridError):
        grids.slew_scale(path, kit_axis=True)


# Base points of a sweep corner

def base_record(header, scale):
    slews, loads = grids.base_axes(header, scale)
    table = [[0.01 * scale * (1 + i + 0.1 * j) for j in range(len(loads))] for i in range(len(slews))]
    return {"index_1": [value / header.time_scale for value in slews],
            "index_2": [value / header.cap_scale for value in loads],
            "estimate": {name: table for name in grids.ESTIMATE_CLASSES}}


def scaled_slews(header, scale):
    return [float(f"{value * scale:.6g}") for value in header.index_1]


def sweep_file(tmp_path, header):
    text = grids.format_grid({"sg13g2_inv_1": {"A": base_record(header, SCALE)}}, SCALE, scaled_slews(header, SCALE))
    return grid_text(tmp_path, text)


def test_written_scale_reads_back(tmp_path, header):
    path = sweep_file(tmp_path, header)
    assert grids.slew_scale(path, kit_axis=False) == SCALE
    assert list(grids.load_grid(path)) == ["sg13g2_inv_1"]


def test_scaled_base_points_read_back_exactly(tmp_path, header):
    slews, loads = grids.base_axes(header, SCALE)
    assert slews == pytest.approx([value * SCALE * header.time_scale for value in header.index_1], rel=1e-5)

    path = sweep_file(tmp_path, header)
    grid = read_grid(path, "sg13g2_inv_1", ["A"], header, grids.corner_axes(path, header, False))["A"]
    assert grid.slews == pytest.approx(slews, rel=1e-12) and grid.loads == loads
    for slew in (grid.slews[0], grid.slews[-1]):
        for load in (grid.loads[0], grid.loads[-1]):
            assert grid.estimates.at(slew, load)["cell_rise"] > 0
            assert grid.estimates.transition("fall_transition", slew, load) > 0


def test_sweep_corner_has_no_header_fallback(tmp_path, header):
    axes = grids.header_axes(header, SCALE)
    with pytest.raises(GridError):
        read_grid(sweep_file(tmp_path, header), "sg13g2_nand2_1", ["A__B1"], header, axes)
    with pytest.raises(GridError):
        read_grid(tmp_path / "absent.toml", "sg13g2_inv_1", ["A"], header, axes)

    nominal_file = tmp_path / "nominal.toml"
    nominal_file.write_text(grids.FIRST_LINE + "\n")
    grid = read_grid(nominal_file, "sg13g2_inv_1", ["A"], header)["A"]
    assert grid.estimates is None and grid.slews == grids.base_axes(header)[0]


# Scaled estimates

def test_scaled_estimates_take_each_class_ratio():
    estimates = flat_estimates()
    slews = [40 * PS, 4000 * PS]
    moved = estimates.scaled(RATIOS, slews)
    assert list(moved.slews) == slews and list(moved.loads) == list(estimates.loads)
    for name in grids.ESTIMATE_CLASSES:
        assert moved.values[name] == pytest.approx(estimates.values[name] * RATIOS[name])


def test_scaled_estimates_need_one_slew_per_row():
    with pytest.raises(GridError):
        flat_estimates().scaled(RATIOS, [40 * PS])


def test_scaled_estimates_prefer_committed_ones():
    own, nominal = flat_estimates(SCALE), flat_estimates()
    slews = [10 * PS * SCALE, 1000 * PS * SCALE]
    found = refine.scaled_estimates({"A": own}, {"A": nominal, "B": nominal}, ["A", "B"], RATIOS, slews, "test")
    assert found["A"] is own
    assert list(found["B"].slews) == slews
    for name in grids.ESTIMATE_CLASSES:
        assert found["B"].values[name] == pytest.approx(nominal.values[name] * RATIOS[name])

    with pytest.raises(RefineError):
        refine.scaled_estimates({"A": own}, {"A": nominal}, ["A", "B"], RATIOS, slews, "test")


# Pace of a sweep corner's points

@pytest.mark.parametrize("pace", [1, SCALE])
def test_first_gap_after_the_edge_follows_the_pace(nominal, sweep, header, made_up_drive, pace):
    corner = nominal if pace == 1 else sweep
    point = bench.make_point(STATE, 100 * PS * pace, 10 * FF, corner, header.slew_band, flat_estimates(pace), pace=pace,
                             drive=made_up_drive(corner.name))
    times = [float(word) for word in point.wave(0).split()[0::2]]
    end = times.index(pytest.approx(bench.LEAD_TIME + point.before(0) + point.after(0)))
    assert times[end + 1] - times[end] == pytest.approx(bench.AFTER_FIRST * pace, rel=1e-4)


def test_capacitance_point_is_the_scaled_middle(header):
    axes = grids.header_axes(header, SCALE)
    slews, loads = list(axes.slews), list(axes.loads)
    refined = sorted(slews + [(a + b) / 2 for a, b in zip(slews[:3], slews[1:4])])
    index = characterise.capacitance_point(refined, loads, axes)
    assert refined[index // len(loads)] == slews[3] and loads[index % len(loads)] == loads[3]

    with pytest.raises(CharacteriseError):
        characterise.capacitance_point(slews[:3] + slews[4:], loads, axes)
    with pytest.raises(CharacteriseError):
        characterise.capacitance_point(grids.base_axes(header)[0], loads, axes)


# Liberty header of a sweep corner

@pytest.mark.parametrize("ends", [None, (0.005, 9.0)], ids=["scaled", "spanning"])
def test_sweep_header_scales_the_base_template(kit, header, sweep, made_up_drive, tmp_path, ends):
    slews = scaled_slews(header, 2.5)
    if ends:
        slews[0], slews[-1] = ends
    text = liberty.render_header(kit, sweep, grid_text(tmp_path, grids.format_grid({}, 2.5, slews)),
                                 made_up_drive(sweep.name))
    name = liberty.template_name(len(header.index_1), len(header.index_2))
    block = re.search(rf"lu_table_template \({name}\) \{{(.*?)\}}", text, re.S).group(1)
    index_1 = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', block).group(1).split(",")]
    index_2 = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', block).group(1).split(",")]
    maximum = float(re.search(r"default_max_transition : ([^;]+);", text).group(1))
    assert index_1 == pytest.approx(slews, rel=1e-9)
    assert index_2 == pytest.approx(header.index_2, rel=1e-9)
    # The kit's largest transition is its last slew index, and a spanning axis moves it along
    assert header.default_max_transition == header.index_1[-1] == 2.5074
    assert maximum == pytest.approx(slews[-1], rel=1e-9)


# Fan-out of four against the bench

def test_fanout_of_four_agrees_with_the_bench(kit, nominal, header, limits, drive, run_dir):
    chain = scaling.fanout_of_four(kit, nominal, run_dir / "fo4", limits, nominal.vdd)
    cell, _ = characterise.truth_table(kit, nominal, "sg13g2_inv_1", run_dir)
    state = cell.states[0]

    # Load of four inputs
    probe = bench.make_point(state, chain["rise_transition"], 39 * FF, nominal, header.slew_band, drive=drive)
    (charged,), _ = characterise.simulate_points(kit, nominal, cell, [probe], run_dir, "pin", limits)
    load = scaling.FANOUT * charged.rise_capacitance

    # Each output edge driven at the slew of the opposite edge
    points = [bench.make_point(state, chain[f"{edge}_transition"], load, nominal, header.slew_band, drive=drive)
              for edge in ("fall", "rise")]
    (rising, falling), _ = characterise.simulate_points(kit, nominal, cell, points, run_dir, "fo4", limits)

    # The chain drives stage 3 with the edge of stage 2 and loads it with four inverters, whose input
    # capacitance varies along the swing and couples to their switching outputs (Miller). The bench
    # drives the record's edge into a fixed capacitor of four pin capacitances, each the charge to
    # the input's 50% crossing. Its delays run 2% (rise) and 6% (fall) short, and its transitions
    # 30% and 27% short, because the inverters' Miller charge still flows after their inputs pass
    # 50% and drags out the tail of the chain's edge. inv_1 rise and fall delays lie within 6% of
    # each other, so a swap is caught only by the transitions' rise-to-fall ratio (1.19 in the
    # chain, 1.13 on the bench, 0.88 if swapped).
    assert rising.rise_delay == pytest.approx(chain["cell_rise"], rel=0.15)
    assert falling.fall_delay == pytest.approx(chain["cell_fall"], rel=0.15)
    assert rising.rise_slew == pytest.approx(chain["rise_transition"], rel=0.35)
    assert falling.fall_slew == pytest.approx(chain["fall_transition"], rel=0.35)
    assert rising.rise_slew / falling.fall_slew == pytest.approx(
        chain["rise_transition"] / chain["fall_transition"], rel=0.15)


# Fan-out-of-four records

def chain(corner, rise, fall):
    return {"corner": corner, "cell_rise": rise * PS, "cell_fall": fall * PS, "rise_transition": 40 * PS,
            "fall_transition": 30 * PS}


def test_record_reads_back_with_its_ratios(tmp_path):
    path = tmp_path / "fanout.json"
    record = scaling.chain_record(chain("typ_0p30V_25C", 200, 300), chain("typ_1p20V_25C", 80, 70))
    path.write_text(json.dumps(record))
    assert scaling.read_record(path, "typ_0p30V_25C", "typ_1p20V_25C")["ratios"]["slew"] == pytest.approx(3.33)


@pytest.mark.parametrize("corner, nominal", [("typ_0p40V_25C", "typ_1p20V_25C"), ("typ_0p30V_25C", "typ_0p30V_25C")])
def test_record_of_other_corners_fails(tmp_path, corner, nominal):
    path = tmp_path / "fanout.json"
    path.write_text(json.dumps(scaling.chain_record(chain("typ_0p30V_25C", 200, 300), chain("typ_1p20V_25C", 80, 70))))
    with pytest.raises(ScalingError, match="not"):
        scaling.read_record(path, corner, nominal)


@pytest.mark.parametrize("text", ["", "{}", '{"corner": {"corner": "typ_0p30V_25C"}}'])
def test_missing_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "fanout.json"
    if text:
        path.write_text(text)
    with pytest.raises(ScalingError):
        scaling.read_record(path, "typ_0p30V_25C", "typ_1p20V_25C")


@pytest.mark.parametrize("measured, committed", [(2480, 2490), (2490, 2480)])
def test_scale_other_than_the_grid_files_fails(measured, committed):
    record = {"ratios": {"slew": float(measured)}}
    scaling.check_scale(record, float(measured), "typ_0p30V_25C")
    with pytest.raises(ScalingError, match="run make refine"):
        scaling.check_scale(record, float(committed), "typ_0p30V_25C")


def test_sweep_refinement_needs_the_record(kit, header):
    corner = read_corners()["typ_0p30V_25C"]
    with pytest.raises(RefineError, match="fan-out-of-four record"):
        refine.corner_start(kit, corner, "sg13g2_inv_1", ["A"], header, None)
