# sizing.json checked where the netlist step reads it

import json
import tomllib

import pytest

from paltrim.__main__ import main

from conftest import BUILD, CASES

FAULTS = sorted((CASES / "sizing").glob("*.toml"))


def plant(sizing, case):
    """SIZING with the case's field set to its value, or taken out."""
    *parents, last = case["path"].split(".")
    place = sizing
    for key in parents:
        place = place[int(key)] if isinstance(place, list) else place[key]
    key = int(last) if isinstance(place, list) else last
    if case.get("delete"):
        del place[key]
    else:
        place[key] = case["value"]
    return sizing


@pytest.fixture
def netlisted(tmp_path):
    """A build folder holding the built SKY130 sizing and the netlists written from it."""
    build = tmp_path / "build"
    (build / "sky130").mkdir(parents=True)
    (build / "sky130" / "sizing.json").write_text((BUILD / "sky130" / "sizing.json").read_text())
    assert main(["netlist", "--kit", "sky130", "--build", str(build)]) == 0
    return build


@pytest.mark.parametrize("path", FAULTS, ids=[path.stem for path in FAULTS])
def test_refused_sizing_leaves_the_netlist(netlisted, path, capsys):
    case = tomllib.loads(path.read_text())
    place = netlisted / "sky130"
    before = {name: (place / name).read_text() for name in ("ota.spice", "bench.params")}
    sizing = plant(json.loads((place / "sizing.json").read_text()), case)
    (place / "sizing.json").write_text(json.dumps(sizing))
    capsys.readouterr()
    status = main(["netlist", "--kit", "sky130", "--build", str(netlisted)])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert case["says"] in error
    assert "rerun python -m paltrim size --kit sky130" in error
    assert {name: (place / name).read_text() for name in before} == before


def test_every_kind_of_fault_has_a_case():
    # Type, sign, bound, order, whole number, consistency, presence, each at least once
    says = [tomllib.loads(path.read_text())["says"] for path in FAULTS]
    for kind in ("must be a number", "must be above 0, not -", "is not its", "whole number", "must rise",
                 "is missing", "differs from", "at most", "must be nmos or pmos"):
        assert any(kind in text for text in says), kind


def test_built_sizing_passes(netlisted):
    assert main(["netlist", "--kit", "sky130", "--build", str(netlisted)]) == 0
