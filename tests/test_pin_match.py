import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mutad import cells, pinmatch

ROOT = Path(__file__).resolve().parents[1]
FF = 1e-15
PS = 1e-12


# Secant and verdict

def found(lumped_delay, delay=400 * PS):
    return {"lumped_delay": lumped_delay, "delay": delay}


def test_secant_lands_on_a_straight_line():
    # Lumped delay 100 ps per fF, real pin 400 ps: 4 fF
    history = [(2 * FF, found(200 * PS)), (2.1 * FF, found(210 * PS))]
    assert pinmatch.secant(history) == pytest.approx(4 * FF, rel=1e-9)


def test_secant_without_a_slope_fails():
    with pytest.raises(pinmatch.PinMatchError, match="did not move"):
        pinmatch.secant([(2 * FF, found(200 * PS)), (2.1 * FF, found(200 * PS))])


def test_match_tolerance():
    assert pinmatch.matched(found(400.03 * PS))
    assert not pinmatch.matched(found(400.05 * PS))
    assert not pinmatch.matched(found(399.95 * PS))


def record(rise, fall):
    edges = {}
    for name, error in (("rise", rise), ("fall", fall)):
        edges[name] = {"matched": (1 + error) * 2.7 * FF, "rule": 2.7 * FF, "error": error,
                       "within": abs(error) <= pinmatch.BOUND}
    return {"cell": "sg13g2_nand2_1", "state": "A__B1", "corner": "typ_1p20V_25C", "bound": pinmatch.BOUND,
            "edges": edges}


@pytest.mark.parametrize("rise, fall, failed", [
    (0.0199, -0.0199, []),
    (0.0201, 0.0, ["rise"]),
    (0.0, -0.0201, ["fall"]),
    (-0.0201, 0.0201, ["rise", "fall"]),
])
def test_bound_of_two_percent(rise, fall, failed):
    problems = pinmatch.failures(record(rise, fall))
    assert [line.split(" input")[0].split()[-1] for line in problems] == failed
    for line in problems:
        assert line.startswith("sg13g2_nand2_1 A__B1 at typ_1p20V_25C")
        assert "outside 2%" in line


# Inputs

def test_driver_record_without_rows_fails(tmp_path):
    path = tmp_path / "driver.json"
    path.write_text(json.dumps({"rise": []}))
    with pytest.raises(pinmatch.PinMatchError, match="no rows of its generator"):
        pinmatch.driver_loads(path, 0.3294e-9)
    path.write_text("{garbled")
    with pytest.raises(pinmatch.PinMatchError, match="no rows of its generator"):
        pinmatch.driver_loads(path, 0.3294e-9)
    with pytest.raises(pinmatch.PinMatchError, match="no rows of its generator"):
        pinmatch.driver_loads(tmp_path / "missing.json", 0.3294e-9)


def test_driver_rows_at_the_slew(cases):
    path = cases / "driver_typ_1p20V_25C.json"
    loads = pinmatch.driver_loads(path, 0.3294e-9)
    assert set(loads) == {"rise", "fall"} and all(load > 10 * FF for load in loads.values())
    with pytest.raises(pinmatch.PinMatchError, match="no rise and fall row"):
        pinmatch.driver_loads(path, 0.33e-9)


def test_side_inputs_are_tied_on_nets_of_their_own(kit):
    netlist = cells.parse_subckt(kit.subckt("sg13g2_nand2_1"))
    cell = cells.Cell("sg13g2_nand2_1", ["A", "B"], "Y", "!(A&B)", {}, netlist)
    nets, sides = pinmatch.dut_ports(cell, cells.State("A", "negative_unate", {"B": 1}))
    assert dict(zip(netlist.ports, nets)) == {"Y": "out", "A": "pin", "B": "side_B", "VDD": "VDD", "VSS": "VSS"}
    assert sides == [{"name": "VB", "net": "side_B", "level": 1}]


# The whole-swing rule as a planted patch: the match must fail it on nand2_1 A at 1.20 V

def test_whole_swing_rule_misses_the_matched_load(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("mutad", "config"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff", ignore=shutil.ignore_patterns("pending"))
    patch = ROOT / "tests" / "faults" / "whole_swing.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, "-m", "mutad.cli", "pin-match", "--corner", "typ_1p20V_25C",
                           "--limits", "signoff/nominal.limits.toml", "--cell", "sg13g2_nand2_1", "--state", "A__B1",
                           "--drive", str(ROOT / "tests" / "cases" / "driver_typ_1p20V_25C.json"),
                           "--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "match.json")],
                          cwd=copy, env=environment, capture_output=True, text=True, timeout=600)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "sg13g2_nand2_1 A__B1 at typ_1p20V_25C rise input: delay-matched" in done.stderr
    assert "sg13g2_nand2_1 A__B1 at typ_1p20V_25C fall input: delay-matched" in done.stderr

    # The copy ran, so its record is there: the whole-swing figure is about 1.35 times the match
    written = json.loads((tmp_path / "match.json").read_text())
    for figure in written["edges"].values():
        assert figure["rule"] == pytest.approx(figure["swing"], rel=1e-12)
        assert figure["error"] < -0.2
