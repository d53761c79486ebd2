"""The worst-of-N report: per arc, supply and N, the worst-case path delay with WID alone and with
WID and RTN, what RTN costs, the outliers, and the checks behind each figure."""

from __future__ import annotations

from pathlib import Path

from . import VariationError
from .worst import AGREEMENT, BEYOND, LEVEL, OUTLIER_DRAWS, OUTLIER_FACTOR, VARIANTS

FIELDS = ("cell", "corner", "vdd", "parameters", "rtn_source", "scale_with_area", "stages", "counts", "quantile",
          "paths", "states")


def check_records(records: list[dict]) -> list[dict]:
    if not records:
        raise VariationError("no worst-of-N records")
    seen = set()
    for record in records:
        missing = [name for name in FIELDS if not isinstance(record, dict) or name not in record]
        if missing:
            raise VariationError(f"a worst-of-N record lacks {', '.join(missing)}")
        if (record["cell"], record["corner"]) in seen:
            raise VariationError(f"two worst-of-N records of {record['cell']} at {record['corner']}")
        seen.add((record["cell"], record["corner"]))
        for name in ("parameters", "stages", "counts", "quantile", "rtn_source", "scale_with_area"):
            if record[name] != records[0][name]:
                raise VariationError(f"worst-of-N records of different {name}: {record[name]!r} and "
                                     f"{records[0][name]!r}")
        for key, entry in record["states"].items():
            if entry.get("chosen") is not None and set(entry.get("variants", {})) != set(VARIANTS):
                raise VariationError(f"worst-of-N record of {record['cell']} {key} at {record['corner']} lacks a variant")
    return records


def ordered(records: list[dict]) -> list[tuple[dict, str, dict]]:
    rows = [(record, key, entry) for record in records for key, entry in record["states"].items()]
    return sorted(rows, key=lambda row: (row[0]["cell"], row[1], -row[0]["vdd"]))


def headline(records: list[dict]) -> list[str]:
    counts = records[0]["counts"]
    lines = ["| arc | supply (V) | model | " + " | ".join(f"N = {count}: WID / WID+RTN (ns), RTN (%)"
                                                          for count in counts) + " |",
             "| --- | ---: | --- | " + " | ".join("---" for _ in counts) + " |"]
    for record, key, entry in ordered(records):
        if entry.get("chosen") is None:
            lines.append(f"| {record['cell']} {key} | {record['vdd']:.2f} | none | "
                         + " | ".join("no model meets the bound, see the pending list" for _ in counts) + " |")
            continue
        cells = []
        for wid, both in zip(entry["variants"]["wid"]["rows"], entry["variants"]["wid_rtn"]["rows"]):
            cells.append(f"{wid['figure'] * 1e9:.4g} / {both['figure'] * 1e9:.4g}, "
                         f"{100 * (both['figure'] / wid['figure'] - 1):+.2f}")
        lines.append(f"| {record['cell']} {key} | {record['vdd']:.2f} | {entry['chosen']} | " + " | ".join(cells) + " |")
    return lines


def first_costly(records: list[dict], share: float = 0.10) -> list[str]:
    """Per arc, the highest supply and the smallest N at which RTN costs more than share."""
    found = {}
    for record, key, entry in ordered(records):
        if entry.get("chosen") is None:
            continue
        for wid, both in zip(entry["variants"]["wid"]["rows"], entry["variants"]["wid_rtn"]["rows"]):
            if both["figure"] / wid["figure"] - 1 > share:
                found.setdefault((record["cell"], key), (record["vdd"], wid["count"]))
                break
    lines = [f"| arc | highest supply where RTN costs more than {100 * share:g}% | at N |", "| --- | ---: | ---: |"]
    for cell, key in sorted({(record["cell"], key) for record, key, _ in ordered(records)}):
        if (cell, key) in found:
            vdd, count = found[(cell, key)]
            lines.append(f"| {cell} {key} | {vdd:.2f} | {count} |")
        else:
            lines.append(f"| {cell} {key} | none | - |")
    return lines


def outlier_table(records: list[dict], least: float = 0.01) -> list[str]:
    """The arcs and supplies where any count expects at least least outliers per OUTLIER_DRAWS draws."""
    counts = records[0]["counts"]
    lines = ["| arc | supply (V) | " + " | ".join(f"N = {count}: WID / WID+RTN" for count in counts) + " |",
             "| --- | ---: | " + " | ".join("---" for _ in counts) + " |"]
    for record, key, entry in ordered(records):
        if entry.get("chosen") is None:
            continue
        pairs = list(zip(entry["variants"]["wid"]["rows"], entry["variants"]["wid_rtn"]["rows"]))
        if max(max(wid["outliers"], both["outliers"]) for wid, both in pairs) < least:
            continue
        cells = [f"{wid['outliers']:.3g} / {both['outliers']:.3g}" for wid, both in pairs]
        lines.append(f"| {record['cell']} {key} | {record['vdd']:.2f} | " + " | ".join(cells) + " |")
    return lines


