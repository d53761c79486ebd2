from pathlib import Path

import pytest

from mutad import characterise
from mutad.kit import Kit, read_corners

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def header(kit):
    return kit.header()


@pytest.fixture(scope="session")
def limits(header):
    return characterise.thresholds(header)


@pytest.fixture(scope="session")
def nominal():
    return read_corners()["typ_1p20V_25C"]


@pytest.fixture
def run_dir(tmp_path):
    path = tmp_path / "run"
    path.mkdir()
    return path


@pytest.fixture
def cases():
    return CASES
