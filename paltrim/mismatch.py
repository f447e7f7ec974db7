# Mismatch data from the kit's own mismatch models

import json
import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import chi2

from . import spice
from .errors import KitError
from .files import write_file
from .kit import MOS_ROLES
from .lookup import FORMAT

SIGN = {"nmos": 1, "pmos": -1}

# The drain junction leaks about 1 pA, which is 2 % of a 50 pA weak-inversion bias, so the
# channel current of a held instance may fall short of its source by a few percent
HELD_TOLERANCE = 0.05

# The mean gate voltage of the mismatch models sits up to 2.4 mV from the table's Vgs, beyond
# the scatter of the mean over the samples
GATE_TOLERANCE = 0.005


@dataclass(frozen=True)
class Bias:
    device: str
    width: float
    length: float
    vgs: float
    current: float
    gm_id: float
    target: float = None


def table_point(kit):
    """The name of the table point at the process and temperature of the mismatch data."""
    wanted = (kit.mismatch.process, kit.mismatch.temp)
    for name, point in kit.tables.points.items():
        if point == wanted:
            return name
    raise KitError(f"kit {kit.name}: no table point at {wanted[0]}, {wanted[1]:g} C for the mismatch data in {kit.path}")


def bias(kit, tables, device, width, length, gm_id=None, current=None):
    """The gate voltage and current of a device at GM_ID, or at CURRENT, from the tables."""
    corner = table_point(kit)
    vds = kit.mismatch.vds
    if (gm_id is None) == (current is None):
        raise ValueError("give exactly one of gm_id and current")
    if gm_id is not None:
        vgs = tables.vgs_for_gm_id(device, corner, gm_id, length, width, vds, 0.0)
        current = tables.value(device, "id", corner, length, width, vgs, vds, 0.0)
    else:
        vgs = tables.vgs_for_current(device, corner, current, length, width, vds, 0.0)
    level = tables.gm_id(device, corner, length, width, vgs, vds, 0.0)
    return Bias(device, width, length, vgs, current, level, gm_id)


def deck(kit, biases, samples):
    """Circuit, control and vectors of SAMPLES instances at each bias.

    The first operating point holds each instance at its bias current with its gate following
    the drain (Vgs - Vds held at the nominal offset), which gives the spread of Vgs. The second
    ties every gate to the nominal Vgs and clamps every drain to Vds, which gives the spread of
    the current. One control source switches between the two without rebuilding the circuit.
    """
    vds = kit.mismatch.vds
    lines = ["Vk k 0 1", "Vs s 0 0", f"Vdsn vdsn 0 {vds:g}", f"Vdsp vdsp 0 {-vds:g}"]
    gates, currents = [], []
    for index, point in enumerate(biases):
        sign = SIGN[point.device]
        drain_ref = "vdsn" if sign > 0 else "vdsp"
        lines.append(f"Vgref_{index} gref_{index} 0 {sign * point.vgs:.9g}")
        for sample in range(samples):
            tag = f"{index}_{sample}"
            into, out = ("0", f"d_{tag}") if sign > 0 else (f"d_{tag}", "0")
            lines += [f"I_{tag} {into} {out} {point.current:.9g}",
                      f"E_{tag} g_{tag} 0 vol='V(gref_{index}) + V(k)*(V(d_{tag})-V({drain_ref}))'",
                      f"B_{tag} d_{tag} {drain_ref} I='V(s)*(V(d_{tag})-V({drain_ref}))'",
                      f"x_{tag} d_{tag} g_{tag} 0 0 {kit.devices[point.device]} "
                      f"w={kit.size(point.width)} l={kit.size(point.length)}"]
            gates.append(f"v(g_{tag})")
            currents.append(kit.probe(point.device, f"x_{tag}", "id"))
    control = [*spice.save_lines(gates + currents), "op", "alter vk dc=0", "alter vs dc=1000", "op"]
    return "\n".join(lines) + "\n", control, [gates + currents, gates + currents]


def interval(sigma, samples, confidence=0.95):
    """The two-sided confidence interval of a standard deviation from SAMPLES values."""
    tail = (1 - confidence) / 2
    degrees = samples - 1
    return (sigma * math.sqrt(degrees / chi2.ppf(1 - tail, degrees)),
            sigma * math.sqrt(degrees / chi2.ppf(tail, degrees)))


def _figure(sigma, samples):
    low, high = interval(sigma, samples)
    return {"value": round(float(sigma), 6), "low": round(float(low), 6), "high": round(float(high), 6)}


