"""A real chain of one arc's stages in ngspice against its chain point."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import MutadError, bench, cells, characterise, measure, rawfile, tables
from ..kit import Corner, Kit
from ..ngspice import cpu_seconds, run_deck
from . import VariationError, chain

STAGES = 10
OUTER_STAGES = 3
WINDOW_MARGIN = 2.0
SETTLE_TOLERANCE = 0.02
INPUT_NET = "n0"
RAW = "chain.raw"
SENSES = ("positive_unate", "negative_unate")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

HEAVY_LOAD = 0.3e-12
HEAVY_STAGES = 3
HEAVY_RAW = "heavy.raw"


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


def duration(seconds: float) -> str:
    """A time in ps, ns or us, whichever keeps it under a thousand, to four figures."""
    for scale, unit in ((1e-12, "ps"), (1e-9, "ns")):
        if abs(seconds) < 999.95 * scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds / 1e-6:.4g} us"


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


def read_plots(raw: Path, nets: int, window: float) -> list[rawfile.Plot]:
    """Both transients of a chain deck, each holding time and v(n0) to v(n{nets - 1}) over the window."""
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
            for stage in range(nets):
                plot[f"v(n{stage})"]
        except KeyError as problem:
            raise VariationError(f"{raw}: {problem.args[0]}") from None
        if time[-1] < window:
            raise VariationError(f"{raw}: transient {transient} stops at {time[-1]:.4g} s, before the "
                                 f"window ends at {window:.4g} s")
    return plots


def read_chain(raw: Path, plan: Chain) -> list[rawfile.Plot]:
    return read_plots(raw, plan.stages + 1, plan.window)


def measure_stage(plot: rawfile.Plot, stage: int, vdd: float, window: float, input_rising: bool,
                  rising: bool, limits: dict[str, float], where: str) -> measure.Edge:
    time = plot["time"]
    # measure_edge wants a pin current; a chain's charge is not used here
    current = np.zeros_like(time)
    try:
        found = measure.measure_edge(time, plot[f"v(n{stage - 1})"], plot[f"v(n{stage})"], current, vdd, 0.0,
                                     window, input_rising, rising, limits, SETTLE_TOLERANCE)
    except measure.MeasureError as problem:
        raise VariationError(f"{where}: {problem}") from None
    if not found.settled:
        raise VariationError(f"{where}: output not within {SETTLE_TOLERANCE:.0%} of its rail by {window:.4g} s")
    if found.glitch:
        raise VariationError(f"{where}: output crosses its thresholds more than once")
    return found


def measure_chain(plots: list[rawfile.Plot], plan: Chain, limits: dict[str, float]) -> list[dict]:
    rows = []
    for transient, plot in enumerate(plots):
        input_rising = transient == 0
        for stage in range(1, plan.stages + 1):
            rising = plan.output_rising(input_rising)
            edge = edge_name(rising)
            found = measure_stage(plot, stage, plan.vdd, plan.window, input_rising, rising, limits,
                                  f"{plan.cell} {plan.state.key} stage {stage} {edge}")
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


def run_ngspice(kit: Kit, deck: Path, where: str) -> float:
    """Runs one chain deck and gives the CPU seconds that ngspice spent on it."""
    before = cpu_seconds()["ngspice"]
    try:
        run_deck(kit, deck, aborts_checked=True)
    except MutadError as problem:
        raise VariationError(f"{where}: {problem}") from None
    return cpu_seconds()["ngspice"] - before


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
    cpu = run_ngspice(kit, deck, f"{cell_name} {state.key} chain")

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
        "cpu_seconds": cpu,
    }


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and np.isfinite(value)


def state_record(result, state_key: str, corner: Corner) -> dict:
    """The state's record of a characterisation result, with every field that a chain reads checked."""
    if not isinstance(result, dict) or not all(name in result for name in ("cell", "corner", "vdd", "states")):
        raise VariationError("characterisation result lacks its cell, corner, vdd or states")
    where = f"{result['cell']} {state_key}"
    if result["corner"] != corner.name:
        raise VariationError(f"result of corner {result['corner']!r} checked at {corner.name}")
    if not _finite(result["vdd"]) or abs(result["vdd"] - corner.vdd) > 1e-6 * corner.vdd:
        raise VariationError(f"{result['cell']}: result supply {result['vdd']!r} is not {corner.vdd:g} V")
    states = result["states"]
    if not isinstance(states, dict) or state_key not in states:
        raise VariationError(f"{result['cell']} has no state {state_key}")
    record = states[state_key]
    missing = [name for name in ("pin", "sense", "side", "index_1", "index_2", "tables")
               if not isinstance(record, dict) or name not in record]
    if missing:
        raise VariationError(f"{where}: state record lacks {', '.join(missing)}")
    index_1, index_2 = record["index_1"], record["index_2"]
    for name, axis in (("index_1", index_1), ("index_2", index_2)):
        if (not isinstance(axis, list) or len(axis) < 2 or not all(_finite(value) for value in axis)
                or any(b <= a for a, b in zip(axis, axis[1:]))):
            raise VariationError(f"{where}: {name} is not a rising list of numbers")
    for name in TABLES:
        values = record["tables"].get(name) if isinstance(record["tables"], dict) else None
        if (not isinstance(values, list) or len(values) != len(index_1)
                or not all(isinstance(row, list) and len(row) == len(index_2) and all(_finite(v) for v in row)
                           for row in values)):
            raise VariationError(f"{where}: table {name} is missing or does not fit its indices")
    if not (_finite(record.get("rise_capacitance")) and _finite(record.get("fall_capacitance"))):
        raise VariationError(f"{where}: the state record lacks its pin capacitance")
    return record