def check_table(records: list[dict]) -> list[str]:
    """Per arc, over its supplies and both variants, the largest gap between the two estimates and the
    largest eq. 14 distance as a share of its bound, each with where it lies."""
    found: dict = {}
    for record, key, entry in ordered(records):
        if entry.get("chosen") is None:
            continue
        arc = found.setdefault((record["cell"], key), {"agreement": (0.0, "-"), "share": (0.0, "-")})
        for variant in VARIANTS:
            data = entry["variants"][variant]
            for row in data["rows"]:
                if row["agreement"] is not None and abs(row["agreement"]) > abs(arc["agreement"][0]):
                    arc["agreement"] = (row["agreement"], f"{record['vdd']:.2f} V {variant} N {row['count']}")
            for check in data["maxima"]:
                if check["distance"] / check["bound"] > arc["share"][0]:
                    arc["share"] = (check["distance"] / check["bound"], f"{record['vdd']:.2f} V {variant} N {check['count']}")
    lines = ["| arc | largest sampled against numerical (%) | at | largest eq. 14 distance over its bound | at |",
             "| --- | ---: | --- | ---: | --- |"]
    for (cell, key), arc in sorted(found.items()):
        lines.append(f"| {cell} {key} | {100 * arc['agreement'][0]:+.3f} | {arc['agreement'][1]} | "
                     f"{arc['share'][0]:.2f} | {arc['share'][1]} |")
    return lines


def build(records: list[dict], stamp: str, command: str) -> tuple[str, list[str]]:
    """The report and the gates' problems. An arc and supply without a chosen model has no figure, and
    the response report holds its row on the pending list."""
    records = check_records(records)
    first = records[0]
    problems = [problem for record in records for entry in record["states"].values() if entry.get("chosen")
                for problem in entry["problems"]]
    rtn_text = (f"The RTN part is the {first['rtn_source']} source of the parameter file, with the parameters of the "
                "papers" + (" unscaled, because the kit gives no RTN data." if not first["scale_with_area"] else
                            ", scaled with gate area."))
    lines = ["# Worst of N parallel paths", "",
             f"Made by `{command}` on {stamp}, with the parameters of `{first['parameters']}`. A path is "
             f"{first['stages']} stages of one arc at its chain point, an inverting arc alternating its edges, and each "
             f"stage is a cell of its own with its own shift vector. The path delay distribution P comes from the "
             f"response model chosen for the arc and supply (see the response report), and the worst of N paths "
             f"follows eq. 14 of the Islam and Onodera paper, P(x)^N. Each figure is the {first['quantile']:g} "
             f"quantile of the worst of N, with WID alone and with WID and RTN, and the cost of RTN is the second over "
             f"the first. {rtn_text} Stages are independent and each takes its chain point's nominal input edge, "
             "so the slowing that a slow stage's edge passes to the next is left out. At 0.30 V this understates the "
             "spread of a real path, and the worst-of-N figures there are optimistic.", "",
             f"P is estimated from {first['paths']:,} sampled paths, the estimate used while at least {BEYOND} of them "
             f"lie beyond the quantile that an N needs, and numerically beyond that, by carrying each device's shift "
             f"density through the model into a density of its stage's delay and convolving the devices and the "
             f"stages. Both must agree within {100 * AGREEMENT:g}% where both stand, a figure must never fall as N "
             f"grows, and the maxima of groups of N sampled paths must follow P(x)^N within the Kolmogorov-Smirnov "
             f"distance of a two-sided level of {LEVEL:g}, plus one cell's share of the grid.", "",
             "## Worst-case path delay", ""]
    lines += headline(records) + [""]
    lines += ["## Where RTN costs more than 10%", ""] + first_costly(records) + [""]
    lines += ["## Outliers", "",
              f"The paper's outliers: worst-of-N path delays beyond {OUTLIER_FACTOR:g} times the worst-case figure, "
              f"expected per {OUTLIER_DRAWS:,} worst-of-N draws, from the numerical P, for the arcs and supplies where "
              f"any count expects 0.01 or more. Probability that the grid leaves out (below 1e-8 a path) is not "
              f"counted.", ""]
    lines += outlier_table(records) + [""]
    lines += ["## Checks", ""] + check_table(records) + [""]
    if problems:
        lines += ["## Problems", ""] + [f"- {problem}" for problem in problems] + [""]
    return "\n".join(lines), problems


def plot(records: list[dict], path: Path) -> None:
    """Worst-case path delay against N, over the nominal path delay, one panel per arc, one line per
    supply and variant."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    arcs = sorted({(record["cell"], key) for record, key, entry in ordered(records) if entry.get("chosen")})
    if not arcs:
        raise VariationError("no arc has a worst-of-N figure to plot")
    columns = min(4, len(arcs))
    rows = (len(arcs) + columns - 1) // columns
    figure, axes = plt.subplots(rows, columns, figsize=(4 * columns, 3.2 * rows), squeeze=False)
    colours = {vdd: f"C{index}" for index, vdd in enumerate(sorted({record["vdd"] for record in records}, reverse=True))}
    for axis, (cell, key) in zip(axes.flat, arcs):
        for record, state, entry in ordered(records):
            if (record["cell"], state) != (cell, key) or not entry.get("chosen"):
                continue
            # One colour per supply, dashed for WID alone
            for variant, style in (("wid", "--"), ("wid_rtn", "-")):
                data = entry["variants"][variant]["rows"]
                axis.plot([row["count"] for row in data], [row["figure"] / entry["nominal_path"] for row in data],
                          style, color=colours[record["vdd"]], marker="o", markersize=3,
                          label=f"{record['vdd']:.2f} V {variant}")
        axis.set_xscale("log")
        axis.set_title(f"{cell} {key}", fontsize=9)
        axis.set_xlabel("N")
        axis.set_ylabel("worst case / nominal path")
    for axis in list(axes.flat)[len(arcs):]:
        axis.set_visible(False)
    axes.flat[0].legend(fontsize=6)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
