"""Lookups beyond the last slew index: the lookup, the listing and the report section."""

import numpy as np
import pytest

from mutad import extrapolation
from mutad.extrapolation import ExtrapolationError

NS = 1e-9
PF = 1e-12
INDEX_1 = [0.1 * NS, 1.0 * NS, 2.5 * NS]
INDEX_2 = [0.001 * PF, 0.1 * PF, 0.3 * PF]
# Every corner differs, and neither axis is linear in the table
TABLE = [[10.0, 20.0, 45.0], [13.0, 26.0, 60.0], [19.0, 35.0, 82.0]]


# The lookup

def test_lookup_off_the_grid_in_the_last_interval_of_both_axes():
    x, y = 2.0 * NS, 0.2 * PF
    u, v = (2.0 - 1.0) / 1.5, 0.5
    expected = (1 - u) * (1 - v) * 26 + u * (1 - v) * 35 + (1 - u) * v * 60 + u * v * 82
    assert extrapolation.lookup(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(expected)
    assert extrapolation.lookup(INDEX_1, INDEX_2, TABLE, 0.5 * NS, 0.05 * PF) == pytest.approx(
        (1 - 4 / 9) * (1 - 0.049 / 0.099) * 10 + 4 / 9 * (1 - 0.049 / 0.099) * 13
        + (1 - 4 / 9) * 0.049 / 0.099 * 20 + 4 / 9 * 0.049 / 0.099 * 26)


def test_lookup_beyond_the_last_slew_extends_the_last_interval():
    # At 4 ns and the last load: 82 + (82 - 60) * (4 - 2.5) / 1.5, by hand
    assert extrapolation.lookup(INDEX_1, INDEX_2, TABLE, 4.0 * NS, 0.3 * PF) == pytest.approx(104.0)
    # And beyond both axes at once: bilinear in the last cell with u = 2, v = 1.5
    u, v = 2.0, 1.5
    expected = (1 - u) * (1 - v) * 26 + u * (1 - v) * 35 + (1 - u) * v * 60 + u * v * 82
    assert extrapolation.lookup(INDEX_1, INDEX_2, TABLE, 4.0 * NS, 0.4 * PF) == pytest.approx(expected)


def test_lookup_below_the_first_slew_extends_the_first_interval():
    assert extrapolation.lookup(INDEX_1, INDEX_2, TABLE, 0.0, 0.001 * PF) == pytest.approx(10 - 3 * 0.1 / 0.9)


@pytest.mark.parametrize("table", [TABLE[:2], [[1.0, float("nan"), 2.0]] * 3])
def test_lookup_of_a_garbled_table_fails(table):
    with pytest.raises(ExtrapolationError):
        extrapolation.lookup(INDEX_1, INDEX_2, table, 1.0 * NS, 0.1 * PF)


# The listing

def result(cell, rise_last, fall_last, key="A"):
    """A result whose transitions at the last load are rise_last and fall_last at the last slew."""
    def tables(last):
        return [[1e-11, 5e-11, last * 0.5], [2e-11, 6e-11, last * 0.8], [3e-11, 7e-11, last]]
    return {"cell": cell, "corner": "typ_1p20V_25C", "states": {key: {
        "index_1": INDEX_1, "index_2": INDEX_2,
        "tables": {"cell_rise": tables(1e-9), "cell_fall": tables(1e-9),
                   "rise_transition": tables(rise_last), "fall_transition": tables(fall_last)}}}}


@pytest.mark.parametrize("rise, fall, picked", [(3.0, 2.0, "rise_transition"), (2.0, 3.0, "fall_transition")])
def test_slowest_transition_in_either_order(rise, fall, picked):
    found = extrapolation.slowest_transition(result("x", rise * NS, fall * NS), 0.3 * PF)
    assert found["class"] == picked and found["transition"] == pytest.approx(3.0 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_in_either_order(order):
    one = result("x", 2.0 * NS, 1.0 * NS, "A")
    two = result("x", 3.0 * NS, 1.0 * NS, "B")
    states = [("A", one["states"]["A"]), ("B", two["states"]["B"])][::order]
    found = extrapolation.slowest_transition({"cell": "x", "states": dict(states)}, 0.3 * PF)
    assert found["state"] == "B"


def test_cell_just_past_the_last_index_is_listed():
    last = 2.5 * NS
    results = {"past": result("past", last * (1 + 1e-6), 1.0 * NS), "at": result("at", last, 1.0 * NS),
               "well past": result("well past", 3.66 * NS, 1.0 * NS)}
    listed = extrapolation.beyond_last_slew(results, last, 0.3 * PF)
    assert [entry["cell"] for entry in listed] == ["past", "well past"]
    assert listed[1]["times"] == pytest.approx(3.66 / 2.5)


@pytest.mark.parametrize("change", ["no tables", "other last load", "negative", "no states"])
def test_garbled_result_fails(change):
    broken = result("x", 3.0 * NS, 1.0 * NS)
    record = broken["states"]["A"]
    if change == "no tables":
        del record["tables"]["rise_transition"]
    elif change == "other last load":
        record["index_2"] = INDEX_2[:-1] + [0.25 * PF]
    elif change == "negative":
        record["tables"]["fall_transition"][0][2] = -1e-9
    else:
        broken["states"] = {}
    with pytest.raises(ExtrapolationError):
        extrapolation.slowest_transition(broken, 0.3 * PF)


# The report section

def record(rows):
    return {"last_slew": 2.5074 * NS, "last_load": 0.3 * PF, "cells": ["a", "b"], "rows": rows, "retries": 0,
            "cpu_seconds": {"ngspice": 1.0, "python": 0.5}}


def test_section_lists_each_cell_with_its_errors():
    errors = {name: {"error_pct": pct, "ratio": abs(pct) / 5} for name, pct in
              zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), (1.0, -2.0, 6.0, 0.5))}
    row = {"cell": "sg13g2_nor3_1", "state": "A__B0_C0", "class": "rise_transition", "transition": 3.66 * NS,
           "times": 1.46, "errors": errors}
    text = extrapolation.format_section(record([row]))
    assert "| sg13g2_nor3_1 | A__B0_C0 (rise_transition) | 3.66 | 1.46 | +1.00 | -2.00 | +6.00 | +0.50 | 1.20 |" in text


