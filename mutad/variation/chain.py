"""Chain points: the slew and load at which the variation figures of an arc are taken."""

from __future__ import annotations

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq

from .. import liberty, tables
from . import VariationError

FANOUT = 4
TOLERANCE = 1e-3
EDGES = ("rise", "fall")


@dataclass
class ChainPoint:
    """Per output edge: the input slew that drives it in the chain, its delay and its output
    transition, all in seconds, at one load in farads."""

    sense: str
    load: float
    slews: dict[str, float]
    delays: dict[str, float]
    transitions: dict[str, float]

    def path_delay(self, stages: int) -> float:
        """A path of identical stages; an inverting chain alternates its edges, starting on a fall."""
        if stages < 1:
            raise VariationError(f"a path needs at least one stage, not {stages}")
        if self.sense == "positive_unate":
            return stages * self.delays["fall"]
        falls = (stages + 1) // 2
        return falls * self.delays["fall"] + (stages - falls) * self.delays["rise"]

    def record(self) -> dict:
        return asdict(self)


def chain_load(result: dict, state_key: str) -> float:
    """Four times the state's own pin capacitance, the mean of its rise and fall values. A chain drives
    the same pin in the same state, so the largest over the pin's states, which Liberty carries, would
    load a lighter state too heavily."""
    if state_key not in result.get("states", {}):
        raise VariationError(f"{result.get('cell', '?')} has no state {state_key}")
    try:
        rise, fall = liberty.state_capacitances(result["states"][state_key], f"{result['cell']} {state_key}")
    except liberty.LibertyError as problem:
        raise VariationError(str(problem)) from None
    return FANOUT * (rise + fall) / 2


def lookup(record: dict, name: str, slew: float, load: float) -> float:
    return tables.bilinear(record["index_1"], record["index_2"], record["tables"][name], slew, load)


def _root(residual, slews, where: str) -> float:
    """The one slew on the table's axis where residual changes sign."""
    low, high = float(slews[0]), float(slews[-1])
    at_low, at_high = residual(low), residual(high)
    if not (math.isfinite(at_low) and math.isfinite(at_high)):
        raise VariationError(f"{where}: the chain's transitions are not finite on the slew axis")
    if at_low < 0 or at_high > 0:
        raise VariationError(f"{where}: the chain's transition lies outside the slew axis "
                             f"{low:.4g} to {high:.4g} s (residual {at_low:.3g}, {at_high:.3g} s at its ends)")
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    return float(brentq(residual, low, high, xtol=1e-6 * low, rtol=1e-9, maxiter=200))


def chain_point(record: dict, load: float, where: str = "") -> ChainPoint:
    """A positive-unate chain drives each edge with its own output transition. An inverting chain
    alternates, so a falling stage is driven by the rise before it and a rising one by the fall:
    s_r = T_r(s_f, C) and s_f = T_f(s_r, C), solved together."""
    sense = record["sense"]
    slews = np.asarray(record["index_1"], dtype=float)
    where = where or f"{record.get('pin', '?')} {sense}"

    def rise(slew):
        return lookup(record, "rise_transition", slew, load)

    def fall(slew):
        return lookup(record, "fall_transition", slew, load)

    try:
        if sense == "positive_unate":
            rise_out = _root(lambda s: rise(s) - s, slews, f"{where} rise")
            fall_out = _root(lambda s: fall(s) - s, slews, f"{where} fall")
            drivers = {"rise": rise_out, "fall": fall_out}
        elif sense == "negative_unate":
            fall_out = _root(lambda s: fall(rise(s)) - s, slews, where)
            rise_out = rise(fall_out)
            drivers = {"rise": fall_out, "fall": rise_out}
        else:
            raise VariationError(f"{where}: no chain for sense {sense!r}")
    except tables.TableError as problem:
        raise VariationError(f"{where}: the chain's transition leaves the table ({problem})") from None

    transitions = {"rise": rise(drivers["rise"]), "fall": fall(drivers["fall"])}
    outputs = {"rise": rise_out, "fall": fall_out}
    for edge in EDGES:
        if abs(transitions[edge] - outputs[edge]) > TOLERANCE * outputs[edge]:
            raise VariationError(f"{where} {edge}: chain transition {transitions[edge]:.6g} s is no fixed point "
                                 f"({outputs[edge]:.6g} s)")
    delays = {"rise": lookup(record, "cell_rise", drivers["rise"], load),
              "fall": lookup(record, "cell_fall", drivers["fall"], load)}
    return ChainPoint(sense, load, drivers, delays, transitions)
