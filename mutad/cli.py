"""Command line of the flow; make calls one subcommand per target."""

from __future__ import annotations

import argparse
import datetime
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

from . import MutadError
from .kit import Kit, read_corners
from .variation import VariationError
from .variation.params import read_parameters


def _lazy(name: str):
    """The module, loaded on its first use, so that each command imports only what it runs. Importing
    every stage took 3.6 CPU seconds a process (SciPy's statistics and Matplotlib), against 0.5 s for
    what characterisation needs, in each of the 256 processes of a CI run."""
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.find_spec(name)
    if spec is None:
        raise ImportError(f"no module {name}")
    spec.loader = importlib.util.LazyLoader(spec.loader)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


(benchmark, cells, characterise, devices, extrapolation, grids, histograms, liberty, mapping, pending, pinmatch, refine,
 report, waveforms, scaling, summary, sweepfits) = (_lazy(f"mutad.{name}") for name in (
    "benchmark", "cells", "characterise", "devices", "extrapolation", "grids", "histograms", "liberty", "mapping",
    "pending", "pinmatch", "refine", "report", "waveforms", "scaling", "summary", "sweepfits"))
(chaincheck, delvto, handcheck, mismatch, samplercheck, samplers, sensitivity, paramsreport, response, responsereport,
 variation_report, worst, worstreport) = (_lazy(f"mutad.variation.{name}") for name in (
    "chaincheck", "delvto", "handcheck", "mismatch", "samplercheck", "samplers", "sensitivity", "paramsreport",
    "response", "responsereport", "report", "worst", "worstreport"))


def _corner(kit: Kit, args):
    return kit.corner(args.corner, Path(args.limits))


def _drive(args, corner):
    """The corner's driver waveform record, which every simulated table point takes its input from."""
    return waveforms.read(Path(args.drive), corner.name)


def drive_argument(step) -> None:
    step.add_argument("--drive", required=True, help="the corner's driver waveform record, from mutad waveforms")


