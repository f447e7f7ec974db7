# Table and mismatch lookup

import dataclasses
import json
import math
import shutil

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from paltrim.kit import MOS_ROLES, QUANTITIES
from paltrim.lookup import PER_WIDTH, RangeError, TableError, Tables, load_mismatch, load_tables

from conftest import BUILD, CASES

SYNTHETIC_AXES = {"length": [1.0, 2.0], "width": [1.0, 2.0], "vsb": [0.0, 0.5], "vds": [0.5, 1.0],
                  "vgs": np.linspace(0.0, 1.0, 11)}


def synthetic(gm_id):
    """Tables whose gm/ID follows GM_ID along Vgs at every other grid point."""
    shape = (1, 2, 2, 2, 2, 11)
    current = np.broadcast_to(1e-6 * (1 + np.arange(11)), shape).copy()
    arrays = {f"{role}/{quantity}": np.ones(shape) for role in MOS_ROLES for quantity in QUANTITIES}
    for role in MOS_ROLES:
        arrays[f"{role}/id"] = current
        arrays[f"{role}/gm"] = current * np.asarray(gm_id, dtype=float)
    return Tables("synthetic", SYNTHETIC_AXES, [("tt", "tt", 27.0)], arrays)


@pytest.mark.parametrize("axis, low, high", [("length", 0.15, 8.0), ("width", 0.42, 8.0), ("vsb", 0.0, 1.2),
                                             ("vds", 0.05, 1.8), ("vgs", 0.0, 1.8)])
def test_outside_the_grid_is_refused(built_tables, axis, low, high):
    tables = built_tables["sky130"]
    point = {"length": 1.0, "width": 1.0, "vsb": 0.0, "vds": 0.9, "vgs": 0.9}
    for value in (low - 0.01, high + 0.01):
        with pytest.raises(RangeError, match=f"{axis} = .* outside the table's range {low:g} to {high:g}") as error:
            tables.value("nmos", "id", "tt", **{**point, axis: value})
        print(error.value)
    for value in (low, high):
        assert tables.value("nmos", "id", "tt", **{**point, axis: value}) > 0


def test_unknown_names_are_refused(built_tables):
    tables = built_tables["sky130"]
    with pytest.raises(RangeError, match="no table point 'ss'"):
        tables.value("nmos", "id", "ss", 1, 1, 0.9, 0.9, 0)
    with pytest.raises(RangeError, match="no device 'nfet'"):
        tables.value("nfet", "id", "tt", 1, 1, 0.9, 0.9, 0)
    with pytest.raises(RangeError, match="no quantity 'gmbs'"):
        tables.value("nmos", "gmbs", "tt", 1, 1, 0.9, 0.9, 0)


def test_ratios(built_tables):
    tables = built_tables["ihp-sg13g2"]
    point = ("nmos", "tt", 0.5, 1.2, 0.5, 0.6, 0.25)
    device, corner, length, width, vgs, vds, vsb = point
    value = {quantity: tables.value(device, quantity, corner, length, width, vgs, vds, vsb)
             for quantity in ("id", "gm", "gds", "cgg")}
    assert tables.gm_id(*point) == pytest.approx(value["gm"] / value["id"])
    assert tables.id_w(*point) == pytest.approx(value["id"] / width)
    assert tables.gm_gds(*point) == pytest.approx(value["gm"] / value["gds"])
    assert tables.ft(*point) == pytest.approx(value["gm"] / (2 * np.pi * value["cgg"]))
    print(f"sg13_lv_nmos 1.2/0.5 at 0.5 V: gm/ID {tables.gm_id(*point):.2f} /V, fT {tables.ft(*point) / 1e9:.2f} GHz")


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_inverse_lookups(built_tables, kit_name):
    tables = built_tables[kit_name]
    for device in MOS_ROLES:
        for level in (5.0, 12.0, 22.0):
            vgs = tables.vgs_for_gm_id(device, "tt", level, 2.0, 2.0, 0.6, 0.0)
            assert tables.gm_id(device, "tt", 2.0, 2.0, vgs, 0.6, 0.0) == pytest.approx(level, rel=0.005)
            density = tables.density_for_gm_id(device, "tt", level, 2.0, 2.0, 0.6, 0.0)
            assert density == pytest.approx(tables.id_w(device, "tt", 2.0, 2.0, vgs, 0.6, 0.0))
            current = density * 2.0
            assert tables.vgs_for_current(device, "tt", current, 2.0, 2.0, 0.6, 0.0) == pytest.approx(vgs, abs=1e-3)
        with pytest.raises(RangeError, match="gm_id = 60 /V is outside the table's range"):
            tables.vgs_for_gm_id(device, "tt", 60.0, 2.0, 2.0, 0.6, 0.0)
        with pytest.raises(RangeError, match="gm_id = 0.1 /V is outside"):
            tables.vgs_for_gm_id(device, "tt", 0.1, 2.0, 2.0, 0.6, 0.0)
        with pytest.raises(RangeError, match="current = 1 A is outside"):
            tables.vgs_for_current(device, "tt", 1.0, 2.0, 2.0, 0.6, 0.0)


