"""The sensitivity report of a build."""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from .. import pinmatch
from . import VariationError, chaincheck
from .chain import EDGES

CI_ARCS = (("sg13g2_inv_1", "A"), ("sg13g2_nand2_1", "A__B1"), ("sg13g2_nor3_1", "A__B0_C0"),
           ("sg13g2_xnor2_1", "A__B0"))
FIELDS = ("cell", "corner", "vdd", "temp", "states", "large", "runs", "retries", "model_loads", "cpu_seconds",
          "passed", "sign_misses")


def load_records(paths: list[Path]) -> list[dict]:
    records = []
    for path in paths:
        try:
            record = json.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
            raise VariationError(f"cannot read sensitivity record {path}: {problem}") from None
        missing = [name for name in FIELDS if not isinstance(record, dict) or name not in record]
        if missing:
            raise VariationError(f"sensitivity record {path} lacks {', '.join(missing)}")
        records.append(record)
    if not records:
        raise VariationError("no sensitivity records")
    return records


def ps_per_mv(value: float) -> str:
    """s/V as ps/mV, the unit in which a shift is usually thought of."""
    return f"{value * 1e9:.4g}"


def supply_order(records: list[dict]) -> list[tuple[float, str]]:
    return sorted({(record["vdd"], record["corner"]) for record in records}, reverse=True)


