"""One more last slew index at the kit's corners other than nominal (architecture, Tables and grids,
DR-50 and DR-60)."""

import json

import numpy as np
import pytest

from mutad import cli, grids, liberty, refine
from mutad.grids import Axes, Estimates, GridError
from mutad.kit import PROJECT_ROOT
from mutad.refine import RefineError

NS = 1e-9
FF = 1e-15
PS = 1e-12
KIT_LIMITS = PROJECT_ROOT / "signoff" / "kit.limits.toml"
SLOW = "slow_1p08V_125C"
NOMINAL = "typ_1p20V_25C"
LOADS = (1 * FF, 30 * FF, 300 * FF)
KIT = Axes(1.0, (0.0186 * NS, 0.174 * NS, 0.6408 * NS, 2.5074 * NS), LOADS)
LIMIT = 1.05 * 2.5074 * NS
# Estimates are written to three figures, so the rule widens a transition of a few ns by this much
HALF_UNIT = 0.005 * NS


def table(last_load, slews=KIT.slews, fall=0.9):
    """Estimates whose rise transition at the last load is last_load(slew), a tenth of that at the
    first load and their mean between. The fall transition is fall times the rise."""
    slews = np.array(slews)
    last = np.array([last_load(s) for s in slews])
    rise = np.array([last / 10, last * 0.55, last]).T
    delay = np.array([[s / 3 + (j + 1) * 7 * PS for j in range(len(LOADS))] for s in slews])
    return Estimates(slews, np.array(LOADS), {"cell_rise": delay, "cell_fall": delay * 1.1,
                                              "rise_transition": rise, "fall_transition": rise * fall})


def flat(value):
    return lambda slew: value


def linear(intercept_ns, slope):
    return lambda slew: intercept_ns * NS + slope * slew


# The rule

@pytest.mark.parametrize("share, gains", [(1 - 1e-6, False), (1 + 1e-6, True)], ids=["just below", "just above"])
def test_index_is_added_only_past_the_margin(share, gains):
    axis = grids.kit_corner_slews(KIT, [table(flat(LIMIT * share - HALF_UNIT))])
    if gains:
        assert axis[:-1] == KIT.slews
        assert axis[-1] == pytest.approx(2.64 * NS, rel=1e-12)
    else:
        assert axis == KIT.slews


def test_transitions_below_the_last_index_keep_the_kit_axis():
    assert grids.kit_corner_slews(KIT, [table(linear(1.0, 0.3))]) == KIT.slews


def test_new_index_is_rounded_up_and_settles_at_itself():
    # t = 2 ns + 0.3 s at the last load, plus 0.005 ns, equals its input at 2.8643 ns, which rounds
    # up to 2.87 ns. On the way the index went 2.76, 2.84 and 2.86 ns
    tables = [table(linear(2.0, 0.3))]
    axis = grids.kit_corner_slews(KIT, tables)
    assert axis[-1] == pytest.approx(2.87 * NS, rel=1e-12)
    assert axis[:-1] == KIT.slews
    assert grids.span_misses(Axes(1.0, axis, LOADS), tables) == []


@pytest.mark.parametrize("order", [1, -1], ids=["slow first", "slow last"])
def test_slowest_of_two_tables_in_either_order(order):
    slow, fast = table(linear(2.0, 0.3)), table(linear(2.0, 0.2))
    assert grids.kit_corner_slews(KIT, [slow, fast][::order])[-1] == pytest.approx(2.87 * NS, rel=1e-12)


def test_fall_transition_counts_as_well_as_rise():
    assert grids.kit_corner_slews(KIT, [table(linear(2.0, 0.3), fall=0.5)])[-1] == pytest.approx(2.87 * NS)
    falling = table(linear(1.0, 0.3), fall=1.6)
    assert falling.values["fall_transition"][-1, -1] > LIMIT > falling.values["rise_transition"][-1, -1]
    assert len(grids.kit_corner_slews(KIT, [falling])) == len(KIT.slews) + 1