def test_leakage_region_is_refused(built_tables):
    """The long SG13G2 pmos with its bulk 0.8 V up: gm turns negative near Vgs = 0, where leakage drives the current."""
    tables = built_tables["ihp-sg13g2"]
    gm = tables.arrays["pmos/gm"][0, -1, -1, -1, 4]
    print(f"sg13_lv_pmos 8/8 um, Vds 0.3 V, Vsb 0.8 V: table gm from Vgs 0 V: {gm[:6]}")
    assert gm[0] <= 0
    with pytest.raises(RangeError, match="pmos gm is not positive near Vgs = 0 V"):
        tables.value("pmos", "gm", "tt", 8.0, 8.0, 0.0, 0.3, 0.8)
    with pytest.raises(RangeError, match="gm_id = 60 /V is outside"):
        tables.vgs_for_gm_id("pmos", "tt", 60.0, 8.0, 8.0, 0.3, 0.8)
    vgs = tables.vgs_for_gm_id("pmos", "tt", 25.0, 8.0, 8.0, 0.3, 0.8)
    assert tables.gm_id("pmos", "tt", 8.0, 8.0, vgs, 0.3, 0.8) == pytest.approx(25.0, rel=0.005)


def test_inverse_takes_the_crossing_nearest_strong_inversion(built_tables):
    """A short, narrow SKY130 pfet: gm/ID dips near 0.65 V and rises again before strong inversion."""
    tables = built_tables["sky130"]
    vgs = np.linspace(0, 1.8, 481)
    curve = tables.gm_id("pmos", "tt", 0.45, 0.42, vgs, 0.9, 0.0)
    print(f"sky130 pfet 0.42/0.45 um: gm/ID {np.round(curve[::24], 2).tolist()} /V every 90 mV")
    for level in (24.0, 15.5, 8.0):
        found = tables.vgs_for_gm_id("pmos", "tt", level, 0.45, 0.42, 0.9, 0.0)
        assert tables.gm_id("pmos", "tt", 0.45, 0.42, found, 0.9, 0.0) == pytest.approx(level, rel=0.005)
        assert np.all(curve[vgs > found + 0.004] < level)
    with pytest.raises(RangeError, match="gm_id = 35 /V is outside"):
        tables.vgs_for_gm_id("pmos", "tt", 35.0, 0.45, 0.42, 0.9, 0.0)


def test_inverse_takes_the_branch_past_the_peak():
    # gm/ID rises to a peak at 0.3 V, then falls; 20 /V is reached on both sides, and the
    # crossing nearest strong inversion is taken
    rising_then_falling = [15, 18, 22, 25, 21, 17, 13, 10, 8, 6, 5]
    vgs = synthetic(rising_then_falling).vgs_for_gm_id("nmos", "tt", 20.0, 1.0, 1.0, 0.5, 0.0)
    assert 0.4 < vgs < 0.5

    # With the peak at the first point there is one branch only
    falling = [25, 22, 20, 18, 15, 12, 10, 8, 7, 6, 5]
    assert synthetic(falling).vgs_for_gm_id("nmos", "tt", 20.0, 1.0, 1.0, 0.5, 0.0) == pytest.approx(0.2, abs=0.01)

    # With the peak at the last point no falling branch is left to reach 20 /V
    rising = list(reversed(falling))
    with pytest.raises(RangeError, match="outside the table's range 25 to 25"):
        synthetic(rising).vgs_for_gm_id("nmos", "tt", 20.0, 1.0, 1.0, 0.5, 0.0)


def test_missing_tables(tmp_path, sky130):
    with pytest.raises(TableError, match="there are no tables at .*; build them with python -m paltrim tables"):
        load_tables(tmp_path / "tables.npz", sky130)


