# Filter-connection benches on a behavioural stand-in with closed-form figures

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from paltrim import spice

from conftest import BUILD, CASES, ROOT

FILTER = ROOT / "benches" / "sky130" / "filter.sp"
MISMATCH = ROOT / "benches" / "sky130" / "filter_mismatch.sp"
OFFSET = ROOT / "benches" / "sky130" / "offset.sp"
STANDIN = CASES / "benches" / "filter_standin.sp"
OFFSET_STANDIN = CASES / "benches" / "offset_standin.sp"
KIT_STANDIN = CASES / "benches" / "kit_standin.sp"
PARAMS = ".include $ROOT/build/sky130/bench.params"
OTA = ".include $ROOT/build/sky130/ota_with_array.spice"
CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
VCM = 0.9

# Each figure's row limit in mV, from signoff/ota_sky130.toml
ERROR_LIMIT = 25
SWING_LIMIT = 20
DISTANCE_LIMIT = 240

# The 250 kHz sine is sampled every 100 ns, so its peaks read within 0.4 % of the amplitude
SINE_REL = 4e-3


def run_deck(kit, folder, lines, params=True, standin=STANDIN, models=True):
    """Run a bench deck at tt with a stand-in in place of the OTA, as signoff does, and return its
    exit code, its figures and its log. Without MODELS the kit's buffer cell and NMOS are behavioural
    stand-ins too, which spares each run the kit's model files; one point of the filter deck and one of
    the mismatch deck run with the kit's own."""
    body = [line.replace("$ROOT", str(ROOT)) for line in lines]
    if params:
        assert body.count(PARAMS.replace("$ROOT", str(ROOT))) == 1, f"no line {PARAMS!r} in the deck"
    else:
        body = [line for line in body if line != PARAMS.replace("$ROOT", str(ROOT))]
        body.insert(1, ".param ibias=1e-6 vctrl_nom=0.9")

    # The stand-in takes the place of the OTA's netlist
    assert body.count(OTA.replace("$ROOT", str(ROOT))) == 1, f"no line {OTA!r} in the deck"
    body = [line for line in body if line != OTA.replace("$ROOT", str(ROOT))]

    # Take the one buffer cell from the kit's library, whose whole text took most of each run
    folder.mkdir(parents=True, exist_ok=True)
    cells = KIT_STANDIN
    if models:
        library = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
        cell = re.search(rf"(?ms)^\.subckt {BUFFER} .*?^\.ends", library)
        assert cell, f"no {BUFFER} in the kit's cell library"
        cells = folder / "buffer.spice"
        cells.write_text(cell.group(0) + "\n")
    assert body.count(CELLS) == 1, f"no line {CELLS!r} in the deck"
    body = [f".include {cells}" if line == CELLS else line for line in body]
    deck = "\n".join([body[0], *(kit.model_lines("tt") if models else []), ".option seed=1", f".param vdd={kit.supply}",
                      f".include {standin}", *body[1:], ""])
    (folder / "bench.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init) + "\n")
    print(f"running ngspice -b {folder / 'bench.sp'}")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return done.returncode, figures, log


def with_changes(deck, changes):
    """A deck of one OTA instance with the stand-in's parameters on that instance."""
    lines = deck.read_text().splitlines()
    instance = "Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota_with_array"
    assert lines.count(instance) == 1
    return [line + " " + " ".join(f"{name}={value}" for name, value in changes.items()) if line == instance else line
            for line in lines]


# An offset on either side of the limit, above and below VCM, and an oscillation about an offset
@pytest.mark.parametrize("changes, expected", [({"offset": 0.0249}, 24.9), ({"offset": -0.0249}, 24.9),
                                               ({"offset": 0.0251}, 25.1), ({"offset": -0.0251}, 25.1),
                                               ({"offset": 0.004, "swing": 0.3}, 304.0)])
def test_error_just_at_the_limit(sky130, tmp_path, changes, expected):
    code, figures, _ = run_deck(sky130, tmp_path, with_changes(FILTER, changes), models=False)
    assert code == 0
    print(f"cm_error_mv = {figures['cm_error_mv']:.4f} mV against {expected:.4f} mV")
    assert figures["cm_error_mv"] == pytest.approx(expected, rel=SINE_REL, abs=1e-3)
    assert (figures["cm_error_mv"] <= ERROR_LIMIT) == (expected <= ERROR_LIMIT)


def probed(lines, supply):
    """The filter deck with the supply, the code that the buffers give, VCTRL and OUTP printed at the moments that
    tell the starts apart: the supply at 0 and 200 ns, the code at 5 and 15 us, VCTRL at 50 us, and OUTP at 0 and
    50 us."""
    index = lines.index("tran 100n 100u")
    probes = [f"let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4)) / {supply}",
              "meas tran vdd_start find v(vdd) at=0", "meas tran vdd_ramped find v(vdd) at=200n",
              "meas tran code_early find code at=5u", "meas tran code_late find code at=15u",
              "meas tran vctrl_level find v(vctrl) at=50u",
              "meas tran outp_start find v(outp) at=0", "meas tran outp_late find v(outp) at=50u",
              "print vdd_start vdd_ramped code_early code_late vctrl_level outp_start outp_late"]
    return lines[:index + 1] + probes + lines[index + 1:]


# Each row's point and the power-up at the low Vctrl point: the supply at 0 and once ramped, the code before and
# after 10 us, the Vctrl point, OUTP at the start, and each a common-mode offset of its own
@pytest.mark.parametrize("point, supply_start, codes, vctrl, held, offset", [
    ({}, 1, (1, 31), "nominal", False, 0.004),
    ({"low": 1}, 1, (1, 31), "low", False, -0.012),
    ({"high": 1}, 1, (1, 31), "high", False, 0.007),
    ({"ramp": 1}, 0, (31, 31), "nominal", False, -0.019),
    ({"vss": 1}, 1, (31, 31), "nominal", True, 0.011),
    ({"ramp": 1, "low": 1}, 0, (31, 31), "low", False, -0.015),
], ids=["step", "step_low", "step_high", "power_up", "low_start", "power_up_low"])
def test_each_point_sets_its_start(sky130, built_sizing, tmp_path, point, supply_start, codes, vctrl, held, offset):
    # The stand-in's outputs sit behind 10 kOhm here, so that the hold of a low start pulls OUTP to VSS; the 1 GOhm
    # of the opposite input then takes 1e-5 of each output's level, 9 uV at VCM. The code step at the nominal point
    # runs the kit's buffer cells and NMOS, so that their pins are read as the sign-off wires them.
    sizing = built_sizing["sky130"]
    lines = at_point(probed(with_changes(FILTER, {"offset": offset, "rout": 10e3}), sky130.supply), point)
    code, figures, _ = run_deck(sky130, tmp_path, lines, models=not point)
    assert code == 0
    for name in ("vdd_start", "vdd_ramped", "code_early", "code_late", "vctrl_level", "outp_start", "outp_late",
                 "cm_error_mv"):
        print(f"{name} = {figures[name]:.5g}")
    assert figures["vdd_start"] == pytest.approx(supply_start * sky130.supply, abs=1e-6)
    assert figures["vdd_ramped"] == pytest.approx(sky130.supply, abs=1e-6)
    # with the kit's buffers the code read 30.974 at 15 us, so a code holds to 0.05, a twentieth of a step
    assert (figures["code_early"], figures["code_late"]) == pytest.approx(codes, abs=0.05)
    assert figures["vctrl_level"] == pytest.approx(sizing["vctrl"][vctrl], abs=1e-6)
    assert figures["outp_start"] == pytest.approx(0 if held else sizing["vcm"] + offset, abs=2e-4)
    assert figures["outp_late"] == pytest.approx(sizing["vcm"] + offset, abs=2e-5)
    assert figures["cm_error_mv"] == pytest.approx(1000 * abs(offset), abs=0.02)


# A setting between 0 and 1, past 1 or below 0, both Vctrl points, and both starts
@pytest.mark.parametrize("point", [{"low": 0.5}, {"high": 2}, {"vss": -1}, {"ramp": 0.5}, {"low": 1, "high": 1},
                                   {"ramp": 1, "vss": 1}],
                         ids=["low0.5", "high2", "vss-1", "ramp0.5", "low_high", "ramp_vss"])
def test_start_outside_fails(sky130, tmp_path, point):
    code, figures, log = run_deck(sky130, tmp_path, at_point(FILTER.read_text().splitlines(), point), models=False)
    print(f"exit code {code}, figures {figures}")
    assert code != 0 and "cm_error_mv" not in figures
    assert "low, high, ramp and vss take 0 or 1" in log


# The window runs from 110 to 130 us, so a ramp's distance from VCM is largest at its end
@pytest.mark.parametrize("changes, expected, distance", [
    ({"offset": 0.2, "slope": 0.95e3}, 19.0, 200 + 0.95e3 * 130e-3),
    ({"slope": -1.05e3}, 21.0, 1.05e3 * 130e-3),
    ({"offset": 0.2, "swing": 0.8}, 1600.0, 1000.0),
    ({"offset": 0.0249}, 0.0, 24.9),
    ({"offset": -0.0251}, 0.0, 25.1),
])
def test_swing(sky130, tmp_path, changes, expected, distance):
    # an offset adds no swing, and a drift of slope times the 20 us window falls either side of the limit;
    # the distance from VCM counts the offset in either sign, on either side of its own limit
    code, figures, _ = run_deck(sky130, tmp_path, with_changes(MISMATCH, changes), models=False)
    assert code == 0
    print(f"cm_swing_mv = {figures['cm_swing_mv']:.4f} mV against {expected} mV")
    assert figures["cm_swing_mv"] == pytest.approx(expected, rel=SINE_REL, abs=1e-3)
    assert (figures["cm_swing_mv"] <= SWING_LIMIT) == (expected <= SWING_LIMIT)
    print(f"cm_error_mv = {figures['cm_error_mv']:.4f} mV against {distance:.4f} mV")
    assert figures["cm_error_mv"] == pytest.approx(distance, rel=SINE_REL, abs=1e-3)
    assert (figures["cm_error_mv"] <= ERROR_LIMIT) == (distance <= ERROR_LIMIT)
    print(f"out_distance_mv = {figures['out_distance_mv']:.4f} mV against {distance:.4f} mV")
    assert figures["out_distance_mv"] == pytest.approx(distance, rel=SINE_REL, abs=1e-3)


# OTA stand-in parameters, and the distance of the farther output from VCM and of the common mode, in mV
@pytest.mark.parametrize("changes, distance, error", [
    ({"split": 0.4805}, 240.25, 0.0),
    ({"split": -0.4795}, 239.75, 0.0),
    ({"offset": -0.05, "split": 0.2}, 150.0, 50.0),
])
def test_output_distance(sky130, tmp_path, changes, distance, error):
    # outputs apart by split about a common mode offset from VCM: the farther output counts, whichever it is,
    # on either side of the row's limit
    code, figures, _ = run_deck(sky130, tmp_path, with_changes(MISMATCH, changes), models=False)
    assert code == 0
    print(f"out_distance_mv = {figures['out_distance_mv']:.4f} mV against {distance} mV, "
          f"cm_error_mv = {figures['cm_error_mv']:.4f} mV against {error} mV")
    assert figures["out_distance_mv"] == pytest.approx(distance, abs=1e-3)
    assert (figures["out_distance_mv"] <= DISTANCE_LIMIT) == (distance <= DISTANCE_LIMIT)
    assert figures["cm_error_mv"] == pytest.approx(error, abs=1e-3)
    assert figures["cm_swing_mv"] == pytest.approx(0.0, abs=1e-3)


def test_offset_deck_draws_as_the_filter_deck():
    # the kit devices and the OTA stand in the same order in both decks, so that a sample draws the same mismatch
    def instances(deck):
        return [line for line in deck.read_text().splitlines() if line.startswith("X")]
    print("\n".join(instances(OFFSET)))
    assert instances(OFFSET) == instances(MISMATCH)


# The offset in either sign and at two gm values, with and without a current common to both outputs
@pytest.mark.parametrize("changes", [
    {"offset": 0.123},
    {"offset": -0.0457, "gm": 6.4e-6, "common": 2e-6},
    {"offset": 0.123, "gm": 1.6e-6, "common": -3e-6},
])
def test_offset_reads_the_stand_in(sky130, tmp_path, changes):
    code, figures, _ = run_deck(sky130, tmp_path, with_changes(OFFSET, changes), standin=OFFSET_STANDIN, models=False)
    assert code == 0
    expected = 1000 * changes["offset"]
    print(f"offset_mv = {figures['offset_mv']:.4f} mV against {expected:.4f} mV")
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_offset_without_gm_fails(sky130, tmp_path):
    # an OTA whose output current falls as the input rises has no offset to read
    code, figures, log = run_deck(sky130, tmp_path, with_changes(OFFSET, {"gm": -3.2e-6, "offset": 0.01}), standin=OFFSET_STANDIN,
                                  models=False)
    print(f"exit code {code}, figures {figures}")
    assert code != 0 and "offset_mv" not in figures


def at_point(lines, point):
    """The deck with a row's conditions after its own defaults, where signoff puts them."""
    end = lines.index(".end")
    return lines[:end] + [f".param {name}={value}" for name, value in point.items()] + lines[end:]


# The rows' points and code 10 at the low point, whose codes between them set each bit; the stand-ins move their
# figure by 1 mV for each step of the code that their bits give and by a tenth of VCTRL less VCM. Code 10 at the low
# point of the mismatch deck runs the kit's buffer cells and NMOS, which the offset deck holds in the same order, so
# that their pins are read as the sign-off wires them; the kit's buffers settle short of VDD (the filter deck's probe
# read code 31 as 30.974), so the figure there holds to 0.05 mV, a twentieth of a code step.
@pytest.mark.parametrize("point, code, vctrl", [({}, 16, "nominal"), ({"code": 1}, 1, "nominal"), ({"code": 31}, 31, "nominal"),
                                                ({"low": 1}, 16, "low"), ({"code": 10, "low": 1}, 10, "low")],
                         ids=["default", "c1", "c31", "low", "c10_low"])
@pytest.mark.parametrize("deck, standin, figure", [(MISMATCH, STANDIN, "cm_error_mv"), (OFFSET, OFFSET_STANDIN, "offset_mv")],
                         ids=["filter_mismatch", "offset"])
def test_each_point_has_its_code_and_vctrl(sky130, built_sizing, tmp_path, deck, standin, figure, point, code, vctrl):
    sizing = built_sizing["sky130"]
    changes = {"step": 1e-3, "ctrl": 0.1}
    models = deck == MISMATCH and point == {"code": 10, "low": 1}
    code_run, figures, _ = run_deck(sky130, tmp_path, at_point(with_changes(deck, changes), point), standin=standin,
                                    models=models)
    assert code_run == 0
    expected = code + 100 * (sizing["vctrl"][vctrl] - sizing["vcm"])
    expected = abs(expected) if figure == "cm_error_mv" else expected
    print(f"{figure} = {figures[figure]:.4f} mV against {expected:.4f} mV")
    assert figures[figure] == pytest.approx(expected, abs=0.05 if models else 1e-3)


# Codes just outside 1 to 31 and between two codes, and a Vctrl point between the two
@pytest.mark.parametrize("point", [{"code": 0}, {"code": 32}, {"code": 1.5}, {"low": 0.5}], ids=["c0", "c32", "c1.5", "low0.5"])
@pytest.mark.parametrize("deck, standin", [(MISMATCH, STANDIN), (OFFSET, OFFSET_STANDIN)], ids=["filter_mismatch", "offset"])
def test_point_outside_fails(sky130, tmp_path, deck, standin, point):
    code, figures, log = run_deck(sky130, tmp_path, at_point(deck.read_text().splitlines(), point), standin=standin,
                                  models=False)
    print(f"exit code {code}, figures {figures}")
    assert code != 0 and not any(name.endswith("_mv") for name in figures)
    assert "the point needs a whole code from 1 to 31" in log


@pytest.mark.parametrize("deck, standin", [(FILTER, STANDIN), (MISMATCH, STANDIN), (OFFSET, OFFSET_STANDIN)],
                         ids=["filter", "filter_mismatch", "offset"])
def test_missing_parameters_fail(sky130, tmp_path, deck, standin):
    # without the bench parameters VCM is unknown, and the run must not print a figure
    code, figures, log = run_deck(sky130, tmp_path, deck.read_text().splitlines(), params=False, standin=standin,
                                  models=False)
    print(f"exit code {code}, figures {figures}")
    assert code != 0 or not any(name.endswith("_mv") for name in figures)


def with_meter(netlist, folder, device, drain, rest):
    """A copy of NETLIST in which the drain of its one DEVICE (its other pins REST) reaches DRAIN through the 0 V
    source Vmeter."""
    text = Path(netlist).read_text()
    line = re.compile(rf"(?m)^({device} ){drain}({re.escape(rest)}.*)$")
    assert len(line.findall(text)) == 1, f"{netlist} has no one device {device} on {drain}"
    metered = folder / "metered.spice"
    metered.write_text(line.sub(rf"\1{drain}_meter\2\nVmeter {drain}_meter {drain} 0", text))
    return metered


def common_mode_sweep(kit, netlist, folder, process, temp):
    """The OTA's inputs and outputs held together at V from 0.1 V to VDD - 0.05 V, as the filter connection holds
    them in common mode, at code 31 and the low Vctrl point: the current that it pushes into its outputs, the
    current of the tail device and a1 at each V. The tail device's drain goes through a 0 V source in a copy of
    the netlist, so that its current is read."""
    metered = with_meter(netlist, folder, "XMPT", "tail", " IBIAS VDD VDD ")
    circuit = [f".include {metered}", f".include {BUILD / 'sky130' / 'bench.params'}",
               f"Vdd vdd 0 {kit.supply}", "Vcm vcm 0 {vcm}", "Vctrl vctrl 0 {vctrl_low}", "Ibias ib 0 {ibias}",
               *(f"Vb{bit} b{bit} 0 {kit.supply}" for bit in range(5)),
               "Vo vo 0 0.9", "Vop outp vo 0", "Von outn vo 0",
               "Xdut vdd 0 vo vo outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota"]
    control = [f"dc vo 0.1 {kit.supply - 0.05:.3f} 0.01"]
    result = spice.run(kit, "common_mode_sweep", "\n".join(circuit), control,
                       [["v(vo)", "i(vop)", "i(von)", "i(v.xdut.vmeter)", "v(xdut.a1)"]], process=process, temp=temp,
                       build=folder)
    plot = result.plots[0]
    pushed = np.real(plot["i(vop)"] + plot["i(von)"])
    return np.real(plot["v(vo)"]), pushed, np.abs(np.real(plot["i(v.xdut.vmeter)"])), np.real(plot["v(xdut.a1)"])


def clamp_holds(level, pushed, tail, vcm, share):
    """Whether the common-mode current restores toward VCM beyond 50 mV either way, and the tail device keeps its
    current at VCM from VCM up to within 0.05 of SHARE of it: a list of what fails. The bypass pair settles a
    little off the diode that it copies, at another drain and body voltage, so the share holds to 0.05."""
    rest = float(np.interp(vcm, level, tail))
    above, below = level > vcm + 0.05, level < vcm - 0.05
    faults = []
    if not np.all(pushed[above] < 0):
        faults.append(f"pushes up at {level[above][pushed[above] >= 0][0]:.2f} V")
    if not np.all(pushed[below] > 0):
        faults.append(f"pulls down at {level[below][pushed[below] <= 0][0]:.2f} V")
    kept = tail[level >= vcm] / rest
    if kept.min() < share - 0.05:
        faults.append(f"the tail keeps {kept.min():.3f} of its current at {level[level >= vcm][kept.argmin()]:.2f} V")
    return faults


@pytest.mark.parametrize("process, temp", [("tt", 27.0), ("ss", 0.0)], ids=["tt", "ss_cold"])
def test_tail_clamp_holds_the_common_mode(sky130, built_sizing, tmp_path, process, temp):
    # In the filter connection the inputs follow the outputs. The tail clamp keeps at least its share of the quad's
    # tail current flowing into the mirror inputs when the common mode rises, so that the mirror nodes hold and the
    # OTA pulls its outputs back down over the whole swing, at the corner where the tail has least room and at tt.
    sizing = built_sizing["sky130"]
    level, pushed, tail, a1 = common_mode_sweep(sky130, BUILD / "sky130" / "ota.spice", tmp_path, process, temp)
    for point in range(0, len(level), 20):
        print(f"V = {level[point]:.2f}: pushes {pushed[point] * 1e6:8.2f} uA, tail {tail[point] * 1e6:.3f} uA, "
              f"a1 {a1[point]:.4f} V")
    rest = float(np.interp(sizing["vcm"], level, tail))
    print(f"from VCM up the tail keeps at least {(tail[level >= sizing['vcm']] / rest).min():.3f} of its current at VCM")
    assert clamp_holds(level, pushed, tail, sizing["vcm"], sizing["choice"]["clamp_share"]) == []


def cmfb_reading(kit, netlist, folder, process, temp):
    """The current of the CMFB's VCM-side load with both outputs held at VCM, and with OUTP held at VCM + 0.6 V and
    OUTN at VCM - 0.6 V, at code 16 and the nominal Vctrl point with the inputs at VCM. The load's drain goes through
    a 0 V source in a copy of the netlist, so that its current is read."""
    metered = with_meter(netlist, folder, "XMCL2", "cmfb", " cmfb VDD VDD ")
    circuit = [f".include {metered}", f".include {BUILD / 'sky130' / 'bench.params'}",
               f"Vdd vdd 0 {kit.supply}", "Vcm vcm 0 {vcm}", "Vctrl vctrl 0 {vctrl_nom}", "Ibias ib 0 {ibias}",
               *(f"Vb{bit} b{bit} 0 0" for bit in range(4)), f"Vb4 b4 0 {kit.supply}",
               "Vsplit split 0 0", "Eop outp vcm split 0 0.5", "Eon outn vcm split 0 -0.5",
               "Xdut vdd 0 vcm vcm outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota"]
    result = spice.run(kit, "cmfb_reading", "\n".join(circuit), ["dc vsplit 0 1.2 1.2"], [["i(v.xdut.vmeter)"]],
                       process=process, temp=temp, build=folder)
    load = np.abs(np.real(result.plots[0]["i(v.xdut.vmeter)"]))
    return float(load[0]), float(load[-1])


def reads_low(rest, apart, share):
    """Whether the VCM-side load carries 2 SHARE times its current at rest, within 10 %, with the outputs apart: a
    list of what fails. At rest it carries 1 - SHARE of both tails and the sink's 2 SHARE - 1 of one tail; with the
    outputs apart each pair is wholly on one side, so it carries one whole tail and the sink's current."""
    expected = 2 * share
    ratio = apart / rest
    if abs(ratio / expected - 1) > 0.1:
        return [f"the VCM-side load carries {ratio:.3f} of its current at rest with the outputs apart, not {expected:.3f}"]
    return []


@pytest.mark.parametrize("process, temp", [("tt", 27.0), ("ss", 0.0)], ids=["tt", "ss_cold"])
def test_cmfb_reads_outputs_apart_as_low(sky130, built_sizing, tmp_path, process, temp):
    # With the outputs apart at the rails each CMFB pair is wholly on one side, so the VCM side's load carries one whole
    # tail besides the sink's current, more than at rest, and the loop lifts the common mode and the low output with it
    rest, apart = cmfb_reading(sky130, BUILD / "sky130" / "ota.spice", tmp_path, process, temp)
    share = built_sizing["sky130"]["choice"]["cmfb_sense_share"]
    print(f"VCM-side load: {rest * 1e6:.4f} uA at rest, {apart * 1e6:.4f} uA apart, ratio {apart / rest:.4f} "
          f"against {2 * share:.4f}")
    assert reads_low(rest, apart, share) == []


def test_with_equal_pairs_the_cmfb_reads_no_error(sky130, built_sizing, tmp_path):
    # Deliberate test bug: a copy whose CMFB pairs are equal, as before the sense share, so that the loop reads
    # outputs apart at the rails as no error; the check above must find it
    text = (BUILD / "sky130" / "ota.spice").read_text()
    equal = re.sub(r"(?m)^(XMC[13] sense OUT[PN] ct[12] VSS \S+) w=\S+ l=(\S+)$",
                   lambda match: f"{match.group(1)} w={built_sizing['sky130']['devices']['cmfb_pair']['w']:g} l={match.group(2)}",
                   text)
    assert equal.count("\n") == text.count("\n") and equal != text, "the built netlist has no sense pair XMC1 and XMC3"
    netlist = tmp_path / "equal_pairs.spice"
    netlist.write_text(equal)
    rest, apart = cmfb_reading(sky130, netlist, tmp_path, "tt", 27.0)
    print(f"VCM-side load with equal pairs: {rest * 1e6:.4f} uA at rest, {apart * 1e6:.4f} uA apart")
    assert reads_low(rest, apart, built_sizing["sky130"]["choice"]["cmfb_sense_share"]) != []


@pytest.mark.parametrize("rest, apart, expected", [(2e-6, 2e-6 * 1.3 * 1.099, []), (2e-6, 2e-6 * 1.3 * 0.901, []),
                                                   (2e-6, 2e-6 * 1.3 * 1.101, ["not 1.300"]),
                                                   (2e-6, 2e-6 * 1.3 * 0.899, ["not 1.300"])])
def test_cmfb_check_cases(rest, apart, expected):
    # just inside and just past 10 % either side of the ratio that a share of 0.65 gives
    faults = reads_low(rest, apart, 0.65)
    print(faults)
    assert len(faults) == len(expected) and all(text in fault for text, fault in zip(expected, faults))


def without_bypass(folder):
    """A copy of the built SKY130 netlist without the clamp's bypass pair."""
    text = (BUILD / "sky130" / "ota.spice").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"XMPX[12]\b", line)]
    assert len(kept) == len(text.splitlines()) - 2, "the built netlist has no bypass pair XMPX1 and XMPX2"
    netlist = folder / "without_bypass.spice"
    netlist.write_text("\n".join(kept) + "\n")
    return netlist


