import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mutad import cli, grids, kit as kitmodule, rawfile, refine
from mutad.characterise import truth_table
from mutad.grids import GridError
from mutad.kit import Corner, KitError, read_corners
from mutad.refine import RefineError

ROOT = kitmodule.PROJECT_ROOT
CASES = ROOT / "tests" / "cases"
KIT_SAMPLE = ROOT / "signoff" / "kit_sample.limits.toml"
KIT_CORNERS = ROOT / "signoff" / "kit.limits.toml"
PS = 1e-12


def limits_file(tmp_path, corner_lines: str, name: str = "own") -> Path:
    path = tmp_path / f"{name}.limits.toml"
    path.write_text('kind = "models"\nkit = "ihp-sg13g2"\n\n[[corner]]\n' + corner_lines +
                    '\n\n[library]\ncells = ["sg13g2_inv_1"]\n')
    return path


# Corners of a configuration

def test_corner_of_another_configuration_is_refused(kit):
    with pytest.raises(KitError, match=r"'typ_0p30V_25C' is not in configuration 'kit_sample' "
                                       r"\(slow_1p08V_125C, fast_1p32V_m40C\)"):
        kit.corner("typ_0p30V_25C", KIT_SAMPLE)


def test_unknown_corner_fails_on_the_command_line(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["header", "--corner", "slow_1p08V_125C", "--limits", str(ROOT / "signoff" / "sweep.limits.toml"),
                  "--drive", str(CASES / "driver_typ_1p20V_25C.json"), "--out", str(tmp_path / "header.lib")])
    assert stop.value.code == 1
    assert "'slow_1p08V_125C' is not in configuration 'sweep'" in capsys.readouterr().err
    assert not (tmp_path / "header.lib").exists()


def test_kit_corners_are_read_from_their_own_file(kit):
    corner = kit.corner("fast_1p32V_m40C", KIT_CORNERS)
    assert corner == Corner("fast_1p32V_m40C", "ff", 1.32, -40.0)
    assert corner.model_section == "mos_ff"
    assert not corner.extrapolated


def test_reference_corner_is_the_specifications_nominal(kit):
    assert kit.reference_corner() == Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


@pytest.mark.parametrize("lines, message", [
    ('name = "own"\nprocess = "tt"\nvdd = -1.0\ntemp = 25', "vdd must be positive"),
    ('name = "own"\nprocess = "tt"\nvdd = 0.0\ntemp = 25', "vdd must be positive"),
    ('name = "own"\nprocess = "tt"\nvdd = nan\ntemp = 25', "vdd must be a finite number"),
    ('name = "own"\nprocess = "tt"\nvdd = inf\ntemp = 25', "vdd must be a finite number"),
    ('name = "own"\nprocess = "tt"\nvdd = "1.2"\ntemp = 25', "vdd must be a finite number"),
    ('name = "own"\nprocess = "tt"\nvdd = 1.2\ntemp = "hot"', "temp must be a finite number"),
    ('name = "own"\nprocess = "tt"\nvdd = 1.2\ntemp = true', "temp must be a finite number"),
    ('name = "own"\nprocess = "tt"\nvdd = 1.2\ntemp = nan', "temp must be a finite number"),
    ('name = "own"\nprocess = "tt"\nvdd = 1.2', "lacks 'temp'"),
    ('name = "own"\nvdd = 1.2\ntemp = 25', "lacks 'process'"),
    ('name = "own"\nprocess = 3\nvdd = 1.2\ntemp = 25', "not a section name"),
    ('name = "own corner"\nprocess = "tt"\nvdd = 1.2\ntemp = 25', "not a plain name"),
    ('name = "own"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n[[corner]]\nname = "own"\nprocess = "ss"\n'
     'vdd = 1.0\ntemp = 25', "appears twice"),
], ids=["negative supply", "zero supply", "nan supply", "infinite supply", "supply as text", "temperature as text",
        "temperature as bool", "nan temperature", "no temperature", "no process", "process as number",
        "name with a space", "twice"])
def test_garbled_corner_fails_before_any_deck(tmp_path, lines, message):
    with pytest.raises(KitError, match=message):
        read_corners(limits_file(tmp_path, lines))


def test_smallest_positive_supply_is_read(tmp_path):
    corner = read_corners(limits_file(tmp_path, 'name = "own"\nprocess = "tt"\nvdd = 1e-3\ntemp = -40'))["own"]
    assert corner.vdd == 1e-3 and corner.temp == -40


