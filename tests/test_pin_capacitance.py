import json
import shutil
import subprocess

import numpy as np
import pytest

from mutad import bench, cells, characterise, grids, liberty, measure, rawfile
from mutad.characterise import ARC_CLASSES, CharacteriseError
from mutad.variation import VariationError, chain

VDD = 1.2
FF = 1e-15
PS = 1e-12
PIN = 2 * FF
MILLER = 0.9e-15


# Synthetic input edges: a linear 2 fF pin, and a Miller charge pulse that the source delivers either
# after the input's 50% crossing or before it

def pwl_wave(text, time):
    values = [float(value) for value in text.split()]
    return np.interp(time, values[0::2], values[1::2])


def pulse(time, start, width, charge):
    """A current pulse of the given charge, as a triangle."""
    peak = 2 * charge / width
    return np.interp(time, [start, start + width / 2, start + width], [0.0, peak, 0.0])


def edge_plot(point, edge, miller_at):
    """A transient of one input edge: the pin is 2 fF, the output an ideal inverter 20 ps after the
    input's 50% point, and miller_at places a Miller pulse relative to that point."""
    window = point.tsim(edge)
    time = np.unique(np.concatenate([np.linspace(0, window, 4001),
                                     [point.input_time(edge, share) for share in (0.25, 0.5, 0.75)]]))
    vin = pwl_wave(point.wave(edge), time)
    rising = edge == 0
    middle = point.input_time(edge, 0.5)
    delivered = PIN * np.gradient(vin, time)
    if miller_at is not None:
        sign = 1.0 if rising else -1.0
        delivered += sign * pulse(time, middle + miller_at, 10 * PS, MILLER)
    vout = np.interp(time - 20 * PS, time, VDD - vin)
    data = np.column_stack([time, vin, vout, -delivered])
    return rawfile.Plot("synthetic", "transient", ["time", "v(a)", "v(y)", "i(va)"], data)


def pin_cell():
    netlist = cells.Netlist("pin_cell", ["Y", "A", "VDD", "VSS"], [])
    cell = cells.Cell("pin_cell", ["A"], "Y", "!A", {(0,): 1, (1,): 0}, netlist)
    cell.states = [cells.State("A", "negative_unate", {})]
    return cell


@pytest.fixture
def point(nominal, header, made_up_drive):
    cell = pin_cell()
    return bench.make_point(cell.states[0], 100 * PS, 10 * FF, nominal, header.slew_band,
                            drive=made_up_drive(nominal.name))


def test_linear_pin_gives_its_capacitance(point, limits):
    pair = [edge_plot(point, edge, None) for edge in (0, 1)]
    measured = characterise.measure_point(point, pair, pin_cell(), limits)
    assert measured.rise_capacitance == pytest.approx(PIN, rel=2e-3)
    assert measured.fall_capacitance == pytest.approx(PIN, rel=2e-3)
    assert measured.rise_swing_capacitance == pytest.approx(PIN, rel=2e-3)
    assert measured.fall_swing_capacitance == pytest.approx(PIN, rel=2e-3)


def test_miller_charge_after_the_crossing_does_not_count(point, limits):
    pair = [edge_plot(point, edge, 5 * PS) for edge in (0, 1)]
    measured = characterise.measure_point(point, pair, pin_cell(), limits)
    assert measured.rise_capacitance == pytest.approx(PIN, rel=2e-3)
    assert measured.fall_capacitance == pytest.approx(PIN, rel=2e-3)
    # The whole swing holds it: (2.4 + 0.9) fC over 1.2 V
    assert measured.rise_swing_capacitance == pytest.approx(PIN + MILLER / VDD, rel=2e-3)
    assert measured.fall_swing_capacitance == pytest.approx(PIN + MILLER / VDD, rel=2e-3)