def command_characterise(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    run_dir = Path(args.run_dir)
    result = characterise.characterise(kit, corner, args.cell, run_dir, grids.grid_file(corner.name),
                                       _drive(args, corner))
    result["drive"] = args.drive
    characterise.save(result, run_dir / "result.json")
    if corner.extrapolated:
        print(f"{args.cell} {corner.name}: {corner.temp} C lies outside -40 to 125 C, extrapolated")
    print(f"{args.cell} {corner.name}: {result['points']} points, {len(result['states'])} states, "
          f"{result['retries']} retried, model loads {result['model_loads']}")


def command_unseen(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    run_dir = Path(args.run_dir)
    result = characterise.load(run_dir / "result.json")
    held = characterise.held_points(Path(args.held), args.cell, corner.name, kit.header()) if args.held else []
    checked = characterise.unseen(kit, corner, result, run_dir, grids.grid_file(corner.name), _drive(args, corner),
                                  held)
    characterise.save(checked, run_dir / "unseen.json")
    for name, worst in checked["worst"].items():
        print(f"{args.cell} {corner.name} {name}: worst {worst['error_pct']:+.2f}% ({worst['error_ps']:+.2f} ps), "
              f"{worst['ratio']:.2f} of the bound at {worst['where']}")
    print(f"{args.cell} {corner.name}: unseen points {'pass' if checked['passed'] else 'MISS'}")


def command_liberty(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    run_dir = Path(args.run_dir)
    result = characterise.load(run_dir / "result.json")
    checked = characterise.load(run_dir / "unseen.json")
    out = Path(args.out)
    miss = out.with_suffix(".miss")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    miss.unlink(missing_ok=True)
    if checked["passed"]:
        out.write_text(liberty.render_cell(kit, corner, result))
        print(f"{args.cell} {corner.name}: written to {out}")
    else:
        miss.write_text(pending.miss_text(checked) + "\n")
        print(f"{args.cell} {corner.name}: left out, {miss.read_text().strip()}")


def command_refine(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    result = refine.refine_cell(kit, corner, args.cell, Path(args.run_dir), max_levels=args.levels, pin=args.pin,
                                fanout=Path(args.fanout) if args.fanout else None, drive=_drive(args, corner))
    characterise.save(result, Path(args.out))
    for key, record in result["states"].items():
        steps = ", ".join(f"level {e['level']}: {e['missed']} of {e['probed']} missed" for e in record["log"])
        print(f"{args.cell} {key}: {len(record['index_1'])} by {len(record['index_2'])} ({steps})")


def run_stamp() -> str:
    """Commit and date of a run, for reports that name the run that made them."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    where = f"the working tree of commit {commit}, with changes" if dirty else f"commit {commit}"
    return f"{where}, on {datetime.date.today().isoformat()}"


def command_waveforms(args) -> None:
    """The corner's driver waveforms: on the committed base axes for a build, or with --fanout on the
    axes that a refinement of the corner stands on."""
    from . import drivergen

    kit = Kit(args.kit)
    corner = _corner(kit, args)
    header = kit.header()
    path = grids.grid_file(corner.name)
    committed = grids.corner_axes(path, header, kit.ships_tables(corner))
    if args.fanout or (corner.name == kit.header_corner and args.refine):
        axes = refine.refine_axes(kit, corner, header, Path(args.fanout) if args.fanout else None)
    else:
        axes = committed

    def estimates(cell, key):
        found = grids.committed_estimates(path, cell, [key], header, committed)
        if key not in found:
            raise drivergen.DriverError(f"{path} holds no estimates of {cell} {key}; refine the corner first")
        own = found[key]
        return own if grids.same_slews(own.slews, axes.slews) else own.rebased(axes.slews)

    checks = {cell: estimates(cell, key) for cell, key in drivergen.CHECK_STATES}
    record, made = drivergen.generate(kit, corner, axes, estimates(waveforms.DRIVER_CELL, waveforms.DRIVER_STATE),
                                      checks, Path(args.run_dir), characterise.thresholds(header))
    waveforms.save(record, Path(args.out), {"made": made})
    slews = [row.slew for row in record.rise]
    final = [check for check in made["checks"] if tuple(check["between"]) in set(zip(slews, slews[1:]))]
    worst = max(final, key=lambda check: check["ratio"])
    print(f"{corner.name}: driver rows at {len(record.rise)} slews after {made['passes']} passes, "
          f"{len(made['added'])} added; neighbours move an entry by {worst['ratio']:.3f} of the bound at most "
          f"({worst['where']} at {worst['slew']:.4g} s); CPU {made['cpu_seconds']}")


def command_pins(args) -> None:
    """CELL/PIN for every input of the cells, from the netlists alone."""
    kit = Kit(args.kit)
    for name in args.cells:
        inputs, _ = cells.pin_directions(cells.parse_subckt(kit.subckt(name)))
        print(" ".join(f"{name}/{pin}" for pin in inputs))


def command_refine_merge(args) -> None:
    # Stamp before writing, or the generator's own output would mark the tree as changed
    stamp = run_stamp()
    results = refine.merge_pins([characterise.load(Path(path)) for path in args.results])
    if {result["corner"] for result in results} != {args.corner}:
        raise refine.RefineError(f"refine results are not all of {args.corner}")
    axes = {(result["slew_scale"], tuple(result["base_slews"])) for result in results}
    if len(axes) != 1:
        raise refine.RefineError(f"refine results of {args.corner} stand on different slew axes")
    scale, base_slews = axes.pop()
    out = grids.grid_file(args.corner)
    cells = grids.merged(out, refine.grid_cells(results))
    kept = [cell for cell in cells if cell not in {result["cell"] for result in results}]
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    kit_axis = kit.ships_tables(corner)
    header = kit.header()
    if kept:
        committed = grids.corner_axes(out, header, kit_axis)
        written = [float(f"{value:.{grids.AXIS_DIGITS}g}") * header.time_scale for value in base_slews]
        if committed.scale != scale or not grids.same_slews(committed.slews, written):
            raise refine.RefineError(f"{', '.join(kept)} of {out} stand on another slew axis; refine them too")
    kit_slews = list(header.index_1)
    stated = None if kit_axis and grids.same_slews(base_slews, kit_slews) else list(base_slews)
    out.parent.mkdir(parents=True, exist_ok=True)
    # Other corners' refinements read the nominal grid file while this one is written, so it is
    # replaced whole
    partial = out.with_name(out.name + ".partial")
    partial.write_text(grids.format_grid(cells, scale, stated, kit_slews if kit_axis else None))
    os.replace(partial, out)
    print(f"wrote {out}" + (f", keeping {', '.join(kept)}" if kept else ""))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(refine.format_report(results, "make refine", stamp, out.stat().st_size, kept))
    if not kit_axis:
        # The rule took the ends from the estimates before this run; the new ones must still lie inside
        misses = grids.committed_span_misses(out, header)
        if misses:
            raise refine.RefineError(f"{out} was written, but {'; '.join(misses)}: run make refine "
                                     f"CORNER={args.corner} again, which starts from these estimates")
    elif corner.name != kit.header_corner:
        # As at a sweep corner, the new estimates must still lie inside the axis, and they must still
        # ask for one more last index exactly where the axis has one
        written = grids.corner_axes(out, header, True)
        estimates = list(grids.library_estimates(out, header, written).values())
        kit_axes = grids.header_axes(header)
        wanted = grids.kit_corner_slews(kit_axes, estimates)
        _, slowest = grids.fastest_and_slowest(written, estimates)
        extra = len(written.slews) > len(kit_axes.slews)
        problem = None
        if len(wanted) > len(kit_axes.slews) and not extra:
            problem = f"its own estimates ask for one more last slew index, {wanted[-1]:.4g} s"
        elif extra and len(wanted) == len(kit_axes.slews):
            problem = f"its own estimates no longer ask for the last slew index {written.slews[-1]:.4g} s"
        elif extra and slowest > written.slews[-1] * (1 + 1e-9):
            problem = f"the last slew index {written.slews[-1]:.4g} s lies below the slowest transition {slowest:.4g} s"
        if problem:
            raise refine.RefineError(f"{out} was written, but {problem}: run make refine CORNER={args.corner} "
                                     "again, which starts from these estimates")


def command_bench(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    if args.study:
        fractions = [float(value) for value in args.study.split(",")]
        result = benchmark.step_study(kit, corner, Path(args.run_dir), grids.grid_file(corner.name), fractions,
                                      _drive(args, corner))
        text = benchmark.format_study(result, run_stamp())
    else:
        result = benchmark.run_bench(kit, corner, Path(args.run_dir), grids.grid_file(corner.name), _drive(args, corner))
        text = benchmark.format_bench(result, run_stamp())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    if not result.get("passed", True):
        raise benchmark.BenchError("the bench missed its bounds")


def command_fanout(args) -> None:
    """inv_1 fan-out of four at one corner, against the nominal corner's record. With --check the
    ratio must be the slew scale of the corner's grid file."""
    kit = Kit(args.kit)
    nominal = kit.reference_corner()
    corner = nominal if args.corner == nominal.name else _corner(kit, args)
    here = scaling.fanout_of_four(kit, corner, Path(args.run_dir), characterise.thresholds(kit.header()), nominal.vdd)
    if corner.name == nominal.name:
        reference = here
    elif args.nominal:
        reference = scaling.read_record(Path(args.nominal), nominal.name, nominal.name)["corner"]
    else:
        raise scaling.ScalingError(f"{corner.name} needs --nominal, the record of {nominal.name}")
    record = scaling.chain_record(here, reference)
    factor = record["ratios"]["slew"]
    print(f"{corner.name}: inv_1 fan-out of four {(here['cell_rise'] + here['cell_fall']) / 2e-12:.1f} ps, "
          f"{factor:g} times nominal")
    if args.check:
        if kit.ships_tables(corner):
            raise scaling.ScalingError(f"{corner.name} keeps the kit's slew axis, so there is no scale to check")
        path = grids.grid_file(corner.name)
        scaling.check_scale(record, grids.slew_scale(path, False), corner.name)
        # The committed axis must also span the library's own transitions, taken from its estimates
        misses = grids.committed_span_misses(path, kit.header())
        if misses:
            raise grids.GridError(f"{path}: {'; '.join(misses)}; run make refine CORNER={corner.name}")
    characterise.save(record, Path(args.out))


def command_header(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty.render_header(kit, corner, grids.grid_file(corner.name), _drive(args, corner)))


def command_pending(args) -> None:
    problems = pending.check(Path(args.file), Path(args.lib_dir) if args.lib_dir else None)
    for line in problems:
        print(f"pending: {line}", file=sys.stderr)
    if problems:
        sys.exit(1)


def command_histograms(args) -> None:
    written = [cell for cell in args.cells if (Path(args.lib_dir) / args.corner / f"{cell}.lib").is_file()]
    if not written:
        raise characterise.CharacteriseError(f"no cell of {args.corner} is in the library")
    text = histograms.build(args.corner, written, Path(args.run_root), Path(args.signoff), Path(args.plots))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)


def command_mapping(args) -> None:
    counts = mapping.check_mapping(Path(args.liberty), Path(args.design), args.top, Path(args.work_dir))
    used = ", ".join(f"{cell} {count}" for cell, count in sorted(counts["cells"].items()))
    print(f"{args.liberty}: {args.top} mapped to {counts['total']} cells ({used}) and proved equivalent")


def command_thresholds(args) -> None:
    corners = devices.read_limit_corners(Path(args.limits))
    kit = Kit(args.kit)
    records = devices.extract_temperatures(kit, corners, Path(args.run_dir))
    table = devices.format_table(records)
    if args.records:
        characterise.save({"records": records}, Path(args.records))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table)
    print(table)
    for corner in devices.lowest_supply_below_threshold(records, corners):
        print(f"lowest supply {corner.vdd} V ({corner.name}) lies below every threshold at {corner.temp:g} C")


def command_currents(args) -> None:
    corners = devices.read_limit_corners(Path(args.limits))
    records = devices.on_currents_temperatures(Kit(args.kit), corners, Path(args.run_dir))
    characterise.save({"records": records}, Path(args.out))
    print(f"on current of {len(records)} device sizes, 0 to {max(corner.vdd for corner in corners)} V")


def _records(path: Path, what: str) -> list:
    try:
        data = characterise.load(path)
    except MutadError as problem:
        raise sweepfits.SweepFitError(f"{what}: {problem}") from None
    if not isinstance(data, dict) or not isinstance(data.get("records"), list) or not data["records"]:
        raise sweepfits.SweepFitError(f"{path} holds no {what} records")
    return data["records"]


def command_sweep_fits(args) -> None:
    kit = Kit(args.kit)
    corners = devices.read_limit_corners(Path(args.limits))
    thresholds = _records(Path(args.thresholds), "threshold")
    on_records = _records(Path(args.currents), "on-current")
    results = sweepfits.load_results(corners, args.cells, Path(args.run_root))
    text, data = sweepfits.build(kit, corners, args.cells, thresholds, on_records, results, args.command,
                                 run_stamp())
    if args.plots:
        sweepfits.plot(kit, corners, data["fits"], on_records, Path(args.plots) / "on_current.png")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    arcs = data["arcs"]
    print(f"sweep fits: {len(data['fits'])} device sizes, {len(arcs)} rows of {len(args.cells)} cells at "
          f"{len(corners)} supplies, {sum(arc.fit.miss for arc in arcs)} rows missed; written to {out}")


def command_report(args) -> None:
    kit = Kit(args.kit)
    kit_tables = kit.ships_tables(_corner(kit, args))
    text = report.build_report(Path(args.run_root), args.corner, args.cells, Path(args.signoff) if args.signoff else None,
                               kit_tables, Path(args.extrapolation), Path(args.drive), kit.liberty(args.corner),
                               kit.header().cap_scale)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)


def command_extrapolation(args) -> None:
    """The cells whose transitions at the last load pass the last slew index, each with the error of
    the extrapolated lookup at one such point against ngspice."""
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    results = {cell: characterise.load(Path(args.run_root) / corner.name / cell / "result.json") for cell in args.cells}
    made = extrapolation.measure_beyond(kit, corner, results, Path(args.run_dir), grids.grid_file(corner.name),
                                       _drive(args, corner))
    characterise.save(made, Path(args.out))
    print(extrapolation.format_section(made))


def command_summary(args) -> None:
    stamp = run_stamp()
    text = summary.build_summary(Path(args.run_root), args.corners, args.cells, args.command, stamp)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)


