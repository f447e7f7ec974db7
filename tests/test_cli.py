# Command line and design file

import os
import shutil
import stat
import subprocess
import sys

import pytest

from paltrim.design import load_design
from paltrim.errors import DesignError, RuleError
from paltrim.kit import load_kit
from paltrim.layout.unit_stage import unit_stage

from conftest import CASES, ROOT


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


@pytest.mark.parametrize("step", ["layout", "netlist"])
def test_steps_write_their_files(project, step):
    result = run(step, "--kit", "sky130", cwd=project)
    assert result.returncode == 0
    expected = {"layout": "build/sky130/gds/unit_stage.gds", "netlist": "build/sky130/unit_stage.spice"}
    assert (project / expected[step]).is_file()

    # Written files get the ordinary mode under the umask, not that of the temporary file
    mask = os.umask(0)
    os.umask(mask)
    assert stat.S_IMODE((project / expected[step]).stat().st_mode) == 0o666 & ~mask


@pytest.mark.parametrize("step", ["tables", "layout", "netlist"])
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


@pytest.mark.parametrize("step, built", [("layout", "build/sky130/gds/unit_stage.gds"),
                                         ("netlist", "build/sky130/unit_stage.spice")])
def test_bad_input_keeps_what_was_built(project, step, built):
    assert run(step, "--kit", "sky130", cwd=project).returncode == 0
    built = project / built
    before = built.read_bytes()
    files = sorted(path.name for path in built.parent.iterdir())
    shutil.copy(CASES / "designs" / "cascode_too_short.toml", project / "designs" / "ota_sky130.toml")
    result = run(step, "--kit", "sky130", cwd=project)
    assert result.returncode == 2
    assert "poly.1a" in result.stderr
    assert built.read_bytes() == before
    assert sorted(path.name for path in built.parent.iterdir()) == files


def test_design_for_another_kit(project):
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
    with pytest.raises(DesignError, match="'mirror_w' needs a one-line reason"):
        load_design(CASES / "designs" / "reason_missing.toml")


def test_finger_count_must_be_whole():
    with pytest.raises(DesignError, match="'mirror_fingers' must be a whole number"):
        load_design(CASES / "designs" / "fingers_fraction.toml")


def test_every_hand_value_has_a_reason():
    design = load_design(ROOT / "designs" / "ota_sky130.toml")
    assert design["kit"] == "sky130"
    assert len(design["unit_stage"]) == 6


def test_odd_fingers_refused():
    design = load_design(ROOT / "designs" / "ota_sky130.toml")
    unit = dict(design["unit_stage"], mirror_fingers=3)
    with pytest.raises(RuleError, match="even finger count"):
        unit_stage(load_kit("sky130"), unit)
