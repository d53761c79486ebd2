import csv
import json
import statistics

import pytest

from mutad import MutadError, histograms
from mutad.histograms import HistogramError

CORNER = "typ_1p20V_25C"
INV = "sg13g2_inv_1"
NAND = "sg13g2_nand2_1"

# cell, table, own_ps, kit_ps
KIT_ROWS = [
    (INV, "cell_rise", 101.0, 100.0),
    (INV, "cell_rise", 103.0, 100.0),
    (INV, "cell_rise", 90.0, 100.0),
    (INV, "cell_rise", 5.0, 0.0),
    (INV, "cell_fall", 50.0, 40.0),
    (INV, "rise_transition", 20.0, 25.0),
    (INV, "fall_transition", 33.0, 30.0),
    (NAND, "cell_rise", 98.0, 100.0),
    (NAND, "cell_fall", 61.0, 60.0),
]

# state, class, table, ngspice in seconds
UNSEEN_ROWS = {
    INV: [
        ("A", "cell_rise", 101e-12, 100e-12),
        ("A", "cell_rise", 103e-12, 100e-12),
        ("A", "cell_rise", 90e-12, 100e-12),
        ("A", "cell_fall", 41e-12, 40e-12),
        ("A", "rise_transition", 24e-12, 25e-12),
        ("A", "fall_transition", 30e-12, 30e-12),
    ],
    NAND: [
        ("A__B1", "cell_rise", 52e-12, 50e-12),
        ("A__B1", "cell_fall", 70e-12, 70e-12),
        ("A__B1", "rise_transition", 33e-12, 30e-12),
        ("A__B1", "fall_transition", 19e-12, 20e-12),
    ],
}

# name, table_ps, ngspice_ps
ARC_ITEMS = [
    (f"{INV}/{CORNER}/delay/A-Y/rise", 138.0, [100.0, 120.0]),
    (f"{INV}/{CORNER}/delay/A-Y/fall", 40.0, [40.0]),
    (f"{INV}/{CORNER}/slew/A-Y/rise/between", 26.0, [25.0, 25.0]),
    (f"{INV}/{CORNER}/slew/A-Y/fall", 29.0, [30.0]),
    (f"{NAND}/{CORNER}/delay/B-Y/rise", 55.0, [50.0]),
]


def percent(value, reference):
    return 100.0 * (value - reference) / reference