def test_garbled_tables(sky130):
    with pytest.raises(TableError, match="not a complete table file of kit sky130") as error:
        load_tables(CASES / "tables" / "not_npz.npz", sky130)
    print(error.value)


def test_truncated_tables(tmp_path, sg13g2):
    built = BUILD / "ihp-sg13g2" / "tables.npz"
    truncated = tmp_path / "tables.npz"
    with open(built, "rb") as source, open(truncated, "wb") as target:
        target.write(source.read(built.stat().st_size // 2))
    with pytest.raises(TableError, match="not a complete table file") as error:
        load_tables(truncated, sg13g2)
    print(error.value)


def rewritten(tmp_path, change):
    """A copy of the built SG13G2 tables with CHANGE applied to its contents."""
    with np.load(BUILD / "ihp-sg13g2" / "tables.npz") as data:
        contents = {key: data[key] for key in data.files}
    change(contents)
    path = tmp_path / "tables.npz"
    np.savez(path, **contents)
    return path


@pytest.mark.parametrize("change, message", [
    (lambda contents: contents.pop("corners"), "missing corners"),
    (lambda contents: contents.pop("table/pmos/gmb"), "no table pmos/gmb"),
    (lambda contents: contents.update(format=np.array("1")), "format"),
    (lambda contents: contents.update({"axis/vds": np.array(["a", "b"])}), "could not convert"),
    (lambda contents: contents.update({"axis/vsb": contents["axis/vsb"][::-1]}), "axis vsb does not rise"),
    (lambda contents: contents.update(corners=np.array(["tt"] * contents["corners"].size)), "repeat a name"),
    (lambda contents: contents["table/nmos/gm"].__setitem__((0, 0, 0, 0, 0, 0), np.nan), "nmos/gm holds values that are not finite"),
])
def test_tables_with_a_fault(tmp_path, sg13g2, change, message):
    with pytest.raises(TableError, match=message) as error:
        load_tables(rewritten(tmp_path, change), sg13g2)
    print(error.value)


def test_tables_of_another_kit(tmp_path, sky130):
    shutil.copy(BUILD / "ihp-sg13g2" / "tables.npz", tmp_path / "tables.npz")
    with pytest.raises(TableError, match="holds the tables of kit ihp-sg13g2, not sky130"):
        load_tables(tmp_path / "tables.npz", sky130)


def test_tables_of_another_grid(sg13g2):
    grid = dataclasses.replace(sg13g2.tables, vds=sg13g2.tables.vds[:-1] + (1.1,))
    with pytest.raises(TableError, match="built on another vds axis"):
        load_tables(BUILD / "ihp-sg13g2" / "tables.npz", dataclasses.replace(sg13g2, tables=grid))


@pytest.mark.parametrize("case, message", [
    ("garbled", "is not valid JSON"),
    ("other_kit", "holds the mismatch data of kit ihp-sg13g2, not sky130"),
    ("incomplete", "mismatch point 1 is incomplete or garbled"),
])
def test_bad_mismatch_files(sky130, case, message):
    with pytest.raises(TableError, match=message) as error:
        load_mismatch(CASES / "mismatch" / f"{case}.json", sky130)
    print(error.value)


def mismatch_copy(tmp_path, change):
    data = json.loads((BUILD / "sky130" / "mismatch.json").read_text())
    change(data)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda data: data["points"].append(dict(data["points"][0])), "repeats"),
    (lambda data: data["points"][3]["sigma_id_pct"].update(high=float("inf")), "point 4 is incomplete or garbled"),
    (lambda data: data["points"][5].update(w=True), "point 6 is incomplete or garbled"),
    (lambda data: data.update(vds=0.5), "not at the conditions of"),
])
def test_mismatch_file_with_a_fault(tmp_path, sky130, change, message):
    with pytest.raises(TableError, match=message) as error:
        load_mismatch(mismatch_copy(tmp_path, change), sky130)
    print(error.value)


def test_missing_mismatch_file(tmp_path, sky130):
    with pytest.raises(TableError, match="there is no mismatch data at"):
        load_mismatch(tmp_path / "mismatch.json", sky130)


