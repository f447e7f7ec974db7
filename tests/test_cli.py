# Command line and design file

import json
import os
import shutil
import stat
import subprocess
import sys

import pytest

from paltrim.design import CHOICE, GM_FORMS, OPTIONAL_CHOICE, TARGET, load_design, optional_choice
from paltrim.errors import DesignError, RuleError
from paltrim.kit import load_kit
from paltrim.layout.unit_stage import unit_stage
from paltrim.sizer.target import fingerprint

from conftest import BUILD, CASES, KITS, ROOT

WRITTEN = {"layout": ["gds/unit_stage.gds", "gds/unit_tile.gds", "gds/primitives.gds"],
           "netlist": ["ota.spice", "bench.params", "unit_stage.spice", "unit_tile.spice", "primitives.spice"]}


def run(*arguments, cwd):
    result = subprocess.run([sys.executable, "-m", "paltrim", *arguments], cwd=cwd,
                            capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.stdout + result.stderr)
    return result


@pytest.fixture
def project(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    return tmp_path


def place_sizing(project, kit="sky130", **unit):
    """Copy the built sizing of KIT into the project, with the unit-stage entries in UNIT changed, and the
    unit's devices with them, which the sizing's check holds to the unit stage."""
    sizing = json.loads((BUILD / kit / "sizing.json").read_text())
    sizing["unit_stage"].update(unit)
    for device, role in (("mirror", "unit_mirror"), ("cascode", "unit_cascode")):
        for size in ("w", "l"):
            if f"{device}_{size}" in unit:
                sizing["devices"][role][size] = unit[f"{device}_{size}"]
                if size == "w":
                    sizing["devices"][role]["part_w"] = unit[f"{device}_{size}"]
    path = project / "build" / kit / "sizing.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing, indent=1) + "\n")
    print(f"sizing of {kit} placed, unit stage {sizing['unit_stage']}")
    return path


@pytest.mark.parametrize("step", ["layout", "netlist"])
def test_steps_write_their_files(project, step):
    place_sizing(project)
    result = run(step, "--kit", "sky130", cwd=project)
    assert result.returncode == 0
    out = project / "build" / "sky130"
    for name in WRITTEN[step]:
        assert (out / name).is_file(), name

    # Written files get the ordinary mode under the umask, not that of the temporary file
    mask = os.umask(0)
    os.umask(mask)
    assert stat.S_IMODE((out / WRITTEN[step][0]).stat().st_mode) == 0o666 & ~mask


def test_netlist_takes_the_unit_from_the_sizing(project):
    place_sizing(project)
    assert run("netlist", "--kit", "sky130", cwd=project).returncode == 0
    unit = json.loads((BUILD / "sky130" / "sizing.json").read_text())["unit_stage"]
    text = (project / "build" / "sky130" / "unit_stage.spice").read_text()
    assert "written by paltrim netlist from build/sky130/sizing.json" in text
    assert f"w={unit['mirror_w']} l={unit['mirror_l']}" in text
    assert f"w={unit['cascode_w']} l={unit['cascode_l']}" in text


def test_netlist_of_a_kit_without_rules(project):
    place_sizing(project, "ihp-sg13g2")
    result = run("netlist", "--kit", "ihp-sg13g2", cwd=project)
    assert result.returncode == 0
    written = sorted(path.name for path in (project / "build" / "ihp-sg13g2").iterdir())
    print(f"written: {written}")
    assert written == ["bench.params", "ota.spice", "sizing.json"]


@pytest.mark.parametrize("step", ["layout", "netlist"])
def test_missing_sizing_names_the_size_step(project, step):
    result = run(step, "--kit", "sky130", cwd=project)
    assert result.returncode == 2
    assert "sizing.json does not exist" in result.stderr
    assert "python -m paltrim size --kit sky130" in result.stderr
    assert not (project / "build").exists()


@pytest.mark.parametrize("step", ["tables", "size", "layout", "netlist"])
def test_unknown_kit_is_refused_by_every_step(project, step):
    result = run(step, "--kit", "nokit", cwd=project)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr
    assert not (project / "build").exists()


def test_workers_must_be_positive(project):
    result = run("tables", "--kit", "sky130", "--workers", "0", cwd=project)
    assert result.returncode == 2
    assert "--workers must be 1 or more" in result.stderr
    assert not (project / "build").exists()


def test_step_names_the_kit_section_it_lacks(project):
    result = run("layout", "--kit", "ihp-sg13g2", cwd=project)
    assert result.returncode == 2
    assert "has no [layers], [rules], 'grid', which this step needs" in result.stderr
    assert not (project / "build").exists()


@pytest.mark.parametrize("step", ["layout", "netlist"])
def test_bad_input_keeps_what_was_built(project, step):
    place_sizing(project)
    assert run(step, "--kit", "sky130", cwd=project).returncode == 0
    built = project / "build" / "sky130" / WRITTEN[step][0]
    before = built.read_bytes()
    files = sorted(path.name for path in built.parent.iterdir())

    # Put a cascode just under the minimum poly width into the sizing
    place_sizing(project, cascode_l=0.145)
    result = run(step, "--kit", "sky130", cwd=project)
    assert result.returncode == 2
    assert "poly.1a" in result.stderr
    assert built.read_bytes() == before
    assert sorted(path.name for path in built.parent.iterdir()) == files


def test_fractional_fingers_refused_by_netlist(project):
    place_sizing(project, mirror_fingers=2.5)
    result = run("netlist", "--kit", "sky130", cwd=project)
    assert result.returncode == 2
    assert "fingers must be a whole number" in result.stderr
    assert not (project / "build" / "sky130" / "unit_stage.spice").exists()


def test_odd_fingers_refused_by_layout(project):
    place_sizing(project, mirror_fingers=3)
    result = run("layout", "--kit", "sky130", cwd=project)
    assert result.returncode == 2
    assert "even finger count" in result.stderr
    assert not (project / "build" / "sky130" / "gds").exists()


def test_design_for_another_kit(project):
    place_sizing(project)
    shutil.copy(CASES / "designs" / "kit_unknown.toml", project / "designs" / "ota_sky130.toml")
    result = run("netlist", "--kit", "sky130", cwd=project)
    assert result.returncode == 2
    assert "design for kit 'nokit'" in result.stderr


def test_missing_design_file(project):
    result = run("netlist", "--kit", "sky130", "--design", "designs/none.toml", cwd=project)
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert not (project / "build").exists()


def test_hand_value_needs_a_reason():
    with pytest.raises(DesignError, match=r"\[choice\]: 'tail_per_quad_gm' needs a one-line reason"):
        load_design(CASES / "designs" / "reason_missing.toml")


def test_unit_count_must_be_whole():
    with pytest.raises(DesignError, match="'input_units' must be a whole number"):
        load_design(CASES / "designs" / "input_units_fraction.toml")


def test_unit_stage_table_is_refused():
    with pytest.raises(DesignError, match=r"unknown tables \['unit_stage'\]"):
        load_design(CASES / "designs" / "unit_stage_table.toml")


@pytest.mark.parametrize("kit", KITS)
def test_every_hand_value_has_a_reason(kit):
    design = load_design(ROOT / "designs" / f"ota_{kit}.toml")
    print(f"{kit}: {len(design['target'])} targets, {len(design['choice'])} choices")
    assert design["kit"] == kit
    assert set(design["target"]) - set(TARGET) in [{form} for form in GM_FORMS]
    assert set(CHOICE) <= set(design["choice"]) <= set(CHOICE) | set(OPTIONAL_CHOICE)


def test_optional_choice_left_out(tmp_path):
    # the SG13G2 file leaves the replica count out: the sizer takes one, and the fingerprint has no entry for it
    design = load_design(ROOT / "designs" / "ota_ihp-sg13g2.toml")
    assert "replica_units" not in design["choice"]
    assert optional_choice(design["choice"], "replica_units") == 1
    text = (ROOT / "designs" / "ota_ihp-sg13g2.toml").read_text()
    written = tmp_path / "ota.toml"
    written.write_text(text + '\n[choice.replica_units]\nvalue = 1\nreason = "one on each mirror node"\n')
    given = load_design(written)
    print(f"fingerprints {fingerprint('ihp-sg13g2', design['choice'])} and {fingerprint('ihp-sg13g2', given['choice'])}")
    assert optional_choice(given["choice"], "replica_units") == 1
    assert fingerprint("ihp-sg13g2", design["choice"]) != fingerprint("ihp-sg13g2", given["choice"])


@pytest.mark.parametrize("value", ["0", "1.5", '"two"'])
def test_optional_choice_checked(tmp_path, value):
    text = (ROOT / "designs" / "ota_ihp-sg13g2.toml").read_text()
    written = tmp_path / "ota.toml"
    written.write_text(text + f'\n[choice.replica_units]\nvalue = {value}\nreason = "replicas"\n')
    with pytest.raises(DesignError, match="'replica_units' must be"):
        load_design(written)


def test_odd_fingers_refused(built_sizing):
    unit = dict(built_sizing["sky130"]["unit_stage"], mirror_fingers=3)
    with pytest.raises(RuleError, match="even finger count"):
        unit_stage(load_kit("sky130"), unit)


def with_share(tmp_path, choice, value):
    """The SG13G2 design file with CHOICE set to VALUE, written under TMP_PATH."""
    written = tmp_path / f"ota_{choice}_{value}.toml"
    text = (ROOT / "designs" / "ota_ihp-sg13g2.toml").read_text()
    written.write_text(text + f'\n[choice.{choice}]\nvalue = {value}\nreason = "the share"\n')
    return written


# Shares of a current: zero draws no clamp, the CMFB's sense side takes at least half of its pairs' tails,
# and neither reaches one
@pytest.mark.parametrize("choice, value, message", [
    ("clamp_share", "1.0", "is a share of a current and must be below 1, not 1.0"),
    ("clamp_share", "1.01", "is a share of a current and must be below 1, not 1.01"),
    ("clamp_share", "-0.1", "must be positive"), ("clamp_share", '"most"', "must be a number"),
    ("cmfb_sense_share", "0.49", "must be at least 0.5, not 0.49"),
    ("cmfb_sense_share", "1.0", "is a share of a current and must be below 1, not 1.0"),
    ("cmfb_sense_share", "0", "must be positive"), ("cmfb_sense_share", '"most"', "must be a number"),
    ("trim_least_units", "1.0", "is a share of a current and must be below 1, not 1.0"),
    ("trim_least_units", "-0.01", "must be positive"), ("trim_least_units", '"most"', "must be a number"),
    ("trim_part_units", "1.0", "is a share of a current and must be below 1, not 1.0"),
    ("trim_part_units", "-0.01", "must be positive")])
def test_share_checked(tmp_path, choice, value, message):
    with pytest.raises(DesignError, match=f"'{choice}' {message}"):
        load_design(with_share(tmp_path, choice, value))


@pytest.mark.parametrize("choice, values, default", [("clamp_share", ("0.99", "0"), 0.0),
                                                      ("cmfb_sense_share", ("0.5", "0.99"), 0.5),
                                                      ("trim_least_units", ("0.99", "0"), 0.0),
                                                      ("trim_part_units", ("0.99", "0"), 0.0)])
def test_share_at_its_ends(tmp_path, choice, values, default):
    for value in values:
        assert load_design(with_share(tmp_path, choice, value))["choice"][choice] == float(value)
    assert optional_choice(load_design(ROOT / "designs" / "ota_ihp-sg13g2.toml")["choice"], choice) == default


def test_clamp_drawn_only_where_chosen(built_sizing):
    # SKY130 chooses the clamp and SG13G2 leaves it out, so only the SKY130 sizing and netlist hold its devices
    for kit, drawn in (("sky130", True), ("ihp-sg13g2", False)):
        roles = {role for role in built_sizing[kit]["devices"] if role.startswith("clamp_")}
        text = (BUILD / kit / "ota.spice").read_text()
        print(f"{kit}: {sorted(roles)}")
        assert roles == ({"clamp_source", "clamp_sink", "clamp_diode", "clamp_bypass"} if drawn else set())
        assert ("XMPX1 d1 clamp_gate tail tail" in text) == drawn
