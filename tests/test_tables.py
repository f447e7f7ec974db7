# Device tables against second measurements

import dataclasses
import math
import tomllib

import numpy as np
import pytest

from paltrim import spice, tables as table_step
from paltrim.kit import QUANTITIES, load_kit

from conftest import KITS, ROOT

BOLTZMANN_OVER_Q = 8.617333e-5

# Points with W and L both between grid points; Vgs, Vds and Vsb on the grid
POINTS = {
    "sky130": [("nmos", 1.5, 1.2, 0.81, 0.9, 0.4), ("pmos", 1.5, 1.2, 1.2, 0.9, 0.4)],
    "ihp-sg13g2": [("nmos", 0.9, 1.2, 0.6, 0.6, 0.25), ("pmos", 0.9, 1.2, 0.7, 0.6, 0.25)],
}

# Listed misses: points where the table is known to be off by more than 2 %
MISSES = {
    "sky130": [("pmos", 6.0, 4.7, 1.02, 0.6, 0.0), ("nmos", 0.7, 0.3, 0.72, 0.6, 0.0)],
}

# Small-signal frequency of the second measurement, low enough for a quasi-static device
FREQUENCY = 1e6

# Each device is repeated three times, with the AC drive on its gate, its drain or its bulk
DRIVES = ("g", "d", "b")


def direct_measurement(kit, points, build):
    """Each quantity of each device measured at its terminals, not read from the model's own outputs.

    id is the drain source's current. With the gate driven, the real drain current gives gm and
    the gate current over 2 pi f gives cgg. With the drain driven they give gds and cgd, and with
    the bulk driven the drain current gives gmb. Only cgs and vth are the model's operating-point
    values, read in the same deck.
    """
    lines, op_vectors, ac_vectors = [], [], []
    for index, (device, width, length, vgs, vds, vsb) in enumerate(points):
        sign = 1 if device == "nmos" else -1
        for drive in DRIVES:
            tag = f"{index}{drive}"
            ac = {terminal: " ac 1" if terminal == drive else "" for terminal in DRIVES}
            lines += [f"Vg{tag} g{tag} 0 {sign * vgs:g}{ac['g']}", f"Vd{tag} d{tag} 0 {sign * vds:g}{ac['d']}",
                      f"Vb{tag} b{tag} 0 {-sign * vsb:g}{ac['b']}",
                      f"x{tag} d{tag} g{tag} 0 b{tag} {kit.devices[device]} w={kit.size(width)} l={kit.size(length)}"]
            ac_vectors += [f"i(vd{tag})", f"i(vg{tag})"]
        op_vectors += [f"i(vd{index}g)", kit.probe(device, f"x{index}g", "cgs"), kit.probe(device, f"x{index}g", "vth"),
                       kit.probe(device, f"x{index}g", "cgs_overlap")]
    control = [*spice.save_lines(op_vectors + ac_vectors), "op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    result = spice.run(kit, "direct_measurement", "\n".join(lines) + "\n", control, [op_vectors, ac_vectors],
                       build=build)
    op, ac = result.plots
    omega = 2 * math.pi * FREQUENCY
    found = []
    for index, (device, *_) in enumerate(points):
        sign = kit.tables.signs["cgs"]
        found.append({
            "id": abs(op[f"i(vd{index}g)"][0].real),
            "gm": abs(ac[f"i(vd{index}g)"][0].real), "cgg": abs(ac[f"i(vg{index}g)"][0].imag) / omega,
            "gds": abs(ac[f"i(vd{index}d)"][0].real), "cgd": abs(ac[f"i(vg{index}d)"][0].imag) / omega,
            "gmb": abs(ac[f"i(vd{index}b)"][0].real),
            "cgs": sign * op[kit.probe(device, f"x{index}g", "cgs")][0].real
            + op[kit.probe(device, f"x{index}g", "cgs_overlap")][0].real,
            "vth": op[kit.probe(device, f"x{index}g", "vth")][0].real,
        })
    return found