def test_non_positive_value_is_refused_where_used():
    shape = (1, 2, 2, 2, 2, 11)
    arrays = {f"{role}/{quantity}": np.ones(shape) for role in MOS_ROLES for quantity in QUANTITIES}
    arrays["pmos/gds"][0, 1, 0, 1, 0, 5] = 0.0
    tables = Tables("synthetic", SYNTHETIC_AXES, [("tt", "tt", 27.0)], arrays)
    assert tables.value("pmos", "gds", "tt", 2.0, 1.0, 0.2, 0.5, 0.0) == pytest.approx(1.0)
    with pytest.raises(RangeError, match="pmos gds is not positive near Vgs = 0.5 V"):
        tables.value("pmos", "gds", "tt", 2.0, 1.0, 0.5, 0.5, 0.0)


def test_only_vgs_may_be_an_array(built_tables):
    with pytest.raises(ValueError, match="only Vgs may be an array"):
        built_tables["sky130"].value("nmos", "id", "tt", [1.0, 2.0], 1.0, 0.9, 0.9, 0.0)


class GridInterpolator:
    """Table lookups the way Tables.curve made them on scipy's RegularGridInterpolator."""

    def __init__(self, tables):
        self.tables = tables
        self.interpolators = {}

    def curve(self, device, quantity, corner, length, width, vgs, vds, vsb):
        key = (device, quantity, corner)
        if key not in self.interpolators:
            axes = self.tables.axes
            names = [name for name, _, _ in self.tables.corners]
            values = np.asarray(self.tables.arrays[f"{device}/{quantity}"][names.index(corner)], dtype=float)
            if quantity in PER_WIDTH:
                per_width = values / axes["width"][None, :, None, None, None]
                values = np.log(np.where(per_width > 0, per_width, np.nan))
            points = (np.log(axes["length"]), 1.0 / axes["width"][::-1], axes["vsb"], axes["vds"], axes["vgs"])
            self.interpolators[key] = RegularGridInterpolator(points, values[:, ::-1])
        vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
        points = np.column_stack([np.full(vgs.size, math.log(length)), np.full(vgs.size, 1.0 / width),
                                  np.full(vgs.size, vsb), np.full(vgs.size, vds), vgs])
        values = self.interpolators[key](points)
        return np.exp(values) * width if quantity in PER_WIDTH else values


def compare(tables, reference, lookups):
    """Run each lookup on both and check that they agree, with NaN in the same places."""
    count = nans = same = 0
    for device, quantity, corner, length, width, vgs, vds, vsb in lookups:
        expected = reference.curve(device, quantity, corner, length, width, vgs, vds, vsb)
        found = tables.curve(device, quantity, corner, length, width, vgs, vds, vsb)
        where = f"{device} {quantity} {corner} L {length!r} W {width!r} Vds {vds!r} Vsb {vsb!r} Vgs {vgs!r}"
        assert found.shape == expected.shape, where
        assert np.array_equal(np.isnan(found), np.isnan(expected)), where
        np.testing.assert_allclose(found, expected, rtol=1e-12, atol=0, equal_nan=True, err_msg=where)
        count += expected.size
        nans += int(np.isnan(expected).sum())
        same += int(np.sum((found == expected) | np.isnan(expected)))
    return count, nans, same


def on_grid(tables, device, quantity, corner, index, vgs):
    """A lookup at the table node INDEX of the interpolation grid, whose width axis is reversed."""
    axes = tables.axes
    return (device, quantity, corner, float(axes["length"][index[0]]), float(axes["width"][-1 - index[1]]), vgs,
            float(axes["vds"][index[3]]), float(axes["vsb"][index[2]]))


