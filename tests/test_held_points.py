import pytest

from mutad.characterise import CharacteriseError, held_points

INV = "sg13g2_inv_1"
LOW = "typ_0p30V_25C"
POINT = {"cell": f'"{INV}"', "corner": f'"{LOW}"', "state": '"A"', "slew_ns": "7207.4", "load_pf": "0.001595"}


def written(tmp_path, **changes):
    """A file of one point, with some values replaced and those given as None left out."""
    entry = {**POINT, **changes}
    lines = ["[[point]]"] + [f"{key} = {value}" for key, value in entry.items() if value is not None]
    path = tmp_path / "held.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# The committed file

def test_committed_points_read_in_si_units(cases, header):
    points = held_points(cases / "held_points.toml", INV, LOW, header)
    assert len(points) == 2
    for (state, slew, load), (want_slew, want_load) in zip(points, [(7207.4e-9, 1.595e-15), (8060.15e-9, 1.04375e-15)]):
        assert state == "A"
        assert slew == pytest.approx(want_slew, rel=1e-12, abs=0)
        assert load == pytest.approx(want_load, rel=1e-12, abs=0)


def test_committed_nand2_point_reads_in_si_units(cases, header):
    points = held_points(cases / "held_points.toml", "sg13g2_nand2_1", LOW, header)
    assert len(points) == 1
    state, slew, load = points[0]
    assert state == "A__B1"
    assert slew == pytest.approx(8500e-9, rel=1e-12, abs=0)
    assert load == pytest.approx(1.7e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("cell, corner", [("sg13g2_nor3_1", LOW), (INV, "typ_1p20V_25C"),
                                          ("sg13g2_nand2_1", "typ_1p20V_25C")])
def test_committed_file_holds_nothing_for_another_cell_or_corner(cases, header, cell, corner):
    assert held_points(cases / "held_points.toml", cell, corner, header) == []


def test_written_point_reads_as_the_committed_one(tmp_path, cases, header):
    assert held_points(written(tmp_path), INV, LOW, header) == held_points(cases / "held_points.toml", INV, LOW,
                                                                           header)[:1]


# Missing and garbled files

def test_missing_file_fails(tmp_path, header):
    with pytest.raises(CharacteriseError, match="held points"):
        held_points(tmp_path / "absent.toml", INV, LOW, header)


def test_file_that_does_not_parse_fails(tmp_path, header):
    path = tmp_path / "held.toml"
    path.write_text('[[point]]\ncell = "sg13g2_inv_1\nslew_ns = 7207.4\n')
    with pytest.raises(CharacteriseError, match="held points"):
        held_points(path, INV, LOW, header)


@pytest.mark.parametrize("key", list(POINT))
def test_missing_key_fails(tmp_path, header, key):
    with pytest.raises(CharacteriseError, match="point 0"):
        held_points(written(tmp_path, **{key: None}), INV, LOW, header)


@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
def test_word_where_a_number_goes_fails(tmp_path, header, key):
    with pytest.raises(CharacteriseError, match="point 0"):
        held_points(written(tmp_path, **{key: '"slow"'}), INV, LOW, header)


@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
@pytest.mark.parametrize("value", ["quoted", "true"])
def test_quoted_number_or_boolean_fails(tmp_path, header, key, value):
    text = f'"{POINT[key]}"' if value == "quoted" else value
    with pytest.raises(CharacteriseError, match="point 0"):
        held_points(written(tmp_path, **{key: text}), INV, LOW, header)


# Slew and load must be positive

@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
@pytest.mark.parametrize("value", ["0.0", "-0.001595", "-7207.4"])
def test_zero_or_negative_slew_or_load_fails(tmp_path, header, key, value):
    with pytest.raises(CharacteriseError, match="positive finite slew and load"):
        held_points(written(tmp_path, **{key: value}), INV, LOW, header)


@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
def test_infinite_slew_or_load_fails(tmp_path, header, key):
    with pytest.raises(CharacteriseError, match="point 0"):
        held_points(written(tmp_path, **{key: "inf"}), INV, LOW, header)


@pytest.mark.parametrize("key", ["slew_ns", "load_pf"])
def test_tiny_positive_slew_or_load_reads(tmp_path, header, key):
    points = held_points(written(tmp_path, **{key: "1e-6"}), INV, LOW, header)
    assert len(points) == 1