def test_miller_charge_before_the_crossing_counts(point, limits):
    # 1.2 fC to the crossing plus 0.9 fC, over 0.6 V
    pair = [edge_plot(point, edge, -15 * PS) for edge in (0, 1)]
    measured = characterise.measure_point(point, pair, pin_cell(), limits)
    assert measured.rise_capacitance == pytest.approx(PIN + MILLER / (VDD / 2), rel=2e-3)
    assert measured.fall_capacitance == pytest.approx(PIN + MILLER / (VDD / 2), rel=2e-3)


def test_charge_to_a_point_between_solver_points():
    # 1 mA from 0 to 1 ns, read at 0.25 ns between the points 0 and 0.5 ns
    time = np.array([0.0, 0.5e-9, 1e-9])
    current = np.full(3, -1e-3)
    assert measure.delivered(time, current, 0.0, 0.25e-9) == pytest.approx(0.25e-12, rel=1e-12)
    with pytest.raises(measure.MeasureError, match="leaves the run"):
        measure.delivered(time, current, 0.0, 1.5e-9)


def test_record_without_input_current_fails(point, limits):
    pair = []
    for edge in (0, 1):
        plot = edge_plot(point, edge, None)
        pair.append(rawfile.Plot(plot.title, plot.name, plot.variables[:3], plot.data[:, :3]))
    with pytest.raises(CharacteriseError, match=r"pin_cell A: no input current .*i\(va\)"):
        characterise.measure_point(point, pair, pin_cell(), limits)


def test_charge_of_the_wrong_sign_fails(point, limits):
    pair = []
    for edge in (0, 1):
        plot = edge_plot(point, edge, None)
        data = plot.data.copy()
        data[:, 3] = -data[:, 3]
        pair.append(rawfile.Plot(plot.title, plot.name, plot.variables, data))
    with pytest.raises(CharacteriseError, match="not a positive capacitance"):
        characterise.measure_point(point, pair, pin_cell(), limits)


def test_capacitance_of_a_falling_input():
    # A falling input delivers negative charge over a negative step
    assert characterise.capacitance(-1.2e-15, False, 0.5, 1.2) == pytest.approx(2e-15)
    assert characterise.capacitance(1.2e-15, True, 0.5, 1.2) == pytest.approx(2e-15)
    assert characterise.capacitance(1.2e-15, True, 0.25, 1.2) == pytest.approx(4e-15)
    assert characterise.capacitance(-1.2e-15, False, 0.75, 1.2) == pytest.approx(4e-15 / 3)


# Largest over the pin's states for Liberty, each state's own value for its chain

def two_states(first, second):
    states = {}
    for key, (rise, fall) in (("B__A0", first), ("B__A1", second)):
        states[key] = {"pin": "B", "rise_capacitance": rise, "fall_capacitance": fall}
    return {"cell": "sg13g2_xnor2_1", "states": states}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_over_states_in_both_orders(order):
    values = [(4.84 * FF, 4.1 * FF), (4.30 * FF, 4.5 * FF)][::order]
    result = two_states(*values)
    assert liberty.capacitances(result, "B") == (4.84 * FF, 4.5 * FF)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_takes_the_state_own_capacitance(order):
    values = [(4.84 * FF, 4.1 * FF), (4.30 * FF, 4.5 * FF)][::order]
    result = two_states(*values)
    for key, (rise, fall) in zip(("B__A0", "B__A1"), values):
        assert chain.chain_load(result, key) == pytest.approx(chain.FANOUT * (rise + fall) / 2)


@pytest.mark.parametrize("damage", ["missing", "text", "zero", "negative", "nan"])
def test_state_without_a_usable_capacitance_fails(damage):
    result = two_states((4.84 * FF, 4.1 * FF), (4.30 * FF, 4.5 * FF))
    record = result["states"]["B__A1"]
    if damage == "missing":
        del record["fall_capacitance"]
    else:
        record["fall_capacitance"] = {"text": "4.5f", "zero": 0.0, "negative": -4.5 * FF, "nan": float("nan")}[damage]
    with pytest.raises(liberty.LibertyError, match="sg13g2_xnor2_1 B__A1"):
        liberty.capacitances(result, "B")
    with pytest.raises(VariationError, match="sg13g2_xnor2_1 B__A1"):
        chain.chain_load(result, "B__A1")
    # The other state's chain does not need it
    assert chain.chain_load(result, "B__A0") > 0