def run_check(kit: Kit, corner: Corner, result: dict, state_key: str, run_dir: Path, stages: int = STAGES) -> dict:
    """The check at the chain point that a characterisation result gives for one of its states."""
    record = state_record(result, state_key, corner)
    state = cells.State(record["pin"], record["sense"], record["side"])
    load = chain.chain_load(result, state_key)
    point = chain.chain_point(record, load, f"{result['cell']} {state_key}")
    return check_chain(kit, corner, result["cell"], state, point, load / chain.FANOUT, run_dir, stages)


def gate_message(check: dict) -> str:
    """The worst middle stage of a chain that missed, with its arc and supply."""
    worst = max((row for row in check["rows"] if row["gated"]), key=lambda row: row["ratio"])
    return (f"{check['cell']} {check['state']} at {check['corner']} ({check['vdd']:.2f} V): stage {worst['stage']} "
            f"{worst['edge']} chain point {duration(worst['chain_delay'])} against ngspice "
            f"{duration(worst['ngspice_delay'])} ({100 * worst['error'] / worst['ngspice_delay']:+.1f}%, "
            f"{worst['ratio']:.2f} of the bound)")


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


@dataclass
class HeavyStage:
    """Stage 1 behind a heavy load drives stage 2, the judged stage, into the chain load. Per transient,
    rising input first, the table figures of stages 1 to 3 at the slew and load each one sees."""

    cell: str
    state: cells.State
    point: chain.ChainPoint
    capacitance: float
    vdd: float
    slews: tuple[float, float]
    ramps: tuple[float, float]
    expected: tuple[list[dict], list[dict]]
    window: float
    tmax: float

    @property
    def tsim(self) -> float:
        return self.window * (1 + bench.OVERRUN)

    @property
    def loads(self) -> tuple[float, ...]:
        """The lumped capacitor on each stage's output, beside the next stage's input."""
        return (HEAVY_LOAD, (chain.FANOUT - 1) * self.capacitance, chain.FANOUT * self.capacitance)

    def wave(self, transient: int) -> str:
        low, high = (0.0, self.vdd) if transient == 0 else (self.vdd, 0.0)
        start, end = bench.LEAD_TIME, bench.LEAD_TIME + self.ramps[transient]
        return f"0 {low:.6g} {start:.6e} {low:.6g} {end:.6e} {high:.6g}"


def stage_lookup(record: dict, edge: str, slew: float, load: float, where: str, extrapolate: bool = False) -> dict:
    try:
        delay = tables.bilinear(record["index_1"], record["index_2"], record["tables"][f"cell_{edge}"], slew, load,
                                extrapolate)
        transition = tables.bilinear(record["index_1"], record["index_2"], record["tables"][f"{edge}_transition"],
                                     slew, load, extrapolate)
    except tables.TableError as problem:
        raise VariationError(f"{where}: {problem}") from None
    return {"edge": edge, "slew": slew, "load": load, "delay": delay, "transition": transition}


