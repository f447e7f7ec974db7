# Shared fixtures

from pathlib import Path

import pytest

from paltrim.kit import load_kit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sky130():
    return load_kit("sky130")
