import numpy as np
import pytest

from mutad import grids
from mutad.grids import Estimates, GridError, read_grid

NS = 1e-9
PF = 1e-12


def estimate_block(header, scale=1.0):
    rows = len(header.index_1)
    columns = len(header.index_2)
    lines = []
    for name in grids.ESTIMATE_CLASSES:
        table = [[scale * (0.01 + 0.001 * i + 0.0001 * j) for j in range(columns)] for i in range(rows)]
        lines.append(f"{name} = " + str(table))
    return "\n".join(lines) + "\n"


def state_text(header, key="A", index_1="[0.0186, 2.5074]", index_2="[0.001, 0.3]", estimate=None):
    text = f"[sg13g2_inv_1.{key}]\nindex_1 = {index_1}\nindex_2 = {index_2}\n"
    block = estimate_block(header) if estimate is None else estimate
    return text + (f"[sg13g2_inv_1.{key}.estimate]\n" + block if block else "")


def write(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


# Reading the grid file

def test_grid_file_reads_indices_and_estimates(tmp_path, header):
    path = write(tmp_path, grids.FIRST_LINE + "\n" + state_text(header))
    grid = read_grid(path, "sg13g2_inv_1", ["A"], header)["A"]
    assert grid.slews == pytest.approx([0.0186 * NS, 2.5074 * NS])
    assert grid.loads == pytest.approx([0.001 * PF, 0.3 * PF])
    assert grid.estimates.values["cell_rise"][1, 2] == pytest.approx(0.0112 * NS)


def test_grid_file_needs_generator_line(tmp_path, header):
    with pytest.raises(GridError):
        read_grid(write(tmp_path, state_text(header)), "sg13g2_inv_1", ["A"], header)


@pytest.mark.parametrize("change", [
    {"key": "B"},
    {"index_1": "[0.2, 0.1]"},
    {"index_2": "[0.001, 0.31]"},
    {"estimate": ""},
], ids=["other state", "unordered index", "index beyond the header", "no estimates"])
def test_wrong_grid_file_fails(tmp_path, header, change):
    path = write(tmp_path, grids.FIRST_LINE + "\n" + state_text(header, **change))
    with pytest.raises(GridError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_grid_file_with_short_estimate_fails(tmp_path, header):
    block = estimate_block(header).replace("[0.01, ", "[", 1)
    path = write(tmp_path, grids.FIRST_LINE + "\n" + state_text(header, estimate=block))
    with pytest.raises(GridError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_grid_file_with_zero_transition_fails(tmp_path, header):
    block = estimate_block(header, scale=0.0)
    path = write(tmp_path, grids.FIRST_LINE + "\n" + state_text(header, estimate=block))
    with pytest.raises(GridError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_garbled_grid_file_fails(tmp_path, header):
    path = write(tmp_path, grids.FIRST_LINE + "\n[sg13g2_inv_1.A\n")
    with pytest.raises(GridError):
        read_grid(path, "sg13g2_inv_1", ["A"], header)


def test_cell_missing_from_grid_file_keeps_header_grid(tmp_path, header):
    path = write(tmp_path, grids.FIRST_LINE + "\n")
    grid = read_grid(path, "sg13g2_inv_1", ["A"], header)["A"]
    assert len(grid.slews) == 7 and len(grid.loads) == 7 and grid.estimates is None


def test_template_sizes_need_a_readable_grid_file(tmp_path):
    with pytest.raises(GridError):
        grids.grid_sizes(write(tmp_path, "[sg13g2_inv_1.A]\nindex_1 = [0.1, 0.2]\n"))
    with pytest.raises(GridError):
        grids.grid_sizes(write(tmp_path, grids.FIRST_LINE + "\n[sg13g2_inv_1.A\n"))
    assert grids.grid_sizes(tmp_path / "absent.toml") == {}


# Refining one cell keeps the others

def record(header, length):
    table = [[0.01] * len(header.index_2) for _ in header.index_1]
    return {"index_1": [0.0186 + 0.1 * k for k in range(length)], "index_2": [0.001, 0.3],
            "estimate": {name: table for name in grids.ESTIMATE_CLASSES}}


def test_refining_one_cell_keeps_the_others(tmp_path, header):
    path = tmp_path / "grid.toml"
    first = {"sg13g2_inv_1": {"A": record(header, 3)}, "sg13g2_buf_8": {"A": record(header, 4)}}
    path.write_text(grids.format_grid(first))
    again = grids.merged(path, {"sg13g2_buf_8": {"A": record(header, 5)}, "sg13g2_nand2_1": {"A__B1": record(header, 2)}})
    path.write_text(grids.format_grid(again))
    data = grids.load_grid(path)
    assert list(data) == ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand2_1"]
    assert len(data["sg13g2_inv_1"]["A"]["index_1"]) == 3
    assert len(data["sg13g2_buf_8"]["A"]["index_1"]) == 5
    assert read_grid(path, "sg13g2_inv_1", ["A"], header)["A"].estimates is not None


# Estimates: log-log interpolation on a table whose corners all differ

SLEWS = np.array([1.0, 2.0, 8.0]) * 1e-11
LOADS = np.array([1.0, 4.0, 16.0]) * 1e-15


def estimates():
    base = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 19.0]]) * 1e-11
    return Estimates(SLEWS, LOADS, {"cell_rise": base, "cell_fall": base * 1.5,
                                    "rise_transition": base * 2, "fall_transition": base * 3})


def test_estimate_off_grid_in_both_axes():
    # u = 0.5 in log slew (sqrt 2 between 1 and 2), v = 0.5 in log load (2 between 1 and 4)
    found = estimates().at(np.sqrt(2) * 1e-11, 2e-15)
    assert found["cell_rise"] == pytest.approx(0.25 * (1 + 3 + 2 + 5) * 1e-11)
    assert found["fall_transition"] == pytest.approx(3 * found["cell_rise"])


def test_estimate_in_last_interval_interpolates():
    # u = 0.5 between 2 and 8 (at 4), v = 0.75 between 4 and 16 (at 4 * 4 ** 0.75)
    found = estimates().at(4e-11, 4 * 4 ** 0.75 * 1e-15)
    expected = (0.5 * 0.25 * 5 + 0.5 * 0.25 * 11 + 0.5 * 0.75 * 9 + 0.5 * 0.75 * 19) * 1e-11
    assert found["cell_rise"] == pytest.approx(expected)
    assert 5e-11 < found["cell_rise"] < 19e-11


def test_estimate_at_last_corner_is_the_corner():
    assert estimates().at(8e-11, 16e-15)["cell_rise"] == pytest.approx(19e-11)


@pytest.mark.parametrize("slew, load", [(0.9e-11, 2e-15), (8.1e-11, 2e-15), (2e-11, 0.9e-15), (2e-11, 17e-15)])
def test_estimate_never_extrapolates(slew, load):
    with pytest.raises(GridError):
        estimates().at(slew, load)


def test_transition_interpolates_linearly_off_grid_in_the_last_intervals():
    # u = 1/3 between 2 and 8, v = 1/3 between 4 and 16, on the doubled corners 5, 9, 11 and 19
    expected = 2 * (4 * 5 + 2 * 9 + 2 * 11 + 19) / 9 * 1e-11
    assert estimates().transition("rise_transition", 4e-11, 8e-15) == pytest.approx(expected)
    assert estimates().transition("fall_transition", 4e-11, 8e-15) == pytest.approx(1.5 * expected)


def test_transition_never_extrapolates():
    with pytest.raises(GridError):
        estimates().transition("rise_transition", 8.1e-11, 8e-15)


def test_committed_estimates_cover_the_states_listed(tmp_path, header):
    path = write(tmp_path, grids.FIRST_LINE + "\n" + state_text(header))
    found = grids.committed_estimates(path, "sg13g2_inv_1", ["A", "B"], header)
    assert list(found) == ["A"]
    assert grids.committed_estimates(tmp_path / "absent.toml", "sg13g2_inv_1", ["A"], header) == {}


def test_garbled_committed_estimates_fail(tmp_path, header):
    block = estimate_block(header).replace("[0.01, ", "[", 1)
    path = write(tmp_path, grids.FIRST_LINE + "\n" + state_text(header, estimate=block))
    with pytest.raises(GridError):
        grids.committed_estimates(path, "sg13g2_inv_1", ["A"], header)
