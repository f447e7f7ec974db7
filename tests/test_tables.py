# Device tables against second measurements

import dataclasses
import math
import tomllib

import numpy as np
import pytest

from paltrim import spice, tables as table_step
from paltrim.kit import load_kit
from paltrim.tables import probe

from conftest import KITS, ROOT

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth")
BOLTZMANN_OVER_Q = 8.617333e-5

# Points with W and L both between grid points; Vgs, Vds and Vsb on the grid
POINTS = {
    "sky130": [("nmos", 1.5, 1.2, 0.81, 0.9, 0.4), ("pmos", 1.5, 1.2, 1.2, 0.9, 0.4)],
    "ihp-sg13g2": [("nmos", 0.9, 1.2, 0.6, 0.6, 0.25), ("pmos", 0.9, 1.2, 0.7, 0.6, 0.25)],
}

# In saturation the intrinsic cgd of a BSIM4 device is a few aF, so cgd is compared in triode
TRIODE_VDS = 0.1

# Listed misses: points where the table is known to be off by more than 2 %
MISSES = {
    "sky130": [("pmos", 6.0, 4.7, 1.02, 0.6, 0.0), ("nmos", 0.7, 0.3, 0.72, 0.6, 0.0)],
}


def direct_op(kit, points, build):
    """One ngspice operating point of each device, in one deck."""
    lines, vectors = [], []
    for index, (device, width, length, vgs, vds, vsb) in enumerate(points):
        sign = 1 if device == "nmos" else -1
        lines += [f"Vg{index} g{index} 0 {sign * vgs:g}", f"Vd{index} d{index} 0 {sign * vds:g}",
                  f"Vb{index} b{index} 0 {-sign * vsb:g}",
                  f"x{index} d{index} g{index} 0 b{index} {kit.devices[device]} w={kit.size(width)} l={kit.size(length)}"]
        vectors += [probe(kit, device, f"x{index}", quantity) for quantity in QUANTITIES]
    result = spice.run(kit, "direct_op", "\n".join(lines) + "\n", [*spice.save_lines(vectors), "op"], [vectors],
                       build=build)
    plot = result.plots[0]
    return [{quantity: abs(float(plot[probe(kit, device, f"x{index}", quantity)][0].real)) for quantity in QUANTITIES}
            for index, (device, *_) in enumerate(points)]


def errors(tables, kit, points, build):
    found = []
    for point, direct in zip(points, direct_op(kit, points, build)):
        device, width, length, vgs, vds, vsb = point
        table = {quantity: tables.value(device, quantity, "tt", length, width, vgs, vds, vsb) for quantity in QUANTITIES}
        found.append({quantity: table[quantity] / direct[quantity] - 1 for quantity in QUANTITIES})
        print(f"{kit.name} {point}: " + ", ".join(f"{q} {100 * e:+.2f} %" for q, e in found[-1].items()))
    return found


@pytest.mark.parametrize("kit_name", KITS)
def test_table_point_against_direct_op(built_tables, kit_name, tmp_path):
    kit, tables = load_kit(kit_name), built_tables[kit_name]
    points = POINTS[kit_name]
    triode = [(device, width, length, vgs, TRIODE_VDS, vsb) for device, width, length, vgs, _, vsb in points]
    for device, width, length, *_ in points:
        assert width not in tables.axes["width"] and length not in tables.axes["length"]
    found = errors(tables, kit, points + triode, tmp_path)
    for saturated, linear in zip(found[:len(points)], found[len(points):]):
        for quantity in QUANTITIES:
            error = linear[quantity] if quantity == "cgd" else saturated[quantity]
            assert abs(error) < 0.02, quantity


@pytest.mark.xfail(strict=True, reason="listed miss: the pfet's gds jumps about three times at the 4 um bin edge, "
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
    tables = built_tables[kit_name]
    length, width, vds = sample_point(tables, kit_name)
    vgs = tables.axes["vgs"]
    current = grid_curve(tables, device, "id", "tt", length, width, vds, 0.0)
    gm_id = grid_curve(tables, device, "gm", "tt", length, width, vds, 0.0) / current

    # n from the steepest subthreshold slope over two grid steps, in mV per decade
    slopes = (vgs[2:] - vgs[:-2]) / (np.log10(current[2:]) - np.log10(current[:-2]))
    slope = slopes[slopes > 0].min()
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    n = slope / (thermal * math.log(10))
    limit = 1 / (n * thermal)
    print(f"{kit_name} {device}: S = {1000 * slope:.1f} mV/dec, n = {n:.3f}, 1/(n UT) = {limit:.1f} /V, "
          f"largest gm/ID {gm_id.max():.1f} /V")
    assert 1.0 < n < 2.0
    assert gm_id.max() <= limit * 1.02
    assert gm_id.max() > limit * 0.9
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
    ratio = tables.id_w("pmos", "tt", 0.5, 1.0, 1.2, 0.9) / tables.id_w("pmos", "tt", 0.5, 4.0, 1.2, 0.9)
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
