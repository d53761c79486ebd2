"""Conducting path of an arc and the sign rule on threshold sensitivities."""

from __future__ import annotations

import math
import numbers

from ..cells import POWER_PINS, Netlist, State
from . import VariationError

ON_LEVEL = {"sg13_lv_nmos": 1, "sg13_lv_pmos": 0}
RAIL_LEVELS = {"VDD": 1, "VSS": 0}


def input_pins(netlist: Netlist) -> set[str]:
    gates = {device.gate for device in netlist.devices}
    channels = {net for device in netlist.devices for net in (device.drain, device.source)}
    return {port for port in netlist.ports if port in gates and port not in channels and port not in POWER_PINS}


def on_devices(netlist: Netlist, levels: dict[str, int]) -> list:
    chosen = []
    for device in netlist.devices:
        if device.model not in ON_LEVEL:
            raise VariationError(f"{netlist.name} {device.name}: no switch rule for model {device.model!r}")
        if levels.get(device.gate) == ON_LEVEL[device.model]:
            chosen.append(device)
    return chosen


def reach(start: str, devices: list) -> set[str]:
    seen, pending = {start}, [start]
    while pending:
        net = pending.pop()
        for device in devices:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == net and there not in seen:
                    seen.add(there)
                    pending.append(there)
    return seen


def net_levels(netlist: Netlist, inputs: dict[str, int]) -> dict[str, int]:
    expected = input_pins(netlist)
    unknown = sorted(set(inputs) - expected)
    missing = sorted(expected - set(inputs))
    if unknown or missing:
        raise VariationError(f"{netlist.name}: inputs {sorted(expected)} expected; "
                             f"unknown {unknown}, missing {missing}")
    odd = {name: level for name, level in inputs.items() if level not in (0, 1)}
    if odd:
        raise VariationError(f"{netlist.name}: input levels must be 0 or 1, not {odd}")

    # The gate levels only ever grow, so the nets a rail reaches grow with them and a net
    # that one rail reached first and the other later is a fight, never a change of level.
    levels = {**RAIL_LEVELS, **inputs}
    while True:
        on = on_devices(netlist, levels)
        high, low = reach("VDD", on), reach("VSS", on)
        if high & low:
            raise VariationError(f"{netlist.name} at {inputs}: nets {sorted(high & low)} tied to both VDD and VSS")
        found = {net: 1 for net in high} | {net: 0 for net in low}
        if set(found) <= set(levels):
            break
        levels.update(found)

    floating = sorted({device.gate for device in netlist.devices} - set(levels))
    if floating:
        raise VariationError(f"{netlist.name} at {inputs}: gates {floating} never reach a level")
    return levels


def final_inputs(state: State, output_rising: bool) -> dict[str, int]:
    if state.sense == "positive_unate":
        level = int(output_rising)
    elif state.sense == "negative_unate":
        level = int(not output_rising)
    else:
        raise VariationError(f"pin {state.pin}: unknown sense {state.sense!r}")
    if state.pin in state.side:
        raise VariationError(f"pin {state.pin} is also a side input {state.side}")
    return {**state.side, state.pin: level}


def conducting_devices(netlist: Netlist, inputs: dict[str, int], output: str, output_rising: bool) -> list[str]:
    rail = "VDD" if output_rising else "VSS"
    levels = net_levels(netlist, inputs)
    if levels.get(output) != RAIL_LEVELS[rail]:
        edge = "rise" if output_rising else "fall"
        raise VariationError(f"{netlist.name} at {inputs}: {output} is at {levels.get(output, 'no level')}, "
                             f"so the state does not make it {edge} to {rail}")

    on = on_devices(netlist, levels)
    found: set[str] = set()

    # Depth first over simple paths; the cells are small enough to walk them all
    def walk(net: str, visited: set[str], path: list[str]) -> None:
        for device in on:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here != net or there in visited:
                    continue
                if there == rail:
                    found.update(path + [device.name])
                elif there not in RAIL_LEVELS:
                    walk(there, visited | {there}, path + [device.name])

    walk(output, {output}, [])
    return [device.name for device in netlist.devices if device.name in found]


def sign_misses(k: dict[str, float], conducting) -> list[str]:
    misses = []
    for name in conducting:
        if name not in k:
            misses.append(f"{name}: no k")
            continue
        value = k[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            misses.append(f"{name}: k {value!r} is not a number")
        elif not math.isfinite(value) or value <= 0:
            misses.append(f"{name}: k {value * 1e12:.4g} ps/V")
    return misses
