"""Characterisation points and the SPICE decks that run them."""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import jinja2

from .cells import Cell, State
from .kit import Corner, Kit

DECKS = Path(__file__).resolve().parent / "decks"
RELTOL = 1e-3

# Window and step rules, in SI units. Settling is bounded by an effective drive resistance that is
# larger than any arc of the eight cells at nominal supply. The step cap is a tenth of a lower bound
# on the output transition, from a drive resistance that is smaller than any arc's and a share of
# the input ramp, because a slow ramp drags the output along with it.
LEAD_TIME = 5e-12
SETTLE_INTRINSIC = 40e-12
SETTLE_RESISTANCE = 30e3
SETTLE_TAUS = 3.0
SETTLE_TRANSITIONS = 2.5
ESTIMATE_MARGIN = 1.5
FAST_INTRINSIC = 4e-12
FAST_RESISTANCE = 1.0e3
FAST_RAMP_SHARE = 0.02
STEP_FRACTION = 0.1
RETRY_STRETCH = 4.0
OVERRUN = 0.02


@dataclass
class Point:
    state: State
    slew: float
    load: float
    ramp: float
    settle: float
    tmax: float
    vdd: float
    tag: str = "grid"
    sources: dict[str, str] = field(default_factory=dict)

    @property
    def half(self) -> float:
        return LEAD_TIME + self.ramp + self.settle

    @property
    def tstop(self) -> float:
        return 2 * self.half

    @property
    def tsim(self) -> float:
        """ngspice 45 can abort with a tiny step at the very end of a run, so every run goes past
        the measured window and the reader checks that the window itself is complete."""
        return self.tstop * (1 + OVERRUN)

    def edges(self) -> list[tuple[float, float, bool]]:
        """Start, stop and input direction of the two halves: rising input first."""
        return [(0.0, self.half, True), (self.half, self.tstop, False)]


def supply_scale(corner: Corner, nominal_vdd: float = 1.2) -> float:
    return (nominal_vdd / corner.vdd) ** 2


def make_point(state: State, slew: float, load: float, corner: Corner, slew_band: float,
               stretch: float = 1.0, tag: str = "grid", estimate: float | None = None) -> Point:
    """estimate is the state's committed settling estimate at this load (delay plus
    SETTLE_TRANSITIONS transitions, from mutad refine); without one the window rule serves."""
    ramp = slew / slew_band
    if estimate is not None:
        settle = stretch * ESTIMATE_MARGIN * max(estimate, ramp / 2 + FAST_INTRINSIC)
    else:
        settle = stretch * SETTLE_TAUS * supply_scale(corner) * (SETTLE_INTRINSIC + SETTLE_RESISTANCE * load)
    fastest = FAST_INTRINSIC + FAST_RESISTANCE * load + FAST_RAMP_SHARE * ramp
    tmax = STEP_FRACTION * min(ramp, fastest)
    point = Point(state, slew, load, ramp, settle, tmax, corner.vdd, tag)
    point.sources = source_waves(point)
    return point


def stretched(point: Point, factor: float) -> Point:
    longer = dataclasses.replace(point, settle=point.settle * factor)
    longer.sources = source_waves(longer)
    return longer


def _number(value: float) -> str:
    return f"{value:.6e}"


def source_waves(point: Point) -> dict[str, str]:
    vdd = point.vdd
    waves = {}
    for pin, level in point.state.side.items():
        waves[pin] = f"0 {level * vdd} 1 {level * vdd}"
    rise_start = LEAD_TIME
    fall_start = point.half + LEAD_TIME
    times = [0, rise_start, rise_start + point.ramp, fall_start, fall_start + point.ramp]
    levels = [0, 0, vdd, vdd, 0]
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
