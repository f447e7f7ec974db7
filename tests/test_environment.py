# Scripts on the project's virtual environment

import subprocess
import sys

import pytest

from conftest import ROOT

VENV = ROOT / "build" / "venv"


@pytest.mark.parametrize("script", ["scripts/bench_lookup", "scripts/bench_benches"])
def test_script_moves_to_the_environment(script):
    assert (VENV / "bin" / "python").exists(), "no build/venv; run make install"

    # Start it with site-packages off, as a Python without numpy would
    result = subprocess.run([sys.executable, "-S", script, "--help"], cwd=ROOT, capture_output=True, text=True)
    print(f"{script}: exit {result.returncode}, {result.stdout.splitlines()[:1]}")
    assert result.returncode == 0, result.stderr
    assert "usage:" in result.stdout


def test_script_fails_without_its_packages(tmp_path):
    # A copy outside the project finds no environment to move to
    copy = tmp_path / "scripts" / "bench_lookup"
    copy.parent.mkdir()
    copy.write_text((ROOT / "scripts" / "bench_lookup").read_text())
    (tmp_path / "paltrim").mkdir()
    for name in ("__init__.py", "environment.py"):
        (tmp_path / "paltrim" / name).write_text((ROOT / "paltrim" / name).read_text())
    result = subprocess.run([sys.executable, "-S", str(copy), "--help"], cwd=tmp_path, capture_output=True, text=True)
    print(f"copy: exit {result.returncode}, {result.stderr.splitlines()[-1:]}")
    assert result.returncode != 0
    assert "No module named 'numpy'" in result.stderr
