import shutil

import pytest

from mutad import bench, cells, characterise, grids, liberty, measure, rawfile, tables
from mutad.characterise import simulate_points, truth_table
from mutad.kit import read_corners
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


def test_fixed_capacitor_charge(kit, nominal, header, limits, drive, run_dir, cases):
    cell = fixed_cap_cell()
    point = bench.make_point(cell.states[0], 100 * PS, 10 * FF, nominal, header.slew_band, drive=drive)

    # The kit netlist has no such cell, so its subcircuit goes in after the deck's includes
    deck_text = bench.render_char_deck(kit, nominal, cell, [point], "fixed_cap.raw", "grid")
    deck_text = deck_text.replace("Xdut ", (cases / "fixed_cap.sp").read_text() + "Xdut ", 1)
    deck = run_dir / "fixed_cap.sp"
    deck.write_text(deck_text)
    run_deck(kit, deck)

    pair = rawfile.read_raw(run_dir / "fixed_cap.raw")
    measured = characterise.measure_point(point, pair, cell, limits)
    for value in (measured.rise_capacitance, measured.fall_capacitance, measured.rise_swing_capacitance,
                  measured.fall_swing_capacitance):
        assert value == pytest.approx(2 * FF, rel=0.02)

    record = {"pin": "A", "rise_capacitance": measured.rise_capacitance, "fall_capacitance": measured.fall_capacitance}
    result = {"cell": cell.name, "states": {"A": record}}
    pins = liberty.pin_capacitance(result, "A", header)
    assert float(pins["capacitance"]) == pytest.approx(0.002, rel=0.02)


def test_inverter_pin_capacitance_in_band(kit, nominal, header, limits, drive, run_dir, inverter):
    # Loose band only; the fixed capacitor above pins down the scale
    point = bench.make_point(inverter.states[0], 174 * PS, 39 * FF, nominal, header.slew_band, drive=drive)
    (measured,), _ = simulate_points(kit, nominal, inverter, [point], run_dir, "pin", limits)
    for value in (measured.rise_capacitance, measured.fall_capacitance):
        assert 1.5 * FF < value < 6 * FF


# Step cap

STEP_CASES = [
    ("typ_1p20V_25C", "sg13g2_inv_1", "A",
     [(2.5074e-9, 1 * FF), (0.0186e-9, 300 * FF), (0.0186e-9, 1 * FF), (2.5074e-9, 300 * FF)]),
    ("typ_1p20V_25C", "sg13g2_a221oi_1", "C1__A10_A20_B10_B20", [(1.73e-9, 1 * FF)]),
    ("typ_1p20V_25C", "sg13g2_a221oi_1", "C1__A11_A20_B11_B20", [(1.263e-9, 1 * FF)]),
    ("typ_1p20V_25C", "sg13g2_mux2_1", "S__A01_A10", [(0.0186e-9, 108 * FF)]),
    ("typ_1p20V_25C", "sg13g2_buf_8", "A", [(0.0186e-9, 300 * FF), (2.5074e-9, 1 * FF)]),
    # Below threshold: the three-high pMOS stack at the fastest slew and lightest load, and inv_1
    # at the slowest slew and heaviest load
    ("typ_0p30V_25C", "sg13g2_nor3_1", "A__B0_C0", [(46.128e-9, 1 * FF)]),
    ("typ_0p30V_25C", "sg13g2_inv_1", "A", [(6218.35e-9, 300 * FF)]),
    # The slow end of the lowest corner, where cell_rise of inv_1 is a few ns under a full-swing
    # output transition of about 2 us: the table point 8,570 ns and 1.175 fF and the held point
    ("typ_0p30V_25C", "sg13g2_inv_1", "A", [(8570e-9, 1.175 * FF), (8060.15e-9, 1.04375 * FF)]),
]


@pytest.mark.parametrize("corner_name, cell_name, key, where", STEP_CASES,
                         ids=[f"{case[0]}-{case[1]}-{case[2]}-{case[3][0][0] * 1e9:g}ns" for case in STEP_CASES])
def test_smaller_step_changes_nothing(kit, header, limits, corner_drive, run_dir, corner_name, cell_name, key, where):
    corner = read_corners()[corner_name]
    drive = corner_drive(corner)
    path = grids.grid_file(corner_name)
    axes = grids.corner_axes(path, header, kit.ships_tables(corner))
    cell, _ = truth_table(kit, corner, cell_name, run_dir)
    state = next(state for state in cell.states if state.key == key)
    estimates = grids.read_grid(path, cell_name, [s.key for s in cell.states], header, axes)[key].estimates
    assert estimates is not None
    points = [bench.make_point(state, slew, load, corner, header.slew_band, estimates, pace=axes.scale, drive=drive)
              for slew, load in where]
    finer = [bench.finer(point, 10) for point in points]

    coarse_results, _ = simulate_points(kit, corner, cell, points, run_dir, "coarse", limits)
    fine_results, _ = simulate_points(kit, corner, cell, finer, run_dir, "fine", limits)

    for coarse, fine in zip(coarse_results, fine_results):
        for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew"):
            assert tables.bound_ratio(getattr(coarse, name), getattr(fine, name)) <= 0.1, name


# Each edge from its DC operating point

def test_floating_node_starts_from_dc(kit, nominal, header, limits, drive, run_dir, cases):
    cell, _ = truth_table(kit, nominal, "sg13g2_o21ai_1", run_dir)
    state = next(state for state in cell.states if state.key == "B1__A11_A20")
    estimates = grids.read_grid(grids.grid_file(nominal.name), cell.name, [s.key for s in cell.states],
                                header)[state.key].estimates
    point = bench.make_point(state, 0.9519e-9, 6.6 * FF, nominal, header.slew_band, estimates, drive=drive)
    (ours,), _ = simulate_points(kit, nominal, cell, [point], run_dir, "dc_start", limits)

    # The falling input alone, in a deck of its own, timed from the input's own crossing
    deck = run_dir / "o21ai_dc_start.sp"
    text = (cases / "o21ai_dc_start.sp").read_text()
    deck.write_text(text.replace("INPUT_WAVE", point.wave(1)).replace("STOP_TIME", f"{point.tsim(1):.6e}"))
    run_deck(kit, deck)
    plot = rawfile.read_raw(run_dir / "o21ai_dc_start.raw")[0]
    alone = measure.measure_edge(plot["time"], plot["v(b1)"], plot["v(y)"], plot["i(vb1)"], nominal.vdd,
                                 0.0, point.window(1), False, True, limits)

    # Right after a rising input in one transient, the rise reads 214.8 ps against 220.7 ps from DC
    assert tables.bound_ratio(ours.rise_slew, alone.slew) <= 0.1
    assert tables.bound_ratio(ours.rise_delay, alone.delay) <= 0.1


# Broken decks

def test_unknown_subcircuit_fails(kit, run_dir, cases):
    deck = run_dir / "unknown_subckt.sp"
    shutil.copy(cases / "unknown_subckt.sp", deck)
    with pytest.raises(SimulationError):
        run_deck(kit, deck)