def test_section_without_rows_says_so():
    assert "No output transition of the 2 cells" in extrapolation.format_section(record([]))


def test_garbled_section_record_fails():
    with pytest.raises(ExtrapolationError):
        extrapolation.format_section({"rows": []})


# One point against a second simulation, at the nominal corner

def test_point_beyond_the_table_against_a_second_run(kit, nominal, header, limits, drive, run_dir):
    from mutad import bench, characterise, grids

    # nand2_1 has two states; the second one's table is made to pass the last index, so it is the
    # one listed and driven at 3 ns
    cell, _ = characterise.truth_table(kit, nominal, "sg13g2_nand2_1", run_dir)
    axes = grids.header_axes(header)
    found = grids.read_grid(grids.grid_file(nominal.name), cell.name, [s.key for s in cell.states], header)
    slews, loads = [1.2 * NS, axes.slews[-1]], [0.1 * PF, axes.loads[-1]]
    names = {"cell_rise": "rise_delay", "cell_fall": "fall_delay", "rise_transition": "rise_slew",
             "fall_transition": "fall_slew"}
    states, tables = {}, {}
    for state in cell.states:
        points = [bench.make_point(state, s, c, nominal, header.slew_band, found[state.key].estimates, drive=drive)
                  for s in slews for c in loads]
        simulated, _ = characterise.simulate_points(kit, nominal, cell, points, run_dir, f"table_{state.pin}", limits)
        tables[state.key] = {name: np.array([getattr(r, field) for r in simulated]).reshape(2, 2).tolist()
                             for name, field in names.items()}
        states[state.key] = {"pin": state.pin, "sense": state.sense, "side": state.side, "index_1": slews,
                             "index_2": loads, "tables": tables[state.key]}
    chosen = cell.states[1]
    tables[chosen.key]["fall_transition"][1][1] = 3.0 * NS
    own = {"cell": cell.name, "corner": nominal.name, "inputs": cell.inputs, "output": cell.output,
           "function": cell.function, "states": states}
    made = extrapolation.measure_beyond(kit, nominal, {cell.name: own}, run_dir / "beyond",
                                        grids.grid_file(nominal.name), drive)
    (row,) = made["rows"]
    assert (row["cell"], row["state"], row["class"]) == (cell.name, chosen.key, "fall_transition")
    assert row["slew"] == pytest.approx(3.0 * NS) and row["load"] == axes.loads[-1]

    estimates = found[chosen.key].estimates
    point = bench.make_point(chosen, 3.0 * NS, axes.loads[-1], nominal, header.slew_band,
                             estimates.rebased([*estimates.slews, 3.0 * NS]), drive=drive)
    (second,), _ = characterise.simulate_points(kit, nominal, cell, [point], run_dir, "second", limits)
    for name, field in names.items():
        assert row["errors"][name]["ngspice"] == pytest.approx(getattr(second, field), rel=1e-3), name
        # The lookup extends the last slew interval at the last load, by hand
        low, high = tables[chosen.key][name][0][1], tables[chosen.key][name][1][1]
        assert row["errors"][name]["table"] == pytest.approx(high + (high - low) * (3.0 - 2.5074) / (2.5074 - 1.2))
