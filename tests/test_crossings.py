import numpy as np
import pytest

from mutad import measure, rawfile
from mutad.measure import MeasureError
from mutad.rawfile import RawFileError

VDD = 1.2
LEVEL = 0.6
TIME = np.linspace(0.0, 1e-9, 101)


def bump(peak):
    return peak * np.interp(TIME, [0.0, 0.5e-9, 1e-9], [0.0, 1.0, 0.0])


def approach(level, rising, margin):
    """From the far rail to level, passing it by margin, then flat."""
    start = 0.0 if rising else VDD
    end = level + margin if rising else level - margin
    return np.interp(TIME, [0.0, 0.5e-9, 1e-9], [start, end, end])


def write_raw(path, time, waves):
    names = ["time", *waves]
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{n}\t{name}\t{'time' if n == 0 else 'voltage'}" for n, name in enumerate(names)]
    data = np.column_stack([time, *waves.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())
    return path


# Threshold edges

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.8])
def test_just_past_level_crosses(fraction, rising):
    level = fraction * VDD
    crossing = measure.last_crossing(TIME, approach(level, rising, 1e-6), level, rising, 0.0, 1e-9)
    assert crossing.time == pytest.approx(0.5e-9, rel=1e-3)
    assert not crossing.glitch


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.8])
def test_just_short_of_level_fails(fraction, rising):
    level = fraction * VDD
    with pytest.raises(MeasureError):
        measure.last_crossing(TIME, approach(level, rising, -1e-6), level, rising, 0.0, 1e-9)


def test_peak_just_above_level_counts_both_ways():
    crossing = measure.last_crossing(TIME, bump(LEVEL + 1e-6), LEVEL, True, 0.0, 1e-9)
    assert crossing.time == pytest.approx(0.5e-9, rel=1e-3)
    assert crossing.count == 2


def test_flat_wave_never_crosses():
    with pytest.raises(MeasureError):
        measure.last_crossing(TIME, np.zeros_like(TIME), LEVEL, True, 0.0, 1e-9)


# Glitches

def test_glitch_gives_last_crossing():
    wave = np.interp(TIME, [0.0, 0.2e-9, 0.4e-9, 0.6e-9, 1e-9], [0.0, 1.2, 0.0, 1.2, 1.2])
    crossing = measure.last_crossing(TIME, wave, LEVEL, True, 0.0, 1e-9)
    assert crossing.count == 3
    assert crossing.glitch
    assert crossing.time == pytest.approx(0.5e-9, rel=1e-9)


def test_measure_edge_flags_glitch():
    vin = np.interp(TIME, [0.0, 0.1e-9, 0.2e-9], [0.0, 1.2, 1.2])
    vout = np.interp(TIME, [0.0, 0.2e-9, 0.3e-9, 0.5e-9, 0.7e-9], [0.0, 1.0, 0.5, 1.2, 1.2])
    limits = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "derate": 1.0}
    edge = measure.measure_edge(TIME, vin, vout, np.zeros_like(TIME), 1.2, 0.0, 1e-9, True, True, limits)
    assert edge.glitch
    assert edge.settled


# Broken raw files

def test_synthetic_raw_reads_back(tmp_path):
    wave = bump(1.2)
    plot = rawfile.read_raw(write_raw(tmp_path / "good.raw", TIME, {"v(y)": wave}))[0]
    assert np.array_equal(plot["V(Y)"], wave)
    assert np.array_equal(plot["time"], TIME)


@pytest.mark.parametrize("cut", [1, 8, 800])
def test_truncated_data_fails(tmp_path, cut):
    path = write_raw(tmp_path / "cut.raw", TIME, {"v(y)": bump(1.2)})
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawFileError):
        rawfile.read_raw(path)


def test_truncated_header_fails(tmp_path):
    path = write_raw(tmp_path / "cut.raw", TIME, {"v(y)": bump(1.2)})
    blob = path.read_bytes()
    path.write_bytes(blob[:blob.find(b"Variables:")])
    with pytest.raises(RawFileError):
        rawfile.read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = write_raw(tmp_path / "garbled.raw", TIME, {"v(y)": bump(1.2)})
    path.write_bytes(path.read_bytes().replace(b"No. Points: 101", b"No. Points: many", 1))
    with pytest.raises(RawFileError):
        rawfile.read_raw(path)


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read_raw(path)


# The cubic between solver points

COARSE = np.linspace(0.0, 1e-9, 11)


@pytest.mark.parametrize("rising", [True, False])
def test_cubic_crossing_of_a_sampled_cubic_is_exact(rising):
    shape = (COARSE / 1e-9) ** 3
    wave = shape if rising else 1 - shape
    level = 0.3 if rising else 0.7
    got = measure.crossings(COARSE, wave, level, rising)
    assert got == pytest.approx([0.3 ** (1 / 3) * 1e-9], rel=1e-9, abs=0)
    # Linear interpolation between the same points is 3.3 ps early
    linear = 0.6e-9 + (0.3 - 0.216) / (0.343 - 0.216) * 0.1e-9
    assert got[0] - linear > 3e-12


@pytest.mark.parametrize("index", [0, 9])
def test_crossing_in_the_first_or_last_interval_is_linear(index):
    shape = (COARSE / 1e-9) ** 3
    level = float((shape[index] + shape[index + 1]) / 2)
    got = measure.crossings(COARSE, shape, level, True)
    assert got == pytest.approx([(COARSE[index] + COARSE[index + 1]) / 2], rel=1e-12, abs=0)


def test_crossing_where_the_cubic_turns_is_linear():
    # Flat, a step up, then a fall below: the cubic through the four points around the step has a
    # maximum at 0.89 of the interval
    wave = np.array([0.0, 0.0, 0.0, 0.0, 1.0, -3.0, -3.0, -3.0, -3.0, -3.0, -3.0])
    got = measure.crossings(COARSE, wave, 0.5, True)
    assert got == pytest.approx([COARSE[3] + 0.5 * 0.1e-9], rel=1e-12, abs=0)


def test_two_points_cross_linearly():
    got = measure.crossings(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 0.25, True)
    assert got == pytest.approx([0.25e-9], rel=1e-12, abs=0)
