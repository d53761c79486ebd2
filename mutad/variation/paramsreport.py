"""Report of the variation parameters: WID sigma per device size, sampler check, eq. 11 and QQ data."""

from __future__ import annotations

import math

from .mismatch import TERMS

QQ_SHOWN = (0.001, 0.01, 0.5, 0.99, 0.999)
LENGTH_CASE = ("sg13_lv_nmos", 5.92e-6, 0.13e-6)


def millivolts(value: float) -> str:
    return f"{value * 1e3:.3f}"


def device(row: dict) -> str:
    return f"{row['model']} {row['w'] * 1e6:.2f}/{row['l'] * 1e6:.2f}" + (f" ng={row['ng']}" if row["ng"] > 1 else "")


def without(row: dict, term: str) -> float:
    return math.sqrt(sum(value["effect"] ** 2 for name, value in row["terms"].items() if name != term))


def wid_section(wid: dict) -> str:
    low, high = wid["interval"]
    lines = [
        "## WID sigma per device size",
        "",
        f"Each term that the kit's mismatch section draws was set to plus and minus its sigma on a device of its own "
        f"in the plain typical section, and its effect is half the change of the constant-current threshold at 50 mV "
        f"drain bias. The prediction adds the effects in quadrature. The Monte Carlo deck holds {wid['instances']} "
        f"instances of every size, drawn by the kit's mismatch section with `.option seed={wid['seed']}`, and its "
        f"spread must lie within the {wid['confidence']:.0%} interval of a spread from {wid['instances']} draws, "
        f"{low:.3f} to {high:.3f} times the prediction. The last column shows the ratio that the prediction without "
        f"the length term would give. Values in mV.",
        "",
        "| device (W/L µm) | temperature (C) | delvto | mobility | length | width | predicted | Monte Carlo | ratio "
        "| without length | result |",
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |",
    ]
    for row in wid["rows"]:
        terms = row["terms"]
        lines.append(f"| {device(row)} | {row['temp']:g} | "
                     + " | ".join(f"{abs(terms[name]['effect']) * 1e3:.3f}" for name in TERMS)
                     + f" | {millivolts(row['predicted'])} | {millivolts(row['measured'])} | {row['ratio']:.3f} | "
                     f"{row['measured'] / without(row, 'l'):.3f} | {'pass' if row['passed'] else 'MISS'} |")
    for row in wid["rows"]:
        model, w, l = LENGTH_CASE
        if row["model"] == model and math.isclose(row["w"], w) and math.isclose(row["l"], l):
            share = row["terms"]["l"]["effect"] ** 2 / row["predicted"] ** 2
            lines += ["", f"On buf_8's output nMOS ({device(row)}) the length term moves the threshold by "
                          f"{abs(row['terms']['l']['effect']) * 1e3:.2f} mV per sigma and carries {share:.0%} of the "
                          f"predicted variance. Without it the prediction is {without(row, 'l') * 1e3:.2f} mV "
                          f"against {row['predicted'] * 1e3:.2f} mV."]
    return "\n".join(lines)


def check_cell(result: dict) -> str:
    return "pass" if result["passed"] else "MISS"


def sampler_section(samplers: dict) -> str:
    lines = ["## Sampler check", ""]
    for temp, found in samplers["temps"].items():
        lines += [
            f"At {temp} C each device class got {found['draws']:,} draws with seed {found['seed']} and the class's "
            f"index, once with each RTN source (the file selects {found['rtn_source']}). The sum of WID and RTN is "
            f"compared with its numerical convolution and the RTN part alone with its own distribution: the mean and "
            f"the variance by their z scores, the Kolmogorov-Smirnov distance against its limit, and the count of "
            f"draws below seven quantiles against the binomial interval, every test at a two-sided level of 1e-4. "
            f"Sigma and mean in mV.",
            "",
            "| device (W/L µm) | RTN | WID sigma | stated mean | stated sigma | mean z | variance z | KS of limit "
            "| quantiles | RTN alone KS of limit | result |",
            "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |",
        ]
        for row in found["classes"]:
            for source, parts in row["sources"].items():
                total, alone = parts["sum"], parts["rtn"]
                inside = sum(quantile["passed"] for quantile in total["quantiles"])
                passed = total["passed"] and alone["passed"]
                lines.append(
                    f"| {device(row)} | {source} | {millivolts(row['sigma'])} | {millivolts(parts['stated']['mean'])} "
                    f"| {millivolts(parts['stated']['sigma'])} | {total['mean']['z']:+.2f} | {total['variance']['z']:+.2f} "
                    f"| {total['ks']['value'] / total['ks']['limit']:.2f} | {inside} of {len(total['quantiles'])} "
                    f"| {alone['ks']['value'] / alone['ks']['limit']:.2f} | {'pass' if passed else 'MISS'} |")
        lines.append("")
    return "\n".join(lines)


