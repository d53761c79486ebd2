import json

import pytest

from mutad import report, waveforms
from mutad.characterise import CharacteriseError
from mutad.waveforms import Shape

PS = 1e-12
LEVELS = (0.0, 0.02, 0.05, 0.1, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98, 1.0)
THRESHOLDS = {"slew_lower": 0.2, "slew_upper": 0.8, "input": 0.5, "derate": 1.0}


def row(slew, times):
    return Shape(slew * PS, LEVELS, tuple(t * PS for t in times))


def write_record(path, rise, fall, added=(), unloaded=()):
    record = waveforms.build("typ_1p20V_25C", rise, fall, THRESHOLDS)
    rows = [{"slew": shape.slew, "edge": edge, "load": 10e-15 * (k + 1), "transition": shape.slew,
             "unloaded": (edge, shape.slew) in unloaded}
            for edge, shapes in (("rise", rise), ("fall", fall)) for k, shape in enumerate(shapes)]
    slews = [shape.slew for shape in record.rise]
    checks = [{"between": [a, b], "slew": (a + b) / 2, "ratio": 0.05 * (k + 1), "where": f"pair {k}"}
              for k, (a, b) in enumerate(zip(slews, slews[1:]))]
    checks.append({"between": [slews[0], slews[-1]], "slew": 1.0, "ratio": 0.9, "where": "superseded pair"})
    made = {"rows": rows, "checks": checks, "added": [a * PS for a in added], "passes": 3,
            "check_states": ["sg13g2_inv_1 A"], "cpu_seconds": {"python": 1.0, "ngspice": 2.0}}
    waveforms.save(record, path, {"made": made})
    return path


# Rise row at 100 ps: 20% at 30 ps, 80% at 130 ps, so 100 ps from 20% to 80% and 50% at 80 ps
RISE = [0, 5, 12, 20, 30, 80, 130, 150, 170, 200, 260]
FALL = [0, 8, 16, 26, 40, 90, 140, 156, 172, 190, 220]


def test_shape_row_against_hand_figures(tmp_path):
    shapes = [row(100, RISE), row(200, [2 * t for t in RISE]), row(400, [4 * t for t in RISE])]
    falls = [row(100, FALL), row(200, [2 * t for t in FALL]), row(400, [4 * t for t in FALL])]
    text = report.driver_section(write_record(tmp_path / "w.json", shapes, falls), "typ_1p20V_25C")
    # 2%: (5 - 80) / 100; 98%: (200 - 80) / 100
    assert "| rise | 0.1 | 10 | -0.750 | -0.680 | -0.600 | -0.500 | +0.000 | +0.500 | +0.700 | +0.900 | +1.200 |" in text
    # Fall, 20% to 80% from 40 to 140 ps, 50% at 90 ps
    assert "| fall | 0.4 | 30 | -0.820 | -0.740 | -0.640 | -0.500 | +0.000 | +0.500 | +0.660 | +0.820 | +1.000 |" in text
    # The worst of the final pairs, not of a superseded one
    assert "by at most 0.100 of the bound (pair 1 at" in text


def test_added_rows_are_left_out_of_the_shape_table(tmp_path):
    shapes = [row(100, RISE), row(150, RISE), row(200, RISE)]
    text = report.driver_section(write_record(tmp_path / "w.json", shapes, shapes, added=[150]), "typ_1p20V_25C")
    assert "1 of them added" in text
    assert "| rise | 0.15 |" not in text
    assert "| rise | 0.2 |" in text


def test_unloaded_rows_are_named(tmp_path):
    shapes = [row(100, RISE), row(200, RISE)]
    path = write_record(tmp_path / "w.json", shapes, shapes, unloaded=[("fall", 100 * PS)])
    assert "Unloaded rows, where the inverter alone is slower than the slew: fall at 0.1 ns." in (
        report.driver_section(path, "typ_1p20V_25C"))


def test_record_without_the_generator_account_fails(tmp_path):
    shapes = [row(100, RISE), row(200, RISE)]
    path = tmp_path / "w.json"
    waveforms.save(waveforms.build("typ_1p20V_25C", shapes, shapes, THRESHOLDS), path)
    with pytest.raises(CharacteriseError, match="lacks the generator's account"):
        report.driver_section(path, "typ_1p20V_25C")


def test_record_of_another_corner_fails(tmp_path):
    shapes = [row(100, RISE), row(200, RISE)]
    path = write_record(tmp_path / "w.json", shapes, shapes)
    with pytest.raises(waveforms.WaveformError, match="not typ_0p30V_25C"):
        report.driver_section(path, "typ_0p30V_25C")


def test_missing_record_fails(tmp_path):
    with pytest.raises(waveforms.WaveformError, match="No such file"):
        report.driver_section(tmp_path / "absent.json", "typ_1p20V_25C")
