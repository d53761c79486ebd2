"""Corner ratios of the inv_1 fan-out-of-four delay, which scale a sweep corner's slew axis."""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import MutadError, measure, rawfile
from .bench import RELTOL, environment
from .cells import parse_subckt
from .kit import Corner, Kit
from .ngspice import run_deck

CELL = "sg13g2_inv_1"
STAGES = 4
FANOUT = 4
MEASURED_STAGE = 3
CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGNIFICANT = 3

# The first half period follows (1.2 V / VDD) to the fourth power: 1 ns at nominal and 256 ns at
# 0.30 V, where the fan-out-of-four delay is near 50 ns. Unsettled runs stretch as grid points do.
HALF_PERIOD = 1e-9
HALF_PERIOD_POWER = 4
INPUT_RAMP = 10e-12
STEPS_PER_HALF = 2000
RETRIES = 3
RETRY_STRETCH = 4.0
LEAD = 0.02


class ScalingError(MutadError):
    pass


def instances(kit: Kit) -> list[str]:
    """Instance lines of the chain n0 to n4. Each stage drives the next stage and FANOUT - 1 more
    inverters whose outputs float; the last stage drives FANOUT of them."""
    ports = parse_subckt(kit.subckt(CELL)).ports
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        raise ScalingError(f"{CELL} ports {ports} are not A, Y, VDD and VSS")

    def line(name: str, a: str, y: str) -> str:
        nets = {"A": a, "Y": y, "VDD": "VDD", "VSS": "VSS"}
        return f"X{name} {' '.join(nets[port] for port in ports)} {CELL}"

    lines = []
    for stage in range(1, STAGES + 1):
        lines.append(line(f"s{stage}", f"n{stage - 1}", f"n{stage}"))
        extra = FANOUT if stage == STAGES else FANOUT - 1
        lines += [line(f"l{stage}_{k}", f"n{stage}", f"f{stage}_{k}") for k in range(extra)]
    return lines


def half_period(corner: Corner, nominal_vdd: float) -> float:
    return HALF_PERIOD * (nominal_vdd / corner.vdd) ** HALF_PERIOD_POWER


def render_deck(kit: Kit, corner: Corner, half: float, raw: str) -> str:
    start = LEAD * half
    wave = [(0.0, 0.0), (start, 0.0), (start + INPUT_RAMP, corner.vdd), (half + start, corner.vdd),
            (half + start + INPUT_RAMP, 0.0)]
    return environment().get_template("fo4.sp.j2").render(
        corner=corner, cell_spice=kit.cell_spice.name, reltol=RELTOL, instances=instances(kit),
        wave=" ".join(f"{t:.6e} {v:.6g}" for t, v in wave), tmax=half / STEPS_PER_HALF, tstop=2 * half, raw=raw)


def measure_run(plot: rawfile.Plot, vdd: float, half: float, limits: dict[str, float]) -> dict[str, float] | None:
    """Delays and transitions of the measured stage for both edges, or None where the chain has
    not settled within 2% of a rail by the end of a half period."""
    time = plot["time"]
    if time[-1] < 2 * half * (1 - 1e-9):
        return None
    vin, vout = plot[f"v(n{MEASURED_STAGE - 1})"], plot[f"v(n{MEASURED_STAGE})"]
    found = {}
    for start, stop, input_rising in ((0.0, half, True), (half, 2 * half, False)):
        edge = measure.measure_edge(time, vin, vout, np.zeros_like(time), vdd, start, stop, input_rising,
                                    not input_rising, limits)
        last = plot[f"v(n{STAGES})"][(time >= start) & (time <= stop)][-1]
        last_final = vdd if (STAGES % 2 == 0) == input_rising else 0.0
        if not edge.settled or abs(last - last_final) > 0.02 * vdd:
            return None
        kind = "rise" if not input_rising else "fall"
        found[f"cell_{kind}"] = edge.delay
        found[f"{kind}_transition"] = edge.slew
    return found


def fanout_of_four(kit: Kit, corner: Corner, run_dir: Path, limits: dict[str, float], nominal_vdd: float) -> dict:
    """Delay and transition of both output edges of the measured inv_1 in seconds, with the half
    period that settled and the number of retries."""
    run_dir.mkdir(parents=True, exist_ok=True)
    half = half_period(corner, nominal_vdd)
    for attempt in range(RETRIES + 1):
        raw = run_dir / f"fo4_{corner.name}.raw"
        raw.unlink(missing_ok=True)
        deck = run_dir / f"fo4_{corner.name}.sp"
        deck.write_text(render_deck(kit, corner, half, raw.name))
        run_deck(kit, deck, aborts_checked=True)
        plots = rawfile.read_raw(raw)
        if len(plots) != 1:
            raise ScalingError(f"{raw} holds {len(plots)} plots, expected one")
        found = measure_run(plots[0], corner.vdd, half, limits)
        if found is not None:
            return {"corner": corner.name, "vdd": corner.vdd, **found, "half_period": half, "retries": attempt}
        half *= RETRY_STRETCH
    raise ScalingError(f"{CELL} fan-out of four at {corner.name} has not settled after {RETRIES} retries")


def three_figures(value: float) -> float:
    return float(f"{value:.{SIGNIFICANT}g}")


def ratios(corner: dict, nominal: dict) -> dict[str, float]:
    """Ratios of the corner's figures to nominal's, per class, and the slew factor: the ratio of the
    mean of both edges' delays, rounded to three significant figures."""
    found, figures = {}, {}
    for name in CLASSES:
        values = []
        for record in (corner, nominal):
            value = record.get(name) if isinstance(record, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ScalingError(f"inv_1 result lacks or garbles {name}: {value!r}")
            if not (np.isfinite(value) and value > 0):
                raise ScalingError(f"inv_1 {name} must be positive and finite, got {value!r} s")
            values.append(float(value))
        figures[name] = values
        found[name] = values[0] / values[1]
    mean = (figures["cell_rise"][0] + figures["cell_fall"][0]) / (figures["cell_rise"][1] + figures["cell_fall"][1])
    found["slew"] = three_figures(mean)
    return found


def chain_record(here: dict, nominal: dict) -> dict:
    """This corner's chain figures, nominal's, and their ratios."""
    return {"corner": here, "nominal": nominal, "ratios": ratios(here, nominal)}


def read_record(path: Path, corner: str, nominal: str) -> dict:
    """A chain record written by `mutad fanout`, checked to be of these corners, ratios worked out again."""
    try:
        data = json.loads(Path(path).read_text())
        names = data["corner"]["corner"], data["nominal"]["corner"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as problem:
        raise ScalingError(f"no inv_1 fan-out-of-four record at {path}: {problem}") from None
    if names != (corner, nominal):
        raise ScalingError(f"{path} holds {names[0]} against {names[1]}, not {corner} against {nominal}")
    return chain_record(data["corner"], data["nominal"])


def check_scale(record: dict, committed: float, corner: str) -> None:
    factor = record["ratios"]["slew"]
    if factor != committed:
        raise ScalingError(f"{corner}: the slew scale is now {factor:g} but the grid file was refined at "
                           f"{committed:g}; run make refine at this corner")