def eq11_section(samplers: dict) -> str:
    found = next(iter(samplers["temps"].values()))["eq11"]
    lines = [
        "## Eq. 11 against a numerical convolution",
        "",
        f"The N-trap density of eq. 11 of the Takeuchi paper is compared with eq. 10 convolved with itself by eq. 7, "
        f"on a trapezoid grid of x over Lambda with a step of {found['step']:g} up to {found['span']:g}. The density "
        f"must agree within 1e-4 of its peak and the survival function within 1% wherever it is at least 3e-7. The "
        f"columns give each error as a share of its bound.",
        "",
        "| N | peak | density error of bound | survival error of bound | smallest survival compared | result |",
        "| ---: | ---: | ---: | ---: | ---: | --- |",
    ]
    for row in found["rows"]:
        lines.append(f"| {row['count']} | {row['peak']:.4f} | {row['density_ratio']:.3f} | {row['survival_ratio']:.3f} "
                     f"| {row['smallest']:.2g} | {check_cell(row)} |")
    return "\n".join(lines)


def qq_section(samplers: dict) -> str:
    lines = [
        "## QQ data",
        "",
        "Quantiles of the sampled shifts (WID and the file's RTN source) against the stated distribution, in mV. The "
        f"record of `mutad sampler-check` holds {len(QQ_SHOWN)} of its points here and all of them for the datasheet.",
        "",
        "| device (W/L µm) | " + " | ".join(f"p {p:g}" for p in QQ_SHOWN) + " |",
        "| --- | " + " | ".join("---:" for _ in QQ_SHOWN) + " |",
    ]
    for found in samplers["temps"].values():
        for row in found["classes"]:
            points = {round(point["p"], 6): point for point in row["sources"][found["rtn_source"]]["qq"]}
            cells = []
            for p in QQ_SHOWN:
                point = points[round(p, 6)]
                cells.append(f"{point['sampled'] * 1e3:.2f} / {point['stated'] * 1e3:.2f}")
            lines.append(f"| {device(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def vectors_section(samples: list[dict]) -> str:
    if not samples:
        return ""
    lines = [
        "## Shift vectors",
        "",
        "Each cell gets its vectors at each temperature from the same seed, and every supply of that temperature "
        "takes the same vectors, as one die does. Largest shift in mV.",
        "",
        "| cell | arcs | temperature (C) | transistors | vectors | largest shift |",
        "| --- | --- | ---: | ---: | ---: | ---: |",
    ]
    for record in samples:
        for temp, found in record["temps"].items():
            largest = max(abs(value) for vector in found["vectors"] for value in vector)
            lines.append(f"| {record['cell']} | {record['arcs']} | {temp} | {len(found['transistors'])} "
                         f"| {len(found['vectors'])} | {largest * 1e3:.2f} |")
    return "\n".join(lines)


def build(wid: dict, samplers: dict, samples: list[dict], stamp: str, command: str) -> str:
    first = next(iter(samplers["temps"].values()))
    head = [
        "# Variation parameters",
        "",
        f"Made by `{command}` at {stamp}. The parameters come from `{first['parameters']}`, with the WID source "
        f"`{first['wid_source']}` and the RTN source `{first['rtn_source']}`. " + (
            "The RTN parameters are scaled with each device's gate area." if first["scale_with_area"] else
            "The kit gives no RTN data, so the RTN parameters of the papers apply to every device size unscaled."),
    ]
    parts = [*head, "", wid_section(wid), "", sampler_section(samplers), eq11_section(samplers), "",
             qq_section(samplers)]
    shown = vectors_section(samples)
    if shown:
        parts += ["", shown]
    return "\n".join(parts) + "\n"
