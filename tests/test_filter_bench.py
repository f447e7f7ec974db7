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
STANDIN = CASES / "benches" / "filter_standin.sp"
PARAMS = ".include $ROOT/build/sky130/bench.params"
CELLS = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
VCM = 0.9

# Each figure's row limit in mV, from signoff/ota_sky130.toml
ERROR_LIMIT = 25
SWING_LIMIT = 20

# The 250 kHz sine is sampled every 100 ns, so its peaks read within 0.4 % of the amplitude
SINE_REL = 4e-3


def run_deck(kit, folder, lines, params=True):
    """Run a bench deck at tt with the stand-in in place of the OTA, as signoff does, and return its
    exit code, its figures and its log."""
    body = [line.replace("$ROOT", str(ROOT)) for line in lines]
    if params:
        assert body.count(PARAMS.replace("$ROOT", str(ROOT))) == 1, f"no line {PARAMS!r} in the deck"
    else:
        body = [line for line in body if line != PARAMS.replace("$ROOT", str(ROOT))]
        body.insert(1, ".param ibias=1e-6 vctrl_nom=0.9")

    # Take the one buffer cell from the kit's library, whose whole text took most of each run
    library = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    cell = re.search(rf"(?ms)^\.subckt {BUFFER} .*?^\.ends", library)
    assert cell, f"no {BUFFER} in the kit's cell library"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "buffer.spice").write_text(cell.group(0) + "\n")
    assert body.count(CELLS) == 1, f"no line {CELLS!r} in the deck"
    body = [f".include {folder / 'buffer.spice'}" if line == CELLS else line for line in body]
    deck = "\n".join([body[0], *kit.model_lines("tt"), ".option seed=1", f".param vdd={kit.supply}",
                      f".include {STANDIN}", *body[1:], ""])
    (folder / "bench.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init) + "\n")
    print(f"running ngspice -b {folder / 'bench.sp'}")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return done.returncode, figures, log


def sectioned(lines, sections):
    """The filter deck with the stand-in's parameters given to each of its sections s, r and v."""
    names = "offset swing slope".split()
    heading = ".subckt filter_section supply code0 code1 outp outn vcm vctrl"
    instance = "Xdut supply 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota"
    for section in sections:
        assert sum(line.startswith(f"X{section} ") and line.endswith(" filter_section") for line in lines) == 1
    assert lines.count(heading) == 1 and lines.count(instance) == 1
    edited = []
    for line in lines:
        if line == heading:
            line += " " + " ".join(f"{name}=0" for name in names)
        elif line == instance:
            line += " " + " ".join(f"{name}={{{name}}}" for name in names)
        else:
            for section, values in sections.items():
                if line.startswith(f"X{section} ") and line.endswith(" filter_section"):
                    line += " " + " ".join(f"{name}={values.get(name, 0)}" for name in names)
        edited.append(line)
    return edited


def test_error_just_at_the_limit(sky130, tmp_path):
    # the three sections on either side of the limit, above and below VCM
    offsets = {"s": 0.0249, "r": 0.0251, "v": -0.0251}
    lines = sectioned(FILTER.read_text().splitlines(), {section: {"offset": value} for section, value in offsets.items()})
    code, figures, _ = run_deck(sky130, tmp_path, lines)
    assert code == 0
    for name, section in (("step_cm_error_mv", "s"), ("power_up_cm_error_mv", "r"), ("low_start_cm_error_mv", "v")):
        offset = offsets[section]
        print(f"{name} = {figures[name]:.4f} mV against {1000 * abs(offset):.4f} mV")
        assert figures[name] == pytest.approx(1000 * abs(offset), abs=1e-3)
        assert (figures[name] <= ERROR_LIMIT) == (abs(offset) < 0.025)


@pytest.mark.parametrize("order", ["srv", "vrs"])
def test_each_section_has_its_figure(sky130, tmp_path, order):
    # unequal errors in both orders, one an oscillation, so that no figure reads another section
    values = [{"offset": 0.004}, {"offset": -0.012}, {"swing": 0.3}]
    sections = dict(zip(order, values))
    code, figures, _ = run_deck(sky130, tmp_path, sectioned(FILTER.read_text().splitlines(), sections))
    assert code == 0
    expected = {section: 1000 * (abs(values.get("offset", 0)) + values.get("swing", 0))
                for section, values in sections.items()}
    for name, section in (("step_cm_error_mv", "s"), ("power_up_cm_error_mv", "r"), ("low_start_cm_error_mv", "v")):
        print(f"{name} = {figures[name]:.3f} mV against {expected[section]:.3f} mV")
        assert figures[name] == pytest.approx(expected[section], rel=SINE_REL)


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
    lines = MISMATCH.read_text().splitlines()
    instance = "Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota"
    assert lines.count(instance) == 1
    lines = [line + " " + " ".join(f"{name}={value}" for name, value in changes.items()) if line == instance else line
             for line in lines]
    code, figures, _ = run_deck(sky130, tmp_path, lines)
    assert code == 0
    print(f"cm_swing_mv = {figures['cm_swing_mv']:.4f} mV against {expected} mV")
    assert figures["cm_swing_mv"] == pytest.approx(expected, rel=SINE_REL, abs=1e-3)
    assert (figures["cm_swing_mv"] <= SWING_LIMIT) == (expected <= SWING_LIMIT)
    print(f"cm_error_mv = {figures['cm_error_mv']:.4f} mV against {distance:.4f} mV")
    assert figures["cm_error_mv"] == pytest.approx(distance, rel=SINE_REL, abs=1e-3)
    assert (figures["cm_error_mv"] <= ERROR_LIMIT) == (distance <= ERROR_LIMIT)


@pytest.mark.parametrize("deck", [FILTER, MISMATCH], ids=["filter", "filter_mismatch"])
def test_missing_parameters_fail(sky130, tmp_path, deck):
    # without the bench parameters VCM is unknown, and the run must not print a figure
    code, figures, log = run_deck(sky130, tmp_path, deck.read_text().splitlines(), params=False)
    print(f"exit code {code}, figures {figures}")
    assert code != 0 or not any(name.endswith("_mv") for name in figures)


def test_starved_tail_turns_the_sources_off(sky130, built_sizing, tmp_path):
    # Inputs and outputs held together at 1.7 V starve the quad's tail at code 16. The units keep the buffers'
    # share of their current, code/N of the buffer current on each output, while the PMOS sources follow the
    # quad's share alone, so the OTA must pull its outputs down by most of the units' current.
    sizing = built_sizing["sky130"]
    units = 2 * 16 / sizing["input_units"] * sizing["currents"]["buffer"]
    circuit = [f".include {BUILD / 'sky130' / 'ota.spice'}", f".include {BUILD / 'sky130' / 'bench.params'}",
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
