# Shared fixtures

from pathlib import Path

import pytest

from paltrim.kit import load_kit
from paltrim.lookup import load_mismatch, load_tables
from paltrim.sizer import load_sizing

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build"
KITS = ("sky130", "ihp-sg13g2")


def pytest_addoption(parser):
    parser.addoption("--all-codes", action="store_true",
                     help="hold the SG13G2 gm and ac benches of tests/test_bench_starts.py and the SKY130 gm bench of "
                          "tests/test_benches.py::test_gm_against_scratch to .ac points at all 31 codes, not only "
                          "codes 1, 15, 16 and 31 (make bench-starts)")


@pytest.fixture(scope="session")
def sky130():
    return load_kit("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return load_kit("ihp-sg13g2")


# The built files of each kit; a missing or broken file fails every test that reads it
@pytest.fixture(scope="session")
def built_tables():
    return {kit: load_tables(BUILD / kit / "tables.npz", load_kit(kit)) for kit in KITS}


@pytest.fixture(scope="session")
def built_mismatch():
    return {kit: load_mismatch(BUILD / kit / "mismatch.json", load_kit(kit)) for kit in KITS}


@pytest.fixture(scope="session")
def built_sizing():
    return {kit: load_sizing(BUILD / kit / "sizing.json", load_kit(kit)) for kit in KITS}
