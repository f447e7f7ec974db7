# Mirror array characterisation: extracted beside schematic

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .errors import PaltrimError, refused

BENCH = "array"
CODES = range(1, 32)
MIRRORS = {"outp": "G1 (OUTP)", "outn": "G2 (OUTN)"}
NETLISTS = ("extracted", "schematic")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")

# The array's schematic holds no capacitor, while Magic's extraction holds the wiring's
PARASITIC = re.compile(r"(?im)^c\S*\s")

# A ratio or DNL that the deck printed may differ this much from the one of its printed currents
RATIO_TOLERANCE = 1e-7
DNL_TOLERANCE = 1e-6


class CharacteriseError(PaltrimError):
    """Runs of the array bench that cannot be read."""


def corners(configuration):
    """Names of the [[corner]] entries of a signoff configuration and the files that it includes, in order."""
    names, queue, seen = [], [Path(configuration)], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise CharacteriseError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CharacteriseError(f"{path}: not valid TOML ({error})") from None
        include = data.get("include", [])
        queue += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for corner in data.get("corner", []):
            if not isinstance(corner, dict) or not isinstance(corner.get("name"), str):
                raise CharacteriseError(f"{path}: a [[corner]] without a name")
            names.append(corner["name"])
    if not names:
        raise CharacteriseError(f"{configuration}: no [[corner]] entries")
    if len(set(names)) != len(names):
        raise CharacteriseError(f"{configuration}: a corner is named twice in {names}")
    return names


def expected_names():
    names = []
    for mirror in MIRRORS:
        names += [f"{mirror}_ua_c{code}" for code in CODES] + [f"{mirror}_ratio_c{code}" for code in CODES]
        names += [f"{mirror}_ratio_31_1", f"{mirror}_dnl_lsb"]
    return names


def read_log(path):
    """The figures of one run log, each a number printed once."""
    if not path.is_file():
        raise CharacteriseError(f"{path}: no run log")
    figures, expected = {}, expected_names()
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if re.match(r"\s*(error|fatal)\b", line, re.I):
            raise CharacteriseError(f"{path}:{number}: the run stopped ({line.strip()[:100]})")
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in expected:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: {name} is not a number ('{text}')") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise CharacteriseError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise CharacteriseError(f"{path}: no figure {missing[0]}{more}")
    return figures


def mirror_figures(path, figures, mirror):
    """Currents, ratios, ratio 31/1 and DNL of one mirror, held against each other."""
    currents = [figures[f"{mirror}_ua_c{code}"] for code in CODES]
    ratios = [figures[f"{mirror}_ratio_c{code}"] for code in CODES]
    if min(currents) <= 0:
        raise CharacteriseError(f"{path}: {mirror} carries no current at code {CODES[currents.index(min(currents))]}")

    # check the printed ratios and DNL against the printed currents
    for code, current, ratio in zip(CODES, currents, ratios):
        if abs(ratio - current / currents[0]) > RATIO_TOLERANCE * ratio:
            raise CharacteriseError(f"{path}: {mirror}_ratio_c{code} = {ratio:g} disagrees with its currents")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    dnl = max(abs(high - low - lsb) for low, high in zip(currents, currents[1:])) / abs(lsb)
    printed = figures[f"{mirror}_dnl_lsb"]
    if abs(printed - dnl) > DNL_TOLERANCE * (1 + dnl):
        raise CharacteriseError(f"{path}: {mirror}_dnl_lsb = {printed:g} disagrees with its currents ({dnl:g})")
    if abs(figures[f"{mirror}_ratio_31_1"] - ratios[-1]) > RATIO_TOLERANCE * ratios[-1]:
        raise CharacteriseError(f"{path}: {mirror}_ratio_31_1 differs from {mirror}_ratio_c31")
    return {"currents": currents, "ratios": ratios, "ratio_31_1": figures[f"{mirror}_ratio_31_1"], "dnl": printed}


