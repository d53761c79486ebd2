"""A real chain of one arc's stages in ngspice against its chain point."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import MutadError, bench, cells, characterise, measure, rawfile, tables
from ..kit import Corner, Kit
from ..ngspice import run_deck
from . import VariationError, chain

STAGES = 10
OUTER_STAGES = 3
WINDOW_MARGIN = 2.0
SETTLE_TOLERANCE = 0.02
INPUT_NET = "n0"
RAW = "chain.raw"
SENSES = ("positive_unate", "negative_unate")


@dataclass
class Chain:
    """One chain and its two transients, rising input first."""

    cell: str
    state: cells.State
    point: chain.ChainPoint
    capacitance: float
    stages: int
    vdd: float
    slews: tuple[float, float]
    ramps: tuple[float, float]
    window: float
    tmax: float

    @property
    def tsim(self) -> float:
        return self.window * (1 + bench.OVERRUN)

    def output_rising(self, input_rising: bool) -> bool:
        return output_rising(self.point.sense, input_rising)

    def gated(self, stage: int) -> bool:
        return OUTER_STAGES < stage <= self.stages - OUTER_STAGES

    def wave(self, transient: int) -> str:
        low, high = (0.0, self.vdd) if transient == 0 else (self.vdd, 0.0)
        start, end = bench.LEAD_TIME, bench.LEAD_TIME + self.ramps[transient]
        return f"0 {low:.6g} {start:.6e} {low:.6g} {end:.6e} {high:.6g}"


def output_rising(sense: str, input_rising: bool) -> bool:
    if sense not in SENSES:
        raise VariationError(f"no chain for sense {sense!r}")
    return input_rising if sense == "positive_unate" else not input_rising


def edge_name(rising: bool) -> str:
    return "rise" if rising else "fall"


def as_point(point) -> chain.ChainPoint:
    if isinstance(point, chain.ChainPoint):
        return point
    try:
        made = chain.ChainPoint(**point)
    except TypeError as problem:
        raise VariationError(f"not a chain point: {problem}") from None
    for name in ("slews", "delays", "transitions"):
        values = getattr(made, name)
        if set(values) != set(chain.EDGES) or not all(np.isfinite(v) and v > 0 for v in values.values()):
            raise VariationError(f"chain point {name} must hold positive rise and fall values, not {values!r}")
    return made


def plan_chain(cell_name: str, state: cells.State, point, capacitance: float, corner: Corner,
               slew_band: float, stages: int = STAGES) -> Chain:
    point = as_point(point)
    where = f"{cell_name} {state.key}"
    if point.sense != state.sense:
        raise VariationError(f"{where}: chain point is {point.sense}, the state {state.sense}")
    if not capacitance > 0:
        raise VariationError(f"{where}: pin capacitance {capacitance!r} is not positive")
    if abs(point.load - chain.FANOUT * capacitance) > 1e-6 * point.load:
        raise VariationError(f"{where}: chain point load {point.load:.4g} F is not {chain.FANOUT} pin "
                             f"capacitances of {capacitance:.4g} F")
    if stages < 2 * OUTER_STAGES + 1:
        raise VariationError(f"{where}: {stages} stages leave no middle stage to check")

    # Stage 1 starts at the chain's own input slew for the edge it makes
    slews = tuple(point.slews[edge_name(output_rising(point.sense, input_rising))] for input_rising in (True, False))
    ramps = tuple(slew / slew_band for slew in slews)

    stage_time = max(point.delays.values()) + max(point.transitions.values()) / slew_band
    window = bench.LEAD_TIME + max(ramps) + WINDOW_MARGIN * (stages + 1) * stage_time
    tmax = bench.STEP_FRACTION * min(point.transitions.values())
    return Chain(cell_name, state, point, capacitance, stages, corner.vdd, slews, ramps, window, tmax)


def instance_nets(netlist: cells.Netlist, state: cells.State, output: str, stage: int) -> list[str]:
    nets = []
    for port in netlist.ports:
        if port == state.pin:
            nets.append(f"n{stage - 1}")
        elif port == output:
            nets.append(f"n{stage}")
        elif port in cells.POWER_PINS:
            nets.append(port)
        else:
            nets.append(f"side_{port.lower()}")
    return nets


def render_deck(kit: Kit, corner: Corner, plan: Chain, raw: str) -> str:
    netlist = cells.parse_subckt(kit.subckt(plan.cell))
    inputs, outputs = cells.pin_directions(netlist)
    state = plan.state
    if state.pin not in inputs or set(state.side) != set(inputs) - {state.pin}:
        raise VariationError(f"{plan.cell}: state {state.key} does not fit inputs {inputs}")

    sides = [{"name": f"Vside_{pin.lower()}", "net": f"side_{pin.lower()}", "level": f"{level * plan.vdd:.6g}"}
             for pin, level in state.side.items()]
    instances = [{"name": f"X{stage}", "nets": instance_nets(netlist, state, outputs[0], stage),
                  "load": f"C{stage}", "output": f"n{stage}"}
                 for stage in range(1, plan.stages + 2)]
    ramps = [{"label": label, "wave": plan.wave(transient)} for transient, label in enumerate(("rising", "falling"))]
    return bench.environment().get_template("chain.sp.j2").render(
        corner=corner, cell_name=plan.cell, state_key=state.key, cell_spice=kit.cell_spice.name,
        reltol=bench.RELTOL, input_net=INPUT_NET, sides=sides, instances=instances,
        capacitance=(chain.FANOUT - 1) * plan.capacitance, ramps=ramps, tmax=plan.tmax, tsim=plan.tsim,
        raw=raw, probes=[f"n{stage}" for stage in range(plan.stages + 1)])


def read_chain(raw: Path, plan: Chain) -> list[rawfile.Plot]:
    try:
        plots = rawfile.read_raw(raw)
    except OSError as problem:
        raise VariationError(f"chain raw file {raw}: {problem.strerror or problem}") from None
    except rawfile.RawFileError as problem:
        raise VariationError(f"chain raw file: {problem}") from None
    if len(plots) != 2:
        raise VariationError(f"{raw}: {len(plots)} transients, expected two (rising and falling input)")
    for transient, plot in enumerate(plots):
        try:
            time = plot["time"]
            for stage in range(plan.stages + 1):
                plot[f"v(n{stage})"]
        except KeyError as problem:
            raise VariationError(f"{raw}: {problem.args[0]}") from None
        if time[-1] < plan.window:
            raise VariationError(f"{raw}: transient {transient} stops at {time[-1]:.4g} s, before the "
                                 f"window ends at {plan.window:.4g} s")
    return plots


def measure_chain(plots: list[rawfile.Plot], plan: Chain, limits: dict[str, float]) -> list[dict]:
    rows = []
    for transient, plot in enumerate(plots):
        time = plot["time"]
        # measure_edge wants a pin current; the chain's charge is not used here
        current = np.zeros_like(time)
        input_rising = transient == 0
        for stage in range(1, plan.stages + 1):
            rising = plan.output_rising(input_rising)
            edge = edge_name(rising)
            where = f"{plan.cell} {plan.state.key} stage {stage} {edge}"
            try:
                found = measure.measure_edge(time, plot[f"v(n{stage - 1})"], plot[f"v(n{stage})"], current,
                                             plan.vdd, 0.0, plan.window, input_rising, rising, limits,
                                             SETTLE_TOLERANCE)
            except measure.MeasureError as problem:
                raise VariationError(f"{where}: {problem}") from None
            if not found.settled:
                raise VariationError(f"{where}: output not within {SETTLE_TOLERANCE:.0%} of its rail by "
                                     f"{plan.window:.4g} s")
            if found.glitch:
                raise VariationError(f"{where}: output crosses its thresholds more than once")

            expected = plan.point.delays[edge]
            rows.append({
                "stage": stage, "edge": edge, "transient": transient,
                "ngspice_delay": found.delay, "chain_delay": expected, "error": expected - found.delay,
                "ratio": tables.bound_ratio(expected, found.delay),
                "within": tables.within_bound(expected, found.delay),
                "ngspice_transition": found.slew, "chain_transition": plan.point.transitions[edge],
                "gated": plan.gated(stage),
            })
            input_rising = rising
    return sorted(rows, key=lambda row: (row["stage"], row["edge"] != "rise"))


def path_delays(rows: list[dict], plan: Chain) -> list[dict]:
    """ChainPoint.path_delay starts on a falling stage, so it is set against the transient whose first
    stage falls; the other transient is set against the sum of its stages' chain delays."""
    paths = []
    for transient in (0, 1):
        stages = [row for row in rows if row["transient"] == transient]
        first = next(row["edge"] for row in stages if row["stage"] == 1)
        simulated = sum(row["ngspice_delay"] for row in stages)
        expected = (plan.point.path_delay(plan.stages) if first == "fall"
                    else sum(row["chain_delay"] for row in stages))
        paths.append({"first_edge": first, "ngspice": simulated, "chain": expected, "error": expected - simulated,
                      "ratio": tables.bound_ratio(expected, simulated)})
    return sorted(paths, key=lambda path: path["first_edge"] != "fall")