def plan_heavy(cell_name: str, state: cells.State, record: dict, capacitance: float, corner: Corner,
               slew_band: float) -> HeavyStage:
    where = f"{cell_name} {state.key} heavy load"
    if record["sense"] != state.sense:
        raise VariationError(f"{where}: the tables are {record['sense']}, the state {state.sense}")
    if not capacitance > 0:
        raise VariationError(f"{where}: pin capacitance {capacitance!r} is not positive")
    if HEAVY_LOAD > record["index_2"][-1] * (1 + 1e-9):
        raise VariationError(f"{where}: {HEAVY_LOAD:.4g} F lies past the last load index "
                             f"{record['index_2'][-1]:.4g} F")
    chain_load = chain.FANOUT * capacitance
    point = chain.chain_point(record, chain_load, where)

    slews, expected = [], []
    for input_rising in (True, False):
        edges = []
        rising = input_rising
        for _ in range(HEAVY_STAGES):
            rising = output_rising(state.sense, rising)
            edges.append(edge_name(rising))
        slew = point.slews[edges[0]]
        slews.append(slew)

        # Stage 1 sees one pin capacitance past the last load index, so its lookup extends the last
        # load interval as OpenSTA does; stage 1 is only reported.
        first = stage_lookup(record, edges[0], slew, HEAVY_LOAD + capacitance, f"{where} stage 1", extrapolate=True)
        second = stage_lookup(record, edges[1], first["transition"], chain_load, f"{where} stage 2")
        third = stage_lookup(record, edges[2], second["transition"], chain_load, f"{where} stage 3")
        expected.append([first, second, third])

    ramps = tuple(slew / slew_band for slew in slews)
    path = max(sum(stage["delay"] + stage["transition"] / slew_band for stage in stages) for stages in expected)
    window = bench.LEAD_TIME + max(ramps) + WINDOW_MARGIN * path
    tmax = bench.STEP_FRACTION * min(stage["transition"] for stages in expected for stage in stages[1:])
    return HeavyStage(cell_name, state, point, capacitance, corner.vdd, tuple(slews), ramps, tuple(expected),
                      window, tmax)


def render_heavy_deck(kit: Kit, corner: Corner, plan: HeavyStage, raw: str) -> str:
    netlist = cells.parse_subckt(kit.subckt(plan.cell))
    inputs, outputs = cells.pin_directions(netlist)
    state = plan.state
    if state.pin not in inputs or set(state.side) != set(inputs) - {state.pin}:
        raise VariationError(f"{plan.cell}: state {state.key} does not fit inputs {inputs}")

    sides = [{"name": f"Vside_{pin.lower()}", "net": f"side_{pin.lower()}", "level": f"{level * plan.vdd:.6g}"}
             for pin, level in state.side.items()]
    instances = [{"name": f"X{stage}", "nets": instance_nets(netlist, state, outputs[0], stage),
                  "load": f"C{stage}", "output": f"n{stage}", "capacitance": plan.loads[stage - 1]}
                 for stage in range(1, HEAVY_STAGES + 1)]
    ramps = [{"label": label, "wave": plan.wave(transient)} for transient, label in enumerate(("rising", "falling"))]
    return bench.environment().get_template("heavy.sp.j2").render(
        corner=corner, cell_name=plan.cell, state_key=state.key, cell_spice=kit.cell_spice.name,
        reltol=bench.RELTOL, input_net=INPUT_NET, sides=sides, instances=instances, ramps=ramps, tmax=plan.tmax,
        tsim=plan.tsim, raw=raw, probes=[f"n{stage}" for stage in range(HEAVY_STAGES + 1)])


def judged(table_value: float, simulated: float) -> dict:
    return {"table": table_value, "ngspice": simulated, "error": table_value - simulated,
            "ratio": tables.bound_ratio(table_value, simulated), "within": tables.within_bound(table_value, simulated)}


def measure_heavy(plots: list[rawfile.Plot], plan: HeavyStage, limits: dict[str, float]) -> list[dict]:
    """Stage 1's transition and stage 2's delay and transition, one row per transient."""
    rows = []
    for transient, plot in enumerate(plots):
        first, second, _ = plan.expected[transient]
        input_rising = transient == 0
        found = []
        for stage, expected in ((1, first), (2, second)):
            rising = expected["edge"] == "rise"
            found.append(measure_stage(plot, stage, plan.vdd, plan.window, input_rising, rising, limits,
                                       f"{plan.cell} {plan.state.key} heavy-load stage {stage} {expected['edge']}"))
            input_rising = rising
        rows.append({
            "transient": transient, "ramp_slew": plan.slews[transient],
            "stage_1": {"edge": first["edge"], "load": first["load"],
                        "transition": judged(first["transition"], found[0].slew)},
            "stage_2": {"edge": second["edge"], "slew": second["slew"], "load": second["load"],
                        "delay": judged(second["delay"], found[1].delay),
                        "transition": judged(second["transition"], found[1].slew)},
        })
    return sorted(rows, key=lambda row: row["stage_2"]["edge"] != "rise")