def write_csv(path, rows, columns=("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for index, (cell, table, own, kit) in enumerate(rows):
            full = {"cell": cell, "arc": "A-Y", "timing_type": "combinational", "table": table,
                    "index": f"0 {index}", "own_ps": own, "kit_ps": kit}
            writer.writerow([full[column] for column in columns])


def write_inputs(root, kit_rows=KIT_ROWS, arc_items=ARC_ITEMS, unseen_rows=UNSEEN_ROWS):
    signoff_dir = root / "signoff"
    run_root = root / "run"
    write_csv(signoff_dir / "models" / f"reference.{CORNER}.csv", kit_rows)

    items = [{"name": f"{INV}/{CORNER}/capacitance/A", "status": "pass", "text": "capacitance"},
             {"name": f"{INV}/ff_1p32V_m40C/delay/A-Y/rise", "table_ps": 1.0, "ngspice_ps": [2.0]}]
    items += [{"name": name, "status": "pass", "gate": True, "table_ps": table, "ngspice_ps": simulated}
              for name, table, simulated in arc_items]
    report = {"verdict": "pass", "checks": {"arcs": {"status": "pass", "items": items}}}
    (signoff_dir / "report.json").write_text(json.dumps(report))

    for cell, rows in unseen_rows.items():
        cell_dir = run_root / CORNER / cell
        cell_dir.mkdir(parents=True)
        entries = [{"state": state, "class": name, "slew": 20e-12, "load": 5e-15, "table": table,
                    "ngspice": simulated, "ratio": 0.1} for state, name, table, simulated in rows]
        (cell_dir / "unseen.json").write_text(json.dumps({"cell": cell, "corner": CORNER, "rows": entries}))
    return run_root, signoff_dir


def run_build(root, cells=(INV, NAND), **inputs):
    run_root, signoff_dir = write_inputs(root, **inputs)
    return histograms.build(CORNER, list(cells), run_root, signoff_dir, root / "plots")


def table_rows(markdown):
    rows = {}
    for line in markdown.splitlines()[2:]:
        fields = [field.strip() for field in line.strip("|").split("|")]
        rows[fields[0], fields[1]] = fields[2:]
    return rows


# Sign convention

def test_errors_are_positive_when_ours_is_above(tmp_path):
    run_root, signoff_dir = write_inputs(tmp_path)

    kit = histograms.kit_errors(signoff_dir / "models" / f"reference.{CORNER}.csv", [INV, NAND])
    assert kit[INV, "cell_rise"] == pytest.approx([1.0, 3.0, -10.0])
    assert kit[INV, "cell_fall"] == pytest.approx([25.0])

    unseen = histograms.unseen_errors(run_root, CORNER, [INV, NAND])
    assert unseen[INV, "cell_rise"] == pytest.approx([1.0, 3.0, -10.0])
    assert unseen[NAND, "fall_transition"] == pytest.approx([-5.0])

    arcs = histograms.arcs_errors(signoff_dir / "report.json", CORNER, [INV, NAND])
    assert arcs[NAND, "cell_rise"] == pytest.approx([10.0])
    assert arcs[INV, "fall_transition"] == pytest.approx([percent(29.0, 30.0)])
    assert sum(len(values) for values in arcs.values()) == len(ARC_ITEMS)


# Median and worst

def test_median_and_worst_from_known_errors(tmp_path):
    rows = table_rows(run_build(tmp_path))

    kit_rise = [percent(own, kit) for cell, table, own, kit in KIT_ROWS if table == "cell_rise" and kit]
    unseen_rise = [percent(table, simulated) for rows_of_cell in UNSEEN_ROWS.values()
                   for _, name, table, simulated in rows_of_cell if name == "cell_rise"]
    assert rows["all", "cell_rise"][0] == str(len(kit_rise))
    assert float(rows["all", "cell_rise"][1]) == pytest.approx(statistics.median(map(abs, kit_rise)), abs=0.005)
    assert float(rows["all", "cell_rise"][5]) == pytest.approx(max(map(abs, unseen_rise)), abs=0.005)

    # 1%, 3% and -10% on the inverter alone
    assert rows[INV, "cell_rise"][:2] == ["3", "3.00"]
    assert rows[INV, "cell_rise"][4:] == ["3", "10.00"]
    assert rows[INV, "cell_fall"][:2] == ["1", "25.00"]

    # 138 ps against the range from 100 to 120 ps
    assert rows[INV, "cell_rise"][2:4] == ["1", "15.00"]
    assert rows["all", "cell_rise"][2:4] == ["2", "15.00"]


def test_cell_without_a_class_shows_no_entries(tmp_path):
    rows = table_rows(run_build(tmp_path))
    assert rows[NAND, "rise_transition"][:2] == ["0", "-"]
    assert rows[NAND, "cell_fall"][2:4] == ["0", "-"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unseen_point_in_either_order(tmp_path, order):
    unseen = {cell: rows[::order] for cell, rows in UNSEEN_ROWS.items()}
    rows = table_rows(run_build(tmp_path, unseen_rows=unseen))
    assert rows[INV, "cell_rise"][4:] == ["3", "10.00"]
    assert rows["all", "rise_transition"][4:] == ["2", "10.00"]


@pytest.mark.parametrize("simulated", [[100.0, 120.0], [120.0, 100.0]])
@pytest.mark.parametrize("table, expected", [(110.0, 0.0), (125.0, 100 * 5 / 120), (95.0, -5.0)])
def test_ngspice_range_in_either_order(tmp_path, simulated, table, expected):
    items = [(f"{INV}/{CORNER}/delay/A-Y/rise", table, simulated)] + ARC_ITEMS[1:]
    run_root, signoff_dir = write_inputs(tmp_path, arc_items=items)
    arcs = histograms.arcs_errors(signoff_dir / "report.json", CORNER, [INV, NAND])
    assert arcs[INV, "cell_rise"] == pytest.approx([expected])


# Failures

@pytest.mark.parametrize("relative", [f"signoff/models/reference.{CORNER}.csv", "signoff/report.json",
                                      f"run/{CORNER}/{NAND}/unseen.json"])
def test_missing_file(tmp_path, relative):
    run_root, signoff_dir = write_inputs(tmp_path)
    (tmp_path / relative).unlink()
    with pytest.raises(HistogramError, match="missing input"):
        histograms.build(CORNER, [INV, NAND], run_root, signoff_dir, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_garbled_number_in_csv(tmp_path):
    kit_rows = KIT_ROWS[:1] + [(INV, "cell_rise", "10l.0", 100.0)] + KIT_ROWS[2:]
    with pytest.raises(HistogramError, match="own_ps"):
        run_build(tmp_path, kit_rows=kit_rows)


def test_missing_column_in_csv(tmp_path):
    run_root, signoff_dir = write_inputs(tmp_path)
    write_csv(signoff_dir / "models" / f"reference.{CORNER}.csv", KIT_ROWS,
              columns=("cell", "arc", "timing_type", "table", "index", "own_ps"))
    with pytest.raises(HistogramError, match="kit_ps"):
        histograms.build(CORNER, [INV, NAND], run_root, signoff_dir, tmp_path / "plots")


def test_garbled_number_in_unseen_and_arcs(tmp_path):
    unseen = {INV: UNSEEN_ROWS[INV] + [("A", "cell_rise", "fast", 100e-12)], NAND: UNSEEN_ROWS[NAND]}
    with pytest.raises(HistogramError, match="table"):
        run_build(tmp_path / "unseen", unseen_rows=unseen)
    items = ARC_ITEMS + [(f"{NAND}/{CORNER}/delay/A-Y/fall", 70.0, ["n/a"])]
    with pytest.raises(HistogramError, match="ngspice_ps"):
        run_build(tmp_path / "arcs", arc_items=items)


def test_report_without_arcs_check(tmp_path):
    run_root, signoff_dir = write_inputs(tmp_path)
    (signoff_dir / "report.json").write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(HistogramError, match="arcs"):
        histograms.build(CORNER, [INV, NAND], run_root, signoff_dir, tmp_path / "plots")


def test_cell_without_kit_rows(tmp_path):
    kit_rows = [row for row in KIT_ROWS if row[0] != NAND]
    with pytest.raises(HistogramError, match=NAND):
        run_build(tmp_path, kit_rows=kit_rows)


def test_class_without_any_entry(tmp_path):
    items = [item for item in ARC_ITEMS if "/slew/" not in item[0] or not item[0].endswith("/fall")]
    with pytest.raises(HistogramError, match="fall_transition"):
        run_build(tmp_path, arc_items=items)


def test_error_belongs_to_the_project():
    assert issubclass(HistogramError, MutadError)


# Figures

def test_figures_are_written(tmp_path):
    run_build(tmp_path)
    names = [f"kit_{CORNER}.png", f"arcs_{CORNER}.png", f"unseen_{CORNER}.png",
             f"kit_{CORNER}_{INV}.png", f"kit_{CORNER}_{NAND}.png"]
    for name in names:
        path = tmp_path / "plots" / name
        assert path.is_file(), name
        assert path.stat().st_size > 0
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
