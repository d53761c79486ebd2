import json

import numpy as np
import pytest

from mutad import bench, drivergen, tables, waveforms
from mutad.cells import State
from mutad.grids import Estimates
from mutad.waveforms import Shape, WaveformError

PS = 1e-12
FF = 1e-15
STATE = State("A", "negative_unate", {})
LEVELS = (0.0, 0.1, 0.3, 0.6, 0.9, 1.0)
THRESHOLDS = {"slew_lower": 0.2, "slew_upper": 0.8, "input": 0.5, "derate": 1.0}


def picoseconds(*values):
    return tuple(value * PS for value in values)


def two_rows(thresholds=THRESHOLDS):
    """Rows at 100 and 300 ps whose shapes differ between the edges and between the rows."""
    rise = [Shape(100 * PS, LEVELS, picoseconds(0, 10, 30, 60, 100, 130)),
            Shape(300 * PS, LEVELS, picoseconds(0, 30, 110, 230, 290, 420))]
    fall = [Shape(100 * PS, LEVELS, picoseconds(0, 20, 40, 64, 94, 140)),
            Shape(300 * PS, LEVELS, picoseconds(0, 25, 85, 175, 265, 330))]
    return waveforms.build("typ_1p20V_25C", rise, fall, thresholds)


def pwl(point, edge):
    words = [float(word) for word in point.wave(edge).split()]
    return np.array(words[0::2]), np.array(words[1::2])


# One edge at a slew

# The 20%, 50% and 80% times of each row, linear between its points:
#   rise 100 ps row: 20, 50 and 86.67 ps    rise 300 ps row: 70, 190 and 270 ps
#   fall 100 ps row: 30, 56 and 84 ps       fall 300 ps row: 55, 145 and 235 ps
# At 180 ps the 100 ps row is nearer, and 500 ps lies past the last row. Each row's times move to
# its 50% point and scale by the slew over its own 20% to 80% time.
EDGE_CASES = [
    (True, 180, [-135, -108, -54, 27, 135, 216]),
    (False, 180, [-560 / 3, -120, -160 / 3, 80 / 3, 380 / 3, 280]),
    (True, 500, [-475, -400, -200, 100, 250, 575]),
    (False, 500, [-3625 / 9, -3000 / 9, -1500 / 9, 750 / 9, 3000 / 9, 4625 / 9]),
]


@pytest.mark.parametrize("rising, slew, expected", EDGE_CASES,
                         ids=["rise between rows", "fall between rows", "rise past the last", "fall past the last"])
def test_edge_takes_the_nearest_row_scaled_to_the_slew(nominal, header, rising, slew, expected):
    record = two_rows()
    times, shares = record.edge(rising, slew * PS)
    assert times / PS == pytest.approx(expected, rel=1e-9)
    assert list(shares) == pytest.approx(LEVELS)

    # The PWL passes the record's levels at those times, after the lead time and the time to 50%
    point = bench.make_point(STATE, slew * PS, 10 * FF, nominal, header.slew_band, drive=record)
    edge = 0 if rising else 1
    middle = bench.LEAD_TIME - expected[0] * PS
    wave_times, levels = pwl(point, edge)
    for share, time in zip(LEVELS, expected):
        level = nominal.vdd * share if rising else nominal.vdd * (1 - share)
        found = np.nonzero(np.isclose(wave_times, middle + time * PS, rtol=0, atol=1e-15))[0]
        assert len(found) == 1
        assert levels[found[0]] == pytest.approx(level, abs=1e-6)


def test_derate_scales_the_edge(nominal):
    halved = two_rows(dict(THRESHOLDS, derate=0.5))
    times, _ = halved.edge(True, 180 * PS)
    assert times / PS == pytest.approx([-67.5, -54, -27, 13.5, 67.5, 108], rel=1e-9)


# The nearest row

@pytest.mark.parametrize("slew, chosen", [(190, 100), (210, 300), (90, 100), (400, 300)],
                         ids=["nearer the faster", "nearer the slower", "below the first", "past the last"])
def test_nearest_row_by_distance(slew, chosen):
    record = two_rows()
    for rising in (True, False):
        assert record.nearest(rising, slew * PS).slew == chosen * PS


