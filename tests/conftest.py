# ==========================================================================
# conftest.py    Shared fixtures for the measurement tests
# ==========================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def simulator():
    from lna_measure.ngspice import Simulator
    return Simulator()


@pytest.fixture
def cases():
    return CASES
