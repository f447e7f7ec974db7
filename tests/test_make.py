# Make dependencies of the device tables and the sizing

import os
import shutil
import subprocess
import sys
import time

import pytest

from conftest import KITS, ROOT

TABLE_SOURCES = {"paltrim/tables.py", "paltrim/mismatch.py", "paltrim/spice.py", "paltrim/lookup.py", "paltrim/kit.py"}


@pytest.fixture
def project(tmp_path):
    """A copy of the sources with the tables and the sizing newer than their sources."""
    tracked = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split()
    for name in filter(lambda name: (ROOT / name).is_file(), tracked):
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    built = [tmp_path / "build" / "venv" / ".installed"]
    built += [tmp_path / "build" / kit / name for kit in KITS for name in ("tables.npz", "mismatch.json", "sizing.json")]
    for path in built:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    later = time.time() + 60
    for path in built:
        os.utime(path, (later, later))
    return tmp_path


def dry_run(project):
    result = subprocess.run(["make", "-n", "tables", "build"], cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def touch(path):
    later = time.time() + 120
    os.utime(path, (later, later))


def sized(output):
    return [kit for kit in KITS if f"paltrim size --kit {kit}" in output]


def test_untouched_project_runs_neither_tables_nor_size(project):
    output = dry_run(project)
    assert "paltrim tables" not in output
    assert sized(output) == []


def test_other_modules_leave_the_tables(project):
    others = sorted(str(path.relative_to(project)) for path in (project / "paltrim").rglob("*")
                    if path.is_file() and str(path.relative_to(project)) not in TABLE_SOURCES
                    and path.parent.name != "kits")
    others += [f"designs/ota_{kit}.toml" for kit in KITS] + ["pyproject.toml"]
    print(f"touching {len(others)} files: {', '.join(others)}")
    for name in others:
        touch(project / name)
    output = dry_run(project)
    assert "paltrim layout" in output
    assert sized(output) == list(KITS)
    assert "paltrim tables" not in output


@pytest.mark.parametrize("source, kits", [("designs/ota_sky130.toml", ["sky130"]),
                                          ("designs/ota_ihp-sg13g2.toml", ["ihp-sg13g2"]),
                                          ("paltrim/sizer/quad.py", list(KITS)),
                                          ("paltrim/design.py", list(KITS)),
                                          ("paltrim/templates/ota.spice.j2", list(KITS))])
def test_sizing_sources_resize_without_tables(project, source, kits):
    touch(project / source)
    output = dry_run(project)
    print(f"{source}: sized {sized(output)}")
    assert sized(output) == kits
    assert "paltrim tables" not in output


@pytest.mark.parametrize("source", sorted(TABLE_SOURCES) + ["paltrim/kits/sky130.toml"])
def test_table_sources_remake_the_tables(project, source):
    touch(project / source)
    output = dry_run(project)
    assert "paltrim tables --kit sky130" in output
    if "kits" not in source:
        assert "paltrim tables --kit ihp-sg13g2" in output
    else:
        assert "paltrim tables --kit ihp-sg13g2" not in output

    # New tables size the kit again
    assert "sky130" in sized(output)


def install(project, python):
    (project / "build" / "venv" / ".installed").unlink()
    result = subprocess.run(["make", "install", f"PYTHON={python}"], cwd=project, capture_output=True, text=True)
    print(f"make install PYTHON={python}: exit {result.returncode}, {result.stdout.strip()}")
    return result


def test_missing_python_is_refused(project):
    result = install(project, project / "missing" / "python3")
    assert result.returncode != 0
    assert "Paltrim needs Python 3.11 or later" in result.stdout
    assert not (project / "build" / "venv" / "bin").exists()
    assert (project / "build" / "sky130" / "tables.npz").exists()


def test_python_without_venv_is_refused(project):
    # Stand in for a distribution's Python whose venv package is not installed
    python = project / "python3"
    python.write_text(f'#!/bin/sh\ncase "$*" in *ensurepip*) exit 1;; esac\nexec {sys.executable} "$@"\n')
    python.chmod(0o755)
    result = install(project, python)
    assert result.returncode != 0
    assert "has no venv module with pip" in result.stdout
    assert not (project / "build" / "venv" / "bin").exists()
