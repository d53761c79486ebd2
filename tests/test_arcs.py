import itertools

import pytest

from mutad import cells, liberty
from mutad.characterise import ARC_CLASSES
from mutad.cells import CellError

VDD = 1.2


def levels_of(inputs, function):
    table = {}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        table[bits] = VDD if function(**dict(zip(inputs, bits))) else 0.0
    return table


def o21ai(A1, A2, B1):
    return not ((A1 or A2) and B1)


def xnor(A, B):
    return A == B


def fake_result(cell):
    records = {}
    for number, state in enumerate(cell.states):
        delay = [[(number + 1) * 1e-11, (number + 2) * 1e-11], [(number + 3) * 1e-11, (number + 4) * 1e-11]]
        records[state.key] = {
            "pin": state.pin, "sense": state.sense, "side": state.side,
            "when": state.when, "sdf_cond": state.sdf_cond,
            "index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-13],
            "tables": {name: delay for name in ARC_CLASSES},
            "glitches": 0, "rise_charge": 2e-15, "fall_charge": 2e-15,
        }
    return {"cell": cell.name, "inputs": cell.inputs, "output": cell.output, "function": cell.function,
            "states": records}


@pytest.fixture(scope="module")
def o21ai_cell(kit):
    netlist = cells.parse_subckt(kit.subckt("sg13g2_o21ai_1"))
    return cells.build_cell("sg13g2_o21ai_1", netlist, levels_of(["A1", "A2", "B1"], o21ai), VDD)


# States of o21ai_1

def test_o21ai_pins(o21ai_cell):
    assert o21ai_cell.inputs == ["A1", "A2", "B1"]
    assert o21ai_cell.output == "Y"


def test_o21ai_states(o21ai_cell):
    assert len(o21ai_cell.states) == 5
    assert len(o21ai_cell.pin_states("A1")) == 1
    assert len(o21ai_cell.pin_states("A2")) == 1
    assert len(o21ai_cell.pin_states("B1")) == 3
    assert {state.sense for state in o21ai_cell.states} == {"negative_unate"}


def test_o21ai_b1_sides(o21ai_cell):
    sides = [state.side for state in o21ai_cell.pin_states("B1")]
    assert sides == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]
    assert o21ai_cell.pin_states("A1")[0].side == {"A2": 0, "B1": 1}


def test_o21ai_timing_groups(o21ai_cell, header):
    groups = liberty.timing_groups(fake_result(o21ai_cell), header)
    assert len(groups) == 6

    b1 = [group for group in groups if group.pin == "B1"]
    assert len(b1) == 4
    defaults = [group for group in b1 if not group.when]
    assert len(defaults) == 1
    assert defaults[0].sense == "negative_unate"
    assert sorted(group.when for group in b1 if group.when) == ["!A1&A2", "A1&!A2", "A1&A2"]

    for pin in ("A1", "A2"):
        single = [group for group in groups if group.pin == pin]
        assert len(single) == 1
        assert single[0].when == ""


def test_output_at_half_supply_fails(kit):
    netlist = cells.parse_subckt(kit.subckt("sg13g2_o21ai_1"))
    levels = levels_of(["A1", "A2", "B1"], o21ai)
    levels[(1, 0, 1)] = VDD / 2
    with pytest.raises(CellError):
        cells.build_cell("sg13g2_o21ai_1", netlist, levels, VDD)


# xnor2_1 is not unate

def test_xnor_is_non_unate(kit, header):
    netlist = cells.parse_subckt(kit.subckt("sg13g2_xnor2_1"))
    cell = cells.build_cell("sg13g2_xnor2_1", netlist, levels_of(["A", "B"], xnor), VDD)

    for pin in ("A", "B"):
        states = cell.pin_states(pin)
        assert sorted(state.sense for state in states) == ["negative_unate", "positive_unate"]
        assert cells.pin_sense(states) == "non_unate"

    groups = liberty.timing_groups(fake_result(cell), header)
    defaults = [group for group in groups if not group.when]
    assert [group.sense for group in defaults] == ["non_unate", "non_unate"]
