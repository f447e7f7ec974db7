# Mirror array table: reading the runs of signoff sim

import shutil
import tomllib

import pytest

from paltrim import characterise

from conftest import CASES, ROOT

CHARACTERISE = CASES / "characterise"
GOOD = CHARACTERISE / "good"
FAULTS = sorted((CHARACTERISE / "faults").glob("*.toml"))


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(extracted, schematic, corners="tt_first", capsys=None):
    status = characterise.main(["--config", str(CHARACTERISE / "corners" / f"{corners}.toml"),
                                "--extracted", str(extracted), "--schematic", str(schematic)])
    out, error = capsys.readouterr()
    print(out, error)
    return status, out, error


def plant(folder, case):
    """Apply one fault case to a copy of the good pair in FOLDER."""
    path = folder / case["file"]
    if case.get("delete"):
        path.unlink()
        return
    lines = path.read_text().splitlines(keepends=True)
    if "keep_lines" in case:
        lines = lines[:case["keep_lines"]]
    if "drop" in case:
        kept = [line for line in lines if not line.startswith(case["drop"])]
        assert len(kept) == len(lines) - 1, f"{case['drop']!r} is not on exactly one line of {path}"
        lines = kept
    text = "".join(lines)
    if "replace" in case:
        old, new = case["replace"]
        assert old in text, f"{old!r} is not in {path}"
        text = text.replace(old, new, 1)
    path.write_text(text)


def worst_row(out, label):
    """The worst row of one mirror's table over the corners."""
    table = out.split(f"## {label} at every corner")[1]
    return next(line for line in table.splitlines() if line.startswith("| worst |"))


def test_good_pair(capsys):
    status, out, error = run(GOOD / "extracted", GOOD / "schematic", capsys=capsys)
    assert status == 0, error
    assert "## tt" in out and "## ss_cold" in out
    for label in characterise.MIRRORS.values():
        row = worst_row(out, label)
        assert row.startswith("| worst | 30.98757 (ss_cold) | 30.99997 (ss_cold) | 0.00598 (ss_cold) | 2.06e-05 (tt) |")


def test_currents_beside_each_other(capsys):
    status, out, _ = run(GOOD / "extracted", GOOD / "schematic", capsys=capsys)
    assert status == 0
    # code 1 at tt: the extracted current is the schematic one less 0.2 %
    row = next(line for line in out.split("## tt")[1].splitlines() if line.startswith("| 1 |"))
    values = [float(word) for word in row.strip("|").split("|")[1:]]
    assert values[0] == pytest.approx(0.998 * values[1], rel=1e-5)
    assert values[2] == values[3] == 1


@pytest.mark.parametrize("path", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_stops_with_status_2(tmp_path, path, capsys):
    case = tomllib.loads(path.read_text())
    shutil.copytree(GOOD, tmp_path / "pair")
    plant(tmp_path / "pair", case)
    status, out, error = run(tmp_path / "pair" / "extracted", tmp_path / "pair" / "schematic", capsys=capsys)
    assert status == 2
    assert case["says"] in error
    assert out == ""


def test_missing_folder(tmp_path, capsys):
    status, _, error = run(tmp_path / "nothing", GOOD / "schematic", capsys=capsys)
    assert status == 2
    assert "no runs of bench array" in error


def test_corner_without_run(capsys):
    status, _, error = run(GOOD / "extracted", GOOD / "schematic", corners="extra_corner", capsys=capsys)
    assert status == 2
    assert "ff_hot/cells.spice: no cells of the run" in error


def test_folders_swapped(capsys):
    status, _, error = run(GOOD / "schematic", GOOD / "extracted", capsys=capsys)
    assert status == 2
    assert "simulated the schematic, not the extracted" in error


def test_worst_corner_in_both_orders(capsys):
    rows = {}
    for corners in ("tt_first", "ss_cold_first"):
        status, out, _ = run(GOOD / "extracted", GOOD / "schematic", corners=corners, capsys=capsys)
        assert status == 0
        rows[corners] = [worst_row(out, label) for label in characterise.MIRRORS.values()]
    assert rows["tt_first"] == rows["ss_cold_first"]


@pytest.mark.parametrize("values", [{"tt": 1e-3, "ss_cold": 2e-3}, {"ss_cold": 2e-3, "tt": 1e-3}])
def test_worst_of_two_unequal_values(values):
    assert characterise.worst(values, greater_is_worse=True) == ("ss_cold", 2e-3)
    assert characterise.worst(values, greater_is_worse=False) == ("tt", 1e-3)
