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


# Gated chains that still miss

NAND = pending.chain_key("sg13g2_nand2_1", "A__B1", "typ_1p20V_25C")
HEAVY = pending.chain_key("sg13g2_inv_1", "A", "typ_0p30V_25C", heavy=True)


def test_chain_keys():
    assert NAND == "project:chain_point_load:sg13g2_nand2_1/A__B1/typ_1p20V_25C"
    assert HEAVY == "project:chain_point_load:sg13g2_inv_1/A/typ_0p30V_25C/heavy"


def test_listed_miss_is_held_and_an_unlisted_one_is_a_problem(tmp_path):
    path = pending_list(tmp_path, f"{NAND}  misses by 5.4%")
    listed, problems = pending.listed_misses(path, [(NAND, False), (HEAVY, False)])
    assert listed == [NAND]
    assert problems == [f"'{HEAVY}' misses and is not on {path}"]


def test_row_of_a_passing_check_must_go(tmp_path):
    path = pending_list(tmp_path, f"{HEAVY}  misses by 17%")
    listed, problems = pending.listed_misses(path, [(HEAVY, True), (NAND, True)])
    assert listed == []
    assert problems == [f"'{HEAVY}' stands on {path} but that check passes; remove the row"]


def test_listed_misses_without_a_list_fails(tmp_path):
    with pytest.raises(PendingError, match="is missing"):
        pending.listed_misses(tmp_path / "absent", [(NAND, False)])
