# Start points and state sweeps of the OTA benches against .ac points solved from scratch

import re
import subprocess

import numpy as np
import pytest

from paltrim import spice

from conftest import BUILD, ROOT
from test_benches import POINTS, held_circuit, table

CONFIGS = {"sky130": "signoff/ota_sky130.toml", "ihp-sg13g2": "signoff/ota_sg13g2.toml"}
BENCH_OPTIONS = "reltol=1e-5 abstol=1e-13"
CORNER_CODES = (1, 16, 31)

def bench_values(kit):
    """The .param values of build/KIT/bench.params by name."""
    text = (BUILD / kit.name / "bench.params").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".param")))}


def params_file(kit, folder, start):
    """bench.params with or without its .nodeset line, copied into FOLDER."""
    lines = (BUILD / kit.name / "bench.params").read_text().splitlines(keepends=True)
    path = folder / f"bench_{'start' if start else 'scratch'}.params"
    path.write_text("".join(line for line in lines if start or not line.startswith(".nodeset")))
    return path


def state_lines(kit, code, point):
    """alter lines that set CODE and the Vctrl POINT."""
    values = bench_values(kit)
    lines = [f"alter vctrl dc = {values[f'vctrl_{point}']}"]
    lines += [f"alter vb{bit} dc = {kit.supply if code >> bit & 1 else 0}" for bit in range(5)]
    return lines


def ac_gm(kit, folder, states, start, options):
    """gm of each (code, point) state from one .ac point at 1 kHz, each solved on its own."""
    circuit = held_circuit(kit, 0, params_file(kit, folder, start))
    control = []
    for code, point in states:
        control += [*state_lines(kit, code, point), "ac lin 1 1k 1k",
                    "let gm = real(0.5 * (i(voutp) - i(voutn)) / (v(inp) - v(inn)))"]
    name = f"gm_points_{'start' if start else 'scratch'}"
    print(f"running {len(states)} .ac points on {kit.name} ({'from the start' if start else 'from scratch'})")
    result = spice.run(kit, name, circuit, control, [["gm"]] * len(states), options=options, build=folder)
    return np.array([float(np.real(plot["gm"][0])) for plot in result.plots])


def bench_gm(kit, out):
    """The gm table of the kit's gm bench at tt, rows of codes and columns low, nom and high."""
    command = ["signoff", "sim", CONFIGS[kit.name], "gm", "--schematic", "--corner", "tt", "--samples", "0",
               "--out", str(out)]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-1500:] + done.stderr)
    log = out / "spec" / "gm" / "tt" / "run.log"
    assert log.is_file(), "signoff sim gm left no log"
    rows = table(log.read_text(), ["Index", "gm_code"])
    assert rows.shape == (31, 4)
    return rows[:, 1:]


# Each .ac point started from the sizer's point and solved to the bench's tolerance gives the gm
# of one started from scratch at ngspice's defaults, as the benches read it before
@pytest.mark.parametrize("kit_name", CONFIGS)
def test_start_against_scratch(kit_name, sky130, sg13g2, tmp_path):
    kit = {"sky130": sky130, "ihp-sg13g2": sg13g2}[kit_name]
    states = [(code, point) for code in CORNER_CODES for point in ("low", "nom", "high")]
    started = ac_gm(kit, tmp_path, states, start=True, options=BENCH_OPTIONS)
    scratch = ac_gm(kit, tmp_path, states, start=False, options="")
    for (code, point), one, other in zip(states, started, scratch):
        print(f"code {code}, vctrl_{point}: {one:.7g} S from the start, {other:.7g} S from scratch")
    assert started == pytest.approx(scratch, rel=1e-4)


# The gm bench sweeps through the states on SG13G2 and steps through one transient a code on
# SKY130; every state against its own .ac point
@pytest.mark.parametrize("kit_name", CONFIGS)
def test_bench_against_ac_points(kit_name, sky130, sg13g2, tmp_path):
    kit = {"sky130": sky130, "ihp-sg13g2": sg13g2}[kit_name]
    stepped = bench_gm(kit, tmp_path / "bench")
    states = [(code, point) for code in range(1, 32) for point in ("low", "nom", "high")]
    points = ac_gm(kit, tmp_path, states, start=True, options=BENCH_OPTIONS).reshape(31, 3)
    error = np.abs(stepped / points - 1)
    worst = np.unravel_index(np.argmax(error), error.shape)
    print(f"largest difference {error.max():.3g} at code {worst[0] + 1}, vctrl_{POINTS[worst[1]]}")
    assert error.max() < 1e-4