def test_process_without_a_model_section_fails(kit, tmp_path):
    path = limits_file(tmp_path, 'name = "own"\nprocess = "zz"\nvdd = 1.2\ntemp = 25')
    with pytest.raises(KitError, match="has no section mos_zz"):
        kit.corner("own", path)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = 'a'\n", "corner = 3\n", "not toml ="])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "broken.limits.toml"
    path.write_text(text)
    with pytest.raises(KitError):
        read_corners(path)
    with pytest.raises(KitError):
        read_corners(tmp_path / "absent.limits.toml")


# Corners where the kit ships tables

@pytest.mark.parametrize("name, vdd, temp, ships", [
    ("typ_1p20V_25C", 1.2, 25.0, True), ("slow_1p08V_125C", 1.08, 125.0, True),
    ("typ_0p30V_25C", 0.3, 25.0, False)])
def test_kit_tables_by_corner(kit, name, vdd, temp, ships):
    assert kit.ships_tables(Corner(name, "tt", vdd, temp)) is ships


@pytest.mark.parametrize("vdd, temp, what", [(1.2, 125.0, "nom_voltage"), (1.08, 25.0, "nom_temperature")])
def test_kit_corner_name_at_another_supply_or_temperature_fails(kit, vdd, temp, what):
    with pytest.raises(KitError, match=what):
        kit.ships_tables(Corner("slow_1p08V_125C", "ss", vdd, temp))


def test_kit_axis_grid_with_a_scale_fails(tmp_path, header):
    path = tmp_path / "grid.toml"
    path.write_text(grids.format_grid({}, 1.55, [value * 1.55 for value in header.index_1]))
    assert grids.slew_scale(path, kit_axis=False) == 1.55
    with pytest.raises(GridError, match="corner with kit tables"):
        grids.slew_scale(path, kit_axis=True)


def test_kit_corner_has_no_header_fallback(tmp_path, header):
    with pytest.raises(GridError, match="lists no sg13g2_inv_1"):
        grids.read_grid(tmp_path / "absent.toml", "sg13g2_inv_1", ["A"], header, grids.header_axes(header),
                        fallback=False)


# Lists for make

@pytest.mark.parametrize("what, limits, expected", [
    ("corners", "kit_sample", "slow_1p08V_125C fast_1p32V_m40C"),
    ("cells", "kit_sample", "sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_1 sg13g2_xnor2_1"),
    ("kit-tables", "kit_sample", "slow_1p08V_125C fast_1p32V_m40C"),
    ("scaled", "kit_sample", ""),
    ("kit-tables", "mutad", "typ_1p20V_25C"),
    ("scaled", "sweep", "typ_1p00V_25C typ_0p80V_25C typ_0p60V_25C typ_0p50V_25C typ_0p40V_25C typ_0p30V_25C"),
])
def test_lists_for_make(capsys, what, limits, expected):
    kitmodule.main([what, str(ROOT / "signoff" / f"{limits}.limits.toml")])
    assert capsys.readouterr().out.strip() == expected


@pytest.mark.parametrize("argv", [["corners"], ["sizes", str(KIT_SAMPLE)]])
def test_list_usage_fails(argv):
    with pytest.raises(SystemExit) as stop:
        kitmodule.main(argv)
    assert stop.value.code == 2


def test_list_of_garbled_limits_fails(tmp_path, capsys):
    path = limits_file(tmp_path, 'name = "own"\nprocess = "tt"\nvdd = -1.0\ntemp = 25')
    with pytest.raises(SystemExit) as stop:
        kitmodule.main(["corners", str(path)])
    assert stop.value.code == 1
    assert "vdd must be positive" in capsys.readouterr().err


# First estimates at a kit corner

