# Kit file loader

import pytest

from paltrim.errors import KitError
from paltrim.kit import KIT_DIR, known_kits, load_kit

from conftest import CASES


def test_sky130_loads():
    kit = load_kit("sky130")
    print(f"sky130: {len(kit.layers)} layers, {len(kit.rules)} rules, supply {kit.supply} V")
    assert kit.supply == 1.8
    assert kit.devices["nmos"] == "sky130_fd_pr__nfet_01v8"
    assert kit.layer("diff") == (65, 20)
    assert kit.model_library.is_file()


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
