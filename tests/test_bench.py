import numpy as np
import pytest

from mutad import bench, characterise, grids, tables
from mutad.cells import State
from mutad.characterise import CharacteriseError, PointResult
from mutad.grids import Estimates

PS = 1e-12
FF = 1e-15
STATE = State("A", "negative_unate", {})


def flat_estimates(delay, rise, fall):
    slews = np.array([10 * PS, 1000 * PS])
    loads = np.array([1 * FF, 300 * FF])
    ones = np.ones((2, 2))
    return Estimates(slews, loads, {"cell_rise": delay * ones, "cell_fall": 0.5 * delay * ones,
                                    "rise_transition": rise * ones, "fall_transition": fall * ones})


# Windows and step caps

@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_each_half_follows_its_own_output_edge(nominal, header, drive, sense):
    state = State("A", sense, {})
    point = bench.make_point(state, 40 * PS, 10 * FF, nominal, header.slew_band,
                             flat_estimates(50 * PS, 40 * PS, 20 * PS), drive=drive)
    rise = bench.ESTIMATE_MARGIN * (50 * PS + bench.SETTLE_TRANSITIONS * 40 * PS)
    fall_tail = 25 * PS + bench.SETTLE_TRANSITIONS * 20 * PS

    # The rising input is the record's 38.1 ps rise row scaled to 40 ps, which goes on for 83.8 ps
    # after its 50% point. Behind a fast fall output that rest of the input edge sets the window.
    rising_rest = (114.523 - 34.7226) * PS * 40 / (55.3269 - 17.2189)
    if sense == "negative_unate":
        expected = (rising_rest + (bench.ESTIMATE_MARGIN - 1) * fall_tail + bench.FAST_INTRINSIC, rise)
    else:
        expected = (rise, bench.ESTIMATE_MARGIN * fall_tail)
    assert point.settle == pytest.approx(expected, rel=1e-6, abs=0)
    for edge in (0, 1):
        assert point.window(edge) == pytest.approx(bench.LEAD_TIME + point.before(edge) + point.settle[edge], rel=1e-9,
                                                   abs=0)
    assert point.output_rising(0) is (sense == "positive_unate")


def test_window_covers_the_rest_of_a_slow_edge(nominal, header, drive):
    point = bench.make_point(STATE, 1000 * PS, 10 * FF, nominal, header.slew_band,
                             flat_estimates(-20 * PS, 5 * PS, 5 * PS), drive=drive)
    for edge in (0, 1):
        assert point.window(edge) > bench.LEAD_TIME + point.before(edge) + point.after(edge)


@pytest.mark.parametrize("rise, fall", [(40 * PS, 20 * PS), (20 * PS, 40 * PS)])
def test_step_cap_of_each_edge_follows_its_own_transition(nominal, header, drive, rise, fall):
    point = bench.make_point(STATE, 10 * PS, 1 * FF, nominal, header.slew_band, flat_estimates(30 * PS, rise, fall),
                             drive=drive)
    # A negative-unate state: the rising input makes the falling output
    assert point.tmax == pytest.approx((bench.STEP_FRACTION * fall / header.slew_band,
                                        bench.STEP_FRACTION * rise / header.slew_band))


def test_step_cap_never_below_a_tenth_of_the_floor(nominal, header, drive):
    slew, load = 1000 * PS, 300 * FF
    point = bench.make_point(STATE, slew, load, nominal, header.slew_band, flat_estimates(30 * PS, 0.1 * PS, 0.1 * PS),
                             drive=drive)
    assert point.tmax == pytest.approx((bench.FLOOR_FRACTION * bench.transition_floor(slew, load, header.slew_band),) * 2)


# The cap of a delay small against its transition

def corner_estimates(rise_delays):
    """Two by two base points whose cell_rise values are rise_delays, rows slews and columns loads."""
    slews = np.array([10 * PS, 1000 * PS])
    loads = np.array([1 * FF, 300 * FF])
    ones = np.ones((2, 2))
    return Estimates(slews, loads, {"cell_rise": np.array(rise_delays, dtype=float), "cell_fall": 500 * PS * ones,
                                    "rise_transition": 400 * PS * ones, "fall_transition": 400 * PS * ones})


@pytest.mark.parametrize("delays, least", [
    ([[30 * PS, 50 * PS], [40 * PS, 60 * PS]], 30 * PS),
    ([[60 * PS, 40 * PS], [50 * PS, 30 * PS]], 30 * PS),
    ([[-30 * PS, -50 * PS], [-40 * PS, -60 * PS]], 30 * PS),
    ([[-60 * PS, -40 * PS], [-50 * PS, -30 * PS]], 30 * PS),
    ([[30 * PS, 50 * PS], [-1 * PS, 60 * PS]], 0.0),
    ([[-30 * PS, -50 * PS], [1 * PS, -60 * PS]], 0.0),
    ([[30 * PS, 50 * PS], [0.0, 60 * PS]], 0.0),
])
def test_least_delay_is_the_smallest_magnitude_or_zero_across_a_sign_change(delays, least):
    estimates = corner_estimates(delays)
    assert estimates.least_delay("cell_rise", 100 * PS, 10 * FF) == pytest.approx(least, rel=1e-12, abs=0)