def read_folder(folder, netlist, names):
    """Figures of each corner's run in a folder that signoff sim --out wrote, by corner and mirror."""
    folder = Path(folder)
    runs = folder / "spec" / BENCH
    if not runs.is_dir():
        raise CharacteriseError(f"{runs}: no runs of bench {BENCH}")

    # make sure the runs simulated the netlist that they are taken for
    result = {}
    for corner in names:
        cells = runs / corner / "cells.spice"
        if not cells.is_file():
            raise CharacteriseError(f"{cells}: no cells of the run")
        extracted = bool(PARASITIC.search(cells.read_text(errors="replace")))
        if extracted != (netlist == "extracted"):
            raise CharacteriseError(f"{cells}: the run at {corner} simulated the "
                                    f"{'extracted netlist' if extracted else 'schematic'}, not the {netlist}")
        path = runs / corner / "run.log"
        figures = read_log(path)
        result[corner] = {mirror: mirror_figures(path, figures, mirror) for mirror in MIRRORS}
    return result


def worst(values, greater_is_worse):
    """(corner, value) of the worst of VALUES, {corner: value}; the first corner wins a tie."""
    pick = max if greater_is_worse else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def shift_pct(extracted, schematic):
    return max(abs(100 * (ours / theirs - 1)) for ours, theirs in zip(extracted["currents"], schematic["currents"]))


def report(runs, names, where):
    lines = ["# Mirror array, extracted beside schematic", "",
             f"Runs of bench {BENCH}: extracted in {where['extracted']}, schematic in {where['schematic']}. "
             "Currents are in uA, ratios are to code 1, and the DNL is in LSB of (I31 - I1)/30. The shift is the "
             "largest difference of an extracted current from the schematic one over the codes.", ""]
    for corner in names:
        lines += [f"## {corner}", "",
                  "| Code | " + " | ".join(f"{label} {figure} {netlist}" for label in MIRRORS.values()
                                           for figure in ("uA", "ratio") for netlist in NETLISTS) + " |",
                  "|---" * (1 + 4 * len(MIRRORS)) + "|"]
        for index, code in enumerate(CODES):
            cells = [f"{runs[netlist][corner][mirror][figure][index]:.5f}" for mirror in MIRRORS
                     for figure in ("currents", "ratios") for netlist in NETLISTS]
            lines.append(f"| {code} | " + " | ".join(cells) + " |")
        lines.append("")

    # each mirror over the corners, with the worst of each column
    for mirror, label in MIRRORS.items():
        columns = [(f"31/1 {netlist}", {corner: runs[netlist][corner][mirror]["ratio_31_1"] for corner in names}, False, ".5f")
                   for netlist in NETLISTS]
        columns += [(f"DNL {netlist}", {corner: runs[netlist][corner][mirror]["dnl"] for corner in names}, True, ".3g")
                    for netlist in NETLISTS]
        columns.append(("shift (%)", {corner: shift_pct(runs["extracted"][corner][mirror], runs["schematic"][corner][mirror])
                                      for corner in names}, True, ".3g"))
        lines += [f"## {label} at every corner", "", "| Corner | " + " | ".join(title for title, *_ in columns) + " |",
                  "|---" * (1 + len(columns)) + "|"]
        for corner in names:
            lines.append(f"| {corner} | " + " | ".join(f"{values[corner]:{form}}" for _, values, _, form in columns) + " |")
        picks = [worst(values, worse) for _, values, worse, _ in columns]
        lines += ["| worst | " + " | ".join(f"{value:{form}} ({corner})"
                                            for (corner, value), (*_, form) in zip(picks, columns)) + " |", ""]
    lines.append("The worst corner has the least ratio 31/1, the greatest DNL and the greatest shift.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paltrim.characterise",
                                     description="Print the mirror array's runs, extracted beside schematic.")
    parser.add_argument("--config", default="signoff/ota_sky130.toml", help="signoff configuration that names the corners")
    parser.add_argument("--extracted", default="build/signoff/array_extracted", help="folder of signoff sim --out")
    parser.add_argument("--schematic", default="build/signoff/array_schematic",
                        help="folder of signoff sim --schematic --out")
    options = parser.parse_args(argv)
    where = {"extracted": options.extracted, "schematic": options.schematic}
    try:
        names = corners(options.config)
        runs = {netlist: read_folder(where[netlist], netlist, names) for netlist in NETLISTS}
    except PaltrimError as error:
        return refused(error, "python -m paltrim.characterise")
    print(report(runs, names, where), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
