import json
import os

import pytest

from mutad import summary
from mutad.characterise import ARC_CLASSES
from mutad.summary import SummaryError


def write_cell(root, corner, cell, ratio, points=100, cpu=10.0, start=1000.0, end=1100.0, passed=True, scale=1.0):
    folder = root / corner / cell
    folder.mkdir(parents=True)
    result = {"corner": corner, "points": points, "retries": 1, "slew_scale": scale,
              "cpu_seconds": {"python": 1.0, "ngspice": cpu}}
    worst = {name: {"arc_class": name, "ratio": ratio * (1 + k / 10), "error_pct": 1.0, "error_ps": 0.5,
                    "where": "A"} for k, name in enumerate(ARC_CLASSES)}
    checked = {"corner": corner, "points": 10, "retries": 0, "passed": passed, "worst": worst,
               "cpu_seconds": {"python": 0.5, "ngspice": 2.0}}
    (folder / "result.json").write_text(json.dumps(result))
    (folder / "unseen.json").write_text(json.dumps(checked))
    (folder / "truth.sp").write_text("* truth\n")
    os.utime(folder / "truth.sp", (start, start))
    os.utime(folder / "unseen.json", (end, end))


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_cell_wins_in_either_order(tmp_path, first, second):
    write_cell(tmp_path, "typ_0p30V_25C", "sg13g2_inv_1", first)
    write_cell(tmp_path, "typ_0p30V_25C", "sg13g2_nand2_1", second)
    figures = summary.corner_figures(tmp_path, "typ_0p30V_25C", ["sg13g2_inv_1", "sg13g2_nand2_1"])
    assert figures["worst"]["cell_rise"]["ratio"] == pytest.approx(0.6)
    assert figures["worst"]["cell_rise"]["cell"] == ("sg13g2_nand2_1" if second > first else "sg13g2_inv_1")


def test_points_cpu_and_wall_add_up(tmp_path):
    write_cell(tmp_path, "typ_1p20V_25C", "sg13g2_inv_1", 0.2, points=100, cpu=10.0, start=1000.0, end=1100.0)
    write_cell(tmp_path, "typ_1p20V_25C", "sg13g2_nand2_1", 0.2, points=50, cpu=20.0, start=1010.0, end=1300.0,
               passed=False)
    figures = summary.corner_figures(tmp_path, "typ_1p20V_25C", ["sg13g2_inv_1", "sg13g2_nand2_1"])
    assert figures["grid"] == 150
    assert figures["cpu"] == pytest.approx(2 * (1.0 + 0.5 + 2.0) + 10.0 + 20.0)
    assert figures["end"] - figures["start"] == pytest.approx(300.0)
    assert figures["missed"] == ["sg13g2_nand2_1"]
    text = summary.build_summary(tmp_path, ["typ_1p20V_25C"], ["sg13g2_inv_1", "sg13g2_nand2_1"], "make", "today")
    assert "| typ_1p20V_25C | 150 | 20 | 2 | 37 | 300 |" in text


def test_missing_cell_fails(tmp_path):
    write_cell(tmp_path, "typ_1p20V_25C", "sg13g2_inv_1", 0.2)
    with pytest.raises(Exception, match="sg13g2_nand2_1"):
        summary.corner_figures(tmp_path, "typ_1p20V_25C", ["sg13g2_inv_1", "sg13g2_nand2_1"])


def test_garbled_ratio_fails(tmp_path):
    write_cell(tmp_path, "typ_1p20V_25C", "sg13g2_inv_1", 0.2)
    path = tmp_path / "typ_1p20V_25C" / "sg13g2_inv_1" / "unseen.json"
    data = json.loads(path.read_text())
    data["worst"]["cell_fall"]["ratio"] = "small"
    path.write_text(json.dumps(data))
    with pytest.raises(SummaryError, match="ratio|garbles"):
        summary.corner_figures(tmp_path, "typ_1p20V_25C", ["sg13g2_inv_1"])


def test_results_of_another_corner_fail(tmp_path):
    write_cell(tmp_path, "typ_1p20V_25C", "sg13g2_inv_1", 0.2)
    (tmp_path / "typ_0p30V_25C").mkdir()
    (tmp_path / "typ_1p20V_25C").rename(tmp_path / "typ_0p30V_25C" / "moved")
    (tmp_path / "typ_0p30V_25C" / "moved" / "sg13g2_inv_1").rename(tmp_path / "typ_0p30V_25C" / "sg13g2_inv_1")
    with pytest.raises(SummaryError, match="another corner"):
        summary.corner_figures(tmp_path, "typ_0p30V_25C", ["sg13g2_inv_1"])


def test_cells_on_different_slew_scales_fail(tmp_path):
    write_cell(tmp_path, "typ_0p30V_25C", "sg13g2_inv_1", 0.2, scale=2480)
    write_cell(tmp_path, "typ_0p30V_25C", "sg13g2_nand2_1", 0.2, scale=2470)
    with pytest.raises(SummaryError, match="slew scales"):
        summary.corner_figures(tmp_path, "typ_0p30V_25C", ["sg13g2_inv_1", "sg13g2_nand2_1"])