def command_sensitivities(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    result = characterise.load(Path(args.result))
    if (result["cell"], result["corner"]) != (args.cell, corner.name):
        raise VariationError(f"{args.result} holds {result['cell']} at {result['corner']}, not {args.cell} at "
                             f"{corner.name}")
    signs = delvto.read_signs(Path(args.delvto))
    record = sensitivity.sensitivities(kit, corner, result, signs, Path(args.run_dir), args.states or None,
                                       drive=_drive(args, corner))
    characterise.save(record, Path(args.out))
    for key, entry in record["states"].items():
        for edge, figures in entry["edges"].items():
            k = figures["points"]["chain"]["k"]
            text = ", ".join(f"{name} {value * 1e9:+.4g}" for name, value in k.items())
            print(f"{args.cell} {corner.name} {key} {edge}: k at the chain point (ps/mV) {text}")
    for large in record["large"]:
        print(f"{args.cell} {corner.name} {large['state']} {large['edge']}: {large['shift'] * 1e3:+.0f} mV on "
              f"{large['device']} slows it {large['slowdown']:.3g} times")
    print(f"{args.cell} {corner.name}: {record['runs']} runs, {record['retries']} retried, "
          f"model loads {record['model_loads']}")
    if not record["passed"]:
        for miss in record["sign_misses"]:
            print(f"sign rule: {miss}")
        raise VariationError(f"{args.cell} {corner.name}: {len(record['sign_misses'])} conducting devices without a "
                             f"positive k; the record is written to {args.out}")


def command_delvto(args) -> None:
    record = delvto.main_check(Path(args.limits), Path(args.run_dir), Path(args.out), Path(args.report), args.kit)
    worst = max(row["error_pct"] for row in record["rows"])
    print(f"delvto signs {record['signs']}; every mapped shift within {worst:.2f}% of the shift")


def command_variation_report(args) -> None:
    stamp = run_stamp()
    kit = Kit(args.kit)
    corners = list(read_corners(Path(args.limits)).values())
    records = variation_report.load_records([Path(path) for path in args.records])
    record = characterise.load(Path(args.delvto))
    delvto.judge(record)
    chained = [characterise.load(Path(path)) for path in args.chain_checks]
    heavy = [characterise.load(Path(path)) for path in args.heavy_checks]
    matches = [characterise.load(Path(path)) for path in args.pin_matches]
    chain_text = variation_report.chain_section(chained, heavy, matches)
    hand = handcheck.check(kit, corners, records, kit.header_corner, _records(Path(args.thresholds), "threshold"),
                           _records(Path(args.currents), "on-current"))
    models = {name: {device.name: device.model for device in cells.parse_subckt(kit.subckt(name)).devices}
              for name in {record["cell"] for record in records}}
    text, passed = variation_report.build(records, models, delvto.format_report(record), chain_text, hand, stamp,
                                          args.command)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"sensitivity report written to {out}")
    if not hand["passed"]:
        raise VariationError(f"hand check of {hand['cell']} {hand['edge']}: k {hand['k']:.4g} s/V is "
                             f"{hand['ratio']:.3f} times the hand estimate {hand['hand']:.4g} s/V, outside a factor "
                             f"of {hand['factor']:g}")
    missed = [f"{record['cell']} at {record['corner']}" for record in chained + heavy if not record["passed"]]
    if missed:
        raise VariationError(f"the gated chain checks of {', '.join(missed)} did not pass")
    unmatched = [line for record in matches for line in pinmatch.failures(record)]
    if unmatched:
        raise VariationError("; ".join(unmatched))
    if not passed:
        raise VariationError("a sensitivity record did not pass the conducting-path rule")