def check_held(name, point, current, gate):
    """The held instances must carry their bias current at about the table's Vgs, or they settled elsewhere.

    CURRENT holds their channel currents and GATE their gate voltages, both as magnitudes.
    """
    where = f"ngspice run {name}: the instances of {point.device} {point.width:g}/{point.length:g} um"
    if not abs(np.mean(current) / point.current - 1) <= HELD_TOLERANCE:
        raise spice.SimulationError(f"{where} carry {np.mean(current):.4g} A instead of their bias {point.current:.4g} A")
    allowed = GATE_TOLERANCE + 4 * np.std(gate, ddof=1) / math.sqrt(len(gate))
    if not abs(np.mean(gate) - point.vgs) <= allowed:
        raise spice.SimulationError(f"{where} hold their gates at {np.mean(gate):.4f} V on average, more than "
                                    f"{1000 * allowed:.1f} mV from the table's {point.vgs:.4f} V")


def run_deck(kit, name, biases, samples, seed, build):
    """Run one mismatch deck; return a point record for each bias."""
    circuit, control, need = deck(kit, biases, samples)

    # Start each operating point with gmin stepping: from the all-zero start an sg13_lv_pmos
    # is off, its drain has no conductance and the plain Newton step meets a singular matrix.
    # Weak-inversion points run at tens of pA, so the current tolerance is far below the default 1 pA.
    result = spice.run(kit, name, circuit, control, need, process=kit.mismatch.process, temp=kit.mismatch.temp,
                       seed=seed, mismatch=True, options="noopiter abstol=1e-15", build=build)
    held, clamped = result.plots
    records = []
    for index, point in enumerate(biases):
        tags = [f"{index}_{sample}" for sample in range(samples)]
        gate = np.array([SIGN[point.device] * float(np.real(held[f"v(g_{tag})"][0])) for tag in tags])
        forced = np.array([float(np.real(held[kit.probe(point.device, f"x_{tag}", "id")][0])) for tag in tags])
        current = np.array([float(np.real(clamped[kit.probe(point.device, f"x_{tag}", "id")][0])) for tag in tags])

        check_held(name, point, forced, gate)

        # The second operating point must have tied every gate to the table's Vgs
        tied = np.array([SIGN[point.device] * float(np.real(clamped[f"v(g_{tag})"][0])) for tag in tags])
        if not np.all(np.abs(tied - point.vgs) < 1e-6):
            raise spice.SimulationError(f"ngspice run {name}: the second operating point left the gates of "
                                        f"{point.device} {point.width:g}/{point.length:g} um off the table's Vgs")
        records.append({
            "device": point.device, "w": point.width, "l": point.length, "area": round(point.width * point.length, 6),
            "gm_id": point.gm_id if point.target is None else point.target, "gm_id_bias": round(point.gm_id, 4),
            "vgs": round(point.vgs, 6), "mean_vgs": round(float(gate.mean()), 6), "current": point.current,
            "mean_current": float(current.mean()), "samples": samples, "seed": seed, "run": name,
            "sigma_id_pct": _figure(100 * current.std(ddof=1) / current.mean(), samples),
            "sigma_vgs_mv": _figure(1000 * gate.std(ddof=1), samples),
        })
    return records


def measure(kit, tables, device, width, length, gm_id=None, current=None, samples=None, seed=1,
            name="mismatch_probe", build="build"):
    """One mismatch point at GM_ID or at CURRENT, at any size inside the table grid."""
    point = bias(kit, tables, device, width, length, gm_id=gm_id, current=current)
    return run_deck(kit, name, [point], samples or kit.mismatch.samples, seed, build)[0]


def plan(kit, tables):
    """The decks of the kit's mismatch grid: (run name, seed, biases), a few points in each."""
    kit.need("mismatch", "tables")
    grid = kit.mismatch
    decks = []
    for device in MOS_ROLES:
        biases = [bias(kit, tables, device, width, length, gm_id=level)
                  for width in grid.width for length in grid.length for level in grid.gm_id]
        for start in range(0, len(biases), grid.points_per_deck):
            decks.append(biases[start:start + grid.points_per_deck])

    # Each deck draws from its own fixed seed
    return [(f"mismatch_{number}", number, biases) for number, biases in enumerate(decks, 1)]


def collect(kit, records):
    """The contents of mismatch.json from the records of every deck."""
    grid = kit.mismatch
    return {"format": FORMAT, "kit": kit.name, "process": grid.process, "temp": grid.temp, "vds": grid.vds,
            "written_by": "python -m paltrim tables", "points": records}


def save_mismatch(data, path):
    write_file(path, lambda temporary: temporary.write_text(json.dumps(data, indent=1) + "\n"))