@pytest.mark.parametrize("slew, rows", [(0.9519e-9, (0.6408e-9, 1.263e-9)), (1.8852e-9, (1.263e-9, 2.5074e-9))])
def test_tie_takes_the_row_that_signoff_takes(drive, slew, rows):
    # Refinement puts grid points at the midpoints of base slews, and these two lie exactly halfway
    # in floating point as well. signoff takes the first row at the least distance in its index_1,
    # which is the faster one, so the bench must take it too or a grid point runs another edge.
    faster, slower = rows
    distances = [abs(row.slew - slew) for row in drive.rise if np.isclose(row.slew, rows, rtol=1e-12, atol=0).any()]
    assert len(distances) == 2 and distances[0] == distances[1]
    for rising in (True, False):
        assert drive.nearest(rising, slew).slew == pytest.approx(faster, rel=1e-12, abs=0)


# Stretching

@pytest.mark.parametrize("derate, factor", [(1.0, 2.0), (0.5, 1.0)])
def test_row_from_a_tenth_to_nine_tenths_is_stretched(derate, factor):
    # Stretched voltages 0, 0.25, 0.4375, 0.75 and 1: 20% at 16 ps, 50% at 56 ps and 80% at 88 ps,
    # in the last interval. Unstretched they would be 10, 56 and 100 ps.
    row = Shape(144 * PS, (0.1, 0.3, 0.45, 0.7, 0.9), picoseconds(0, 20, 50, 80, 120))
    record = waveforms.build("typ_1p20V_25C", [row], [row], dict(THRESHOLDS, derate=derate))
    times, shares = record.edge(True, 144 * PS)
    assert list(shares) == pytest.approx([0, 0.25, 0.4375, 0.75, 1])
    assert times / PS == pytest.approx([factor * (t - 56) for t in (0, 20, 50, 80, 120)], rel=1e-9)
    assert waveforms.transition_of(row, 0.2, 0.8, derate) == pytest.approx(72 * PS / derate, rel=1e-9, abs=0)


# The input's crossings

def test_input_crossings_from_the_pwl(nominal, header):
    point = bench.make_point(STATE, 180 * PS, 10 * FF, nominal, header.slew_band, drive=two_rows())

    # Rising: 135 ps from the start of the edge to 50%, after the 5 ps lead. The falling edge of the
    # 100 ps fall row reaches 50% after 560/3 ps.
    assert point.before(0) == pytest.approx(135 * PS, rel=1e-9, abs=0)
    assert point.before(1) == pytest.approx(560 / 3 * PS, rel=1e-9, abs=0)
    assert point.input_time(0, 0.5) == pytest.approx(140 * PS, rel=1e-9, abs=0)
    assert point.input_time(1, 0.5) == pytest.approx((5 + 560 / 3) * PS, rel=1e-9, abs=0)

    # Off the record's levels: 20% halfway between 10% and 30%, 95% in the last interval
    assert point.input_time(0, 0.2) == pytest.approx((140 - 81) * PS, rel=1e-9, abs=0)
    assert point.input_time(0, 0.95) == pytest.approx((140 + 175.5) * PS, rel=1e-9, abs=0)

    # The same crossings read off the PWL's own corners
    for edge, share, expected in ((0, 0.5, 140), (1, 0.5, 5 + 560 / 3), (0, 0.2, 59), (0, 0.95, 315.5)):
        times, levels = pwl(point, edge)
        travelled = levels / nominal.vdd if edge == 0 else 1 - levels / nominal.vdd
        k = int(np.nonzero((travelled[:-1] < share) & (travelled[1:] >= share))[0][0])
        crossing = times[k] + (share - travelled[k]) * (times[k + 1] - times[k]) / (travelled[k + 1] - travelled[k])
        assert crossing == pytest.approx(expected * PS, rel=1e-6, abs=0)


# Breakpoints

@pytest.mark.parametrize("slew", [40 * PS, 180 * PS, 2.5074e-9])
@pytest.mark.parametrize("edge", [0, 1])
def test_breakpoints_lie_on_the_shape(nominal, header, drive, slew, edge):
    for record in (two_rows(), drive):
        point = bench.make_point(STATE, slew, 10 * FF, nominal, header.slew_band, drive=record)
        shape_times, shares = point.edges[edge]
        times, levels = pwl(point, edge)
        travelled = levels / nominal.vdd if edge == 0 else 1 - levels / nominal.vdd
        middle = bench.LEAD_TIME + point.before(edge)
        moving = (times >= bench.LEAD_TIME - 1e-18) & (times <= middle + point.after(edge) + 1e-18)
        assert moving.sum() >= len(shares)
        on_shape = np.interp(times[moving] - middle, shape_times, shares)
        assert travelled[moving] == pytest.approx(on_shape, abs=1e-6)
        assert np.max(np.diff(travelled[moving])) <= 1 / bench.RAMP_CORNERS + 1e-6