def natural(axis, coordinate):
    """A coordinate on axis AXIS of the interpolation grid, in the unit of the lookup."""
    if axis == 0:
        return math.exp(coordinate)
    if axis == 1:
        return 1 / coordinate
    return float(coordinate)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_curve_matches_the_grid_interpolator(built_tables, kit_name):
    tables = built_tables[kit_name]
    reference = GridInterpolator(tables)
    axes = tables.axes
    rng = np.random.default_rng(4021)

    def uniform(axis):
        return float(rng.uniform(axes[axis][0], axes[axis][-1]))

    def log_uniform(axis):
        return float(np.exp(rng.uniform(np.log(axes[axis][0]), np.log(axes[axis][-1]))))

    # Draw random points, each with its Vgs as a scalar, a short array and a sweep
    lookups = []
    for device in MOS_ROLES:
        for quantity in ("id", "gm", "gds", "gmb", "cgg", "vth"):
            for _ in range(12):
                corner = str(rng.choice([name for name, _, _ in tables.corners]))
                length, width, vds, vsb = log_uniform("length"), log_uniform("width"), uniform("vds"), uniform("vsb")
                sweep = np.sort(np.concatenate([axes["vgs"], rng.uniform(axes["vgs"][0], axes["vgs"][-1], 40)]))
                for vgs in (uniform("vgs"), np.array([uniform("vgs")]), rng.uniform(axes["vgs"][0], axes["vgs"][-1], 2), sweep):
                    lookups.append((device, quantity, corner, length, width, vgs, vds, vsb))
    count, nans, same = compare(tables, reference, lookups)
    print(f"{kit_name}: {len(lookups)} random lookups, {count} values, {nans} NaN, {same} identical to the bit")

    # Put one coordinate at a time on every grid line, the others random
    lookups = []
    for device in MOS_ROLES:
        for quantity in ("id", "gm", "vth"):
            for axis in ("length", "width", "vsb", "vds", "vgs"):
                for line in axes[axis]:
                    point = {"length": log_uniform("length"), "width": log_uniform("width"), "vds": uniform("vds"),
                             "vsb": uniform("vsb"), "vgs": uniform("vgs"), axis: float(line)}
                    for vgs in (point["vgs"], axes["vgs"]):
                        lookups.append((device, quantity, "tt", point["length"], point["width"], vgs, point["vds"], point["vsb"]))
    count, nans, same = compare(tables, reference, lookups)
    print(f"{kit_name}: {len(lookups)} lookups on grid lines, {count} values, {nans} NaN, {same} identical to the bit")

    # Take every corner of the grid, with Vgs at both ends
    ends = [(first, second, third, fourth) for first in (0, -1) for second in (0, -1) for third in (0, -1) for fourth in (0, -1)]
    lookups = [on_grid(tables, device, quantity, "tt", index, vgs) for device in MOS_ROLES for quantity in QUANTITIES
               for index in ends for vgs in (float(axes["vgs"][0]), float(axes["vgs"][-1]), axes["vgs"][[0, -1]])]
    count, nans, same = compare(tables, reference, lookups)
    print(f"{kit_name}: {len(lookups)} lookups on the grid corners, {count} values, {nans} NaN, {same} identical to the bit")


def test_curve_next_to_missing_values(built_tables):
    """Lookups at and beside the table nodes of the SG13G2 pmos gm that are not positive."""
    tables = built_tables["ihp-sg13g2"]
    reference = GridInterpolator(tables)
    rng = np.random.default_rng(5077)
    values = tables.grid_values("pmos", "gm", "tt")
    missing = np.argwhere(np.isnan(values))
    print(f"sg13_lv_pmos gm: {len(missing)} of {values.size} table nodes hold no positive value")
    assert len(missing) > 0

    # Look up along Vgs through each chosen node, on the grid lines of that node and halfway to its neighbours
    vgs = tables.axes["vgs"]
    sweep = np.sort(np.concatenate([vgs, (vgs[1:] + vgs[:-1]) / 2]))
    lookups = []
    for index in missing[rng.choice(len(missing), 40, replace=False)]:
        device, quantity, corner, length, width, _, vds, vsb = on_grid(tables, "pmos", "gm", "tt", index, 0.0)
        lookups.append((device, quantity, corner, length, width, sweep, vds, vsb))
        lookups.extend((device, quantity, corner, length, width, float(point), vds, vsb)
                       for point in vgs[max(index[4] - 1, 0):index[4] + 2])
        for axis, name in enumerate(("length", "width", "vsb", "vds")):
            grid = tables.points[axis]
            for neighbour in (index[axis] - 1, index[axis] + 1):
                if not 0 <= neighbour < grid.size:
                    continue
                moved = list(index)
                moved[axis] = neighbour
                lookups.append(on_grid(tables, device, quantity, corner, moved, sweep))
                halfway = {"length": length, "width": width, "vsb": vsb, "vds": vds,
                           name: natural(axis, (grid[neighbour] + grid[index[axis]]) / 2)}
                lookups.append((device, quantity, corner, halfway["length"], halfway["width"], sweep, halfway["vds"], halfway["vsb"]))
    count, nans, same = compare(tables, reference, lookups)
    print(f"{len(lookups)} lookups beside missing values: {count} values, {nans} NaN, {same} identical to the bit")
    assert 0 < nans < count