def command_chain_check(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    result = characterise.load(Path(args.result))
    if not isinstance(result, dict) or not isinstance(result.get("states"), dict) or "cell" not in result:
        raise VariationError(f"{args.result} is not a characterisation result")
    states = args.states or list(result["states"])
    gate = list(states) if args.gate_all else list(args.gate)
    unknown = sorted(set(gate) - set(states))
    if unknown:
        raise VariationError(f"gated states {unknown} are not among the states checked")
    # Every record is read before the first chain runs
    for key in states:
        chaincheck.state_record(result, key, corner)
    checks = []
    for key in states:
        checks.append(chaincheck.run_check(kit, corner, result, key, Path(args.run_dir) / key))
        check = checks[-1]
        print(f"{result['cell']} {key} at {corner.name}: worst middle stage {check['worst_ratio']:.2f} of its "
              f"bound{' (gated)' if key in gate else ''}, ngspice {check['cpu_seconds']:.1f} CPU s")
    gated = [check for check in checks if check["state"] in gate]
    listed, problems = pending.listed_misses(
        Path(args.pending), [(pending.chain_key(result["cell"], check["state"], corner.name), check["passed"])
                             for check in gated])
    record = {"cell": result["cell"], "corner": corner.name, "gated": gate, "checks": checks, "listed": listed,
              "passed": not problems}
    characterise.save(record, Path(args.out))
    for check in gated:
        print(chaincheck.format_report(check))
    for key in listed:
        print(f"listed miss: {key}")
    if problems:
        misses = [chaincheck.gate_message(check) for check in gated if not check["passed"]]
        raise VariationError(f"{'; '.join(problems)}. Misses: {'; '.join(misses) or 'none'}; the record is written "
                             f"to {args.out}")


def command_pin_match(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    record = pinmatch.match(kit, corner, args.cell, args.state, Path(args.drive), Path(args.run_dir))
    characterise.save(record, Path(args.out))
    print(pinmatch.format_record(record))
    problems = pinmatch.failures(record)
    if problems:
        raise pinmatch.PinMatchError("; ".join(problems) + f"; the record is written to {args.out}")


def command_heavy_check(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    result = characterise.load(Path(args.result))
    if not isinstance(result, dict) or not isinstance(result.get("states"), dict) or not result["states"]:
        raise VariationError(f"{args.result} is not a characterisation result with states")
    checks = [chaincheck.run_heavy(kit, corner, result, key, Path(args.run_dir) / key) for key in result["states"]]
    listed, problems = pending.listed_misses(
        Path(args.pending), [(pending.chain_key(result["cell"], check["state"], corner.name, heavy=True),
                              check["passed"]) for check in checks])
    record = {"cell": result["cell"], "corner": corner.name, "checks": checks, "listed": listed,
              "passed": not problems}
    characterise.save(record, Path(args.out))
    for check in checks:
        print(chaincheck.format_heavy(check))
        print(f"ngspice {check['cpu_seconds']:.1f} CPU s")
    for key in listed:
        print(f"listed miss: {key}")
    if problems:
        misses = [miss for check in checks for miss in chaincheck.heavy_misses(check)]
        raise VariationError(f"{'; '.join(problems)}. Misses: {'; '.join(misses) or 'none'}; the record is written "
                             f"to {args.out}")


def command_wid(args) -> None:
    params = read_parameters(Path(args.params))
    record = mismatch.main_check(Path(args.limits), params, Path(args.run_dir), Path(args.out), args.kit)
    for row in record["rows"]:
        print(f"{row['model']} w={row['w'] * 1e6:.3g}u l={row['l'] * 1e6:.3g}u at {row['temp']:g} C: WID sigma "
              f"{row['predicted'] * 1e3:.2f} mV predicted, {row['measured'] * 1e3:.2f} mV from "
              f"{row['instances']} kit draws, ratio {row['ratio']:.3f}")
    if not record["passed"]:
        for miss in record["misses"]:
            print(f"WID spread: {miss}")
        raise VariationError(f"{len(record['misses'])} device sizes miss the {record['confidence']:.0%} interval "
                             f"of their spread; the record is written to {args.out}")


def command_sampler_check(args) -> None:
    kit = Kit(args.kit)
    params = read_parameters(Path(args.params))
    temps = sorted({corner.temp for corner in read_corners(Path(args.limits)).values()})
    record = {"temps": {}, "misses": []}
    for temp in temps:
        found = samplercheck.check(kit, params, args.arcs, Path(args.wid) if args.wid else None, temp)
        record["temps"][f"{temp:g}"] = found
        record["misses"] += found["misses"]
        eq11 = found["eq11"]["rows"]
        print(f"{temp:g} C: {len(found['classes'])} device classes, {params.check_draws} draws each; eq. 11 worst "
              f"density {max(row['density_ratio'] for row in eq11):.3g} and survival "
              f"{max(row['survival_ratio'] for row in eq11):.3g} of their bounds")
    record["passed"] = not record["misses"]
    samplercheck.save(record, Path(args.out))
    if not record["passed"]:
        for miss in record["misses"]:
            print(miss)
        raise VariationError(f"{len(record['misses'])} sampler figures miss; the record is written to {args.out}")


def command_samples(args) -> None:
    kit = Kit(args.kit)
    params = read_parameters(Path(args.params))
    temps = sorted({corner.temp for corner in read_corners(Path(args.limits)).values()})
    arcs = " ".join(args.states) if args.states else "every arc"
    try:
        record = samplers.sample_cell(kit, params, args.cell, temps, Path(args.wid) if args.wid else None, arcs,
                                      args.vectors)
    except VariationError as problem:
        print(problem)
        raise
    samplers.save(record, Path(args.out))
    for temp, found in record["temps"].items():
        print(f"{args.cell} {arcs} at {temp} C: {len(found['vectors'])} shift vectors of "
              f"{len(found['transistors'])} transistors")


def command_response(args) -> None:
    kit = Kit(args.kit)
    corner = _corner(kit, args)
    result = characterise.load(Path(args.result))
    if (result.get("cell"), result.get("corner")) != (args.cell, corner.name):
        raise VariationError(f"{args.result} holds {result.get('cell')} at {result.get('corner')}, not {args.cell} at "
                             f"{corner.name}")
    record = response.response(kit, corner, result, characterise.load(Path(args.sensitivities)),
                               characterise.load(Path(args.samples)), read_parameters(Path(args.params)),
                               Path(args.run_dir), drive=_drive(args, corner))
    characterise.save(record, Path(args.out))
    for key, entry in record["states"].items():
        if entry["worst"] is None:
            text = "; ".join(f"{edge} {len(labels)} runs, the first {labels[0]}" for edge, labels in entry["unsettled"].items())
            print(f"{args.cell} {corner.name} {key}: runs that did not settle after their retries: {text}")
            continue
        text = ", ".join(f"{model} {figures['sampled']:+.2f}% / {figures['tail']:+.2f}%"
                         for model, figures in entry["worst"].items())
        print(f"{args.cell} {corner.name} {key}: worst on sampled / tail vectors: {text}; chosen "
              f"{entry['chosen'] or 'none'}")
    print(f"{args.cell} {corner.name}: {record['vectors']} sampled vectors, {record['runs']} runs, "
          f"{record['retries']} retried, model loads {record['model_loads']}")


def command_response_report(args) -> None:
    records = [characterise.load(Path(path)) for path in args.records]
    corners = list(read_corners(Path(args.limits)).values())
    gated = {tuple(arc.split("/", 1)) for arc in args.gated_arcs} if args.gated_arcs is not None else None
    if gated is not None and any(len(arc) != 2 for arc in gated):
        raise VariationError(f"gated arcs {args.gated_arcs} are not CELL/STATE")
    text, problems = responsereport.build(records, corners, Kit(args.kit).header_corner, Path(args.pending),
                                          run_stamp(), args.command, args.strict_rows, gated)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"response report written to {out}")
    if problems:
        for problem in problems:
            print(f"response: {problem}")
        raise VariationError(f"{len(problems)} response checks fail; the report is written to {out}")


def command_worst_of_n(args) -> None:
    kit = Kit(args.kit)
    record = characterise.load(Path(args.response))
    samples = characterise.load(Path(args.samples))
    if not isinstance(record, dict) or "cell" not in record or "states" not in record:
        raise VariationError(f"{args.response} is not a response record")
    found = worst.run_cell(read_parameters(Path(args.params)), record, samples,
                           samplers.cell_transistors(kit, record["cell"]), args.states, args.stages, args.counts,
                           args.quantile, worst.PATHS if args.paths is None else args.paths)
    characterise.save(found, Path(args.out))
    for key, entry in found["states"].items():
        if entry["chosen"] is None:
            print(f"{found['cell']} {key} at {found['corner']}: no response model meets the bound, no figure")
            continue
        figures = ", ".join(f"N {wid['count']} {wid['figure'] * 1e9:.4g} / {both['figure'] * 1e9:.4g} ns"
                            for wid, both in zip(entry["variants"]["wid"]["rows"], entry["variants"]["wid_rtn"]["rows"]))
        print(f"{found['cell']} {key} at {found['corner']} ({entry['chosen']}), WID / WID and RTN: {figures}")
    failed = [problem for entry in found["states"].values() if entry["chosen"] for problem in entry["problems"]]
    if failed:
        raise VariationError("; ".join(failed) + f"; the record is written to {args.out}")


def command_worst_report(args) -> None:
    records = [characterise.load(Path(path)) for path in args.records]
    text, problems = worstreport.build(records, run_stamp(), args.command)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if args.plot:
        worstreport.plot(records, Path(args.plot))
    print(f"worst-of-N report written to {out}")
    if problems:
        raise VariationError(f"{len(problems)} worst-of-N checks fail: {'; '.join(problems)}")


def command_variation_params_report(args) -> None:
    text = paramsreport.build(characterise.load(Path(args.wid)), characterise.load(Path(args.samplers)),
                              [characterise.load(Path(path)) for path in args.samples], run_stamp(), args.command)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"variation parameter report written to {out}")


def corner_arguments(step: argparse.ArgumentParser) -> None:
    step.add_argument("--corner", required=True)
    step.add_argument("--limits", required=True, help="locked limits file of the configuration")


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(prog="mutad")
    parser.add_argument("--kit", default="ihp-sg13g2")
    sub = parser.add_subparsers(dest="command", required=True)

    for name, function in (("characterise", command_characterise), ("unseen", command_unseen)):
        step = sub.add_parser(name)
        corner_arguments(step)
        step.add_argument("--cell", required=True)
        step.add_argument("--run-dir", required=True)
        drive_argument(step)
        if name == "unseen":
            step.add_argument("--held", help="points that earlier draws left beyond the bound, run with the drawn ones")
        step.set_defaults(function=function)

    step = sub.add_parser("liberty")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_liberty)

    step = sub.add_parser("refine")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--pin")
    step.add_argument("--levels", type=int, default=refine.MAX_LEVELS)
    step.add_argument("--fanout", help="inv_1 fan-out-of-four record of a non-nominal corner, from mutad fanout")
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_refine)

    step = sub.add_parser("waveforms")
    corner_arguments(step)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--fanout", help="fan-out-of-four record: the axes of a refinement of this corner")
    step.add_argument("--refine", action="store_true", help="the axes of a refinement of the nominal corner")
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_waveforms)

    step = sub.add_parser("pins")
    step.add_argument("cells", nargs="+")
    step.set_defaults(function=command_pins)

    step = sub.add_parser("refine-merge")
    corner_arguments(step)
    step.add_argument("--report")
    step.add_argument("results", nargs="+")
    step.set_defaults(function=command_refine_merge)

    step = sub.add_parser("bench")
    corner_arguments(step)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--study", help="step fractions to compare, separated by commas")
    drive_argument(step)
    step.set_defaults(function=command_bench)

    step = sub.add_parser("fanout")
    corner_arguments(step)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--nominal", help="record of the nominal corner, for any other corner")
    step.add_argument("--check", action="store_true", help="fail unless the grid file has this slew scale")
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_fanout)

    step = sub.add_parser("header")
    corner_arguments(step)
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_header)

    step = sub.add_parser("pending")
    step.add_argument("--file", default="signoff/pending")
    step.add_argument("--lib-dir")
    step.set_defaults(function=command_pending)

    step = sub.add_parser("histograms")
    step.add_argument("--corner", required=True)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--run-root", default="build/run")
    step.add_argument("--lib-dir", default="build/lib")
    step.add_argument("--signoff", default="build/signoff/mutad")
    step.add_argument("--plots", default="build/plots")
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_histograms)

    step = sub.add_parser("mapping")
    step.add_argument("--liberty", required=True)
    step.add_argument("--design", default="tests/cases/mapping_design.v")
    step.add_argument("--top", default="mapping_design")
    step.add_argument("--work-dir", required=True)
    step.set_defaults(function=command_mapping)

    step = sub.add_parser("thresholds")
    step.add_argument("--limits", required=True)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--records", help="JSON of the thresholds, for the current fits")
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_thresholds)

    step = sub.add_parser("currents")
    step.add_argument("--limits", required=True)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_currents)

    step = sub.add_parser("sweep-fits")
    step.add_argument("--limits", required=True)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--run-root", required=True)
    step.add_argument("--thresholds", required=True)
    step.add_argument("--currents", required=True)
    step.add_argument("--plots")
    step.add_argument("--command", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_sweep_fits)

    step = sub.add_parser("report")
    corner_arguments(step)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--run-root", default="build/run")
    step.add_argument("--signoff")
    step.add_argument("--extrapolation", required=True, help="record of mutad extrapolation at this corner")
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_report)

    step = sub.add_parser("extrapolation")
    corner_arguments(step)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--run-root", required=True)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_extrapolation)

    step = sub.add_parser("summary")
    step.add_argument("--corners", nargs="+", required=True)
    step.add_argument("--cells", nargs="+", required=True)
    step.add_argument("--run-root", required=True)
    step.add_argument("--command", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_summary)

    step = sub.add_parser("sensitivities")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--states", nargs="*", help="state keys of the cell; every state if none")
    step.add_argument("--result", required=True, help="the cell's characterisation result at this corner")
    step.add_argument("--delvto", required=True, help="record of mutad delvto")
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_sensitivities)

    step = sub.add_parser("delvto")
    step.add_argument("--limits", required=True)
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--report", required=True)
    step.set_defaults(function=command_delvto)

    step = sub.add_parser("variation-report")
    step.add_argument("--limits", required=True, help="limits file that names the supplies of the records")
    step.add_argument("--delvto", required=True)
    step.add_argument("--chain-checks", nargs="+", required=True, help="records of mutad chain-check")
    step.add_argument("--heavy-checks", nargs="*", default=[], help="records of mutad heavy-check")
    step.add_argument("--pin-matches", nargs="*", default=[], help="records of mutad pin-match")
    step.add_argument("--thresholds", required=True)
    step.add_argument("--currents", required=True)
    step.add_argument("--command", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("records", nargs="+")
    step.set_defaults(function=command_variation_report)

    step = sub.add_parser("chain-check")
    corner_arguments(step)
    step.add_argument("--states", nargs="*", help="state keys of the cell; every state if none")
    step.add_argument("--gate", nargs="*", default=[], help="states whose middle stages must meet the bound")
    step.add_argument("--gate-all", action="store_true", help="gate every state checked")
    step.add_argument("--result", required=True, help="the cell's characterisation result at this corner")
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--pending", default="signoff/pending", help="the pending list, where a gated miss may stand")
    step.set_defaults(function=command_chain_check)

    step = sub.add_parser("pin-match")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--state", required=True, help="the sensitised state whose pin is matched")
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_pin_match)

    step = sub.add_parser("heavy-check")
    corner_arguments(step)
    step.add_argument("--result", required=True, help="the cell's characterisation result at this corner")
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--pending", default="signoff/pending", help="the pending list, where a miss may stand")
    step.set_defaults(function=command_heavy_check)

    step = sub.add_parser("wid")
    step.add_argument("--limits", required=True, help="limits file whose temperatures the decks run at")
    step.add_argument("--params", required=True, help="variation parameter file")
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_wid)

    step = sub.add_parser("sampler-check")
    step.add_argument("--limits", required=True, help="limits file whose temperatures the checks run at")
    step.add_argument("--params", required=True, help="variation parameter file")
    step.add_argument("--wid", help="record of mutad wid, needed where the WID source is the kit")
    step.add_argument("--arcs", nargs="+", required=True, help="CELL or CELL/STATE whose device classes are checked")
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_sampler_check)

    step = sub.add_parser("samples")
    step.add_argument("--limits", required=True, help="limits file whose temperatures the vectors are drawn at")
    step.add_argument("--cell", required=True)
    step.add_argument("--states", nargs="*", help="the arcs that the vectors serve, for messages")
    step.add_argument("--params", required=True, help="variation parameter file")
    step.add_argument("--wid", help="record of mutad wid, needed where the WID source is the kit")
    step.add_argument("--out", required=True)
    step.add_argument("--vectors", type=int, help="vectors per temperature; the parameter file's count if not given")
    step.set_defaults(function=command_samples)

    step = sub.add_parser("response")
    corner_arguments(step)
    step.add_argument("--cell", required=True)
    step.add_argument("--result", required=True, help="the cell's characterisation result at this corner")
    step.add_argument("--sensitivities", required=True, help="record of mutad sensitivities, whose states are run")
    step.add_argument("--samples", required=True, help="record of mutad samples for the cell")
    step.add_argument("--params", required=True, help="variation parameter file")
    step.add_argument("--run-dir", required=True)
    step.add_argument("--out", required=True)
    drive_argument(step)
    step.set_defaults(function=command_response)

    step = sub.add_parser("response-report")
    step.add_argument("--limits", required=True, help="limits file that names the supplies of the records")
    step.add_argument("--pending", default="signoff/pending", help="the pending list, where an arc without a model "
                      "must stand")
    step.add_argument("--strict-rows", action="store_true", help="fail on a listed row whose arc meets the bound; "
                      "for the build with the most vectors")
    step.add_argument("--gated-arcs", nargs="*", help="CELL/STATE arcs whose nominal gate no row can stand for; "
                      "every arc if not given")
    step.add_argument("--command", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("records", nargs="+")
    step.set_defaults(function=command_response_report)

    step = sub.add_parser("worst-of-n")
    step.add_argument("--response", required=True, help="record of mutad response for the cell and supply")
    step.add_argument("--samples", required=True, help="record of mutad samples for the cell, for its WID sigmas")
    step.add_argument("--params", required=True, help="variation parameter file, whose [paths] the options override")
    step.add_argument("--states", nargs="*", help="state keys; every state of the record if none")
    step.add_argument("--stages", type=int, help="L_d, the stages of a path")
    step.add_argument("--counts", type=int, nargs="+", help="the path counts N")
    step.add_argument("--quantile", type=float, help="the quantile q of the worst of N")
    step.add_argument("--paths", type=int, help="sampled paths per arc, supply and variant (400,000 if not given)")
    step.add_argument("--out", required=True)
    step.set_defaults(function=command_worst_of_n)

    step = sub.add_parser("worst-report")
    step.add_argument("--command", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("--plot", help="PNG of the worst case against N")
    step.add_argument("records", nargs="+")
    step.set_defaults(function=command_worst_report)

    step = sub.add_parser("variation-params-report")
    step.add_argument("--wid", required=True)
    step.add_argument("--samplers", required=True)
    step.add_argument("--command", required=True)
    step.add_argument("--out", required=True)
    step.add_argument("samples", nargs="*")
    step.set_defaults(function=command_variation_params_report)

    args = parser.parse_args(argv)
    try:
        args.function(args)
    except MutadError as problem:
        print(f"mutad: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