# Records on disk

def record_text(change=None):
    data = waveforms.to_json(two_rows())
    if change:
        change(data)
    return json.dumps(data)


def drop(key):
    return lambda data: data.pop(key)


def put(edge, field, value):
    def change(data):
        data[edge][1][field] = value
    return change


def test_record_reads_back(tmp_path):
    path = tmp_path / "driver.json"
    waveforms.save(two_rows(), path, {"made": {"passes": 1}})
    record = waveforms.read(path, "typ_1p20V_25C")
    assert record == two_rows()


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("{\"corner\": ", "is not JSON"),
    (record_text(drop("fall")), "lacks or garbles 'fall'"),
    (record_text(drop("derate")), "lacks or garbles 'derate'"),
    (record_text(put("rise", "slew", "fast")), "lacks or garbles"),
    (record_text(put("fall", "times", [0, 25e-12, "late", 175e-12, 265e-12, 330e-12])), "lacks or garbles"),
    (record_text(put("rise", "slew", "3e-10")), "lacks or garbles"),
    (record_text(put("rise", "times", [0, 30e-12, 110e-12, 100e-12, 290e-12, 420e-12])), "times are not increasing"),
    (record_text(put("fall", "voltages", [0, 0.1, 0.6, 0.3, 0.9, 1])), "normalized voltages are not increasing"),
    (record_text(put("fall", "voltages", [0, 0.1, 0.3, 0.6, 0.9])), "as many times as normalized voltages"),
], ids=["missing", "not JSON", "no fall rows", "no derate", "word for a slew", "word for a time",
        "number as a string", "times back", "voltages back", "one voltage short"])
def test_bad_record_fails_with_its_name(tmp_path, text, message):
    path = tmp_path / "driver.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=message) as failure:
        waveforms.read(path)
    assert str(path) in str(failure.value)


def test_record_of_another_corner_fails(tmp_path):
    path = tmp_path / "driver.json"
    path.write_text(record_text())
    with pytest.raises(WaveformError, match="is for typ_1p20V_25C, not typ_0p30V_25C"):
        waveforms.read(path, "typ_0p30V_25C")


# Liberty groups

def test_liberty_groups_of_a_two_row_record():
    found = waveforms.liberty_groups(two_rows(), 1e-9)
    assert found["template"] == "mutad_driver_template"
    assert found["levels"] == "0, 0.1, 0.3, 0.6, 0.9, 1"
    rise, fall = found["groups"]
    assert rise == {"name": "mutad_driver_rise", "index_1": "0.1, 0.3", "index_2": "0, 0.1, 0.3, 0.6, 0.9, 1",
                    "values": ["0, 0.01, 0.03, 0.06, 0.1, 0.13", "0, 0.03, 0.11, 0.23, 0.29, 0.42"]}
    assert fall == {"name": "mutad_driver_fall", "index_1": "0.1, 0.3", "index_2": "0, 0.1, 0.3, 0.6, 0.9, 1",
                    "values": ["0, 0.02, 0.04, 0.064, 0.094, 0.14", "0, 0.025, 0.085, 0.175, 0.265, 0.33"]}


def test_liberty_groups_need_one_set_of_voltages():
    record = two_rows()
    other = Shape(200 * PS, (0.0, 0.5, 1.0), picoseconds(0, 100, 200))
    mixed = waveforms.build(record.corner, [*record.rise, other], record.fall, THRESHOLDS)
    with pytest.raises(WaveformError, match="templates of their own"):
        waveforms.liberty_groups(mixed, 1e-9)


# A simulated edge as a row