def test_kit_corner_extends_the_kit_axis_and_scales_the_nominal_estimates(kit, header, tmp_path, monkeypatch):
    corner = kit.corner("slow_1p08V_125C", KIT_CORNERS)
    nominal_grid = grids.grid_file(kit.header_corner)
    monkeypatch.setattr(grids, "GRID_DIR", tmp_path)
    (tmp_path / nominal_grid.name).write_text(nominal_grid.read_text())
    here = {"corner": corner.name, "cell_rise": 120 * PS, "cell_fall": 130 * PS, "rise_transition": 150 * PS,
            "fall_transition": 110 * PS}
    there = {"corner": kit.header_corner, "cell_rise": 80 * PS, "cell_fall": 65 * PS, "rise_transition": 100 * PS,
             "fall_transition": 55 * PS}
    record = tmp_path / "fanout.json"
    record.write_text(json.dumps({"corner": here, "nominal": there}))

    axes, chain, estimates = refine.corner_start(kit, corner, "sg13g2_inv_1", ["A"], header, record)
    assert chain["ratios"]["slew"] == 1.72

    # The slowest nominal transition at 0.3 pF is a221oi_1 C1's rise with A1 and B1 high, 3.795 ns
    # at 2.5074 ns, which the rise ratio of 1.5 makes 5.6925 ns, passing 2.5074 ns by far more than
    # 5%; half a unit of its fourth figure (0.0005 ns) and rounding up to three figures give 5.70 ns.
    # Beyond the kit's axis that rise extends its last interval (3.695 ns at 1.263 ns, so 5.5425 ns
    # here, 0.15 ns per 1.2444 ns): 6.0773 ns at 5.70 ns, so 6.08 ns; 6.1231 ns at 6.08 ns, so
    # 6.13 ns; and 6.1292 ns at 6.13 ns, which with half a unit rounds up to 6.13 ns again
    kit_axes = grids.header_axes(header)
    assert axes.scale == kit_axes.scale and axes.loads == kit_axes.loads
    assert axes.slews[:-1] == kit_axes.slews
    assert axes.slews[-1] == pytest.approx(6.13e-9, rel=1e-12, abs=0)

    # The kit's seven slews keep the nominal estimates times each ratio, and the eighth extends the
    # last interval, never below the last row for a delay and never below half of it for a transition
    nominal = grids.committed_estimates(tmp_path / nominal_grid.name, "sg13g2_inv_1", ["A"], header)["A"]
    assert list(estimates["A"].slews) == list(axes.slews)
    reach = (6.13e-9 - nominal.slews[-1]) / (nominal.slews[-1] - nominal.slews[-2])
    for name, ratio in (("cell_rise", 1.5), ("cell_fall", 2.0), ("rise_transition", 1.5), ("fall_transition", 2.0)):
        scaled = nominal.values[name] * ratio
        assert np.allclose(estimates["A"].values[name][:-1], scaled, rtol=1e-9)
        extended = scaled[-1] + reach * (scaled[-1] - scaled[-2])
        floor = scaled[-1] / 2 if name.endswith("transition") else scaled[-1]
        assert np.allclose(estimates["A"].values[name][-1], np.maximum(extended, floor), rtol=1e-9)


def test_kit_corner_refinement_needs_the_record(kit, header):
    corner = kit.corner("fast_1p32V_m40C", KIT_CORNERS)
    with pytest.raises(RefineError, match="fan-out-of-four record"):
        refine.corner_start(kit, corner, "sg13g2_inv_1", ["A"], header, None)


# The configuration's corner reaches ngspice

def test_kit_sample_corner_reaches_the_deck(kit, run_dir):
    corner = kit.corner("slow_1p08V_125C", KIT_SAMPLE)
    cell, _ = truth_table(kit, corner, "sg13g2_inv_1", run_dir)
    deck = (run_dir / "truth.sp").read_text()
    assert re.search(r"^\.lib cornerMOSlv\.lib mos_ss$", deck, re.M)
    assert re.search(r"^\.temp 125(\.0)?$", deck, re.M)
    assert re.search(r"^VVDD VDD 0 1\.08$", deck, re.M)

    # The simulated high level is the corner's supply, not nominal's
    levels = [float(plot["v(y)"][0]) for plot in rawfile.read_raw(run_dir / "truth.raw")]
    assert max(levels) == pytest.approx(1.08, abs=0.01)
    assert min(levels) == pytest.approx(0.0, abs=0.01)
    assert cell.function == "!A"


# Make's plan per configuration

def planned(config: str, tmp_path) -> str:
    run = subprocess.run(["make", "-n", f"CONFIG={config}", f"OUT={tmp_path}", "signoff"], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    return run.stdout


def test_kit_configuration_neither_builds_nor_fits_the_sweep(tmp_path):
    plan = planned("kit_sample", tmp_path)
    assert "characterise --corner slow_1p08V_125C --limits signoff/kit_sample.limits.toml" in plan
    for absent in ("typ_0p30V_25C", "typ_1p20V_25C", " thresholds ", "currents", "sweep-fits", "fanout"):
        assert absent not in plan


def test_sweep_configuration_fits_the_sweep(tmp_path):
    plan = planned("sweep", tmp_path)
    for present in (" thresholds ", " currents ", " sweep-fits ", "fanout --corner typ_0p30V_25C"):
        assert present in plan