def test_transition_that_grows_as_fast_as_its_input_fails():
    with pytest.raises(GridError, match="did not settle"):
        grids.kit_corner_slews(KIT, [table(linear(1.0, 1.0))])


@pytest.mark.parametrize("tables", [[], [Estimates(np.array(KIT.slews), np.array((2 * FF, 30 * FF, 300 * FF)),
                                                   table(linear(2.0, 0.3)).values)]],
                         ids=["none", "other loads"])
def test_missing_or_misplaced_estimates_fail(tables):
    with pytest.raises(GridError):
        grids.kit_corner_slews(KIT, tables)


# The grid file states the axis

def axis_file(tmp_path, slews, corner=SLOW):
    path = tmp_path / f"{corner}.toml"
    path.write_text(f"{grids.FIRST_LINE}\n[axes]\nindex_1 = {json.dumps(slews)}\n")
    return path


def test_stated_last_index_reads_back(tmp_path, header):
    axes = grids.corner_axes(axis_file(tmp_path, [*header.index_1, 2.63278]), header, kit_axis=True)
    assert axes.scale == 1.0 and axes.loads == grids.header_axes(header).loads
    assert axes.slews[:-1] == grids.header_axes(header).slews
    assert axes.slews[-1] == pytest.approx(2.63278 * NS, rel=1e-12)


def test_kit_corner_that_states_nothing_keeps_the_kit_axis(tmp_path, header):
    assert grids.corner_axes(tmp_path / "absent.toml", header, kit_axis=True) == grids.header_axes(header)
    path = tmp_path / f"{SLOW}.toml"
    path.write_text(grids.FIRST_LINE + "\n")
    assert grids.corner_axes(path, header, kit_axis=True) == grids.header_axes(header)


@pytest.mark.parametrize("change", ["nominal", "within", "below", "two more", "changed index", "first moved",
                                    "kit alone", "text"])
def test_stated_axis_other_than_one_last_index_past_the_margin_fails(tmp_path, header, change):
    slews, corner = [*header.index_1, 3.0], SLOW
    if change == "nominal":
        corner = NOMINAL
    elif change == "within":
        slews[-1] = 2.63276
    elif change == "below":
        slews[-1] = 2.0
    elif change == "two more":
        slews.append(4.0)
    elif change == "changed index":
        slews[3] *= 1.01
    elif change == "first moved":
        slews[0] *= 0.9
    elif change == "kit alone":
        slews = slews[:-1]
    path = axis_file(tmp_path, slews, corner)
    if change == "text":
        path.write_text(path.read_text().replace("index_1 = [", 'index_1 = ["a", ', 1))
    with pytest.raises(GridError):
        grids.corner_axes(path, header, kit_axis=True)


def test_written_kit_corner_axis_reads_back_and_a_sliver_is_refused(tmp_path, header):
    path = tmp_path / f"{SLOW}.toml"
    path.write_text(grids.format_grid({}, 1.0, [*header.index_1, 5.73], list(header.index_1)))
    assert grids.corner_axes(path, header, kit_axis=True).slews[-1] == pytest.approx(5.73 * NS, rel=1e-12)
    with pytest.raises(GridError):
        grids.format_grid({}, 1.0, [*header.index_1, 2.63276], list(header.index_1))
    with pytest.raises(GridError):
        grids.format_grid({}, 1.0, [*header.index_1, 5.73])


# A refinement of a kit corner

def fanout_record(tmp_path, corner):
    here = {"corner": corner, "cell_rise": 124 * PS, "cell_fall": 124 * PS, "rise_transition": 155 * PS,
            "fall_transition": 155 * PS}
    there = {"corner": NOMINAL, "cell_rise": 80 * PS, "cell_fall": 80 * PS, "rise_transition": 100 * PS,
             "fall_transition": 100 * PS}
    path = tmp_path / "fanout.json"
    path.write_text(json.dumps({"corner": here, "nominal": there}))
    return path