def heavy_verdict(rows: list[dict]) -> tuple[float, bool]:
    """The worst share of the bound among stage 2's delays and transitions, and whether all lie within it."""
    figures = [row["stage_2"][name] for row in rows for name in ("delay", "transition")]
    if not figures:
        raise VariationError("the heavy-load check measured no stage 2 edge")
    return max(figure["ratio"] for figure in figures), all(figure["within"] for figure in figures)


def check_heavy(kit: Kit, corner: Corner, cell_name: str, state: cells.State, record: dict, capacitance: float,
                run_dir: Path) -> dict:
    header = kit.header()
    plan = plan_heavy(cell_name, state, record, capacitance, corner, header.slew_band)

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / HEAVY_RAW
    raw.unlink(missing_ok=True)
    deck = run_dir / "heavy.sp"
    deck.write_text(render_heavy_deck(kit, corner, plan, raw.name))
    cpu = run_ngspice(kit, deck, f"{cell_name} {state.key} heavy-load stage")

    rows = measure_heavy(read_plots(raw, HEAVY_STAGES + 1, plan.window), plan, characterise.thresholds(header))
    worst, passed = heavy_verdict(rows)
    return {
        "cell": cell_name, "corner": corner.name, "vdd": corner.vdd, "state": state.key, "pin": state.pin,
        "sense": state.sense, "capacitance": capacitance, "heavy_load": HEAVY_LOAD,
        "chain_load": chain.FANOUT * capacitance, "chain_point": plan.point.record(),
        "window": plan.window, "tmax": plan.tmax, "rows": rows,
        "worst_ratio": worst, "passed": passed, "cpu_seconds": cpu,
    }


def run_heavy(kit: Kit, corner: Corner, result: dict, state_key: str, run_dir: Path) -> dict:
    record = state_record(result, state_key, corner)
    state = cells.State(record["pin"], record["sense"], record["side"])
    capacitance = chain.chain_load(result, state_key) / chain.FANOUT
    return check_heavy(kit, corner, result["cell"], state, record, capacitance, run_dir)


def heavy_misses(check: dict) -> list[str]:
    misses = []
    for row in check["rows"]:
        stage = row["stage_2"]
        for name in ("delay", "transition"):
            figure = stage[name]
            if not figure["within"]:
                misses.append(f"{check['cell']} {check['state']} at {check['corner']} ({check['vdd']:.2f} V): stage 2 "
                              f"{stage['edge']} {name} table {duration(figure['table'])} against ngspice "
                              f"{duration(figure['ngspice'])} ({100 * figure['error'] / figure['ngspice']:+.1f}%, "
                              f"{figure['ratio']:.2f} of the bound)")
    return misses


def format_heavy(check: dict) -> str:
    lines = [
        f"{check['cell']} {check['state']} at {check['corner']}: stage 1, driven by a ramp at the chain point's "
        f"slew, drives {check['heavy_load'] * 1e12:.3g} pF and stage 2, and stage 2 drives stage 3 and "
        f"{chain.FANOUT - 1} x {check['capacitance'] * 1e15:.3f} fF. Stage 2 is looked up at stage 1's table "
        f"transition and {check['chain_load'] * 1e15:.2f} fF and must match ngspice within "
        f"{tables.BOUND_FRACTION:.0%} or {tables.BOUND_SECONDS * 1e12:g} ps.",
        "",
        "| Stage 2 edge | Its slew | Quantity | Table | ngspice | Table - ngspice (%) | Of bound | Checked |",
        "|---|---:|---|---:|---:|---:|---:|---|",
    ]
    for row in check["rows"]:
        stage = row["stage_2"]
        for name in ("delay", "transition"):
            figure = stage[name]
            lines.append(f"| {stage['edge']} | {duration(stage['slew'])} | {name} | {duration(figure['table'])} "
                         f"| {duration(figure['ngspice'])} | {100 * figure['error'] / figure['ngspice']:+.1f} "
                         f"| {figure['ratio']:.2f} | {'pass' if figure['within'] else 'FAIL'} |")
    lines.append("")
    for row in check["rows"]:
        first = row["stage_1"]
        figure = first["transition"]
        lines.append(f"Stage 1 {first['edge']} transition into {first['load'] * 1e15:.1f} fF from a "
                     f"{duration(row['ramp_slew'])} ramp: table {duration(figure['table'])}, ngspice "
                     f"{duration(figure['ngspice'])} ({100 * figure['error'] / figure['ngspice']:+.1f}%).")
    lines.append("")
    lines.append(f"Check {'passed' if check['passed'] else 'failed'}; worst stage 2 figure at "
                 f"{check['worst_ratio']:.2f} of its bound.")
    return "\n".join(lines) + "\n"
