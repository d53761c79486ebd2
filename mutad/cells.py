"""Pins, logic function and sensitised arcs of a cell, from its netlist and a DC truth table."""

from __future__ import annotations

from . import MutadError

import itertools
from dataclasses import dataclass, field

POWER_PINS = {"VDD": "primary_power", "VSS": "primary_ground"}
RAIL_FRACTION = 0.10


class CellError(MutadError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]


@dataclass
class Netlist:
    name: str
    ports: list[str]
    devices: list[Device]


def parse_subckt(text: str) -> Netlist:
    joined: list[str] = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    head = joined[0].split()
    if head[0].lower() != ".subckt":
        raise CellError("netlist does not start with .subckt")
    devices = []
    for line in joined[1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words[0].upper().startswith(("X", "M")) or len(words) < 6:
            raise CellError(f"unexpected netlist line '{line}'")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append(Device(words[0], *words[1:6], params))
    return Netlist(head[1], head[2:], devices)


def pin_directions(netlist: Netlist) -> tuple[list[str], list[str]]:
    """Inputs reach gates only; outputs reach a drain or source. Both keep the port order."""
    gates = {device.gate for device in netlist.devices}
    channels = {net for device in netlist.devices for net in (device.drain, device.source)}
    inputs, outputs = [], []
    for port in netlist.ports:
        if port in POWER_PINS:
            continue
        if port in channels:
            outputs.append(port)
        elif port in gates:
            inputs.append(port)
        else:
            raise CellError(f"port {port} of {netlist.name} reaches no device")
    missing = set(POWER_PINS) - set(netlist.ports)
    if missing:
        raise CellError(f"{netlist.name} lacks supply ports {sorted(missing)}")
    if len(outputs) != 1:
        raise CellError(f"{netlist.name} has {len(outputs)} outputs; single-output cells only")
    return inputs, outputs


def vectors(inputs: list[str]) -> list[dict[str, int]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def logic_level(voltage: float, vdd: float) -> int:
    if voltage <= RAIL_FRACTION * vdd:
        return 0
    if voltage >= (1 - RAIL_FRACTION) * vdd:
        return 1
    raise CellError(f"output level {voltage:.4g} V is not within 10% of a rail at VDD {vdd} V")


# Function from the truth table

def _merge(a: tuple, b: tuple):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
        merged = list(a)
        merged[diff[0]] = "-"
        return tuple(merged)
    return None


def prime_implicants(minterms: list[tuple]) -> set[tuple]:
    current = set(minterms)
    primes = set()
    while current:
        used, following = set(), set()
        for a, b in itertools.combinations(sorted(current, key=_order), 2):
            merged = _merge(a, b)
            if merged:
                following.add(merged)
                used.update((a, b))
        primes |= current - used
        current = following
    return primes


def _order(implicant: tuple) -> tuple:
    return tuple(str(bit) for bit in implicant)


def _covers(implicant: tuple, minterm: tuple) -> bool:
    return all(x == "-" or x == y for x, y in zip(implicant, minterm))


def minimal_cover(minterms: list[tuple]) -> list[tuple]:
    primes = sorted(prime_implicants(minterms), key=_order)
    for size in range(1, len(primes) + 1):
        best = None
        for chosen in itertools.combinations(primes, size):
            if all(any(_covers(p, m) for p in chosen) for m in minterms):
                literals = sum(x != "-" for p in chosen for x in p)
                if best is None or literals < best[0]:
                    best = (literals, list(chosen))
        if best:
            return best[1]
    return []


def sop_text(cover: list[tuple], inputs: list[str]) -> str:
    terms = []
    for implicant in sorted(cover, key=lambda item: [bit == "-" for bit in item]):
        literals = [name if bit == 1 else "!" + name for name, bit in zip(inputs, implicant) if bit != "-"]
        terms.append("&".join(literals) if literals else "1")
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)


def function_text(inputs: list[str], table: dict[tuple, int]) -> str:
    """The shorter of the sum of products and the inverted sum of products of the complement."""
    ones = [bits for bits, value in table.items() if value == 1]
    zeros = [bits for bits, value in table.items() if value == 0]
    if not ones:
        return "0"
    if not zeros:
        return "1"
    direct = sop_text(minimal_cover(ones), inputs)
    inverted = sop_text(minimal_cover(zeros), inputs)
    inverted = "!" + (inverted if "&" not in inverted and "|" not in inverted else f"({inverted})")
    return direct if _weight(direct) < _weight(inverted) else inverted


def _weight(text: str) -> int:
    """Literals plus negations, so that !(A&B) wins over !A|!B."""
    return len([word for word in text.replace("!", " ").replace("&", " ").replace("|", " ")
                .replace("(", " ").replace(")", " ").split()]) + text.count("!")


# Sensitised states

@dataclass
class State:
    pin: str
    sense: str
    side: dict[str, int]

    @property
    def when(self) -> str:
        return "&".join(name if level else "!" + name for name, level in self.side.items())

    @property
    def sdf_cond(self) -> str:
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.side.items())

    @property
    def key(self) -> str:
        suffix = "_".join(f"{name}{level}" for name, level in self.side.items())
        return f"{self.pin}__{suffix}" if suffix else self.pin


@dataclass
class Cell:
    name: str
    inputs: list[str]
    output: str
    function: str
    table: dict[tuple, int]
    netlist: Netlist
    states: list[State] = field(default_factory=list)

    def pin_states(self, pin: str) -> list[State]:
        return [state for state in self.states if state.pin == pin]


def sensitised_states(inputs: list[str], table: dict[tuple, int]) -> list[State]:
    states = []
    for position, pin in enumerate(inputs):
        others = [name for name in inputs if name != pin]
        for side_bits in itertools.product((0, 1), repeat=len(others)):
            low = list(side_bits[:position]) + [0] + list(side_bits[position:])
            high = list(side_bits[:position]) + [1] + list(side_bits[position:])
            out_low, out_high = table[tuple(low)], table[tuple(high)]
            if out_low == out_high:
                continue
            sense = "positive_unate" if out_high == 1 else "negative_unate"
            states.append(State(pin, sense, dict(zip(others, side_bits))))
    return states


def pin_sense(states: list[State]) -> str:
    senses = {state.sense for state in states}
    if not senses:
        raise CellError("pin has no sensitised state")
    return senses.pop() if len(senses) == 1 else "non_unate"


def build_cell(name: str, netlist: Netlist, levels: dict[tuple, float], vdd: float) -> Cell:
    """levels maps each input vector (bits in input order) to the simulated output voltage."""
    inputs, outputs = pin_directions(netlist)
    expected = set(itertools.product((0, 1), repeat=len(inputs)))
    if set(levels) != expected:
        raise CellError(f"{name}: truth table covers {len(levels)} of {len(expected)} vectors")
    table = {}
    for bits, voltage in levels.items():
        try:
            table[bits] = logic_level(voltage, vdd)
        except CellError as problem:
            raise CellError(f"{name} at {dict(zip(inputs, bits))}: {problem}") from None
    cell = Cell(name, inputs, outputs[0], function_text(inputs, table), table, netlist)
    cell.states = sensitised_states(inputs, table)
    for pin in inputs:
        if not cell.pin_states(pin):
            raise CellError(f"{name}: input {pin} never changes the output")
    return cell