def check_chain(kit: Kit, corner: Corner, cell_name: str, state: cells.State, point, capacitance: float,
                run_dir: Path, stages: int = STAGES) -> dict:
    """The check at a given chain point and pin capacitance."""
    header = kit.header()
    plan = plan_chain(cell_name, state, point, capacitance, corner, header.slew_band, stages)

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / RAW
    raw.unlink(missing_ok=True)
    deck = run_dir / "chain.sp"
    deck.write_text(render_deck(kit, corner, plan, raw.name))
    try:
        run_deck(kit, deck, aborts_checked=True)
    except MutadError as problem:
        raise VariationError(f"{cell_name} {state.key} chain: {problem}") from None

    rows = measure_chain(read_chain(raw, plan), plan, characterise.thresholds(header))
    gated = [row for row in rows if row["gated"]]
    return {
        "cell": cell_name, "corner": corner.name, "vdd": corner.vdd, "state": state.key, "pin": state.pin,
        "sense": state.sense, "stages": stages,
        "gated_stages": sorted({row["stage"] for row in gated}),
        "capacitance": capacitance, "chain_point": plan.point.record(),
        "ramp_slews": list(plan.slews), "window": plan.window, "tmax": plan.tmax,
        "rows": rows, "paths": path_delays(rows, plan),
        "worst_ratio": max(row["ratio"] for row in gated),
        "passed": all(row["within"] for row in gated),
    }