def test_least_delay_takes_the_cell_around_the_point_and_the_last_one_at_the_far_ends():
    slews = np.array([10 * PS, 100 * PS, 1000 * PS])
    loads = np.array([1 * FF, 10 * FF, 300 * FF])
    table = np.array([[1, 2, 3], [4, 5, 6], [7, 8, 9]], dtype=float) * PS
    ones = np.ones((3, 3))
    estimates = Estimates(slews, loads, {"cell_rise": table, "cell_fall": ones, "rise_transition": ones,
                                         "fall_transition": ones})
    assert estimates.least_delay("cell_rise", 20 * PS, 2 * FF) == pytest.approx(1 * PS)
    assert estimates.least_delay("cell_rise", 200 * PS, 2 * FF) == pytest.approx(4 * PS)
    assert estimates.least_delay("cell_rise", 20 * PS, 20 * FF) == pytest.approx(2 * PS)
    assert estimates.least_delay("cell_rise", 1000 * PS, 300 * FF) == pytest.approx(5 * PS)


@pytest.mark.parametrize("slew, load", [(5 * PS, 10 * FF), (100 * PS, 400 * FF)])
def test_least_delay_outside_the_base_grid_fails(slew, load):
    with pytest.raises(grids.GridError):
        corner_estimates([[30 * PS, 50 * PS], [40 * PS, 60 * PS]]).least_delay("cell_rise", slew, load)


def test_least_delay_of_a_garbled_table_fails():
    with pytest.raises(grids.GridError, match="not numbers"):
        corner_estimates([[30 * PS, float("nan")], [40 * PS, 60 * PS]]).least_delay("cell_rise", 100 * PS, 10 * FF)


def test_delay_cap_keeps_the_fraction_for_a_large_delay_and_shrinks_just_past_the_limit():
    full = 2e-6
    # The bound at which CROSSING_ERROR of the transition is exactly DELAY_BUDGET of it
    limit = bench.CROSSING_ERROR * full / bench.DELAY_BUDGET
    delay = limit / tables.BOUND_FRACTION
    assert bench.delay_cap(delay * 1.01, full) == pytest.approx(bench.STEP_FRACTION * full, rel=1e-12)
    assert bench.delay_cap(-delay * 1.01, full) == pytest.approx(bench.STEP_FRACTION * full, rel=1e-12)
    assert bench.delay_cap(delay * 0.99, full) == pytest.approx(bench.STEP_FRACTION * full * 0.99 ** 0.5, rel=1e-9)


def test_delay_cap_at_zero_delay_keeps_the_crossing_within_the_budget_of_two_ps():
    # inv_1 A at 0.30 V, 8,570 ns and 1.175 fF: full-swing rise about 2,017 ns. Worked from the rule's
    # constants, the cap is 0.05 * 2017 ns * sqrt(0.05 * 2 ps / (4.5e-4 * 2017 ns)) = 100.85 ns * 0.010496
    # = 1.0585 ns
    assert bench.delay_cap(0.0, 2017e-9) == pytest.approx(1.0585e-9, rel=1e-3)
    cap = bench.delay_cap(0.0, 2017e-9)
    error = bench.CROSSING_ERROR * 2017e-9 * (cap / (bench.STEP_FRACTION * 2017e-9)) ** 2
    assert error == pytest.approx(bench.DELAY_BUDGET * 2e-12, rel=1e-9)


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_point_in_a_base_cell_where_the_delay_changes_sign_gets_the_delay_cap(nominal, header, drive, sense):
    estimates = corner_estimates([[30 * PS, 50 * PS], [-40 * PS, 60 * PS]])
    state = State("A", sense, {})
    point = bench.make_point(state, 100 * PS, 10 * FF, nominal, header.slew_band, estimates, drive=drive)
    full = 400 * PS / header.slew_band
    rise_edge = 1 if sense == "negative_unate" else 0
    assert point.tmax[rise_edge] == pytest.approx(bench.delay_cap(0.0, full), rel=1e-12)
    assert point.tmax[rise_edge] < bench.STEP_FRACTION * full * 0.6
    # The falling output's delay of 500 ps keeps the fraction
    assert point.tmax[1 - rise_edge] == pytest.approx(bench.STEP_FRACTION * full, rel=1e-12)


def test_point_without_estimates_takes_the_fallback(nominal, header, drive):
    point = bench.make_point(STATE, 100 * PS, 10 * FF, nominal, header.slew_band, drive=drive)
    settle = bench.SETTLE_TAUS * (bench.SETTLE_INTRINSIC + bench.SETTLE_RESISTANCE * 10 * FF)
    for edge in (0, 1):
        expected = bench.LEAD_TIME + point.before(edge) + point.after(edge) + settle
        assert point.window(edge) == pytest.approx(expected, rel=1e-9, abs=0)