def test_without_the_bypass_the_tail_starves(sky130, built_sizing, tmp_path):
    # Deliberate test bug: the copy without the bypass pair, so that the same sweep shows the starved tail that the
    # clamp prevents; the check above must find it at ss_cold
    level, pushed, tail, _ = common_mode_sweep(sky130, without_bypass(tmp_path), tmp_path, "ss", 0.0)
    sizing = built_sizing["sky130"]
    faults = clamp_holds(level, pushed, tail, sizing["vcm"], sizing["choice"]["clamp_share"])
    print(faults)
    assert any(fault.startswith("the tail keeps") for fault in faults)


def test_starved_tail_turns_the_sources_off(sky130, built_sizing, tmp_path):
    # Behind the clamp the PMOS sources still follow the quad's share alone. On the copy without the bypass pair,
    # inputs and outputs held together at 1.7 V starve the quad's tail at code 16. The units keep the buffers' share
    # of their current, code/N of the buffer current on each output, so the OTA must pull its outputs down by most
    # of the units' current.
    sizing = built_sizing["sky130"]
    units = 2 * 16 / sizing["input_units"] * sizing["currents"]["buffer"]
    circuit = [f".include {without_bypass(tmp_path)}", f".include {BUILD / 'sky130' / 'bench.params'}",
               f"Vdd vdd 0 {sky130.supply}", "Vcm vcm 0 {vcm}", "Vctrl vctrl 0 {vctrl_nom}", "Ibias ib 0 {ibias}",
               *(f"Vb{bit} b{bit} 0 {sky130.supply if bit == 4 else 0}" for bit in range(5)),
               "Vo vo 0 1.7", "Vop outp vo 0", "Von outn vo 0",
               "Xdut vdd 0 vo vo outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota"]
    result = spice.run(sky130, "starved_tail", "\n".join(circuit), ["op"], [["i(vop)", "i(von)", "v(xdut.tail)"]], build=tmp_path)
    plot = result.plots[0]
    pushed = float(np.real(plot["i(vop)"][0] + plot["i(von)"][0]))
    tail = float(np.real(plot["v(xdut.tail)"][0]))
    print(f"tail node {tail:.4f} V, the OTA pushes {pushed * 1e6:.3f} uA into its outputs against "
          f"{-units * 1e6:.3f} uA from the units alone")
    assert tail > sky130.supply - 0.02
    assert pushed < -0.6 * units


@pytest.mark.parametrize("case, expected", [
    ("restores", []),
    ("pushes_up", ["pushes up at 1.20 V"]),
    ("pulls_down", ["pulls down at 0.51 V"]),
    ("tail_starved", ["the tail keeps 0.649 of its current at 1.50 V"]),
])
def test_clamp_check_cases(case, expected):
    # the check on made-up sweeps: just past each limit, in either sense, and just inside the share
    level = np.round(np.arange(0.1, 1.751, 0.01), 3)
    pushed = np.where(level > 0.9, -1e-6, 1e-6)
    tail = np.full(level.shape, 8e-6)
    tail[(level >= 1.2) & (level < 1.5)] = 0.651 * 8e-6
    if case == "pushes_up":
        pushed[level >= 1.2] = 1e-9
    elif case == "pulls_down":
        pushed[(level > 0.5) & (level <= 0.6)] = -1e-9
    elif case == "tail_starved":
        tail[level >= 1.5] = 0.649 * 8e-6
    assert clamp_holds(level, pushed, tail, 0.9, 0.7) == expected
