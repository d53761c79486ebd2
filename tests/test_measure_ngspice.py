import re
import shutil

import pytest

from mutad import measure, rawfile
from mutad.ngspice import run_deck

VDD = 1.2
HALF = 1e-9
PS = 1e-12


def printed_measures(log_text):
    found = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log_text, re.M)
    return {name: float(value) for name, value in found}


@pytest.fixture
def inverter_run(kit, run_dir, cases):
    deck = run_dir / "inv_measure.sp"
    shutil.copy(cases / "inv_measure.sp", deck)
    run = run_deck(kit, deck)
    return run, rawfile.read_raw(run_dir / "inv_measure.raw")


def test_raw_reader_matches_ngspice_measure(inverter_run, limits):
    run, plots = inverter_run
    spice = printed_measures(run.log.read_text())
    assert len(plots) == 1
    plot = plots[0]
    time, vin, vout, iin = plot["time"], plot["v(a)"], plot["v(y)"], plot["i(va)"]

    # Rising input gives the falling output, and the other way round
    fall = measure.measure_edge(time, vin, vout, iin, VDD, 0.0, HALF, True, False, limits)
    rise = measure.measure_edge(time, vin, vout, iin, VDD, HALF, 2 * HALF, False, True, limits)

    assert abs(fall.delay - spice["fall_delay"]) < 0.5 * PS
    assert abs(rise.delay - spice["rise_delay"]) < 0.5 * PS
    assert abs(fall.slew - spice["fall_slew"]) < 0.5 * PS
    assert abs(rise.slew - spice["rise_slew"]) < 0.5 * PS
    assert not fall.glitch and not rise.glitch
    assert fall.settled and rise.settled
