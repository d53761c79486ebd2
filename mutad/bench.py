"""Characterisation points and the SPICE decks that run them."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import jinja2
import numpy as np

from .cells import Cell, State
from .grids import Estimates
from .kit import Corner, Kit
from . import waveforms
from .tables import BOUND_FRACTION, BOUND_SECONDS

DECKS = Path(__file__).resolve().parent / "decks"
RELTOL = 1e-3

# Window and step rules, in SI units. Each input edge runs as its own transient from DC, sized by
# the output edge that it causes: ESTIMATE_MARGIN times its delay plus SETTLE_TRANSITIONS
# transitions after the input's midpoint, and a step cap of STEP_FRACTION of its full-swing
# transition. The cap never drops below FLOOR_FRACTION of a lower bound on any arc's transition
# (a drive resistance smaller than any arc's, plus a share of the ramp that a slow input drags the
# output along). Points without estimates (a new cell or corner) fall back to a window from a
# drive resistance larger than any arc's at nominal supply.
LEAD_TIME = 5e-12
SETTLE_INTRINSIC = 40e-12
SETTLE_RESISTANCE = 30e3
SETTLE_TAUS = 3.0
SETTLE_TRANSITIONS = 2.5
ESTIMATE_MARGIN = 1.5
FAST_INTRINSIC = 4e-12
FAST_RESISTANCE = 300.0
FAST_RAMP_SHARE = 0.004
FLOOR_FRACTION = 0.1
STEP_FRACTION = 0.05
# A delay much smaller than its output transition needs a finer cap, because the cap's error in the
# output crossing follows the transition while the bound follows the delay. At STEP_FRACTION the
# crossing of inv_1 A at 0.30 V, 8,570 ns and 1.175 fF moved 0.86 ns against a fifty times smaller
# cap, 4.3e-4 of its full-swing transition, and the error falls with the square of the cap (12 ps
# at a tenth of it). Where CROSSING_ERROR of the full-swing transition could pass DELAY_BUDGET of
# the bound of the least delay that the estimates allow around the point, the cap shrinks by the
# square root of the ratio. The budget is half the tenth that the bench allows.
CROSSING_ERROR = 4.5e-4
DELAY_BUDGET = 0.05
RAMP_CORNERS = 20
AFTER_FIRST = 5e-12
AFTER_GROWTH = 1.5
RETRY_STRETCH = 4.0
RETRIES = 3
OVERRUN = 0.02


@dataclass
class Point:
    """One slew and load of a state. settle, tmax and edges hold one value per input edge, rising
    first. Each edge is the driver waveform's PWL at the point's slew: times relative to its 50%
    point and shares of the swing (waveforms.DriverWaveforms.edge)."""

    state: State
    slew: float
    load: float
    edges: tuple[tuple[np.ndarray, np.ndarray], tuple[np.ndarray, np.ndarray]]
    settle: tuple[float, float]
    tmax: tuple[float, float]
    vdd: float
    tag: str = "grid"
    pace: float = 1.0

    def before(self, edge: int) -> float:
        """From the start of the input edge to its 50% point."""
        return -float(self.edges[edge][0][0])

    def after(self, edge: int) -> float:
        """From the input's 50% point to the end of its edge."""
        return float(self.edges[edge][0][-1])

    def window(self, edge: int) -> float:
        return LEAD_TIME + self.before(edge) + self.settle[edge]

    def tsim(self, edge: int) -> float:
        """ngspice 45 can abort with a tiny step at the very end of a run, so every run goes past
        the measured window and the reader checks that the window itself is complete."""
        return self.window(edge) * (1 + OVERRUN)

    def output_rising(self, edge: int) -> bool:
        input_rising = edge == 0
        return input_rising if self.state.sense == "positive_unate" else not input_rising

    @property
    def sides(self) -> dict[str, str]:
        return {pin: f"0 {level * self.vdd} 1 {level * self.vdd}" for pin, level in self.state.side.items()}

    def input_time(self, edge: int, share: float) -> float:
        """When the switching input passes the share of its swing, from its PWL."""
        times, shares = self.edges[edge]
        return LEAD_TIME + self.before(edge) + waveforms.share_time(times, shares, share)

    def wave(self, edge: int) -> str:
        """The switching input's PWL. Its corners are breakpoints, with more put on its straight
        pieces so that no piece spans more than 1/RAMP_CORNERS of the swing, and more at growing
        gaps after it, so the solver steps finely while the input moves and while the inner stages
        of a cell follow it. With these models its truncation-error control hardly limits the step,
        and a step cap that follows a slow output edge would skip a fast inner stage. The gaps after
        the edge grow with the corner's pace, the factor of its slew axis over nominal."""
        low, high = (0.0, self.vdd) if edge == 0 else (self.vdd, 0.0)
        start = LEAD_TIME + self.before(edge)
        shape_times, shares = self.edges[edge]
        times, levels = [0.0], [low]
        for k in range(len(shares)):
            if k:
                pieces = int(np.ceil((shares[k] - shares[k - 1]) * RAMP_CORNERS - 1e-9))
                for j in range(1, pieces):
                    u = j / pieces
                    times.append(start + shape_times[k - 1] + u * (shape_times[k] - shape_times[k - 1]))
                    levels.append(low + (high - low) * (shares[k - 1] + u * (shares[k] - shares[k - 1])))
            times.append(start + shape_times[k])
            levels.append(low + (high - low) * shares[k])
        end = times[-1]
        after = AFTER_FIRST * self.pace
        while end + after < self.window(edge):
            times.append(end + after)
            levels.append(high)
            after *= AFTER_GROWTH
        return " ".join(f"{_number(t)} {v:.6g}" for t, v in zip(times, levels))


