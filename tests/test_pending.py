import pytest

from mutad import pending
from mutad.pending import PendingError

MISSING_ROW = "mutad:liberty:sg13g2_xnor2_1/typ_1p20V_25C/present"


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(row + "\n" for row in rows))
    return path


@pytest.mark.parametrize("key", [
    "mutad:arcs:sg13g2_inv_1",
    "mutad:reference:typ_1p20V_25C",
    "mutad:liberty:unseen_points",
    "mutad:gate:delay_bound",
])
def test_accuracy_gate_rows_reported(tmp_path, key):
    path = pending_list(tmp_path, "mutad:build:sdf  not built", f"{key}  misses its bound")
    problems = pending.check(path)
    assert len(problems) == 1
    assert key in problems[0]


def test_build_row_allowed(tmp_path):
    path = pending_list(tmp_path, "# parts not built", "mutad:build:timed_paths  not built")
    assert pending.check(path) == []


def test_row_without_reason_fails(tmp_path):
    path = pending_list(tmp_path, "mutad:build:timed_paths")
    with pytest.raises(PendingError):
        pending.check(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError):
        pending.check(tmp_path / "pending")


# Cells left out of a library

@pytest.fixture
def lib_dir(tmp_path):
    corner = tmp_path / "lib" / "typ_1p20V_25C"
    corner.mkdir(parents=True)
    (corner / "sg13g2_inv_1.lib").write_text("cell (sg13g2_inv_1) {}\n")
    (corner / "sg13g2_xnor2_1.miss").write_text("unseen points miss 5% or 2 ps: cell_rise +6.0%\n")
    return tmp_path / "lib"


def test_left_out_cell_without_row_reported(tmp_path, lib_dir):
    path = pending_list(tmp_path, "mutad:build:timed_paths  not built")
    problems = pending.check(path, lib_dir)
    assert len(problems) == 1
    assert MISSING_ROW in problems[0]


def test_left_out_cell_with_row_passes(tmp_path, lib_dir):
    path = pending_list(tmp_path, f"{MISSING_ROW}  misses the unseen-point bound")
    assert pending.check(path, lib_dir) == []
