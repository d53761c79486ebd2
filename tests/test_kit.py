import re

import pytest

from mutad import grids, liberty
from mutad.kit import Corner, Kit, KitError, read_header


@pytest.fixture
def header_copy(kit, tmp_path):
    text = kit.liberty("typ_1p20V_25C").read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M).start()
    path = tmp_path / "header.lib"
    path.write_text(text[:cut])
    return path


def test_kit_header_reads(header_copy):
    header = read_header(header_copy)
    assert len(header.index_1) == 7
    assert len(header.index_2) == 7
    assert header.slew_derate_from_library == 1.0
    assert header.time_scale == 1e-9
    assert header.cap_scale == pytest.approx(1e-12)


def test_missing_attribute_named(header_copy):
    text = header_copy.read_text()
    trimmed = re.sub(r"^\s*slew_derate_from_library\s*:.*\n", "", text, flags=re.M)
    assert trimmed != text
    header_copy.write_text(trimmed)
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_header(header_copy)


def test_garbled_value_fails(header_copy):
    text = header_copy.read_text()
    garbled = re.sub(r"input_threshold_pct_rise\s*:\s*50\s*;", "input_threshold_pct_rise : fifty;", text)
    assert garbled != text
    header_copy.write_text(garbled)
    with pytest.raises(KitError, match="input_threshold_pct_rise"):
        read_header(header_copy)


def test_unknown_kit_fails():
    with pytest.raises(KitError):
        Kit("nokit")


# Temperature flag

@pytest.mark.parametrize("temp, flagged", [(-40.0, False), (125.0, False), (-40.1, True), (125.1, True), (25.0, False)])
def test_temperature_outside_model_range_is_flagged(kit, header, made_up_drive, temp, flagged, tmp_path):
    corner = Corner("typ_1p20V_hot", "tt", 1.2, temp)
    assert corner.extrapolated is flagged
    grid = tmp_path / "grid.toml"
    grid.write_text(grids.format_grid({}, 1.5, [value * 1.5 for value in header.index_1]))
    header = liberty.render_header(kit, corner, grid, made_up_drive(corner.name))
    assert ("extrapolated" in header) is flagged
