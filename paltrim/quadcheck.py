# Quad check: K Vb against an ngspice operating point

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import spice
from .errors import DesignError, PaltrimError, refused
from .kit import load_kit
from .lookup import load_tables
from .sizer import k_factor, mu_cox

LIMIT_PCT = 15.0
CASE_KEYS = ("width", "length", "tail", "gate", "vb", "drain")


def load_case(path):
    """A fixed quad: W and L in um, tail current in A, M1's gate, Vb and the drains in V."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"quad case {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    missing = [key for key in CASE_KEYS if key not in data]
    if missing or not isinstance(data.get("kit"), str):
        raise DesignError(f"{path}: needs kit and {', '.join(CASE_KEYS)} (missing {', '.join(missing) or 'kit'})")
    for key in CASE_KEYS:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{path}: '{key}' must be a positive number, not {value!r}")
    return data


def predict(tables, case, corner="tt"):
    """K Vb of the quad with ideal gate drive and a fixed tail, K from the one K function."""
    width, length, vb = case["width"], case["length"], case["vb"]

    def value(device, quantity, corner, width, length, vgs, vds, vsb):
        return tables.value(device, quantity, corner, length, width, vgs, vds, vsb)

    def current(vsg1):
        vds = case["gate"] + vsg1 - case["drain"]
        return 2 * (value("pmos", "id", corner, width, length, vsg1, vds, 0.0)
                    + value("pmos", "id", corner, width, length, vsg1 - vb, vds, 0.0))

    low, high = vb + 0.05, float(tables.axes["vgs"][-1])
    if (current(low) - case["tail"]) * (current(high) - case["tail"]) > 0:
        raise PaltrimError(f"quad {width:g}/{length:g} um: no source-gate voltage carries the {case['tail']:g} A tail")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if current(middle) > case["tail"]:
            high = middle
        else:
            low = middle
    vsg1 = 0.5 * (low + high)
    vds = case["gate"] + vsg1 - case["drain"]
    k = k_factor(mu_cox(value, corner, width, length, vsg1, vb, vds), width, length)
    return {"k": k, "gm": k * vb, "vsg1": vsg1, "source": case["gate"] + vsg1}


def simulate(kit, case, build="build", name="quad_check"):
    """Half the difference of the two drain currents over Vid, from a 1 kHz point around the operating point."""
    device = kit.devices["pmos"]
    size = f"w={kit.size(case['width'])} l={kit.size(case['length'])}"
    gate, vb, drain = case["gate"], case["vb"], case["drain"]
    circuit = "\n".join([
        f"Itail 0 s {case['tail']}",
        f"Vp p 0 dc {gate} ac 0.5", f"Vq q 0 dc {gate} ac -0.5",
        f"Vb3 p3b p {vb}", f"Vb4 q4b q {vb}",
        f"Vd1 d1 0 {drain}", f"Vd2 d2 0 {drain}",
        f"XM1 d1 p s s {device} {size}", f"XM2 d2 q s s {device} {size}",
        f"XM3 d2 p3b s s {device} {size}", f"XM4 d1 q4b s s {device} {size}", ""])
    result = spice.run(kit, name, circuit, ["op", "ac lin 1 1k 1k"], [["v(s)"], ["i(vd1)", "i(vd2)"]],
                       process="tt", temp=27.0, build=build)
    point, small = result.plots
    gm = 0.5 * abs(float(np.real(small["i(vd1)"][0] - small["i(vd2)"][0])))
    return {"gm": gm, "source": float(np.real(point["v(s)"][0])), "run": str(result.deck)}


def error_pct(predicted, simulated):
    return 100 * (predicted / simulated - 1)


def holds(error):
    """True where an error in percent is finite and within the limit."""
    return math.isfinite(error) and abs(error) <= LIMIT_PCT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m paltrim.quadcheck",
                                     description="Compare K Vb of a fixed quad with an ngspice operating point.")
    parser.add_argument("case", help="quad case file, such as tests/cases/quad/wl4_sky130.toml")
    parser.add_argument("--build", default="build")
    options = parser.parse_args(argv)
    try:
        case = load_case(options.case)
        kit = load_kit(case["kit"])
        tables = load_tables(Path(options.build) / kit.name / "tables.npz", kit)
        predicted = predict(tables, case)
        simulated = simulate(kit, case, options.build)
    except PaltrimError as error:
        return refused(error, "quadcheck")
    error = error_pct(predicted["gm"], simulated["gm"])
    print(f"quad {case['width']:g}/{case['length']:g} um ({kit.name}, tt): K = {predicted['k']:.4g} A/V2, "
          f"K Vb = {predicted['gm']:.4g} S, ngspice {simulated['gm']:.4g} S, error {error:+.1f} % "
          f"(limit {LIMIT_PCT:g} %); common source {predicted['source']:.3f} V against {simulated['source']:.3f} V")
    if not holds(error):
        print("quadcheck: K Vb misses the operating point")
        return 1
    print("quadcheck: K Vb agrees with the operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
