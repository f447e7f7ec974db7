# OTA ac bench against second measurements

import math
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from paltrim import spice

from conftest import BUILD
from test_benches import NUMBER, POINTS, cell_deck, figures, ac_gains, signoff_sim, table

# The module fixtures run once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_ac_second")

ACCURATE = "reltol=1e-6 abstol=1e-15 vntol=1e-9"

# The steps are read to a few per cent, so the transients run at the benches' own tolerances
STEPPED = "reltol=1e-5 abstol=1e-12"

# Inputs at the common mode and 1 pF from each output to ground
LOADED = """
Vcm vcm 0 {vcm}
Vic inp 0 {vcm}
Vin inn inp 0
Cp outp 0 1p
Cn outn 0 1p
"""


@dataclass
class AcBench:
    netlist: Path
    params: Path
    figures: dict
    gains: np.ndarray
    cmfb: dict
    bandwidth: dict


def netlist_lines(text):
    """The lines of TEXT that are neither blank nor comments, split into words."""
    return [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


@pytest.fixture(scope="module")
def ac_bench(tmp_path_factory):
    # Copy the build before the bench runs and check afterwards that the bench simulated the
    # same cell. The build can be rewritten while the file runs, and every second measurement
    # must see the cell that the bench saw.
    snapshot = tmp_path_factory.mktemp("build")
    netlist = Path(shutil.copy(BUILD / "sky130" / "ota.spice", snapshot))
    params = Path(shutil.copy(BUILD / "sky130" / "bench.params", snapshot))
    out = tmp_path_factory.mktemp("ac")
    log = signoff_sim("ac", out)
    cells = out / "spec" / "ac" / "tt" / "cells.spice"
    bench_deck = out / "spec" / "ac" / "tt" / "run.sp"
    assert cells.is_file() and bench_deck.is_file(), "signoff sim ac left no cells.spice or run.sp"
    if netlist_lines(cells.read_text()) != netlist_lines(netlist.read_text()):
        pytest.fail("build/sky130/ota.spice changed while the bench ran; run the file again")
    bench_lines = set(map(tuple, netlist_lines(bench_deck.read_text())))
    if not set(map(tuple, netlist_lines(params.read_text()))) <= bench_lines:
        pytest.fail("build/sky130/bench.params changed while the bench ran; run the file again")

    # Read the gain table and the echoed cases
    rows = table(log, ["Index", "gain_code"])
    assert rows.shape == (31, 4) and rows[:, 0].tolist() == list(range(1, 32))
    cmfb = {(int(code), point): (float(unity), float(margin)) for code, point, unity, margin in re.findall(
        rf"(?m)^cmfb_case (\d+) vctrl_(\w+) unity ({NUMBER}) Hz margin ({NUMBER}) deg\s*$", log)}
    bandwidth = {point: float(value) for point, value in
                 re.findall(rf"(?m)^gm_bw_case vctrl_(\w+) ({NUMBER}) Hz\s*$", log)}
    assert len(cmfb) == 9 and len(bandwidth) == 3
    return AcBench(netlist, params, figures(log), rows[:, 1:], cmfb, bandwidth)


def least_margin_point(bench, code):
    return min(POINTS, key=lambda point: bench.cmfb[code, point][1])


def deck(kit, bench, code, point, body, netlist=None, extra_ports=""):
    """The cell of BENCH at CODE and Vctrl POINT; BODY drives VCM, the inputs and the outputs."""
    return cell_deck(kit, netlist or bench.netlist, bench.params, code, point, body, extra_ports)


def crossing_time(time, wave, level, start):
    """The first time from index START on at which WAVE rises through LEVEL, interpolated."""
    index = start + int(np.argmax(wave[start:] >= level))
    assert index > start and wave[index] >= level, f"the wave never reaches {level:.4g}"
    share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def test_gain_against_gm_and_rout(ac_bench, sky130, tmp_path):
    gains = ac_bench.gains
    row, column = np.unravel_index(np.argmin(gains), gains.shape)
    code, point = int(row) + 1, POINTS[column]
    bench_gain = gains[row, column]
    assert bench_gain == pytest.approx(ac_bench.figures["gain_min_db"], abs=1e-6)

    # Hold both outputs at VCM, then step Vid and the differential output in turn
    body = """
Vcm vcm 0 {vcm}
Vid vid 0 0
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Vod vod 0 0
Eoutp hold_p vcm vod 0 0.5
Eoutn hold_n vcm vod 0 -0.5
Voutp outp hold_p 0
Voutn outn hold_n 0
"""
    control = ["dc Vid -1m 1m 2m", "let iout = 0.5 * (i(voutp) - i(voutn))",
               "dc Vod -10m 10m 20m", "let iout = 0.5 * (i(voutp) - i(voutn))"]
    print(f"running the DC steps of Vid and Vod at code {code}, vctrl_{point}")
    result = spice.run(sky130, "gain_gm_rout", deck(sky130, ac_bench, code, point, body), control,
                       [["v-sweep", "iout"], ["v-sweep", "iout"]], options=ACCURATE, build=tmp_path)
    slopes = []
    for plot in result.plots:
        sweep, current = np.real(plot["v-sweep"]), np.real(plot["iout"])
        slopes.append((current[-1] - current[0]) / (sweep[-1] - sweep[0]))

    # Work out the open-output gain. I_out = gm Vid + Vod dI_out/dVod, and a step delta of Vod
    # moves each output by delta/2 and its current by (delta/2)/Rout, so Rout = 1/(2 |dI_out/dVod|).
    # With the outputs open I_out = 0, which leaves |Vod/Vid| = gm/|dI_out/dVod| = 2 gm Rout.
    gm = abs(slopes[0])
    rout = 0.5 / abs(slopes[1])
    gain = 20 * math.log10(2 * gm * rout)
    print(f"code {code}, vctrl_{point}: gm {gm:.5g} S, Rout {rout / 1e6:.5g} MOhm, "
          f"2 gm Rout {gain:.3f} dB, bench {bench_gain:.3f} dB")
    assert gain == pytest.approx(bench_gain, abs=1.0)


def test_gm_bandwidth_against_rise_time(ac_bench, sky130, tmp_path):
    point = min(POINTS, key=ac_bench.bandwidth.get)
    bench_bandwidth = ac_bench.bandwidth[point]
    assert bench_bandwidth / 1e6 == pytest.approx(ac_bench.figures["gm_bw_c31_mhz"], rel=1e-5)

    # Step Vid by 2 mV at 10 ns with a 10 ps edge, outputs held at VCM
    body = """
Vcm vcm 0 {vcm}
Vid vid 0 pwl(0 0 10n 0 10.01n 2m)
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Voutp outp vcm 0
Voutn outn vcm 0
"""
    control = ["tran 0.1n 400n 0 0.2n", "let iout = 0.5 * (i(voutp) - i(voutn))"]
    print(f"running the Vid step at code 31, vctrl_{point}")
    result = spice.run(sky130, "gm_step", deck(sky130, ac_bench, 31, point, body), control, [["time", "iout"]],
                       options=STEPPED, build=tmp_path)
    time, current = (np.real(result.plots[0][name]) for name in ("time", "iout"))

    # Read the 10 to 90 % rise of the output current
    wave = current if current[-1] > current[0] else -current
    edge = int(np.searchsorted(time, 10e-9))
    start, swing = wave[edge - 1], wave[-1] - wave[edge - 1]
    print(f"moved by {np.ptp(wave[time > 300e-9]) / swing:.2e} of the step over the last 100 ns")
    rise = crossing_time(time, wave, start + 0.9 * swing, edge) - crossing_time(time, wave, start + 0.1 * swing, edge)
    bandwidth = 0.35 / rise
    print(f"code 31, vctrl_{point}: step {swing * 1e9:.4g} nA, rise {rise * 1e9:.4g} ns, "
          f"0.35/rise {bandwidth / 1e6:.4g} MHz, bench {bench_bandwidth / 1e6:.4g} MHz")
    assert bandwidth == pytest.approx(bench_bandwidth, rel=0.25)


def margin_from_overshoot(overshoot):
    """Phase margin of the second-order loop whose step response overshoots by OVERSHOOT."""
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def test_cmfb_margin_against_overshoot(ac_bench, sky130, tmp_path):
    point = least_margin_point(ac_bench, 31)
    bench_margin = ac_bench.cmfb[31, point][1]

    # Step VCM by 5 mV at 10 ns with 1 pF loads, inputs on their own source at the DC VCM value
    body = """
Vcm vcm 0 pwl(0 {vcm} 10n {vcm} 10.01n {vcm + 5m})
Vic inp 0 {vcm}
Vin inn inp 0
Cp outp 0 1p
Cn outn 0 1p
"""
    control = ["tran 0.1n 2u 0 1n", "let vocm = 0.5 * (v(outp) + v(outn))"]
    print(f"running the VCM step at code 31, vctrl_{point}")
    result = spice.run(sky130, "cmfb_step", deck(sky130, ac_bench, 31, point, body), control, [["time", "vocm"]],
                       options=STEPPED, build=tmp_path)
    time, vocm = (np.real(result.plots[0][name]) for name in ("time", "vocm"))

    # Read the overshoot of the output common mode against its final value
    edge = int(np.searchsorted(time, 10e-9))
    start, swing = vocm[edge - 1], vocm[-1] - vocm[edge - 1]
    print(f"step {swing * 1e3:.4g} mV, moved by {np.ptp(vocm[time > 1.9e-6]) / swing:.2e} of it over the last 100 ns")
    overshoot = np.max((vocm[edge:] - start) / swing) - 1

    # Fall back to a bound when nothing overshoots. A second-order loop above about 76 deg does
    # not overshoot, so the bench must then read at least that bound less the 10 deg tolerance.
    if overshoot <= 1e-4:
        print(f"code 31, vctrl_{point}: no overshoot, so the margin is above 76 deg; bench {bench_margin:.2f} deg")
        assert bench_margin > 66, "the step does not overshoot, yet the bench gives well below 76 deg"
        return
    margin = margin_from_overshoot(overshoot)
    print(f"code 31, vctrl_{point}: overshoot {100 * overshoot:.3g} %, margin {margin:.2f} deg, "
          f"bench {bench_margin:.2f} deg")
    assert margin == pytest.approx(bench_margin, abs=10)


def netlist_cells(text):
    """Each subcircuit of TEXT by name, as its ports and its instance lines split into words."""
    cells, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name][1].append(words)
    return cells