def run_check(kit: Kit, corner: Corner, result: dict, state_key: str, run_dir: Path, stages: int = STAGES) -> dict:
    """The check at the chain point that a characterisation result gives for one of its states."""
    if result.get("corner") != corner.name:
        raise VariationError(f"result of corner {result.get('corner')!r} checked at {corner.name}")
    if state_key not in result["states"]:
        raise VariationError(f"{result['cell']} has no state {state_key}")
    record = result["states"][state_key]
    state = cells.State(record["pin"], record["sense"], record["side"])
    load = chain.chain_load(result, state.pin)
    point = chain.chain_point(record, load, f"{result['cell']} {state_key}")
    return check_chain(kit, corner, result["cell"], state, point, load / chain.FANOUT, run_dir, stages)


def format_report(record: dict) -> str:
    point = record["chain_point"]
    gated = record["gated_stages"]
    lines = [
        f"{record['cell']} {record['state']} at {record['corner']} ran in ngspice as a chain of {record['stages']} "
        f"stages, each loaded by the next stage's {record['pin']} input and {chain.FANOUT - 1} x "
        f"{record['capacitance'] * 1e15:.3f} fF, from a ramp at the chain point's slew; stages {gated[0]} to "
        f"{gated[-1]} must match the chain point's delays within {tables.BOUND_FRACTION:.0%} or "
        f"{tables.BOUND_SECONDS * 1e12:g} ps.",
        "",
        "| Stage | Edge | ngspice delay (ps) | Chain delay (ps) | Chain - ngspice (ps) | (%) | Of bound "
        "| ngspice transition (ps) | Chain transition (ps) | Checked |",
        "|---:|---|---:|---:|---:|---:|---:|---:|---:|---|",
    ]
    for row in record["rows"]:
        verdict = ("pass" if row["within"] else "FAIL") if row["gated"] else "-"
        lines.append(
            f"| {row['stage']} | {row['edge']} | {row['ngspice_delay'] * 1e12:.1f} | {row['chain_delay'] * 1e12:.1f} "
            f"| {row['error'] * 1e12:+.1f} | {100 * row['error'] / row['ngspice_delay']:+.1f} | {row['ratio']:.2f} "
            f"| {row['ngspice_transition'] * 1e12:.1f} | {row['chain_transition'] * 1e12:.1f} | {verdict} |")
    lines.append("")
    for path in record["paths"]:
        lines.append(
            f"Path of {record['stages']} stages, first output {path['first_edge']}: ngspice "
            f"{path['ngspice'] * 1e12:.1f} ps, chain point {path['chain'] * 1e12:.1f} ps "
            f"({100 * path['error'] / path['ngspice']:+.1f}%).")
    lines.append("")
    verdict = "passed" if record["passed"] else "failed"
    lines.append(f"Check {verdict}; worst middle stage at {record['worst_ratio']:.2f} of its bound. "
                 f"Chain point: {point['sense']}, load {point['load'] * 1e15:.2f} fF.")
    return "\n".join(lines) + "\n"