def supply_scale(corner: Corner, nominal_vdd: float = 1.2) -> float:
    return (nominal_vdd / corner.vdd) ** 2


def transition_floor(slew: float, load: float, slew_band: float) -> float:
    """A lower bound on the full-swing output transition of any arc."""
    return FAST_INTRINSIC + FAST_RESISTANCE * load + FAST_RAMP_SHARE * slew / slew_band


def make_point(state: State, slew: float, load: float, corner: Corner, slew_band: float,
               estimates: Estimates | None = None, tag: str = "grid", step_fraction: float = STEP_FRACTION,
               pace: float = 1.0, *, drive: waveforms.DriverWaveforms) -> Point:
    """Window after the input's midpoint and step cap of each input edge, from the state's
    estimates where it has them. The input is the corner's driver waveform at the slew, and a
    window covers the rest of its edge at least."""
    edges = tuple(drive.edge(edge == 0, slew) for edge in (0, 1))
    after = [float(times[-1]) for times, _ in edges]
    ramp = slew / slew_band
    floor = transition_floor(slew, load, slew_band)
    if estimates is None:
        fallback = [tail + SETTLE_TAUS * supply_scale(corner) * (SETTLE_INTRINSIC + SETTLE_RESISTANCE * load)
                    for tail in after]
        cap = FLOOR_FRACTION * min(ramp, floor)
        return Point(state, slew, load, edges, tuple(fallback), (cap, cap), corner.vdd, tag, pace)

    found = estimates.at(slew, load)
    outputs = ("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise")
    settle, tmax = [], []
    for edge, name in enumerate(outputs):
        tail = found[f"cell_{name}"] + SETTLE_TRANSITIONS * found[f"{name}_transition"]
        settle.append(max(ESTIMATE_MARGIN * tail, after[edge] + (ESTIMATE_MARGIN - 1) * tail + FAST_INTRINSIC))
        full = estimates.transition(f"{name}_transition", slew, load) / slew_band
        least = estimates.least_delay(f"cell_{name}", slew, load)
        # The floor stands for a transition of at least FLOOR_FRACTION / STEP_FRACTION times it
        steady = max(full, FLOOR_FRACTION * floor / STEP_FRACTION)
        tmax.append(min(max(FLOOR_FRACTION * floor, step_fraction * full), delay_cap(least, steady)))
    return Point(state, slew, load, edges, tuple(settle), tuple(tmax), corner.vdd, tag, pace)


def delay_cap(least_delay: float, full: float) -> float:
    """The cap that keeps the crossing's error within DELAY_BUDGET of the bound of the least delay,
    for an edge of full-swing transition full; STEP_FRACTION of it where the delay is large."""
    bound = max(BOUND_FRACTION * abs(least_delay), BOUND_SECONDS)
    return STEP_FRACTION * full * min(1.0, DELAY_BUDGET * bound / (CROSSING_ERROR * full)) ** 0.5


def stretched(point: Point, factor: float) -> Point:
    return dataclasses.replace(point, settle=tuple(settle * factor for settle in point.settle))


def finer(point: Point, factor: float) -> Point:
    return dataclasses.replace(point, tmax=tuple(tmax / factor for tmax in point.tmax))


def _number(value: float) -> str:
    return f"{value:.6e}"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render_truth_deck(kit: Kit, corner: Corner, cell_name: str, ports: list[str], inputs: list[str],
                      output: str, vectors: list[dict[str, int]], raw: str) -> str:
    pins = SimpleNamespace(inputs=inputs, output=output)
    return environment().get_template("truth.sp.j2").render(
        corner=corner, cell_name=cell_name, cell=pins, ports=ports, vectors=vectors, raw=raw,
        cell_spice=kit.cell_spice.name, reltol=RELTOL)


def render_char_deck(kit: Kit, corner: Corner, cell: Cell, points: list[Point], raw: str, kind: str,
                     edges: list[tuple[int, ...]] | None = None) -> str:
    """Every point's input edges in one process, both of each point unless edges names them."""
    edges = edges or [(0, 1)] * len(points)
    if len(edges) != len(points):
        raise ValueError(f"{len(edges)} edge lists for {len(points)} points")
    return environment().get_template("char.sp.j2").render(
        corner=corner, cell=cell, points=points, edges=edges, raw=raw, kind=kind,
        cell_spice=kit.cell_spice.name, reltol=RELTOL)