def supply_devices(kit, cells, cell, prefix, nets):
    """The transistors under CELL with a drain or a source on VDD, as (role, instance, terminal)."""
    roles = {model: role for role, model in kit.devices.items()}
    found = []
    for words in cells[cell][1]:
        terms = [word for word in words[1:] if "=" not in word]
        model, nodes = terms[-1], [nets.get(node, f"{prefix}.{node}") for node in terms[:-1]]
        instance = f"{prefix}.{words[0].lower()}"
        if model in cells:
            found += supply_devices(kit, cells, model, instance, dict(zip(cells[model][0], nodes)))
        elif roles.get(model) in ("nmos", "pmos"):
            drain, _, source, _ = nodes
            if "VDD" in (drain, source):
                found.append((roles[model], instance, "drain" if drain == "VDD" else "source"))
        else:
            assert roles.get(model) == "mim", f"{instance}: unknown model {model}"
    return found


def test_supply_current_by_device(ac_bench, sky130, tmp_path):
    bench_current = ac_bench.figures["idd_c31_ua"] * 1e-6

    # Find every transistor on VDD from the ota subcircuit down. The NMOS followers and the
    # steering device hang from VDD by their drains, so drains count as well as sources.
    cells = netlist_cells(ac_bench.netlist.read_text())
    devices = supply_devices(sky130, cells, "ota", "xdut", {port: port for port in cells["ota"][0]})
    probes = [sky130.probe(role, instance, "id") for role, instance, _ in devices]
    print(f"{len(devices)} transistors on VDD, {sum(terminal == 'drain' for *_, terminal in devices)} of them "
          f"by the drain")

    # Run one operating point at code 31 and vctrl_high with the outputs open
    body = LOADED
    control = [*spice.save_lines([*probes, "i(vdd)"]), "op"]
    print("running the operating point at code 31, vctrl_high")
    result = spice.run(sky130, "supply_current", deck(sky130, ac_bench, 31, "high", body), control,
                       [[*probes, "i(vdd)"]], options=ACCURATE, build=tmp_path)
    op = result.plots[0]

    # Add the current each device draws from VDD. ngspice gives id a positive sign in normal
    # conduction for both roles, so only an NMOS by its drain or a PMOS by its source is expected.
    assert all((role, terminal) in (("nmos", "drain"), ("pmos", "source")) for role, _, terminal in devices)
    drawn = {instance: float(np.real(op[probe][0])) for (_, instance, _), probe in zip(devices, probes)}
    assert min(drawn.values()) > -1e-9, "a device returns current to VDD"
    total = sum(drawn.values())
    for instance, current in sorted(drawn.items(), key=lambda item: -item[1])[:6]:
        print(f"  {instance}: {current * 1e6:.4g} uA")
    source = -float(np.real(op["i(vdd)"][0]))
    print(f"code 31, vctrl_high: {total * 1e6:.5g} uA summed by device, {source * 1e6:.5g} uA in the supply source, "
          f"bench {bench_current * 1e6:.5g} uA")
    assert total == pytest.approx(bench_current, rel=0.01)