def errors(tables, kit, points, build):
    found = []
    for point, direct in zip(points, direct_measurement(kit, points, build)):
        device, width, length, vgs, vds, vsb = point
        table = {quantity: tables.value(device, quantity, "tt", length, width, vgs, vds, vsb) for quantity in QUANTITIES}
        found.append({quantity: table[quantity] / direct[quantity] - 1 for quantity in QUANTITIES})
        print(f"{kit.name} {point}: " + ", ".join(f"{q} {100 * e:+.2f} %" for q, e in found[-1].items()))
    return found


@pytest.mark.parametrize("kit_name", KITS)
def test_table_point_against_direct_measurement(built_tables, kit_name, tmp_path):
    kit, tables = load_kit(kit_name), built_tables[kit_name]
    for device, width, length, *_ in POINTS[kit_name]:
        assert width not in tables.axes["width"] and length not in tables.axes["length"]
    for found in errors(tables, kit, POINTS[kit_name], tmp_path):
        for quantity, error in found.items():
            assert abs(error) < 0.02, quantity


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the pfet's gds jumps about three times at the 4 um bin edge, "
                   "and the short nfet's threshold bends between 0.25 and 0.35 um, so interpolation misses by 5 to 31 %")
def test_listed_misses(built_tables, tmp_path):
    kit = load_kit("sky130")
    found = errors(built_tables["sky130"], kit, MISSES["sky130"], tmp_path)
    assert all(abs(point[quantity]) < 0.02 for point in found for quantity in ("id", "gm", "gds", "cgg"))


def grid_curve(tables, device, quantity, corner, length, width, vds, vsb):
    """A quantity along the table's own Vgs axis, at grid values of the other axes."""
    index = [list(tables.axes[name]).index(value) for name, value in
             (("length", length), ("width", width), ("vsb", vsb), ("vds", vds))]
    return np.asarray(tables.arrays[f"{device}/{quantity}"][tables._names.index(corner)][tuple(index)], dtype=float)