@pytest.fixture
def grid_dir(tmp_path, monkeypatch):
    nominal = grids.grid_file(NOMINAL)
    folder = tmp_path / "grids"
    folder.mkdir()
    monkeypatch.setattr(grids, "GRID_DIR", folder)
    (folder / nominal.name).write_text(nominal.read_text())
    return folder


def nominal_times(header, ratio: float, leave_out: str | None = None) -> dict:
    """The nominal grid file's cells with every estimate times ratio, on the kit's axis."""
    kit_axes = grids.header_axes(header)
    cells = {}
    for (cell, key), estimates in grids.library_estimates(grids.grid_file(NOMINAL), header).items():
        if cell == leave_out:
            continue
        cells.setdefault(cell, {})[key] = {
            "index_1": list(header.index_1), "index_2": list(header.index_2),
            "estimate": {name: (values * ratio / header.time_scale).tolist()
                         for name, values in estimates.values.items()}}
    assert list(estimates.slews) == list(kit_axes.slews)
    return cells


@pytest.fixture
def slow(kit):
    return kit.corner(SLOW, KIT_LIMITS)


def test_refinement_stands_on_the_added_index(kit, header, tmp_path, grid_dir, slow):
    grids.grid_file(SLOW).write_text(grids.format_grid(nominal_times(header, 1.55, leave_out="sg13g2_inv_1")))
    record = fanout_record(tmp_path, SLOW)
    axes = refine.refine_axes(kit, slow, header, record)
    kit_axes = grids.header_axes(header)
    own = grids.library_estimates(grids.grid_file(SLOW), header).values()
    assert len(axes.slews) == len(kit_axes.slews) + 1 and axes.slews[:-1] == kit_axes.slews
    assert axes.slews[-1] > kit_axes.slews[-1] * 1.05 and axes.scale == 1.0
    assert grids.fastest_and_slowest(axes, own)[1] <= axes.slews[-1]

    # A state that the corner's file lists moves onto the new axis; one that it lacks starts from
    # the nominal estimates times the ratio of each class, there too
    found, chain, estimates = refine.corner_start(kit, slow, "sg13g2_nand2_1", ["A__B1"], header, record)
    assert found == axes and chain["ratios"]["slew"] == 1.55
    assert list(estimates["A__B1"].slews) == list(axes.slews)
    _, _, first = refine.corner_start(kit, slow, "sg13g2_inv_1", ["A"], header, record)
    nominal = grids.committed_estimates(grids.grid_file(NOMINAL), "sg13g2_inv_1", ["A"], header)["A"]
    assert list(first["A"].slews) == list(axes.slews)
    assert np.allclose(first["A"].values["rise_transition"][:-1], nominal.values["rise_transition"] * 1.55)


def test_kit_corner_whose_transitions_stay_below_keeps_the_kit_axis(kit, header, tmp_path, grid_dir, slow):
    grids.grid_file(SLOW).write_text(grids.format_grid(nominal_times(header, 0.6)))
    assert refine.refine_axes(kit, slow, header, fanout_record(tmp_path, SLOW)) == grids.header_axes(header)


def test_nominal_corner_never_gains_an_index(kit, header, grid_dir):
    grids.grid_file(NOMINAL).write_text(grids.format_grid(nominal_times(header, 1.55)))
    nominal = grids.library_estimates(grids.grid_file(NOMINAL), header).values()
    assert len(grids.kit_corner_slews(grids.header_axes(header), nominal)) == 8
    assert refine.refine_axes(kit, kit.reference_corner(), header, None) == grids.header_axes(header)


@pytest.mark.parametrize("change, message", [("missing", "lacks or garbles the estimate fall_transition"),
                                             ("garbled", "lacks or garbles the estimate rise_transition"),
                                             ("short", "needs 8 by 7")])
