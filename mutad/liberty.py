"""Liberty files, one per cell and corner, and the header that make puts in front of them."""

from __future__ import annotations

from . import MutadError

import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .characterise import ARC_CLASSES
from .grids import corner_axes, grid_sizes
from .kit import Corner, Header, Kit
from . import waveforms

TEMPLATES = Path(__file__).resolve().parent / "templates"


def template_name(slews: int, loads: int) -> str:
    return f"delay_template_{slews}x{loads}"


class LibertyError(MutadError):
    pass


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def number(value: float) -> str:
    return f"{value:.6g}"


def axis(values, scale: float) -> str:
    return ", ".join(number(value / scale) for value in values)


def slowest_state(records: dict[str, dict]) -> str:
    """The state with the largest delay, rise or fall, at the largest slew and load.

    Default groups copy all four tables from this one state, because tables merged entry by entry
    from several states have steps that no index point can interpolate.
    """
    if not records:
        raise LibertyError("no states to choose from")
    best_key, best = None, None
    for key, record in records.items():
        corner = max(record["tables"]["cell_rise"][-1][-1], record["tables"]["cell_fall"][-1][-1])
        if best is None or corner > best:
            best_key, best = key, corner
    return best_key


@dataclass
class Group:
    pin: str
    sense: str
    when: str
    sdf_cond: str
    tables: list[dict] = field(default_factory=list)


def make_tables(record: dict, header: Header) -> list[dict]:
    tables = []
    for name in ARC_CLASSES:
        rows = [", ".join(number(value / header.time_scale) for value in row) for row in record["tables"][name]]
        tables.append({"name": name, "template": template_name(len(record["index_1"]), len(record["index_2"])),
                       "index_1": axis(record["index_1"], header.time_scale),
                       "index_2": axis(record["index_2"], header.cap_scale), "rows": rows})
    return tables


def timing_groups(result: dict, header: Header) -> list[Group]:
    groups = []
    for pin in result["inputs"]:
        records = {key: record for key, record in result["states"].items() if record["pin"] == pin}
        if not records:
            raise LibertyError(f"{result['cell']}: pin {pin} has no state")
        senses = {record["sense"] for record in records.values()}
        if len(records) == 1:
            record = next(iter(records.values()))
            groups.append(Group(pin, record["sense"], "", "", make_tables(record, header)))
            continue
        for record in records.values():
            groups.append(Group(pin, record["sense"], record["when"], record["sdf_cond"],
                                make_tables(record, header)))
        default = records[slowest_state(records)]
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        groups.append(Group(pin, sense, "", "", make_tables(default, header)))
    return groups


def state_capacitances(record: dict, where: str) -> tuple[float, float]:
    """A state's own rise and fall capacitance at the middle base point, in farads."""
    values = []
    for edge in ("rise", "fall"):
        value = record.get(f"{edge}_capacitance") if isinstance(record, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LibertyError(f"{where}: the state record has no {edge}_capacitance")
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"{where}: {edge}_capacitance {value!r} is not a positive capacitance")
        values.append(float(value))
    return values[0], values[1]


def capacitances(result: dict, pin: str) -> tuple[float, float]:
    """Largest capacitance over the pin's states, for each edge, in farads."""
    records = {key: record for key, record in result["states"].items() if record["pin"] == pin}
    if not records:
        raise LibertyError(f"{result['cell']} has no states of pin {pin}")
    values = [state_capacitances(record, f"{result['cell']} {key}") for key, record in records.items()]
    return max(rise for rise, _ in values), max(fall for _, fall in values)


def pin_capacitance(result: dict, pin: str, header: Header) -> dict[str, str]:
    """Liberty's capacitance is the mean of the two edges. No capacitance ranges are written, because
    OpenSTA takes a range's ends in place of rise_capacitance and fall_capacitance."""
    rise, fall = capacitances(result, pin)
    scale = header.cap_scale
    return {"name": pin, "rise_capacitance": number(rise / scale), "fall_capacitance": number(fall / scale),
            "capacitance": number((rise + fall) / 2 / scale)}


def library_name(kit: Kit, corner: Corner) -> str:
    return f"mutad_{kit.library}_{corner.name}"


def templates(kit: Kit, corner: Corner, grid_path: Path) -> list[dict]:
    """One template per table size, because ABC reads a table only when its indices have the
    template's size. The header grid is always present; refined sizes come from the grid file."""
    header = kit.header()
    axes = corner_axes(grid_path, header, kit.ships_tables(corner))
    slews, loads = axes.slews, axes.loads
    sizes = {(len(slews), len(loads)): ([v / header.time_scale for v in slews], [v / header.cap_scale for v in loads])}
    for size, indices in grid_sizes(grid_path).items():
        sizes.setdefault(size, indices)
    return [{"name": template_name(*size), "index_1": ", ".join(number(v) for v in indices[0]),
             "index_2": ", ".join(number(v) for v in indices[1])} for size, indices in sorted(sizes.items())]


def render_header(kit: Kit, corner: Corner, grid_path: Path, drive: waveforms.DriverWaveforms) -> str:
    """The kit's header attributes for this corner. The kit's largest transition is its last slew
    index, so a sweep corner's grows with its last base slew."""
    header = kit.header()
    last = corner_axes(grid_path, header, kit.ships_tables(corner)).slews[-1] / header.time_scale
    scale = last / header.index_1[-1]
    return environment().get_template("header.lib.j2").render(
        header=header, corner=corner, kit_name=kit.name, library_name=library_name(kit, corner),
        templates=templates(kit, corner, grid_path), drive=waveforms.liberty_groups(drive, header.time_scale),
        max_transition=float(f"{header.default_max_transition * scale:.6g}"))


def render_cell(kit: Kit, corner: Corner, result: dict) -> str:
    header = kit.header()
    if result["corner"] != corner.name:
        raise LibertyError(f"result is for {result['corner']}, not {corner.name}")
    cell = {
        "name": result["cell"],
        "area": number(kit.cell_area(result["cell"])),
        "inputs": [pin_capacitance(result, pin, header) for pin in result["inputs"]],
        "output": result["output"],
        "function": result["function"],
        "max_capacitance": number(header.default_max_capacitance),
        "groups": timing_groups(result, header),
    }
    return environment().get_template("cell.lib.j2").render(cell=cell, drive_names=waveforms.NAMES)


def merge(header_text: str, cell_texts: list[str]) -> str:
    return header_text + "".join(cell_texts) + "}\n"
