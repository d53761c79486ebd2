import dataclasses
import itertools

import pytest

from mutad import cells
from mutad.cells import State
from mutad.kit import read_cells
from mutad.variation import VariationError
from mutad.variation.paths import conducting_devices, final_inputs, net_levels, sign_misses


def netlist_of(kit, name):
    return cells.parse_subckt(kit.subckt(f"sg13g2_{name}"))


def path_of(kit, name, state, rising, output="Y"):
    return set(conducting_devices(netlist_of(kit, name), final_inputs(state, rising), output, rising))


# Conducting sets

ARCS = [
    ("inv_1", State("A", "negative_unate", {}), "Y", {"XP0"}, {"XN0"}),
    ("nand2_1", State("A", "negative_unate", {"B": 1}), "Y", {"XP0"}, {"XN0", "XN1"}),
    ("nor3_1", State("A", "negative_unate", {"B": 0, "C": 0}), "Y", {"XP0", "XP1", "XP2"}, {"XN0"}),
    ("xnor2_1", State("A", "negative_unate", {"B": 0}), "Y", {"XP2", "XP3"}, {"XN2", "XN3"}),
    ("xnor2_1", State("A", "positive_unate", {"B": 1}), "Y", {"XP4"}, {"XN3", "XN4"}),
    ("a221oi_1", State("C1", "negative_unate", {"A1": 1, "A2": 0, "B1": 1, "B2": 0}), "Y",
     {"XP2", "XP4", "XP3"}, {"XN4"}),
    ("mux2_1", State("A0", "positive_unate", {"A1": 1, "S": 0}), "X", {"XP5"}, {"XN5"}),
    ("mux2_1", State("S", "negative_unate", {"A0": 1, "A1": 0}), "X", {"XP5"}, {"XN5"}),
    ("buf_8", State("A", "positive_unate", {}), "X", {"XP1"}, {"XN1"}),
]


@pytest.mark.parametrize("name, state, output, rise, fall", ARCS, ids=[f"{arc[0]}-{arc[1].key}" for arc in ARCS])
def test_conducting_sets(kit, name, state, output, rise, fall):
    assert path_of(kit, name, state, True, output) == rise
    assert path_of(kit, name, state, False, output) == fall


def test_xnor2_internal_stage(kit):
    levels = net_levels(netlist_of(kit, "xnor2_1"), {"A": 1, "B": 0})
    assert levels["net1"] == 1
    assert levels["net3"] == 0


@pytest.mark.parametrize("b1, b2", [(0, 0), (0, 1), (1, 0)])
def test_a221oi_charge_sharing(kit, b1, b2):
    state = State("C1", "negative_unate", {"A1": 1, "A2": 0, "B1": b1, "B2": b2})
    fall = path_of(kit, "a221oi_1", state, False)
    assert "XN4" in fall
    assert "XN0" not in fall
    assert sign_misses({"XN4": 2e-11, "XN0": -5e-12}, fall) == []


def test_every_library_state(kit):
    for cell in read_cells():
        netlist = cells.parse_subckt(kit.subckt(cell))
        inputs, outputs = cells.pin_directions(netlist)
        table = {bits: net_levels(netlist, dict(zip(inputs, bits)))[outputs[0]]
                 for bits in itertools.product((0, 1), repeat=len(inputs))}
        states = cells.sensitised_states(inputs, table)
        assert states, cell
        models = {device.name: device.model for device in netlist.devices}
        for state, rising in itertools.product(states, (True, False)):
            path = conducting_devices(netlist, final_inputs(state, rising), outputs[0], rising)
            expected = "sg13_lv_pmos" if rising else "sg13_lv_nmos"
            assert path and {models[name] for name in path} == {expected}, (cell, state.key, rising)


# Sign rule

def test_tiny_negative_k():
    conducting = ["XN0", "XN1"]
    assert sign_misses({"XN0": -1e-15, "XN1": 2e-11, "XP0": 1e-11}, conducting) == ["XN0: k -0.001 ps/V"]
    assert sign_misses({"XN0": 1e-11, "XN1": 2e-11, "XP0": -1e-15}, conducting) == []


def test_zero_nan_and_absent_k():
    assert len(sign_misses({"XN0": 0.0}, ["XN0"])) == 1
    assert len(sign_misses({"XN0": float("nan")}, ["XN0"])) == 1
    assert len(sign_misses({"XN0": float("inf")}, ["XN0"])) == 1
    assert sign_misses({"XN1": 1e-11}, ["XN0", "XN1"]) == ["XN0: no k"]


@pytest.mark.parametrize("conducting", [["XN0", "XN1"], ["XN1", "XN0"]])
def test_unequal_misses(conducting):
    k = {"XN0": -3e-12, "XN1": -1e-12}
    misses = sign_misses(k, conducting)
    assert len(misses) == 2
    assert any(text.startswith("XN0") and "-3 ps/V" in text for text in misses)
    assert any(text.startswith("XN1") and "-1 ps/V" in text for text in misses)
    assert sign_misses(dict(reversed(k.items())), conducting) == misses


# Garbled input

def test_net_tied_to_both_rails(kit):
    netlist = netlist_of(kit, "inv_1")
    netlist.devices = [dataclasses.replace(device, gate="VSS") if device.name == "XP0" else device
                       for device in netlist.devices]
    with pytest.raises(VariationError, match="both VDD and VSS"):
        net_levels(netlist, {"A": 1})


def test_floating_gate(kit):
    netlist = netlist_of(kit, "buf_8")
    netlist.devices = [device for device in netlist.devices if device.gate != "A"]
    netlist.ports.remove("A")
    with pytest.raises(VariationError, match="net1"):
        net_levels(netlist, {})


def test_missing_and_unknown_inputs(kit):
    netlist = netlist_of(kit, "nand2_1")
    with pytest.raises(VariationError, match="missing \\['B'\\]"):
        net_levels(netlist, {"A": 1})
    with pytest.raises(VariationError, match="unknown \\['C'\\]"):
        net_levels(netlist, {"A": 1, "B": 1, "C": 0})
    with pytest.raises(VariationError, match="0 or 1"):
        net_levels(netlist, {"A": 1, "B": 2})


def test_state_without_the_edge(kit):
    netlist = netlist_of(kit, "nand2_1")
    with pytest.raises(VariationError, match="does not make it fall"):
        conducting_devices(netlist, {"A": 1, "B": 0}, "Y", False)
    with pytest.raises(VariationError, match="does not make it rise"):
        conducting_devices(netlist, {"A": 1, "B": 1}, "Y", True)


def test_unknown_sense():
    with pytest.raises(VariationError, match="sense"):
        final_inputs(State("A", "non_unate", {}), True)
