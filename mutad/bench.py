"""Characterisation points and the SPICE decks that run them."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import jinja2

from .cells import Cell, State
from .grids import Estimates
from .kit import Corner, Kit

DECKS = Path(__file__).resolve().parent / "decks"
RELTOL = 1e-3

# Window and step rules, in SI units. A point with estimates of its own (interpolated from the
# state's base points) gets a window of ESTIMATE_MARGIN times its slower edge's delay plus
# SETTLE_TRANSITIONS transitions after the input's midpoint, and a step cap of STEP_FRACTION of its
# fastest full-swing output transition. The cap never drops below a tenth of a lower bound on that
# transition, from a drive resistance that is smaller than any arc's and a share of the input ramp,
# because a slow ramp drags the output along with it. Base points, which have no estimate yet, fall
# back to a window from a drive resistance larger than any arc's at nominal supply.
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
RAMP_CORNERS = 10
RETRY_STRETCH = 4.0
RETRIES = 3
OVERRUN = 0.02


@dataclass
class Point:
    state: State
    slew: float
    load: float
    ramp: float
    settle: tuple[float, float]
    tmax: float
    vdd: float
    tag: str = "grid"
    sources: dict[str, str] = field(default_factory=dict)

    @property
    def halves(self) -> tuple[float, float]:
        """Lengths of the rising-input and falling-input halves of the run."""
        return tuple(LEAD_TIME + self.ramp / 2 + settle for settle in self.settle)

    @property
    def tstop(self) -> float:
        return sum(self.halves)

    @property
    def tsim(self) -> float:
        """ngspice 45 can abort with a tiny step at the very end of a run, so every run goes past
        the measured window and the reader checks that the window itself is complete."""
        return self.tstop * (1 + OVERRUN)

    def edges(self) -> list[tuple[float, float, bool]]:
        """Start, stop and input direction of the two halves: rising input first."""
        first = self.halves[0]
        return [(0.0, first, True), (first, self.tstop, False)]


def supply_scale(corner: Corner, nominal_vdd: float = 1.2) -> float:
    return (nominal_vdd / corner.vdd) ** 2


def transition_floor(slew: float, load: float, slew_band: float) -> float:
    """A lower bound on the full-swing output transition of any arc."""
    return FAST_INTRINSIC + FAST_RESISTANCE * load + FAST_RAMP_SHARE * slew / slew_band


def make_point(state: State, slew: float, load: float, corner: Corner, slew_band: float,
               estimates: Estimates | None = None, tag: str = "grid", step_fraction: float = STEP_FRACTION) -> Point:
    """Windows after the input's midpoints and step cap of one point, from the state's estimates
    where it has them. Each half is sized for the output edge that its input edge causes, and
    covers the rest of the ramp at least."""
    ramp = slew / slew_band
    floor = transition_floor(slew, load, slew_band)
    if estimates is not None:
        found = estimates.at(slew, load)
        tails = {edge: found[f"cell_{edge}"] + SETTLE_TRANSITIONS * found[f"{edge}_transition"]
                 for edge in ("rise", "fall")}
        outputs = ("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise")
        settle = tuple(max(ESTIMATE_MARGIN * tails[edge], ramp / 2 + (ESTIMATE_MARGIN - 1) * tails[edge]
                           + FAST_INTRINSIC) for edge in outputs)
        fastest = estimates.fastest_transition(slew, load) / slew_band
        tmax = max(FLOOR_FRACTION * floor, step_fraction * fastest)
    else:
        fallback = ramp / 2 + SETTLE_TAUS * supply_scale(corner) * (SETTLE_INTRINSIC + SETTLE_RESISTANCE * load)
        settle = (fallback, fallback)
        tmax = FLOOR_FRACTION * min(ramp, floor)
    point = Point(state, slew, load, ramp, settle, tmax, corner.vdd, tag)
    point.sources = source_waves(point)
    return point


def stretched(point: Point, factor: float) -> Point:
    longer = dataclasses.replace(point, settle=tuple(settle * factor for settle in point.settle))
    longer.sources = source_waves(longer)
    return longer


def _number(value: float) -> str:
    return f"{value:.6e}"


def source_waves(point: Point) -> dict[str, str]:
    vdd = point.vdd
    waves = {}
    for pin, level in point.state.side.items():
        waves[pin] = f"0 {level * vdd} 1 {level * vdd}"
    # Corners along each ramp are breakpoints, so the solver steps finely while the input moves.
    # With these models its truncation-error control hardly limits the step at all.
    times, levels = [0.0], [0.0]
    for start, low, high in ((LEAD_TIME, 0.0, vdd), (point.halves[0] + LEAD_TIME, vdd, 0.0)):
        for k in range(RAMP_CORNERS + 1):
            times.append(start + point.ramp * k / RAMP_CORNERS)
            levels.append(low + (high - low) * k / RAMP_CORNERS)
    waves[point.state.pin] = " ".join(f"{_number(t)} {v}" for t, v in zip(times, levels))
    return waves


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render_truth_deck(kit: Kit, corner: Corner, cell_name: str, ports: list[str], inputs: list[str],
                      output: str, vectors: list[dict[str, int]], raw: str) -> str:
    pins = SimpleNamespace(inputs=inputs, output=output)
    return environment().get_template("truth.sp.j2").render(
        corner=corner, cell_name=cell_name, cell=pins, ports=ports, vectors=vectors, raw=raw,
        cell_spice=kit.cell_spice.name, reltol=RELTOL)


def render_char_deck(kit: Kit, corner: Corner, cell: Cell, points: list[Point], raw: str, kind: str) -> str:
    return environment().get_template("char.sp.j2").render(
        corner=corner, cell=cell, points=points, raw=raw, kind=kind,
        cell_spice=kit.cell_spice.name, reltol=RELTOL)
