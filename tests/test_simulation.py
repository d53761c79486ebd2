import dataclasses
import shutil

import pytest

from mutad import bench, cells, characterise, liberty, rawfile
from mutad.characterise import simulate_points, truth_table
from mutad.ngspice import SimulationError, run_deck

PS = 1e-12
FF = 1e-15


def close(a, b):
    return abs(a - b) <= max(0.005 * abs(b), 0.5 * PS)


@pytest.fixture(scope="module")
def inverter(kit, nominal, tmp_path_factory):
    cell, _ = truth_table(kit, nominal, "sg13g2_inv_1", tmp_path_factory.mktemp("truth"))
    return cell


# Pin charge

def fixed_cap_cell():
    netlist = cells.Netlist("fixed_cap", ["Y", "A", "VDD", "VSS"], [])
    cell = cells.Cell("fixed_cap", ["A"], "Y", "!A", {(0,): 1, (1,): 0}, netlist)
    cell.states = [cells.State("A", "negative_unate", {})]
    return cell


def test_fixed_capacitor_charge(kit, nominal, header, limits, run_dir, cases):
    cell = fixed_cap_cell()
    point = bench.make_point(cell.states[0], 100 * PS, 10 * FF, nominal, header.slew_band)

    # The kit netlist has no such cell, so its subcircuit goes in after the deck's includes
    deck_text = bench.render_char_deck(kit, nominal, cell, [point], "fixed_cap.raw", "grid")
    deck_text = deck_text.replace("Xdut ", (cases / "fixed_cap.sp").read_text() + "Xdut ", 1)
    deck = run_dir / "fixed_cap.sp"
    deck.write_text(deck_text)
    run_deck(kit, deck)

    plot = rawfile.read_raw(run_dir / "fixed_cap.raw")[0]
    measured = characterise.measure_point(point, plot, cell, limits)
    assert measured.rise_charge / nominal.vdd == pytest.approx(2 * FF, rel=0.02)
    assert measured.fall_charge / nominal.vdd == pytest.approx(2 * FF, rel=0.02)

    record = {"pin": "A", "rise_charge": measured.rise_charge, "fall_charge": measured.fall_charge}
    result = {"cell": cell.name, "states": {"A": record}}
    pins = liberty.pin_capacitance(result, "A", nominal.vdd, header)
    assert float(pins["capacitance"]) == pytest.approx(0.002, rel=0.02)


def test_inverter_pin_capacitance_in_band(kit, nominal, header, limits, run_dir, inverter):
    # Loose band only; the fixed capacitor above pins down the scale
    point = bench.make_point(inverter.states[0], 174 * PS, 39 * FF, nominal, header.slew_band)
    (measured,), _ = simulate_points(kit, nominal, inverter, [point], run_dir, "pin", limits)
    for charge in (measured.rise_charge, measured.fall_charge):
        assert 1.5 * FF < charge / nominal.vdd < 6 * FF


# Step cap

def test_smaller_step_changes_nothing(kit, nominal, header, limits, run_dir, inverter):
    state = inverter.states[0]
    points = [bench.make_point(state, 2.5074e-9, 1 * FF, nominal, header.slew_band),
              bench.make_point(state, 0.0186e-9, 300 * FF, nominal, header.slew_band)]
    finer = [dataclasses.replace(point, tmax=point.tmax / 10) for point in points]

    coarse_results, _ = simulate_points(kit, nominal, inverter, points, run_dir, "coarse", limits)
    fine_results, _ = simulate_points(kit, nominal, inverter, finer, run_dir, "fine", limits)

    for coarse, fine in zip(coarse_results, fine_results):
        assert close(coarse.rise_delay, fine.rise_delay)
        assert close(coarse.fall_delay, fine.fall_delay)
        assert close(coarse.rise_slew, fine.rise_slew)
        assert close(coarse.fall_slew, fine.fall_slew)


# Broken decks

def test_unknown_subcircuit_fails(kit, run_dir, cases):
    deck = run_dir / "unknown_subckt.sp"
    shutil.copy(cases / "unknown_subckt.sp", deck)
    with pytest.raises(SimulationError):
        run_deck(kit, deck)
