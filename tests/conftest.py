from pathlib import Path

import pytest

from mutad import characterise, waveforms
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


# Driver waveform records

@pytest.fixture(scope="session")
def drive(nominal):
    return waveforms.read(CASES / f"driver_{nominal.name}.json", nominal.name)


@pytest.fixture(scope="session")
def corner_drive():
    """The committed record of a corner. Only the nominal corner has one in tests/cases, so a
    simulation at any other corner fails here until its record is generated and committed."""
    def read(corner):
        return waveforms.read(CASES / f"driver_{corner.name}.json", corner.name)
    return read


@pytest.fixture(scope="session")
def made_up_drive(limits):
    """A two-row record for any corner name, for tests that run no simulation."""
    def build(name):
        fast = waveforms.Shape(20e-12, (0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 6e-12, 14e-12, 24e-12, 40e-12))
        slow = waveforms.Shape(2e-9, (0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.5e-9, 1.3e-9, 2.5e-9, 4.5e-9))
        return waveforms.build(name, [fast, slow], [fast, slow], limits)
    return build