def test_chain_of_an_unknown_state_fails():
    with pytest.raises(VariationError, match="no state B__A2"):
        chain.chain_load(two_states((1 * FF, 1 * FF), (1 * FF, 1 * FF)), "B__A2")


def test_spread_names_least_and_greatest(point):
    results = []
    for rise, fall in ((2.4, 2.7), (2.2, 3.1), (2.9, 2.5), (2.6, 2.6)):
        results.append(characterise.PointResult(1, 1, 1, 1, False, rise * FF, fall * FF, 3 * FF, 3 * FF))
    spread = characterise.capacitance_spread(results, [1e-11, 1e-10], [1e-15, 1e-13])
    assert spread["rise"]["low"] == 2.2 * FF and (spread["rise"]["low_slew"], spread["rise"]["low_load"]) == (1e-11, 1e-13)
    assert spread["rise"]["high"] == 2.9 * FF and (spread["rise"]["high_slew"], spread["rise"]["high_load"]) == (1e-10, 1e-15)
    assert spread["fall"]["low"] == 2.5 * FF and spread["fall"]["high"] == 3.1 * FF


# OpenSTA loads a net with exactly rise_capacitance and fall_capacitance. A capacitance range would
# replace them (DR-67), so the written library must have none.

STA_NETLIST = """module top (input a, output y);
  wire n1;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(y));
endmodule
"""

STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design top
report_net -digits 6 n1
exit
"""


def inverter_result(kit, header, nominal):
    tables = {name: [[(10 + i + j) * PS for j in range(len(header.index_2))] for i in range(len(header.index_1))]
              for name in ARC_CLASSES}
    record = {"pin": "A", "sense": "negative_unate", "side": {}, "when": "", "sdf_cond": "",
              "index_1": [value * header.time_scale for value in header.index_1],
              "index_2": [value * header.cap_scale for value in header.index_2],
              "tables": tables, "glitches": 0, "rise_capacitance": 3.1 * FF, "fall_capacitance": 2.3 * FF}
    return {"corner": nominal.name, "cell": "sg13g2_inv_1", "inputs": ["A"], "output": "Y", "function": "!A",
            "states": {"A": record}}


def sta_pin_load(tmp_path, text):
    (tmp_path / "lib.lib").write_text(text)
    (tmp_path / "top.v").write_text(STA_NETLIST)
    (tmp_path / "run.tcl").write_text(STA_SCRIPT.format(liberty=tmp_path / "lib.lib", netlist=tmp_path / "top.v"))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "Warning" not in done.stdout + done.stderr, done.stdout
    loads = [line for line in done.stdout.splitlines() if line.strip().startswith("u2/A input")]
    assert len(loads) == 1, done.stdout
    return loads[0].split()[-1]


def test_opensta_loads_rise_and_fall_capacitance(kit, header, nominal, drive, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    text = liberty.merge(liberty.render_header(kit, nominal, grids.grid_file(nominal.name), drive),
                         [liberty.render_cell(kit, nominal, inverter_result(kit, header, nominal))])
    assert "capacitance_range" not in text
    assert sta_pin_load(tmp_path, text) == "0.002300-0.003100"

    # The same library with ranges: OpenSTA now loads the net with their ends
    ranged = text.replace("      fall_capacitance : 0.0023;\n",
                          "      fall_capacitance : 0.0023;\n      rise_capacitance_range (0.0026, 0.0036);\n"
                          "      fall_capacitance_range (0.002, 0.0029);\n")
    assert ranged != text
    assert sta_pin_load(tmp_path, ranged) != "0.002300-0.003100"


# The corner report's section against the kit and the whole-swing charge

KIT_CELL = """library (kit) {
  cell ("sg13g2_nand2_1") {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0026, 0.0032);
      fall_capacitance : 0.0028;
      internal_power () {
        rise_power (scalar) { values ("0.1"); }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.003;
    }
  }
}
"""


def nand_result():
    spread = {edge: {"low": 2.4 * FF, "low_slew": 1e-11, "low_load": 1e-13, "high": 3.1 * FF, "high_slew": 2.5e-9,
                     "high_load": 1e-15} for edge in ("rise", "fall")}
    states = {
        "A__B1": {"pin": "A", "rise_capacitance": 2.76 * FF, "fall_capacitance": 2.67 * FF,
                  "rise_swing_capacitance": 3.75 * FF, "fall_swing_capacitance": 3.75 * FF, "capacitance_spread": spread},
        "B__A1": {"pin": "B", "rise_capacitance": 2.91 * FF, "fall_capacitance": 2.67 * FF,
                  "rise_swing_capacitance": 3.66 * FF, "fall_swing_capacitance": 3.64 * FF, "capacitance_spread": spread},
    }
    return {"cell": "sg13g2_nand2_1", "inputs": ["A", "B"], "states": states}


def test_report_ratios_at_one_pin(tmp_path):
    from mutad import report

    kit_file = tmp_path / "kit.lib"
    kit_file.write_text(KIT_CELL)
    text = report.capacitance_section({"sg13g2_nand2_1": nand_result()}, kit_file, 1e-12)
    # A: (2.76 + 2.67) / 2 = 2.715 fF, 0.724 of 3.75 fF and 0.936 of the kit's 2.9 fF
    assert "| sg13g2_nand2_1 | A | 2.760 | 2.670 | 2.715 | 3.750 | 0.724 | 2.900 | 0.936 |" in text
    # B: 2.79 fF against 3.65 and 3.1 fF
    assert "| sg13g2_nand2_1 | B | 2.910 | 2.670 | 2.790 | 3.650 | 0.764 | 3.100 | 0.900 |" in text
    assert "Median over the 2 pins: 0.744 of the whole-swing charge and 0.918 of the kit's capacitance." in text
    assert "| sg13g2_nand2_1 | A__B1 | 2.760 | 2.400 to 3.100 | 2.5 ns, 1 fF |" in text


def test_report_without_kit_tables():
    from mutad import report

    text = report.capacitance_section({"sg13g2_nand2_1": nand_result()}, None, 1e-12)
    assert "| sg13g2_nand2_1 | A | 2.760 | 2.670 | 2.715 | 3.750 | 0.724 | - | - |" in text
    assert "the kit ships no tables at this corner" in text


def test_kit_pins_read_past_ranges_and_groups(tmp_path):
    from mutad.kit import pin_capacitances

    kit_file = tmp_path / "kit.lib"
    kit_file.write_text(KIT_CELL)
    pins = pin_capacitances(kit_file, "sg13g2_nand2_1")
    assert pins == {"A": {"capacitance": 0.0029, "rise_capacitance": 0.003, "fall_capacitance": 0.0028},
                    "B": {"capacitance": 0.0031, "rise_capacitance": 0.0032, "fall_capacitance": 0.003}}


@pytest.mark.parametrize("damage, message", [
    ("cell", "cell sg13g2_nand2_1 not in"),
    ("attribute", "pin B of sg13g2_nand2_1 has no fall_capacitance"),
    ("brace", "no closing brace"),
])
def test_kit_pins_garbled(tmp_path, damage, message):
    from mutad.kit import KitError, pin_capacitances

    text = {"cell": KIT_CELL.replace('cell ("sg13g2_nand2_1")', 'cell ("sg13g2_nand2_2")'),
            "attribute": KIT_CELL.replace("      fall_capacitance : 0.003;\n", ""),
            "brace": KIT_CELL[:KIT_CELL.rindex("}", 0, KIT_CELL.rindex("}"))]}[damage]
    kit_file = tmp_path / "kit.lib"
    kit_file.write_text(text)
    with pytest.raises(KitError, match=message):
        pin_capacitances(kit_file, "sg13g2_nand2_1")
