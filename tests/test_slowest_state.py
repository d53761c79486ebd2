import numpy as np
import pytest

from mutad import liberty
from mutad.characterise import ARC_CLASSES

PS = 1e-12


def record(pin, when, rise, fall):
    return {
        "pin": pin, "sense": "negative_unate", "side": {}, "when": when, "sdf_cond": "",
        "index_1": [20 * PS, 200 * PS, 2000 * PS], "index_2": [1e-15, 30e-15, 300e-15],
        "tables": {"cell_rise": rise, "cell_fall": fall,
                   "rise_transition": (np.asarray(rise) * 1.5).tolist(),
                   "fall_transition": (np.asarray(fall) * 1.2).tolist()},
        "glitches": 0, "rise_capacitance": 2e-15, "fall_capacitance": 2e-15,
    }


def grid(base, step):
    return [[(base + step * (i + j)) * PS for j in range(3)] for i in range(3)]


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slower_corner_wins_in_either_order(order):
    candidates = {
        "fast": record("B1", "A1&A2", grid(10, 10), grid(12, 8)),
        "slow": record("B1", "A1&!A2", grid(10, 10), grid(12, 11)),
    }
    records = {key: candidates[key] for key in order}
    assert liberty.slowest_state(records) == "slow"


def test_default_group_copies_one_state_when_tables_cross(header):
    # early is slower at the smallest slew and load, late at the largest
    early = record("B1", "A1&A2", grid(30, 5), grid(28, 5))
    late = record("B1", "!A1&A2", grid(10, 20), grid(8, 20))
    result = {"cell": "crossing", "inputs": ["B1"], "states": {"B1__early": early, "B1__late": late}}
    assert early["tables"]["cell_rise"][0][0] > late["tables"]["cell_rise"][0][0]
    assert liberty.slowest_state(result["states"]) == "B1__late"

    default = [group for group in liberty.timing_groups(result, header) if not group.when]
    assert len(default) == 1
    chosen = liberty.make_tables(late, header)
    assert [table["name"] for table in default[0].tables] == list(ARC_CLASSES)
    for made, expected in zip(default[0].tables, chosen):
        assert made == expected
