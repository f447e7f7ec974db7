# Mirror-node wiring of the extracted array, carried into the OTA schematic

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import spice
from .errors import PaltrimError, refused
from .files import write_file
from .kit import load_kit
from .sizer import load_sizing

NODES = ("a1", "a2")

# Routes still to come between the buffers and the array's a1 and a2 ports: 100 um each, at the 0.6 fF/um
# that the array's own a1 shows (125 fF simulated over its three 60 um tracks and 30 um line)
ALLOWANCE_F = 60e-15

VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)$")

# Small-signal frequency of the node capacitance, far below any pole of the units
FREQUENCY = 1e6


def wiring_capacitance(path, nodes=NODES):
    """Sum of the extracted capacitors on each of NODES in the flat netlist at PATH, in F.

    Magic gives the devices' own capacitances through their models and the wiring as capacitors,
    so each sum is the wiring alone. A capacitor between two of the nodes counts on both. A coupling
    capacitor counts once, as if its far end were still; the variant takes the simulated difference instead.
    """
    path = Path(path)
    if not path.is_file():
        raise PaltrimError(f"{path} does not exist; run signoff extract on the array first")
    totals = {node: 0.0 for node in nodes}
    found = {node: 0 for node in nodes}
    ends = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(".ends"):
            ends = True
        if not line.startswith("C"):
            continue
        fields = line.split()
        match = VALUE.match(fields[3]) if len(fields) == 4 else None
        if not match:
            raise PaltrimError(f"{path}:{number}: cannot read capacitor line {line!r}")
        value = float(match.group(1))
        for node in nodes:
            if node in fields[1:3]:
                totals[node] += value
                found[node] += 1
    if not ends:
        raise PaltrimError(f"{path} ends before its .ends line")
    missing = [node for node in nodes if not found[node]]
    if missing:
        raise PaltrimError(f"{path} has no capacitor on {', '.join(missing)}")
    return totals