def test_row_from_an_output_edge():
    # A rising output that holds at 0 V for 10 ps, then climbs 1.2 V linearly over 100 ps: each
    # share is crossed 100 ps times the share after 10 ps, and times count from the 0.5% crossing
    time = np.array([0, 10, 110, 200]) * PS
    wave = np.array([0, 0, 1.2, 1.2])
    row = waveforms.shape_from_edge(time, wave, 1.2, True, 80 * PS, 1e-9, levels=(0.0, 0.2, 0.5, 1.0))
    assert row.voltages == (0.0, 0.2, 0.5, 1.0)
    assert np.array(row.times) / PS == pytest.approx([0, 19.5, 49.5, 99], rel=1e-9)

    falling = waveforms.shape_from_edge(time, 1.2 - wave, 1.2, False, 80 * PS, 1e-9, levels=(0.0, 0.2, 0.5, 1.0))
    assert falling.times == pytest.approx(row.times, rel=1e-9, abs=0)

    with pytest.raises(WaveformError, match="never reaches"):
        waveforms.shape_from_edge(time, 0.9 * wave, 1.2, True, 80 * PS, 1e-9, levels=(0.0, 0.2, 0.5, 1.0))


# Generator steps

def next_load(pairs, target):
    """drivergen.secant on (fF, ps) pairs with a 1 fF start, in fF."""
    history = [(load * FF, transition * PS) for load, transition in pairs]
    return drivergen.secant(history, target * PS, 1 * FF) / FF


def test_secant_by_hand():
    # One pair, or two at one load, scales the load by target over found
    assert next_load([(10, 50)], 40) == pytest.approx(8, rel=1e-9)
    assert next_load([(10, 50), (10, 60)], 30) == pytest.approx(5, rel=1e-9)

    # Slope 4 ps/fF from the last two pairs
    assert next_load([(10, 50), (20, 90)], 70) == pytest.approx(15, rel=1e-9)
    assert next_load([(30, 130), (10, 50), (20, 90)], 70) == pytest.approx(15, rel=1e-9)

    # A slope that is not positive, or none at all, falls back to the ratio
    assert next_load([(10, 50), (20, 40)], 30) == pytest.approx(15, rel=1e-9)
    assert next_load([(10, 50), (20, 50)], 30) == pytest.approx(12, rel=1e-9)

    # An unloaded inverter that is too fast starts from the given load, one that is too slow stays
    assert next_load([(0, 20)], 40) == pytest.approx(1, rel=1e-9)
    assert next_load([(0, 50)], 40) == 0.0

    # Never below zero
    assert next_load([(10, 50), (20, 90)], 0) == 0.0


def inverter_estimates():
    """rise_transition at 10 and 1010 ps by 1, 11 and 21 fF, with every corner different."""
    slews, loads = np.array([10, 1010]) * PS, np.array([1, 11, 21]) * FF
    rise = np.array([[20, 60, 100], [220, 300, 400]]) * PS
    fall = np.array([[10, 40, 70], [110, 170, 240]]) * PS
    zero = np.zeros((2, 3))
    return Estimates(slews, loads, {"cell_rise": zero, "cell_fall": zero, "rise_transition": rise,
                                    "fall_transition": fall})


@pytest.mark.parametrize("name, slew, load", [
    # At 110 ps the rise column is 40, 84 and 130 ps; 110 ps lies 26/46 into the last interval
    ("rise_transition", 110, 11 + 10 * 26 / 46),
    # At 60 ps the column is 30, 72 and 115 ps; 60 ps lies 30/42 into the first interval
    ("rise_transition", 60, 1 + 10 * 30 / 42),
    # At 510 ps the column is 120, 180 and 250 ps; the last interval is extended
    ("rise_transition", 510, 11 + 10 * 330 / 70),
    # Past the estimates the column stays at 1010 ps: 220, 300 and 400 ps
    ("rise_transition", 2000, 11 + 10 * 1700 / 100),
    # The fall column at 110 ps is 20, 53 and 87 ps
    ("fall_transition", 110, 11 + 10 * 57 / 34),
    # At or below the unloaded transition the load is zero
    ("rise_transition", 10, 0.0),
    ("rise_transition", 9.9, 0.0),
])
def test_first_load_by_hand(name, slew, load):
    assert drivergen.first_load(inverter_estimates(), name, slew * PS) / FF == pytest.approx(load, rel=1e-9)


def figures(rise, fall, rise_transition, fall_transition):
    return {"cell_rise": rise * PS, "cell_fall": fall * PS, "rise_transition": rise_transition * PS,
            "fall_transition": fall_transition * PS}