def test_missing_or_garbled_estimate_of_the_corner_fails(kit, header, tmp_path, grid_dir, slow, change, message):
    text = grids.format_grid(nominal_times(header, 1.55))
    if change == "missing":
        start = text.index("fall_transition = ")
        text = text[:start] + text[text.index("\n", start) + 1:]
    elif change == "garbled":
        text = text.replace("rise_transition = [[", 'rise_transition = [["x", ', 1)
    else:
        # Estimates on the kit's seven slews under a stated axis of eight
        text = text.replace("\n\n[", f"\n\n[axes]\nindex_1 = {json.dumps([*header.index_1, 5.73])}\n\n[", 1)
    grids.grid_file(SLOW).write_text(text)
    with pytest.raises(GridError, match=message):
        refine.refine_axes(kit, slow, header, fanout_record(tmp_path, SLOW))


def test_kit_corner_without_any_estimates_fails(kit, header, tmp_path, monkeypatch, slow):
    monkeypatch.setattr(grids, "GRID_DIR", tmp_path)
    with pytest.raises(RefineError, match="no estimates"):
        refine.refine_axes(kit, slow, header, fanout_record(tmp_path, SLOW))


# The merged grid file and the Liberty header

def merge(tmp_path, header, base, slope=0.5, offset=0.05):
    """Merges one inv_1 result whose estimates, in ns, are offset plus slope times the slew plus 10 ps
    per load index."""
    loads = list(header.index_2)
    estimate = {name: [[offset + slope * slew + 0.01 * j for j in range(len(loads))] for slew in base]
                for name in grids.ESTIMATE_CLASSES}
    result = {"cell": "sg13g2_inv_1", "corner": SLOW, "points": 56, "retries": 0, "slew_scale": 1.0,
              "base_slews": base, "scaled_ends": [base[0], base[-1]], "fanout_of_four": None,
              "states": {"A": {"index_1": base, "index_2": loads, "estimate": estimate, "log": []}}}
    path = tmp_path / "A.json"
    path.write_text(json.dumps(result))
    cli.main(["refine-merge", "--corner", SLOW, "--limits", str(KIT_LIMITS), str(path)])
    return grids.grid_file(SLOW)


def test_merge_states_the_added_index_and_the_header_follows_it(kit, header, tmp_path, grid_dir, slow):
    # At 5.73 ns and 0.3 pF the transition is 0.5 + 0.9 x 5.73 + 0.06 = 5.717 ns, written 5.72 ns, which
    # with half a unit rounds up to the same index
    path = merge(tmp_path, header, [*header.index_1, 5.73], slope=0.9, offset=0.5)
    assert "[axes]" in path.read_text()
    axes = grids.corner_axes(path, header, kit_axis=True)
    assert [value / header.time_scale for value in axes.slews] == pytest.approx([*header.index_1, 5.73], rel=1e-12)
    assert grids.read_grid(path, "sg13g2_inv_1", ["A"], header, axes, fallback=False)["A"].estimates.values[
        "cell_rise"].shape == (8, 7)
    base = [template for template in liberty.templates(kit, slow, path) if template["name"] == "delay_template_8x7"]
    assert base and base[0]["index_1"].endswith(", 2.5074, 5.73")


def test_merge_on_the_kit_axis_states_nothing(kit, header, tmp_path, grid_dir):
    path = merge(tmp_path, header, list(header.index_1))
    assert "[axes]" not in path.read_text()
    assert grids.corner_axes(path, header, kit_axis=True) == grids.header_axes(header)


def test_merge_fails_where_the_new_estimates_ask_for_another_last_index(kit, header, tmp_path, grid_dir, capsys):
    # On the kit's seven slews the transition at 2.5074 ns and 0.3 pF is 0.5 + 0.9 x 2.5074 + 0.06 =
    # 2.817 ns, 1.12 times the last index, so the written axis is no longer the rule's
    with pytest.raises(SystemExit):
        merge(tmp_path, header, list(header.index_1), slope=0.9, offset=0.5)
    assert "ask for one more last slew index, 5.61e-09 s" in capsys.readouterr().err
    # The grid is written before the check, so that the next refinement starts from its estimates
    assert grids.grid_file(SLOW).is_file()
