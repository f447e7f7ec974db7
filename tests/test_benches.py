# OTA gm and lin benches

import re
import subprocess

import numpy as np
import pytest

from paltrim import spice

from conftest import BUILD, ROOT

POINTS = ("low", "nom", "high")
NUMBER = r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?"


def signoff_sim(bench, out):
    """Run one bench on the sky130 schematic at tt, and return its log."""
    command = ["signoff", "sim", "signoff/ota_sky130.toml", bench, "--schematic", "--corner", "tt",
               "--samples", "0", "--out", str(out)]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-2000:] + done.stderr)
    log = out / "spec" / bench / "tt" / "run.log"
    assert log.is_file(), f"signoff sim {bench} left no log"
    return log.read_text()


def figures(log):
    """The 'name = number' lines, as signoff reads them."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log)}


def table(log, header):
    """The rows of the ngspice table under the header line that starts with HEADER."""
    lines = log.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:len(header)] == header)
    rows = []
    for line in lines[start + 2:]:
        if not re.fullmatch(rf"\d+(\s+{NUMBER})+\s*", line):
            break
        rows.append([float(value) for value in line.split()[1:]])
    return np.array(rows)


@pytest.fixture(scope="module")
def gm_log(tmp_path_factory):
    return signoff_sim("gm", tmp_path_factory.mktemp("gm"))


@pytest.fixture(scope="module")
def lin_log(tmp_path_factory):
    return signoff_sim("lin", tmp_path_factory.mktemp("lin"))


def test_gm_figures_by_hand(gm_log):
    printed = figures(gm_log)
    rows = table(gm_log, ["Index", "gm_code"])
    assert rows.shape == (31, 4)
    assert rows[:, 0].tolist() == list(range(1, 32))

    # Check one sign for all 93 points, then work on magnitudes
    signs = np.sign(rows[:, 1:])
    assert np.all(signs == signs[0, 0]) and signs[0, 0] != 0
    gm = {point: np.abs(rows[:, column]) for column, point in enumerate(POINTS, 1)}

    # Recompute each figure at each Vctrl point
    ratio, flat_steps, dnl = {}, 0, {}
    for point, values in gm.items():
        rise = np.diff(values)
        lsb = (values[30] - values[0]) / 30
        ratio[point] = values[30] / values[0]
        flat_steps += int(np.sum(rise <= 0))
        dnl[point] = np.max(np.abs(rise - lsb)) / lsb
        print(f"vctrl_{point}: gm(16) {values[15]:.4g} S, ratio {ratio[point]:.4f}, dnl {dnl[point]:.3g} LSB")

    assert printed["ratio_31_1"] == pytest.approx(min(ratio.values()), rel=1e-3)
    assert printed["nonmonotonic_steps"] == flat_steps
    assert printed["dnl_lsb"] == pytest.approx(max(dnl.values()), rel=1e-3)
    assert printed["tune_ratio_c16"] == pytest.approx(gm["high"][15] / gm["low"][15], rel=1e-3)


def test_lin_figure_by_hand(lin_log):
    printed = figures(lin_log)
    cases = {(int(code), point): float(value)
             for code, point, value in re.findall(rf"(?m)^lin_case (\d+) vctrl_(\w+) ({NUMBER})$", lin_log)}
    assert len(cases) == 9
    assert printed["gm_dev_pct"] == pytest.approx(max(cases.values()), rel=1e-5)

    # Check the sweep: 10 mV steps through Vid = 0, one step past 150 mV either way
    sweep = table(lin_log, ["Index", "v-sweep", "vd", "ihalf"])
    vid, ihalf = sweep[:, 1], sweep[:, 2]
    assert np.allclose(np.diff(vid), 0.01)
    assert abs(vid[len(vid) // 2]) < 1e-12
    assert vid[0] < -0.15 and vid[-1] > 0.15

    # Recompute the deviation of code 16 at vctrl_nom from central differences
    gm = (ihalf[2:] - ihalf[:-2]) / (vid[2:] - vid[:-2])
    deviation = 100 * np.max(np.abs(gm / gm[len(gm) // 2] - 1))
    print(f"code 16, vctrl_nom: gm(0) {gm[len(gm) // 2]:.4g} S, deviation {deviation:.4f} % "
          f"(bench {cases[16, 'nom']} %, figure {printed['gm_dev_pct']} %)")
    assert deviation == pytest.approx(cases[16, "nom"], rel=1e-4)


def test_gm_against_dc_difference(gm_log, sky130, tmp_path):
    bench_gm = abs(table(gm_log, ["Index", "gm_code"])[15, 2])

    # Run the cell at code 16 and vctrl_nom with Vid at -10 mV and +10 mV
    circuit = f"""
.param vdd={sky130.supply}
.include {BUILD / 'sky130' / 'ota.spice'}
.include {BUILD / 'sky130' / 'bench.params'}
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vcm}}
Ibias ib 0 {{ibias}}
Vctrl vctrl 0 {{vctrl_nom}}
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Voutp outp vcm 0
Voutn outn vcm 0
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {{vdd}}
Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota
"""
    control = ["dc Vid -0.01 0.01 0.02", "let vd = v(inp) - v(inn)", "let ihalf = 0.5 * (i(voutp) - i(voutn))"]
    print("running the DC difference at code 16, vctrl_nom")
    result = spice.run(sky130, "gm_dc_difference", circuit, control, [["vd", "ihalf"]],
                       options="reltol=1e-6 abstol=1e-15", build=tmp_path)
    vd, ihalf = (np.real(result.plots[0][name]) for name in ("vd", "ihalf"))
    assert vd.tolist() == pytest.approx([-0.01, 0.01])
    dc_gm = abs((ihalf[1] - ihalf[0]) / (vd[1] - vd[0]))
    print(f"code 16, vctrl_nom: gm {bench_gm:.5g} S from the bench, {dc_gm:.5g} S from the DC difference")
    assert dc_gm == pytest.approx(bench_gm, rel=0.01)