def test_pair_ratio_is_taken_against_the_larger_value_in_either_order():
    first, second = figures(100, 50, 80, 60), figures(101, 50.2, 80, 60)
    # 1 ps against 5% of 101 ps, not of 100 ps
    for pair in ((first, second), (second, first)):
        assert waveforms.pair_ratio(*pair) == pytest.approx(1 / 5.05, rel=1e-9)


def test_pair_ratio_keeps_the_worst_class_wherever_it_stands():
    base = figures(100, 50, 80, 60)
    first_worst = figures(103, 50.5, 80, 60)
    last_worst = figures(100, 50.5, 80, 63)
    assert waveforms.pair_ratio(base, first_worst) == pytest.approx(3 / 5.15, rel=1e-9)
    assert waveforms.pair_ratio(base, last_worst) == pytest.approx(3 / 3.15, rel=1e-9)
    assert waveforms.pair_ratio(first_worst, base) == pytest.approx(3 / 5.15, rel=1e-9)
    assert waveforms.pair_ratio(last_worst, base) == pytest.approx(3 / 3.15, rel=1e-9)


@pytest.mark.parametrize("values, added", [
    ((100, 100.51), True),
    ((100, 100.49), False),
    ((100.51, 100), True),
    # Below 40 ps the 2 ps floor is the bound
    ((10, 10.21), True),
    ((10, 10.19), False),
])
def test_rows_are_added_just_past_a_tenth_of_the_bound(values, added):
    assert drivergen.ROW_SHARE == 0.1
    a, b = values
    ratio = waveforms.pair_ratio(figures(a, 50, 80, 60), figures(b, 50, 80, 60))
    assert ratio == pytest.approx(tables.bound_ratio(min(a, b) * PS, max(a, b) * PS), rel=1e-12)
    assert (ratio > drivergen.ROW_SHARE) is added


def test_ramp_record_is_straight():
    record = drivergen.ramp_record("typ_1p20V_25C", [100 * PS, 300 * PS], THRESHOLDS)
    times, shares = record.edge(False, 300 * PS)
    # 20% to 80% in 300 ps makes a 500 ps ramp, 250 ps either side of its middle
    assert times / PS == pytest.approx([-250, 250], rel=1e-9)
    assert list(shares) == [0.0, 1.0]


def test_shape_moved_in_units_of_the_slew():
    old = Shape(100 * PS, LEVELS, picoseconds(0, 10, 30, 60, 100, 130))
    same = Shape(100 * PS, LEVELS, picoseconds(0, 20, 60, 120, 200, 260))
    later_end = Shape(100 * PS, LEVELS, picoseconds(0, 10, 30, 60, 100, 150))
    record = two_rows()
    # A shape twice as slow scales back onto the same edge
    assert drivergen.shape_moved(old, same, record) == pytest.approx(0, abs=1e-12)
    # The last time moves 20 ps, 1.5 times over the 66.67 ps 20% to 80% time: 30 ps of a 100 ps slew
    assert drivergen.shape_moved(old, later_end, record) == pytest.approx(0.3, rel=1e-9)
    assert drivergen.shape_moved(None, later_end, record) == float("inf")


def test_merged_replaces_rows_at_the_same_slews():
    record = two_rows()
    new_row = Shape(300 * PS, LEVELS, picoseconds(0, 1, 2, 3, 4, 5))
    added = Shape(200 * PS, LEVELS, picoseconds(0, 2, 4, 6, 8, 10))
    update = waveforms.build(record.corner, [new_row, added], [added], THRESHOLDS)
    found = drivergen.merged(record, update)
    assert [row.slew for row in found.rise] == [100 * PS, 200 * PS, 300 * PS]
    assert found.rise[2] == new_row and found.rise[0] == record.rise[0]
    assert [row.slew for row in found.fall] == [100 * PS, 200 * PS, 300 * PS]
    assert found.fall[2] == record.fall[1]


@pytest.mark.parametrize("a, b, middle", [(0.0186e-9, 0.0966e-9, 0.0576e-9), (0.6408e-9, 1.263e-9, 0.9519e-9),
                                          (1.263e-9, 2.5074e-9, 1.8852e-9), (0.174e-9, 0.3294e-9, 0.2517e-9)])
def test_midpoint_rounds_to_five_figures(a, b, middle):
    assert drivergen.midpoint(a, b, 1e-9) == pytest.approx(middle, rel=1e-12, abs=0)