def test_a_corner_of_zero_weight_still_counts():
    """A value that is not positive makes NaN of every lookup in a cell that holds it, even at zero weight."""
    shape = (1, 2, 2, 2, 2, 11)
    arrays = {f"{role}/{quantity}": np.ones(shape) for role in MOS_ROLES for quantity in QUANTITIES}
    arrays["nmos/gm"][0, 1, 0, 0, 0, 5] = -1.0
    tables = Tables("synthetic", SYNTHETIC_AXES, [("tt", "tt", 27.0)], arrays)
    reference = GridInterpolator(tables)

    # The cells on both sides of Vgs = 0.5 V hold the node, and a point on a grid line takes the cell above
    vgs = SYNTHETIC_AXES["vgs"]
    found = tables.curve("nmos", "gm", "tt", 1.0, 1.0, vgs[3:8], 0.5, 0.0)
    print(f"gm at Vgs {vgs[3:8]} V and L = 1 um, where the node at L = 2 um has zero weight: {found}")
    assert np.array_equal(np.isnan(found), [False, True, True, False, False])
    assert np.isnan(tables.curve("nmos", "gm", "tt", 1.0, 1.0, float(vgs[4]), 0.5, 0.0)[0])
    assert tables.curve("nmos", "gm", "tt", 1.0, 1.0, float(vgs[6]), 0.5, 0.0)[0] == 1.0
    sweep = np.sort(np.concatenate([vgs, (vgs[1:] + vgs[:-1]) / 2]))
    count, nans, same = compare(tables, reference, [("nmos", "gm", "tt", 1.0, 1.0, point, 0.5, 0.0)
                                                    for point in (*sweep.tolist(), sweep)])
    assert nans == 8 and same == count


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_curve_refuses_just_outside(built_tables, kit_name):
    tables = built_tables[kit_name]
    axes = tables.axes
    point = {axis: float(np.median(axes[axis])) for axis in ("length", "width", "vsb", "vds", "vgs")}
    for axis in point:
        low, high = float(axes[axis][0]), float(axes[axis][-1])
        step = 1e-6 * (high - low)
        for value in (low - step, high + step):
            for vgs in (point["vgs"], axes["vgs"]):
                lookup = {**point, "vgs": vgs, axis: value}
                with pytest.raises(RangeError, match=f"{axis} = .* outside the table's range {low:g} to {high:g}") as error:
                    tables.curve("nmos", "id", "tt", **lookup)
        print(error.value)

        # A point within the rounding tolerance is taken as the end
        for value, end in ((low - 1e-12, low), (high + 1e-12, high)):
            assert np.array_equal(tables.curve("nmos", "id", "tt", **{**point, axis: value}),
                                  tables.curve("nmos", "id", "tt", **{**point, axis: end}))

    # Vgs out of range or NaN anywhere in a sweep
    sweep = axes["vgs"].copy()
    sweep[7] = axes["vgs"][-1] + 0.01
    with pytest.raises(RangeError, match=f"vgs = {sweep[7]:g} V is outside"):
        tables.curve("pmos", "gm", "tt", 1.0, 2.0, sweep, 0.3, 0.0)
    sweep[7] = np.nan
    with pytest.raises(RangeError, match="vgs = nan V is outside"):
        tables.curve("pmos", "gm", "tt", 1.0, 2.0, sweep, 0.3, 0.0)
    with pytest.raises(RangeError, match="vgs = nan V is outside"):
        tables.curve("pmos", "gm", "tt", 1.0, 2.0, float("nan"), 0.3, 0.0)


def test_garbled_lookup_fails(built_tables):
    tables = built_tables["sky130"]
    with pytest.raises(ValueError, match="could not convert"):
        tables.curve("nmos", "id", "tt", 1.0, 1.0, "high", 0.9, 0.0)
    with pytest.raises(TypeError):
        tables.curve("nmos", "id", "tt", None, 1.0, 0.9, 0.9, 0.0)
    with pytest.raises(ValueError, match="only Vgs may be an array"):
        tables.curve("nmos", "id", "tt", 1.0, 1.0, 0.9, [0.9], 0.0)
    with pytest.raises(ValueError, match="Vgs must be a number or a one-dimensional array"):
        tables.curve("nmos", "id", "tt", 1.0, 1.0, np.full((2, 2), 0.9), 0.9, 0.0)
    assert tables.curve("nmos", "id", "tt", 1.0, 1.0, [], 0.9, 0.0).shape == (0,)
