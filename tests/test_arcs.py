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
            "glitches": 0, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15,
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


# States of the multi-state cells

def a221oi(A1, A2, B1, B2, C1):
    return not ((A1 and A2) or (B1 and B2) or C1)


def mux2(A0, A1, S):
    return A1 if S else A0


def build(kit, name, function):
    netlist = cells.parse_subckt(kit.subckt(name))
    inputs, _ = cells.pin_directions(netlist)
    return cells.build_cell(name, netlist, levels_of(inputs, function), VDD)


def test_a221oi_states_and_groups(kit, header):
    cell = build(kit, "sg13g2_a221oi_1", a221oi)
    assert len(cell.states) == 21
    assert len(cell.pin_states("C1")) == 9
    for pin in ("A1", "A2", "B1", "B2"):
        assert len(cell.pin_states(pin)) == 3
    groups = liberty.timing_groups(fake_result(cell), header)
    assert len(groups) == 26
    assert sum(1 for group in groups if group.pin == "C1") == 10
    assert {group.sense for group in groups} == {"negative_unate"}


def test_a221oi_function(kit):
    assert build(kit, "sg13g2_a221oi_1", a221oi).function == "!((A1&A2)|(B1&B2)|C1)"


def test_mux2_select_is_non_unate_by_default(kit, header):
    cell = build(kit, "sg13g2_mux2_1", mux2)
    assert cell.output == "X"
    assert len(cell.states) == 6
    select = {state.when: state.sense for state in cell.pin_states("S")}
    assert select == {"A0&!A1": "negative_unate", "!A0&A1": "positive_unate"}
    groups = liberty.timing_groups(fake_result(cell), header)
    assert len(groups) == 9
    defaults = {group.pin: group.sense for group in groups if not group.when}
    assert defaults == {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"}


def test_mux2_sdf_condition(kit):
    cell = build(kit, "sg13g2_mux2_1", mux2)
    conditions = {state.sdf_cond for state in cell.pin_states("S")}
    assert conditions == {"A0 == 1'b1 && A1 == 1'b0", "A0 == 1'b0 && A1 == 1'b1"}
