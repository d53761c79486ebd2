import re

import pytest

from mutad.mapping import MappingError, check_mapping

LIBRARY_CELLS = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1", "sg13g2_o21ai_1"}
TOP = "mapping_design"


@pytest.fixture
def library(cases):
    return cases / "mapping_cells.lib"


@pytest.fixture
def design(cases):
    return cases / "mapping_design.v"


def without_cell(text: str, name: str) -> str:
    start = text.index(f"  cell ({name}) {{")
    following = re.compile(r"^  cell \(", re.M).search(text, start + 1)
    end = following.start() if following else text.rindex("}")
    return text[:start] + text[end:]


def test_design_maps_onto_library_cells(library, design, tmp_path):
    result = check_mapping(library, design, TOP, tmp_path / "work")
    assert set(result["cells"]) <= LIBRARY_CELLS
    assert {"sg13g2_inv_1", "sg13g2_nand2_1"} <= set(result["cells"])
    assert result["total"] == sum(result["cells"].values())
    assert result["total"] >= 20


def test_library_without_nand2_fails(library, design, tmp_path):
    trimmed = tmp_path / "no_nand2.lib"
    trimmed.write_text(without_cell(library.read_text(), "sg13g2_nand2_1"))
    assert "sg13g2_nand2_1" not in trimmed.read_text()
    with pytest.raises(MappingError, match="sg13g2_nand2_1"):
        check_mapping(trimmed, design, TOP, tmp_path / "work")


def test_missing_liberty_fails(design, tmp_path):
    with pytest.raises(MappingError, match="does not exist"):
        check_mapping(tmp_path / "absent.lib", design, TOP, tmp_path / "work")


def test_liberty_without_cells_fails(library, design, tmp_path):
    text = library.read_text()
    header = tmp_path / "header.lib"
    header.write_text(text[:text.index("  cell (")] + "}\n")
    with pytest.raises(MappingError, match="no cell"):
        check_mapping(header, design, TOP, tmp_path / "work")


def test_non_equivalent_reference_fails(library, design, tmp_path):
    text = design.read_text()
    altered = text.replace("a ^ b", "a | b")
    assert altered != text
    reference = tmp_path / "reference.v"
    reference.write_text(altered)
    with pytest.raises(MappingError, match="proof did fail"):
        check_mapping(library, design, TOP, tmp_path / "work", reference=reference)


def test_missing_yosys_fails(library, design, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        check_mapping(library, design, TOP, tmp_path / "work")
