# Table and mismatch lookup

import dataclasses
import json
import shutil

import numpy as np
import pytest

from paltrim.kit import MOS_ROLES, QUANTITIES
from paltrim.lookup import RangeError, TableError, Tables, load_mismatch, load_tables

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