def test_char_deck_runs_the_named_edges(kit, nominal, header, drive):
    """The driver rows run only the edge that makes their output: one transient for each named edge."""
    from types import SimpleNamespace
    from mutad.cells import parse_subckt
    cell = SimpleNamespace(name="sg13g2_inv_1", inputs=["A"], output="Y", netlist=parse_subckt(kit.subckt("sg13g2_inv_1")))
    both = points(nominal, header, drive)
    text = bench.render_char_deck(kit, nominal, cell, both, "x.raw", "test")
    assert text.count("\ntran ") == 4
    text = bench.render_char_deck(kit, nominal, cell, both, "x.raw", "test", [(1,), (0,)])
    assert text.count("\ntran ") == 2
    first, second = text.split("\n* point ")[1:]
    assert both[0].wave(1) in first and both[0].wave(0) not in first
    assert both[1].wave(0) in second and both[1].wave(1) not in second
    with pytest.raises(ValueError, match="1 edge lists for 2 points"):
        bench.render_char_deck(kit, nominal, cell, both, "x.raw", "test", [(1,)])


# Retries

def fake_runs(monkeypatch, failures):
    """simulate_points that leaves the first point unsettled for the first `failures` runs."""
    calls = []

    def simulate(kit, corner, cell, points, run_dir, name, limits):
        calls.append((name, [point.settle for point in points]))
        settled = len(calls) > failures
        results = [PointResult(1.0, 1.0, 1.0, 1.0, False, 1.0, 1.0, 1.0, 1.0) for _ in points]
        if not settled:
            results[0] = None
        return results, 1

    monkeypatch.setattr(characterise, "simulate_points", simulate)
    return calls


def points(nominal, header, drive):
    return [bench.make_point(STATE, 100 * PS, load * FF, nominal, header.slew_band, drive=drive) for load in (1, 10)]


@pytest.mark.parametrize("failures", [1, 3])
def test_unsettled_point_is_retried_with_longer_windows(monkeypatch, nominal, header, drive, failures):
    calls = fake_runs(monkeypatch, failures)
    wanted = points(nominal, header, drive)
    results, loads, retries = characterise.run_with_retry(None, nominal, None, wanted, None, "grid", None)
    assert retries == failures and loads == {"main": 1, "retry": failures}
    assert all(result is not None for result in results)
    for attempt in range(1, failures + 1):
        name, settles = calls[attempt]
        assert name == f"grid_retry{attempt}"
        assert settles == [pytest.approx(tuple(settle * bench.RETRY_STRETCH ** attempt for settle in wanted[0].settle))]


def test_point_unsettled_after_the_last_retry_fails(monkeypatch, nominal, header, drive):
    fake_runs(monkeypatch, bench.RETRIES + 1)

    class Cell:
        name = "sg13g2_inv_1"

    with pytest.raises(CharacteriseError):
        characterise.run_with_retry(None, nominal, Cell(), points(nominal, header, drive), None, "grid", None)


def test_floor_lies_below_every_committed_transition(header):
    # The floor must be a lower bound, or it would coarsen the cap past a tenth of the transition
    data = grids.load_grid(grids.grid_file("typ_1p20V_25C"))
    slews, loads = grids.base_axes(header)
    checked = 0
    for cell, states in data.items():
        for key, record in states.items():
            fastest = np.minimum(record["estimate"]["rise_transition"], record["estimate"]["fall_transition"])
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    full = fastest[i][j] * header.time_scale / header.slew_band
                    assert bench.transition_floor(slew, load, header.slew_band) < full, (cell, key, slew, load)
                    checked += 1
    assert checked == 43 * 49


@pytest.mark.parametrize("edge", [0, 1])
def test_wave_moves_once_and_holds_through_its_breakpoints(nominal, header, drive, edge):
    point = bench.make_point(STATE, 100 * PS, 10 * FF, nominal, header.slew_band,
                             flat_estimates(50 * PS, 40 * PS, 20 * PS), drive=drive)
    words = [float(word) for word in point.wave(edge).split()]
    times, levels = words[0::2], words[1::2]
    start, stop = (0.0, nominal.vdd) if edge == 0 else (nominal.vdd, 0.0)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert levels[0] == start and levels[-1] == pytest.approx(stop)

    # Of the record's fourteen intervals the six of at most a twentieth of the swing stay whole and
    # the eight of a tenth are halved: 22 pieces after the point at time 0
    end = times.index(pytest.approx(bench.LEAD_TIME + point.before(edge) + point.after(edge)))
    assert end == 1 + 22
    moving = levels[:end + 1] if edge == 0 else [-level for level in levels[:end + 1]]
    assert all(b > a for a, b in zip(moving[1:], moving[2:]))
    assert all(level == pytest.approx(stop) for level in levels[end:])
    assert times[end + 1] - times[end] == pytest.approx(bench.AFTER_FIRST, rel=1e-4)
    assert times[-1] < point.window(edge)
