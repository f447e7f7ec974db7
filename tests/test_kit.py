# Kit file loader

import tomllib
from pathlib import Path

import pytest

from paltrim.errors import KitError
from paltrim.kit import KIT_DIR, SOURCED, known_kits, load_kit

from conftest import CASES, KITS, ROOT


def test_sky130_loads():
    kit = load_kit("sky130")
    print(f"sky130: {len(kit.layers)} layers, {len(kit.rules)} rules, supply {kit.supply} V")
    assert kit.supply == 1.8
    assert kit.devices["nmos"] == "sky130_fd_pr__nfet_01v8"
    assert kit.layer("diff") == (65, 20)
    assert all(library.path.is_file() for library in kit.models)
    assert kit.model_lines("ss", mismatch=True) == [f".lib {kit.models[0].path} ss_mm"]


def test_sg13g2_loads():
    kit = load_kit("ihp-sg13g2")
    print(f"ihp-sg13g2: supply {kit.supply} V, {len(kit.models)} model libraries, {len(kit.spice_init)} start-up lines")
    assert kit.supply == 1.2
    assert kit.devices == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "mim": "cap_cmim"}
    assert [line.split()[-1] for line in kit.model_lines("tt")] == ["mos_tt", "cap_typ"]
    assert [line.split()[-1] for line in kit.model_lines("ff", mismatch=True)] == ["mos_ff_mismatch", "cap_bcs_mismatch"]
    assert kit.size(0.15) == "0.15u"

    # Each OSDI line of the start-up file names a compiled model that exists
    for line in kit.spice_init:
        assert line.startswith("osdi ") and Path(line.split()[1].strip("'")).is_file()


@pytest.mark.parametrize("kit_name", KITS)
def test_every_fact_names_its_source(kit_name):
    kit = load_kit(kit_name)
    assert set(SOURCED) <= set(kit.sources)
    assert all(kit.sources[fact].strip() for fact in SOURCED)


def test_sections_that_a_step_lacks_are_named():
    kit = load_kit("ihp-sg13g2")
    with pytest.raises(KitError, match="has no \\[layers\\], \\[rules\\], 'grid', which this step needs"):
        kit.need("layers", "rules", "grid")
    with pytest.raises(KitError, match="has no \\[layers\\]"):
        kit.layer("diff")
    kit.need("tables", "mismatch")


@pytest.mark.parametrize("kit_name", KITS)
def test_table_points_are_the_specification_corners(kit_name):
    kit = load_kit(kit_name)
    limits = tomllib.loads((ROOT / "signoff" / f"ota_{kit_name.replace('ihp-', '')}.limits.toml").read_text())
    corners = {corner["name"]: (corner["process"], float(corner["temp"])) for corner in limits["corner"]}
    assert kit.tables.points == corners
    assert kit.tables.width[0] == min(kit.tables.width) and kit.tables.width[-1] >= 8


def test_every_rule_names_its_source():
    kit = load_kit("sky130")
    for name, rule in kit.rules.items():
        assert rule.source.startswith("SkyWater SKY130 PDK documentation"), name


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'") as error:
        load_kit("nokit")
    print(error.value)
    assert "sky130" in str(error.value)


def test_kit_name_with_a_path_is_refused():
    with pytest.raises(KitError, match="not a plain name"):
        load_kit("../kits/sky130")


def test_missing_kit_file(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'sky130'"):
        load_kit("sky130", directory=tmp_path)


@pytest.mark.parametrize("case, message", [
    ("not_toml", "not valid TOML"),
    ("layer_garbled", "layer 'diff' must be \\[layer, datatype\\]"),
    ("rule_without_source", "missing entry 'source'"),
    ("model_missing", "model library .* does not exist"),
    ("wrong_name", "names kit 'other'"),
    ("supply_text", "'supply' must be a number"),
    ("width_falling", "'width' must rise from one value to the next"),
    ("source_missing", "\\[sources\\]: missing entry 'models'"),
])
def test_garbled_kit_file(case, message):
    with pytest.raises(KitError, match=message) as error:
        load_kit("sky130", directory=CASES / "kits" / case)
    print(f"{case}: {error.value}")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load_kit("sky130")


def test_known_kits():
    assert "sky130" in known_kits(KIT_DIR)


def test_snap_to_grid():
    kit = load_kit("sky130")
    assert kit.snap(0.1234) == pytest.approx(0.125)
    assert kit.snap(-0.0026) == pytest.approx(-0.005)


@pytest.mark.parametrize("old, new, message", [
    ("vgs_step = 0.03", "vgs_step = 0.07", "vgs_step must divide the 1.8 V supply into whole steps"),
    ("signs = { cgs = -1, cgd = -1 }", "signs = { cgs = 2 }", "signs must map quantities to 1 or -1"),
    ('overlaps = { cgs = "cgso", cgd = "cgdo" }', 'overlaps = { cgs = "cgso" }', "overlaps: missing entry 'cgd'"),
    ("points_per_deck = 12", "points_per_deck = 0", "points_per_deck must be 1 or more"),
])
def test_one_wrong_line_in_the_kit_file(tmp_path, old, new, message):
    text = (KIT_DIR / "sky130.toml").read_text()
    assert old in text
    (tmp_path / "sky130.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(KitError, match=message) as error:
        load_kit("sky130", directory=tmp_path)
    print(error.value)


@pytest.mark.parametrize("old, new", [
    ('parallel = "m={parts} mult={parts}"', 'parallel = "mult={parts}"'),
    ('parallel = "m={parts} mult={parts}"', 'parallel = "m=4"'),
    ('parallel = "m={parts} mult={parts}"', 'parallel = "fold"'),
    ('parallel = "m={parts} mult={parts}"', 'parallel = 4'),
])
def test_parallel_line_garbled(tmp_path, old, new):
    text = (KIT_DIR / "sky130.toml").read_text()
    assert old in text
    (tmp_path / "sky130.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(KitError, match="parallel") as error:
        load_kit("sky130", directory=tmp_path)
    print(error.value)


def test_parallel_parts_as_each_kit_gives_them():
    sky130, sg13g2 = load_kit("sky130"), load_kit("ihp-sg13g2")
    assert sky130.parallel_parts("XM1", 1) == [("XM1", "")]
    assert sky130.parallel_parts("XM1", 3) == [("XM1", " m=3 mult=3")]
    assert sg13g2.parallel_parts("XM1", 1) == [("XM1", "")]
    assert sg13g2.parallel_parts("XM1", 3) == [("XM1_p0", ""), ("XM1_p1", ""), ("XM1_p2", "")]
    for parts in (0, 1.5, True, "2"):
        with pytest.raises(KitError, match="not a whole number of 1 or more"):
            sky130.parallel_parts("XM1", parts)