def broken_loop_netlist(text):
    """TEXT with the gates of MC1 and MC3 on two new ports, SENSEP and SENSEN, of the ota subcircuit."""
    text, headers = re.subn(r"(?m)^(\.subckt ota .*?)\s*$", r"\1 SENSEP SENSEN", text)
    assert headers == 1, "the ota subcircuit header is not found exactly once"
    for device, output, port in (("MC1", "OUTP", "SENSEP"), ("MC3", "OUTN", "SENSEN")):
        text, found = re.subn(rf"(?mi)^(X{device}(?:_p\d+)?\s+\S+\s+){output}(\s)", rf"\g<1>{port}\2", text)
        assert found >= 1, f"no instance line of {device} has its gate on {output}"
    return text


@pytest.fixture(scope="module")
def loop_break(ac_bench, sky130, tmp_path_factory):
    """The CMFB loop at code 31 and the bench's least-margin point, broken at the sense gates."""
    point = least_margin_point(ac_bench, 31)
    folder = tmp_path_factory.mktemp("loop_break")
    variant = folder / "ota_broken_loop.spice"
    variant.write_text(broken_loop_netlist(ac_bench.netlist.read_text()))

    # Close the loop at DC through 1 GH and inject through 1 GF into both sense gates at once,
    # so the break carries a common-mode signal only
    body = LOADED + """Lp outp sensep 1e9
Ln outn sensen 1e9
Vinject inject 0 dc 0 ac 1
Cip inject sensep 1e9
Cin inject sensen 1e9
"""
    # Use KLU, because the default solver returns scattered points of garbage with these
    # element values
    control = ["ac dec 100 1 1g", "let loop = -0.5 * (v(outp) + v(outn)) / v(inject)"]
    print(f"running the CMFB loop break at code 31, vctrl_{point}")
    result = spice.run(sky130, "cmfb_loop_break", deck(sky130, ac_bench, 31, point, body, variant, " sensep sensen"),
                       control, [["frequency", "loop"]], options=f"{ACCURATE} klu", build=folder)
    frequency = np.real(result.plots[0]["frequency"])
    loop = result.plots[0]["loop"]
    magnitude, phase = np.abs(loop), np.degrees(np.unwrap(np.angle(loop)))
    assert np.all(np.abs(np.diff(np.log(magnitude))) < 0.2) and np.all(np.abs(np.diff(phase)) < 10), \
        "the loop gain jumps between neighbouring points"
    assert magnitude[0] > 1 and abs(phase[0]) < 10, f"the loop gain at 1 Hz is {loop[0]:.4g}"

    # Interpolate the unity crossing on log magnitude against log frequency
    below = int(np.argmax(magnitude < 1))
    assert below > 0, "the loop gain stays above 1 up to 1 GHz"
    share = math.log(magnitude[below - 1]) / (math.log(magnitude[below - 1]) - math.log(magnitude[below]))
    unity = math.exp(math.log(frequency[below - 1]) + share * math.log(frequency[below] / frequency[below - 1]))
    margin = 180 + phase[below - 1] + share * (phase[below] - phase[below - 1])
    bench_unity, bench_margin = ac_bench.cmfb[31, point]
    print(f"code 31, vctrl_{point}: loop gain {20 * math.log10(magnitude[0]):.2f} dB at 1 Hz, unity "
          f"{unity / 1e6:.4g} MHz, margin {margin:.2f} deg; bench {bench_unity / 1e6:.4g} MHz, {bench_margin:.2f} deg")
    return point, unity, margin