def sample_point(tables, kit_name):
    """L and W near 1 um, Vds near half the supply, Vsb 0, all on the grid."""
    length = min(tables.axes["length"], key=lambda value: abs(value - 1))
    width = min(tables.axes["width"], key=lambda value: abs(value - 1))
    vds = min(tables.axes["vds"], key=lambda value: abs(value - tables.axes["vgs"][-1] / 2))
    return length, width, vds


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_against_finite_difference(built_tables, kit_name, device):
    tables = built_tables[kit_name]
    length, width, vds = sample_point(tables, kit_name)
    current = grid_curve(tables, device, "id", "tt", length, width, vds, 0.0)
    gm = grid_curve(tables, device, "gm", "tt", length, width, vds, 0.0)
    step = tables.axes["vgs"][1] - tables.axes["vgs"][0]

    # Central difference of log(id), exact for an exponential, times id
    difference = current[1:-1] * (np.log(current[2:]) - np.log(current[:-2])) / (2 * step)
    used = current[1:-1] > 1e-9
    ratio = gm[1:-1][used] / difference[used]
    print(f"{kit_name} {device}: gm over the difference of id from {ratio.min():.4f} to {ratio.max():.4f} "
          f"at {used.sum()} points")
    assert used.sum() > 10
    assert np.all(np.abs(ratio - 1) < 0.05)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_weak_inversion_limit(built_tables, kit_name, device):
    """At every point and Vsb, gm/ID stays below 1/(n UT), with n from the subthreshold slope of the same curve.

    The curve is taken, as the inverse lookup takes it, from strong inversion down to where gm
    stops being positive, which leaves out the leakage region near Vgs = 0.
    """
    tables = built_tables[kit_name]
    length, width, vds = sample_point(tables, kit_name)
    vgs = tables.axes["vgs"]
    for corner, _, temp in tables.corners:
        thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
        for vsb in tables.axes["vsb"]:
            current = grid_curve(tables, device, "id", corner, length, width, vds, vsb)
            gm = grid_curve(tables, device, "gm", corner, length, width, vds, vsb)
            start = gm.size - 1
            while start > 0 and gm[start - 1] > 0 and current[start - 1] > 0:
                start -= 1
            gm_id = gm[start:] / current[start:]

            # n from the steepest slope of log(id) over two grid steps on that stretch
            slopes = (vgs[start + 2:] - vgs[start:-2]) / (np.log10(current[start + 2:]) - np.log10(current[start:-2]))
            n = slopes.min() / (thermal * math.log(10))
            limit = 1 / (n * thermal)
            print(f"{kit_name} {device} {corner} Vsb {vsb:g} V: n = {n:.3f}, 1/(n UT) = {limit:.1f} /V, "
                  f"largest gm/ID {gm_id.max():.1f} /V from Vgs {vgs[start]:.2f} V up")
            assert 1.0 < n < 2.0
            assert gm_id.max() <= limit * 1.02
            assert gm_id[-1] < limit / 3


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_threshold_rises_with_source_bulk_voltage(built_tables, kit_name, device):
    tables = built_tables[kit_name]
    length, width, vds = sample_point(tables, kit_name)
    vgs = tables.axes["vgs"][len(tables.axes["vgs"]) // 2]
    vth = [tables.value(device, "vth", "tt", length, width, vgs, vds, vsb) for vsb in tables.axes["vsb"]]
    print(f"{kit_name} {device}: |vth| over Vsb {tables.axes['vsb'].tolist()} V: {np.round(vth, 4).tolist()}")
    assert np.all(np.diff(vth) > 0.005)


def test_width_axis_resolves_current_density(built_tables):
    tables = built_tables["sky130"]
    ratio = tables.id_w("pmos", "tt", 0.5, 1.0, 1.2, 0.9, 0.0) / tables.id_w("pmos", "tt", 0.5, 4.0, 1.2, 0.9, 0.0)
    print(f"sky130 pfet L = 0.5 um, Vgs 1.2 V: current density at W = 1 um over W = 4 um {ratio:.3f}")
    assert ratio > 1.2


@pytest.mark.parametrize("kit_name", KITS)
def test_table_grid(built_tables, kit_name):
    kit, tables = load_kit(kit_name), built_tables[kit_name]
    width, length = tables.axes["width"], tables.axes["length"]
    assert width[0] == kit.tables.width[0] and width[-1] >= 8 and 5 <= width.size <= 8
    assert length[0] == kit.tables.length[0] and length[-1] >= 8
    assert tables.axes["vsb"][0] == 0 and tables.axes["vsb"][-1] >= 0.6 * kit.supply
    assert tables.axes["vgs"][-1] == pytest.approx(kit.supply)

    # The seven points are the corners of the specification
    limits = tomllib.loads((ROOT / "signoff" / f"ota_{kit_name.replace('ihp-', '')}.limits.toml").read_text())
    corners = {corner["name"]: (corner["process"], float(corner["temp"])) for corner in limits["corner"]}
    assert {name: (process, float(temp)) for name, process, temp in tables.corners} == corners


def test_failed_run_keeps_the_previous_files(sg13g2, tmp_path):
    out = tmp_path / "ihp-sg13g2"
    out.mkdir()
    for name in ("tables.npz", "mismatch.json"):
        (out / name).write_text(f"previous {name}\n")
    library = dataclasses.replace(sg13g2.models[0], sections={process: "mos_no_such_corner" for process in ("tt", "ss", "ff")})
    broken = dataclasses.replace(sg13g2, models=(library, *sg13g2.models[1:]))
    with pytest.raises(spice.SimulationError) as error:
        table_step.make(broken, build=tmp_path, workers=2)
    print(error.value)
    assert sorted(path.name for path in out.iterdir()) == ["mismatch.json", "runs", "tables.npz"]
    for name in ("tables.npz", "mismatch.json"):
        assert (out / name).read_text() == f"previous {name}\n"