def node_capacitance(kit, sizing, netlist, name, build="build"):
    """Capacitance of a1 and of a2 in the array netlist NETLIST (schematic or extraction), in F, at tt.

    Every group is on (code 31), the input units' drains and the cascode biases are held at the
    sizer's voltages, and each mirror node sits at the unit's gate voltage with a 1 V AC drive of
    its own while the other node is held still.
    """
    vdd = kit.supply
    lines = [netlist.rstrip("\n"), f"Vdd vdd 0 {vdd}", f"Vcasc vcasc 0 {sizing['vcasc']}",
             f"Vtop vcasc_top 0 {sizing['vcasc_top']}", f"Vop outp 0 {sizing['vcm']}", f"Von outn 0 {sizing['vcm']}",
             f"Vd1 d1 0 {sizing['unit_drain']}", f"Vd2 d2 0 {sizing['unit_drain']}",
             f"Va1 a1 0 dc {sizing['unit']['vgs']} ac 1", f"Va2 a2 0 dc {sizing['unit']['vgs']} ac 0",
             *[f"VB{group['bit']} b{group['bit']} 0 {vdd}" for group in sizing["groups"]],
             "Xarray vdd 0 a1 a2 d1 d2 outp outn vcasc vcasc_top "
             + " ".join(f"b{group['bit']}" for group in sizing["groups"]) + " mirror_array", ""]
    control = [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "alter va1 ac=0", "alter va2 ac=1",
               f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    result = spice.run(kit, name, "\n".join(lines), control, [["i(va1)"], ["i(va2)"]], build=build)
    omega = 2 * math.pi * FREQUENCY
    return {node: float(np.imag(-plot[f"i(v{node})"][0])) / omega for node, plot in zip(NODES, result.plots)}


def variant_netlist(text, capacitances, allowance):
    """The OTA netlist TEXT with each mirror node loaded by its wiring and the allowance, to VSS."""
    lines = text.splitlines()
    try:
        end = lines.index(".ends ota")
    except ValueError:
        raise PaltrimError("the OTA netlist has no '.ends ota' line") from None
    added = ["* mirror-node wiring of the extracted array and the allowance for the routes to the buffers"]
    for index, (node, value) in enumerate(sorted(capacitances.items()), 1):
        added.append(f"Cwire{index} {node} VSS {value + allowance:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def mim_capacitance(kit, compensation, name, build="build"):
    """Capacitance of the compensation capacitor Cc as the kit's model gives it, in F, at tt."""
    circuit = "\n".join([f"XCc top 0 {kit.devices['mim']} w={kit.size(compensation['w'])} l={kit.size(compensation['l'])}",
                          "Vtop top 0 dc 0 ac 1", ""])
    result = spice.run(kit, name, circuit, [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"], [["i(vtop)"]], build=build)
    return float(np.imag(-result.plots[0]["i(vtop)"][0])) / (2 * math.pi * FREQUENCY)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paltrim.wiring",
                                     description="Load the OTA's mirror nodes with the extracted array's wiring.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--extracted", default="build/extracted/mirror_array.spice",
                        help="flat extracted netlist of the array (signoff extract writes it)")
    parser.add_argument("--build", default="build", help="build folder of the OTA's schematic")
    parser.add_argument("--variant", default="build/variants/array_wiring",
                        help="build folder that receives the variant (default build/variants/array_wiring)")
    options = parser.parse_args(argv)
    try:
        kit = load_kit(options.kit)
        out = Path(options.build) / kit.name
        sizing = load_sizing(out / "sizing.json", kit)
        summed = wiring_capacitance(options.extracted)
        schematic_path = out / "mirror_array.spice"
        source = out / "ota.spice"
        for path in (schematic_path, source):
            if not path.is_file():
                raise PaltrimError(f"{path} does not exist; run python -m paltrim netlist --kit {kit.name}")

        # Mirror nodes of the extraction and of the schematic, each with its devices at their operating point
        print(f"measuring a1 and a2 of {options.extracted} and of {schematic_path} at tt, code 31")
        extracted = node_capacitance(kit, sizing, Path(options.extracted).read_text(), "wiring_extracted", options.build)
        schematic = node_capacitance(kit, sizing, schematic_path.read_text(), "wiring_schematic", options.build)
        wiring = {node: extracted[node] - schematic[node] for node in NODES}

        # Variant of the OTA with that wiring and the allowance on each mirror node
        text = variant_netlist(source.read_text(), wiring, ALLOWANCE_F)
        variant = Path(options.variant) / kit.name
        write_file(variant / "ota.spice", lambda path: path.write_text(text))

        # The sizer's mirror-node load against the extraction, both with Cc and the replica units
        units = 31 + sizing["input_units"]
        cc = mim_capacitance(kit, sizing["compensation"], "wiring_cc", options.build)
        replica = sizing.get("replica_units", 1) * schematic["a1"] / units
        model = sizing["unit"]["a1_load_pf"] * 1e-12
        record = {"extracted_netlist": str(options.extracted), "allowance_ff": ALLOWANCE_F * 1e15,
                  "cc_ff": cc * 1e15, "replica_ff": replica * 1e15, "sizer_load_ff": model * 1e15,
                  "sizer_load_with_cc_and_replica_ff": (model + cc + replica) * 1e15, "nodes": {}}
        print(f"{'node':6}{'extracted':>11}{'schematic':>11}{'wiring':>9}{'summed':>9}{'variant':>9}  fF")
        for node in NODES:
            record["nodes"][node] = {"extracted_ff": extracted[node] * 1e15, "schematic_ff": schematic[node] * 1e15,
                                     "wiring_ff": wiring[node] * 1e15, "summed_ff": summed[node] * 1e15,
                                     "variant_ff": (wiring[node] + ALLOWANCE_F) * 1e15,
                                     "with_cc_and_replica_ff": (extracted[node] + cc + replica) * 1e15}
            print(f"{node:6}{extracted[node] * 1e15:11.1f}{schematic[node] * 1e15:11.1f}{wiring[node] * 1e15:9.1f}"
                  f"{summed[node] * 1e15:9.1f}{(wiring[node] + ALLOWANCE_F) * 1e15:9.1f}")
        with_both = (extracted["a1"] + cc + replica) * 1e15
        sizer_both = (model + cc + replica) * 1e15
        print(f"a1 load with Cc ({cc * 1e15:.1f} fF) and the replica units ({replica * 1e15:.1f} fF): "
              f"{with_both:.1f} fF extracted against {sizer_both:.1f} fF in the sizer's model, "
              f"{100 * (with_both / sizer_both - 1):+.1f} %")
        write_file(variant / "wiring.json", lambda path: path.write_text(json.dumps(record, indent=1) + "\n"))
    except PaltrimError as error:
        return refused(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