def test_cmfb_unity_against_loop_break(ac_bench, loop_break):
    point, unity, _ = loop_break
    bench_unity = ac_bench.cmfb[31, point][0]
    print(f"code 31, vctrl_{point}: unity {unity / 1e6:.4g} MHz at the break, "
          f"{bench_unity / 1e6:.4g} MHz from the bench")
    assert unity == pytest.approx(bench_unity, rel=0.10)


# A listed miss since the Vb offset repair (VCM 0.9 V, the floor sinks, larger shifters): the break reads
# 69.9 deg at code 31 and the low Vctrl point at tt, the bench 65.5 deg, 4.4 deg apart. The bench's
# reading is the lower one, so the row is not overstated; the path that parts them is not found yet.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the loop break and the bench's T = H/(1 - H) part by 4.4 deg at code 31, "
                          "low Vctrl, tt, against 3 deg allowed")
def test_cmfb_margin_against_loop_break(ac_bench, loop_break):
    point, _, margin = loop_break
    bench_margin = ac_bench.cmfb[31, point][1]
    print(f"code 31, vctrl_{point}: margin {margin:.2f} deg at the break, {bench_margin:.2f} deg from the bench, "
          f"{margin - bench_margin:+.2f} deg apart")
    assert margin == pytest.approx(bench_margin, abs=3)


# The gains that the bench reads from the sizer's start point, against .ac points solved from
# scratch at ngspice's defaults, as the bench read them before, at every code of one Vctrl point
def test_gains_against_scratch(ac_bench, sky130, tmp_path):
    column = int(np.argmin(ac_bench.gains.min(axis=0)))
    point = POINTS[column]
    gains = ac_gains(sky130, ac_bench.netlist, ac_bench.params, point, tmp_path)
    for code, (bench, other) in enumerate(zip(ac_bench.gains[:, column], gains), 1):
        print(f"code {code}, vctrl_{point}: {bench:.5f} dB from the bench, {other:.5f} dB from scratch")
    assert ac_bench.gains[:, column] == pytest.approx(gains, abs=1e-3)