def chain_table(records: list[dict]) -> list[str]:
    lines = ["| arc | supply (V) | load (fF) | rise driven by (ps) | fall driven by (ps) | cell_rise (ps) "
             "| cell_fall (ps) | 10-stage path (ps) |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for cell, key in CI_ARCS:
        for record in sorted((r for r in records if r["cell"] == cell and key in r["states"]), key=lambda r: -r["vdd"]):
            chain = record["states"][key]["chain"]
            falls = 5 * chain["delays"]["fall"] + 5 * chain["delays"]["rise"] if chain["sense"] == "negative_unate" \
                else 10 * chain["delays"]["fall"]
            lines.append(f"| {cell} {key} | {record['vdd']:.2f} | {chain['load'] * 1e15:.2f} "
                         f"| {chain['slews']['rise'] * 1e12:.4g} | {chain['slews']['fall'] * 1e12:.4g} "
                         f"| {chain['delays']['rise'] * 1e12:.4g} | {chain['delays']['fall'] * 1e12:.4g} "
                         f"| {falls * 1e12:.4g} |")
    return lines


def ci_table(records: list[dict]) -> list[str]:
    lines = ["| arc | edge | supply (V) | delay (ps) | k of the conducting devices (ps/mV) "
             "| relative k (1/V) | largest other |k| (ps/mV) |",
             "| --- | --- | ---: | ---: | --- | --- | ---: |"]
    for cell, key in CI_ARCS:
        for edge in EDGES:
            for record in sorted((r for r in records if r["cell"] == cell and key in r["states"]),
                                 key=lambda r: -r["vdd"]):
                entry = record["states"][key]["edges"][edge]
                chain = entry["points"]["chain"]
                conducting = entry["conducting"]
                others = [abs(value) for name, value in chain["k"].items() if name not in conducting]
                absolute = ", ".join(f"{name} {ps_per_mv(chain['k'][name])}" for name in conducting)
                relative = ", ".join(f"{name} {entry['relative_k'][name]:.3g}" for name in conducting)
                lines.append(f"| {cell} {key} | {edge} | {record['vdd']:.2f} | {chain['delay'] * 1e12:.4g} "
                             f"| {absolute} | {relative} | {ps_per_mv(max(others)) if others else '-'} |")
    return lines


def spread(values: list[float]) -> str:
    if not values:
        return "0 | - | - | -"
    return f"{len(values)} | {np.median(values):.3g} | {min(values):.3g} | {max(values):.3g}"


def relative_table(records: list[dict], models: dict[str, dict[str, str]]) -> list[str]:
    """Relative k at the chain points by supply, arc class and device type, on the path and off it."""
    lines = ["| supply (V) | arc class | device | on the path | median (1/V) | least | largest | off the path "
             "| median (1/V) | least | largest |",
             "| ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for vdd, corner in supply_order(records):
        for edge in EDGES:
            for model, label in (("sg13_lv_nmos", "nMOS"), ("sg13_lv_pmos", "pMOS")):
                on, off = [], []
                for record in records:
                    if record["corner"] != corner:
                        continue
                    for entry in record["states"].values():
                        figures = entry["edges"][edge]
                        for name, value in figures["relative_k"].items():
                            if models[record["cell"]][name] == model:
                                (on if name in figures["conducting"] else off).append(value)
                if on or off:
                    lines.append(f"| {vdd:.2f} | cell_{edge} | {label} | {spread(on)} | {spread(off)} |")
    return lines


def sign_summary(records: list[dict]) -> tuple[list[str], int]:
    checked, negative, misses, exceptions = 0, [], [], []
    for record in records:
        for key, entry in record["states"].items():
            for edge, figures in entry["edges"].items():
                checked += len(figures["conducting"])
                for label, point in figures["points"].items():
                    for name, value in point["k"].items():
                        if name not in figures["conducting"] and value < 0:
                            negative.append((value, f"{record['cell']} {key} {edge} {name} at {label}, "
                                                    f"{record['vdd']:.2f} V"))
                misses += figures["sign_misses"]
                exceptions += [f"{record['cell']} {record['corner']} {key} {edge} {text}"
                               for text in figures["subset_exceptions"]]
    lines = [f"The rule was applied at the chain point to {checked} conducting devices (every arc, edge and device "
             f"on the path), and {len(misses)} missed it."]
    if negative:
        value, where = min(negative)
        lines.append(f" {len(negative)} figures of devices off the path are negative, which the rule allows. The "
                     f"most negative is {ps_per_mv(value)} ps/mV ({where}).")
    lines.append(f" At the points of the 3 by 3 subset, {len(exceptions)} figures of conducting devices are not "
                 f"positive. They are reported and not gated" + (":" if exceptions else "."))
    lines = ["".join(lines), ""] + [f"- {text}" for text in exceptions] + ([""] if exceptions else [])
    a221 = [(record, key) for record in records if record["cell"] == "sg13g2_a221oi_1"
            for key in record["states"] if key.startswith("C1__") and "A11_A20" in key]
    if a221:
        lines += ["| arc | supply (V) | XN0 on the path | XN0 k at the chain point (ps/mV) |", "| --- | ---: | --- | ---: |"]
        for record, key in sorted(a221, key=lambda item: (-item[0]["vdd"], item[1])):
            figures = record["states"][key]["edges"]["fall"]
            lines.append(f"| sg13g2_a221oi_1 {key} fall | {record['vdd']:.2f} | "
                         f"{'yes' if 'XN0' in figures['conducting'] else 'no'} "
                         f"| {ps_per_mv(figures['points']['chain']['k']['XN0'])} |")
        lines.append("")
    for miss in misses:
        lines.append(f"- {miss}")
    return lines, len(misses)


def interpolation_table(records: list[dict]) -> list[str]:
    lines = ["| supply (V) | conducting devices | median difference (%) | largest difference (%) | where "
             "| median, linear (%) | largest, linear (%) |",
             "| ---: | ---: | ---: | ---: | --- | ---: | ---: |"]
    for vdd, corner in supply_order(records):
        found, linear = [], []
        for record in records:
            if record["corner"] != corner:
                continue
            for key, entry in record["states"].items():
                for edge, figures in entry["edges"].items():
                    for name in figures["conducting"]:
                        comparison = figures["interpolation"][name]
                        found.append((abs(comparison["difference_pct"]), comparison["difference_pct"],
                                      f"{record['cell']} {key} {edge} {name}"))
                        linear.append((abs(comparison["linear_difference_pct"]),
                                       comparison["linear_difference_pct"]))
        if found:
            worst, worst_linear = max(found), max(linear)
            lines.append(f"| {vdd:.2f} | {len(found)} | {np.median([item[0] for item in found]):.1f} "
                         f"| {worst[1]:+.1f} | {worst[2]} | {np.median([item[0] for item in linear]):.1f} "
                         f"| {worst_linear[1]:+.1f} |")
    return lines


def large_table(records: list[dict]) -> list[str]:
    lines = ["| supply (V) | arc | shift | nominal delay (ns) | shifted delay (ns) | slowdown |",
             "| ---: | --- | --- | ---: | ---: | ---: |"]
    found = sorted(((record["vdd"], record["cell"], large) for record in records for large in record["large"]),
                   key=lambda item: -item[0])
    for vdd, cell, large in found:
        lines.append(f"| {vdd:.2f} | {cell} {large['state']} {large['edge']} | {large['shift'] * 1e3:+.0f} mV on "
                     f"{large['device']} | {large['nominal'] * 1e9:.4g} | {large['shifted'] * 1e9:.4g} "
                     f"| {large['slowdown']:.3g} |")
    return lines


def runs_table(records: list[dict]) -> list[str]:
    lines = ["| supply (V) | cells | states | shifted runs | retried | model loads | CPU (s) |",
             "| ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for vdd, corner in supply_order(records):
        here = [record for record in records if record["corner"] == corner]
        loads = sum(record["model_loads"]["main"] + record["model_loads"]["retry"] for record in here)
        cpu = sum(sum(record["cpu_seconds"].values()) for record in here)
        lines.append(f"| {vdd:.2f} | {len(here)} | {sum(len(record['states']) for record in here)} "
                     f"| {sum(record['runs'] for record in here)} | {sum(record['retries'] for record in here)} "
                     f"| {loads} | {cpu:.0f} |")
    return lines


def chain_section(records: list[dict], heavy: list[dict] = (), matches: list[dict] = ()) -> str:
    listed = {(record["cell"], key.split("/")[1], record["corner"]) for record in records
              for key in record.get("listed", [])}
    checks = [(check, check["state"] in record["gated"]) for record in records for check in record["checks"]]
    if not checks:
        raise VariationError("no chain checks")
    checks.sort(key=lambda item: (item[0]["cell"], item[0]["state"], -item[0]["vdd"]))
    lines = ["## Chain points against a chain of cells", "",
             "Each arc below ran in ngspice as a chain of ten stages, each driving the next stage's input and three "
             "pin capacitances. Stages 4 to 7 must match the chain point's delays within 5% or 2 ps. The table gives "
             "the worst middle stage as a share of that bound and the error of the whole ten-stage path, first "
             "output falling and first output rising.", "",
             "| arc | supply (V) | worst middle stage (share of bound) | its edge | its error (%) "
             "| 10-stage path error, fall first / rise first (%) | gated | result |",
             "| --- | ---: | ---: | --- | ---: | ---: | --- | --- |"]
    for check, gated in checks:
        middle = [row for row in check["rows"] if row["gated"]]
        worst = max(middle, key=lambda row: row["ratio"])
        paths = " / ".join(f"{100 * path['error'] / path['ngspice']:+.1f}" for path in check["paths"])
        if not gated:
            verdict = "-"
        elif check["passed"]:
            verdict = "pass"
        else:
            verdict = ("listed miss" if (check["cell"], check["state"], check["corner"]) in listed else "MISS")
        lines.append(f"| {check['cell']} {check['state']} | {check['vdd']:.2f} | {worst['ratio']:.2f} "
                     f"| {worst['edge']} | {100 * worst['error'] / worst['ngspice_delay']:+.1f} "
                     f"| {paths} | {'yes' if gated else 'no'} | {verdict} |")
    lines.append("")
    lines += [chaincheck.format_report(check) for check, gated in checks if gated and not check["passed"]]
    if heavy:
        lines += ["### A stage behind a heavy load", ""]
        lines += [chaincheck.format_heavy(check) for record in heavy for check in record["checks"]]
    if matches:
        lines += ["### Pin capacitance against a delay-matched load", "",
                  "The chains are loaded by each state's pin capacitance, the input charge to the 50% crossing over "
                  "half the swing. Here a library inv_1, loaded by its driver row's load less the pin, drives the real "
                  "pin, and a copy of it drives a lumped capacitor that a secant moves until both reach 50% at the "
                  f"same time. The two must agree within {100 * pinmatch.BOUND:g}%.", ""]
        lines += [pinmatch.format_record(record) for record in matches]
    return "\n".join(lines) + "\n"


def hand_section(hand: dict) -> list[str]:
    return [
        f"The {hand['cell']} fall at {hand['vdd']:.2f} V is timed by {hand['device']} alone. With the alpha-power fit "
        f"of that device (alpha {hand['alpha']:.3f}, VT {hand['vt'] * 1e3:.1f} mV) and the chain point's input ramp "
        f"of {hand['ramp'] * 1e12:.1f} ps, the ramp's part of the delay is {hand['ramp_part'] * 1e12:.1f} ps and the "
        f"device's share is {hand['share'] * 1e12:.1f} ps of {hand['delay'] * 1e12:.2f} ps. The hand estimate of k is "
        f"{ps_per_mv(hand['hand'])} ps/mV against {ps_per_mv(hand['k'])} ps/mV from ngspice, a ratio of "
        f"{hand['ratio']:.3f}, which must lie within a factor of {hand['factor']:g} either way: "
        f"{'pass' if hand['passed'] else 'MISS'}.",
        ""]


def build(records: list[dict], models: dict[str, dict[str, str]], delvto_text: str, chain_text: str | None,
          hand: dict, stamp: str, command: str) -> tuple[str, bool]:
    signs, misses = sign_summary(records)
    lines = [
        "# Threshold sensitivities",
        "",
        f"Made by `{command}` from {stamp}. Every arc's k is the central difference of its delay over plus and "
        f"minus 10 mV on one transistor at a time, in one ngspice process per cell and supply, at the arc's chain "
        f"point and at the first, middle and last slew and load of the supply's base axes. A positive shift raises "
        f"the threshold's magnitude. The relative k of eq. 3 is k over the nominal delay at the chain point.",
        "",
        delvto_text.rstrip(),
        "",
    ]
    if chain_text:
        lines += [chain_text.rstrip(), ""]
    lines += ["## Chain points of the CI arcs", "",
              "Each stage is loaded by four times the related pin's capacitance. In these inverting chains the rising "
              "stage is driven by the fall transition of the stage before and the other way round.", ""]
    lines += chain_table(records) + [""]
    lines += ["## Sensitivities of the CI arcs", ""] + ci_table(records) + [""]
    lines += ["## Relative k by supply", "",
              "The relative k of eq. 3 of every arc of the build at its chain point, by supply, arc class and "
              "device type, for the devices on the conducting path and for the others.", ""]
    lines += relative_table(records, models) + [""]
    lines += ["## Conducting-path rule", "",
              "Devices on the conducting path from the output to its final rail, found from the netlist and the "
              "state, must have a positive k. Others are reported.", ""] + signs
    lines += ["## Interpolation from the 3 by 3 subset", "",
              "k of each conducting device interpolated bilinearly in log slew and log load from the 3 by 3 subset "
              "to the chain point, against the direct figure there, in percent of the direct figure. The last two "
              "columns interpolate linearly in slew and load instead. These are reported figures, not gates.", ""]
    lines += interpolation_table(records) + [""]
    lines += ["## Hand check", ""] + hand_section(hand)
    lines += ["## Large shift on the conducting nMOS", "",
              "nor3_1 A falling with B and C low at its chain point, with +100 mV on XN0.", ""]
    lines += large_table(records) + [""]
    lines += ["## Runs", ""] + runs_table(records) + [""]
    passed = not misses and hand["passed"] and all(record["passed"] for record in records)
    return "\n".join(lines), passed
