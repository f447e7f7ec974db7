# Mirror-node wiring of the extracted array

import math
import subprocess

import numpy as np
import pytest

from conftest import BUILD, CASES, ROOT
from paltrim import spice
from paltrim.errors import PaltrimError
from paltrim.wiring import (ALLOWANCE_F, mim_capacitance, node_capacitance, variant_netlist,
                            wiring_capacitance)

WIRING = CASES / "wiring"


# Parsing of the extracted capacitors
def test_wiring_sums_each_node():
    totals = wiring_capacitance(WIRING / "good.spice")
    print(f"a1 {totals['a1']:.3e} F, a2 {totals['a2']:.3e} F")
    assert totals["a1"] == pytest.approx(61e-15)
    assert totals["a2"] == pytest.approx(53.5e-15)


@pytest.mark.parametrize("case, words", [("garbled.spice", "cannot read"), ("a2_missing.spice", "no capacitor on a2"),
                                          ("truncated.spice", "before its .ends"), ("absent.spice", "does not exist")])
def test_bad_extraction_is_refused(case, words):
    with pytest.raises(PaltrimError, match=words):
        wiring_capacitance(WIRING / case)


def test_variant_loads_both_nodes_inside_the_cell():
    text = variant_netlist(".subckt ota VDD VSS\nXM1 a b c d nfet w=1 l=1\n.ends ota\n",
                           {"a1": 100e-15, "a2": 90e-15}, ALLOWANCE_F)
    lines = text.splitlines()
    print(text)
    assert lines[-1] == ".ends ota"
    assert f"Cwire1 a1 VSS {100e-15 + ALLOWANCE_F:.6g}" in lines
    assert f"Cwire2 a2 VSS {90e-15 + ALLOWANCE_F:.6g}" in lines
    with pytest.raises(PaltrimError, match="no '.ends ota'"):
        variant_netlist(".subckt ota VDD VSS\n", {"a1": 1e-15}, ALLOWANCE_F)


# The node capacitance against a hand calculation: the schematic's mirror node holds 31 + N unit
# gates, each measured alone here at the unit's gate and drain voltages
@pytest.mark.xdist_group("wiring_runs")
def test_schematic_node_against_unit_gates(sky130, built_sizing, tmp_path):
    sizing = built_sizing["sky130"]
    unit = sizing["unit_stage"]
    fingers = unit["mirror_fingers"]
    devices = "\n".join(f"X{index} d g 0 0 {sky130.devices['nmos']} w={unit['mirror_w'] / fingers:g} l={unit['mirror_l']:g}"
                        for index in range(fingers))
    single = spice.run(sky130, "wiring_unit_gate",
                       f"{devices}\nVd d 0 {sizing['unit_drain']}\nVg g 0 dc {sizing['unit']['vgs']} ac 1\n",
                       ["ac lin 1 1e6 1e6"], [["i(vg)"]], build=tmp_path)
    gate = float(np.imag(-single.plots[0]["i(vg)"][0])) / (2 * math.pi * 1e6)
    units = 31 + sizing["input_units"]
    nodes = node_capacitance(sky130, sizing, (BUILD / "sky130" / "mirror_array.spice").read_text(), "wiring_schematic",
                             build=tmp_path)
    print(f"one unit gate {gate * 1e15:.2f} fF, {units} of them {units * gate * 1e15:.1f} fF, "
          f"a1 {nodes['a1'] * 1e15:.1f} fF, a2 {nodes['a2'] * 1e15:.1f} fF")
    for node in ("a1", "a2"):
        assert nodes[node] == pytest.approx(units * gate, rel=0.15)


# Cc against its area at the kit's 2 fF/um2 of MIM capacitance, perimeter left out
def test_compensation_capacitor_against_its_area(sky130, built_sizing, tmp_path):
    compensation = built_sizing["sky130"]["compensation"]
    value = mim_capacitance(sky130, compensation, "wiring_cc", build=tmp_path)
    hand = 2e-15 * compensation["w"] * compensation["l"]
    print(f"Cc {value * 1e15:.1f} fF from the model, {hand * 1e15:.1f} fF from its area")
    assert value == pytest.approx(hand, rel=0.15)


# The simulated wiring, extraction less schematic, against the sum of the extracted capacitors. The
# simulation reads more, because the coupling to the og lines moves against a1 and the units are drawn
# in two fingers; the band still catches a factor of 2 either way.
@pytest.mark.xdist_group("wiring_runs")
def test_simulated_wiring_against_summed_capacitors(sky130, built_sizing, tmp_path):
    sizing = built_sizing["sky130"]
    extracted = tmp_path / "extracted"
    done = subprocess.run(["signoff", "extract", "signoff/ota_sky130.toml", "mirror_array"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout[-500:], done.stderr[-500:])
    assert done.returncode == 0
    netlist = ROOT / "build" / "extracted" / "mirror_array.spice"
    summed = wiring_capacitance(netlist)
    with_wiring = node_capacitance(sky130, sizing, netlist.read_text(), "wiring_extracted", build=extracted)
    plain = node_capacitance(sky130, sizing, (BUILD / "sky130" / "mirror_array.spice").read_text(),
                             "wiring_plain", build=extracted)
    for node in ("a1", "a2"):
        simulated = with_wiring[node] - plain[node]
        print(f"{node}: {simulated * 1e15:.1f} fF simulated, {summed[node] * 1e15:.1f} fF summed")
        assert 1.0 <= simulated / summed[node] <= 1.4
