# Mirror array bench against a gate sweep with the bits set by hand

import os
import re
import subprocess

import numpy as np
import pytest

from paltrim import spice

from conftest import BUILD, ROOT

BENCH = ROOT / "benches" / "sky130" / "mirror_array.sp"
CELL = BUILD / "sky130" / "mirror_array.spice"

# The second mirror gets 0.8 of the first one's reference, so that a bench that reads one
# mirror's current for the other's fails by 20 %
SECOND_SHARE = 0.8
SECOND_REFERENCE = "Iref2 vdd d2 {array_inputs * array_iunit}"

# The gate sweep of the second calculation, around the unit's gate voltage, in V
BELOW, ABOVE, STEP = 0.06, 0.04, 2e-4


def bench_figures(kit, folder):
    """Every figure that the bench prints at tt on the schematic, with the second mirror's reference lowered."""
    lines = BENCH.read_text().replace("$ROOT", str(ROOT)).splitlines()
    assert sum(line == SECOND_REFERENCE for line in lines) == 1, f"no line {SECOND_REFERENCE!r} in {BENCH}"
    lines = [f"Iref2 vdd d2 {{{SECOND_SHARE} * array_inputs * array_iunit}}" if line == SECOND_REFERENCE else line
             for line in lines]
    deck = "\n".join([lines[0], *kit.model_lines("tt"), ".option seed=1", f".param vdd={kit.supply}",
                      f".include {CELL}", *lines[1:], ".end", ""])

    # run it as signoff does, with the kit's start-up lines
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "array.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(kit.spice_init) + "\n")
    done = subprocess.run(["ngspice", "-b", "array.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "array.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder / 'array.log'}"
    assert not spice.log_faults(log), spice.log_faults(log)
    assert not re.search(r"gmin|source stepping", log, re.I), "an operating point needed gmin or source stepping"
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log)}


def hand_currents(kit, sizing, build):
    """Output current of each mirror at codes 1 and 31 in uA, from a sweep of both gates with each input
    unit's drain held at the sized voltage, read where the input units carry their reference."""
    unit = sizing["predicted"]["unit_current"]["nominal"]
    references = {"1": sizing["input_units"] * unit, "2": SECOND_SHARE * sizing["input_units"] * unit}
    gate = sizing["unit"]["vgs"]
    circuit = "\n".join([
        CELL.read_text(),
        f"Vdd vdd 0 {kit.supply}",
        f"Vcasc vcasc 0 {sizing['vcasc']}",
        f"Vcasc_top vcasc_top 0 {sizing['vcasc_top']}",
        f"Vd1 d1 0 {sizing['unit_drain']}",
        f"Vd2 d2 0 {sizing['unit_drain']}",
        f"Vgate a1 0 {gate}",
        "Vtie a2 a1 0",
        f"Voutp outp 0 {sizing['vcm']}",
        f"Voutn outn 0 {sizing['vcm']}",
        f"Vb0 b0 0 {kit.supply}",
        *(f"Vb{bit} b{bit} 0 0" for bit in range(1, 5)),
        "Xdut vdd 0 a1 a2 d1 d2 outp outn vcasc vcasc_top b0 b1 b2 b3 b4 mirror_array"])
    sweep = f"dc Vgate {gate - BELOW:.4f} {gate + ABOVE:.4f} {STEP}"
    control = [sweep, *(f"alter vb{bit} dc={kit.supply}" for bit in range(1, 5)), sweep]
    need = [["i(vd1)", "i(vd2)", "i(voutp)", "i(voutn)"]] * 2
    result = spice.run(kit, "array_hand_check", circuit, control, need, options="reltol=1e-6", build=build)

    currents = {}
    for code, plot in zip((1, 31), result.plots):
        for side, output in (("1", "i(voutp)"), ("2", "i(voutn)")):
            inputs, outputs = -plot[f"i(vd{side})"].real, -plot[output].real
            assert np.all(np.diff(inputs) > 0), f"the input current of mirror {side} does not rise with the gate"
            assert inputs[0] < references[side] < inputs[-1], f"the sweep misses mirror {side}'s reference"
            currents[(side, code)] = 1e6 * np.exp(np.interp(np.log(references[side]), np.log(inputs), np.log(outputs)))
    return currents, references


def test_bench_against_hand_sweep(sky130, built_sizing, tmp_path):
    sizing = built_sizing["sky130"]
    figures = bench_figures(sky130, tmp_path / "bench")
    hand, references = hand_currents(sky130, sizing, tmp_path)
    for (side, code), current in hand.items():
        mirror = "outp" if side == "1" else "outn"
        bench = figures[f"{mirror}_ua_c{code}"]
        ideal = 1e6 * code * references[side] / sizing["input_units"]
        print(f"mirror G{side} code {code}: bench {bench:.6f} uA, hand sweep {current:.6f} uA, "
              f"{code} unit currents {ideal:.6f} uA")

        # the two readings agree closely, and both lie near the code's share of the reference
        assert bench == pytest.approx(current, rel=1e-4)
        assert current == pytest.approx(ideal, rel=0.01)
