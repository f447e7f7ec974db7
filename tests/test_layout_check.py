# Structure check of the mirror array

import math
import re
import subprocess
import sys
import tomllib

import gdstk
import pytest

from paltrim.layout.check import CONTACT_RUN_LIMIT, check, main
from paltrim.layout.mirror_array import NAME, mirror_array
from paltrim.layout.placement import DUMMY, INPUT, JOINT_LIMIT, Placement, centroid, check_centroids, group_labels
from paltrim.layout.unit_stage import unit_stage
from paltrim.sizer import load_sizing

from conftest import BUILD, CASES, ROOT

# The module fixtures build each GDS once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_layout_check")

LAYOUT_CASES = CASES / "layout"
SIZING = BUILD / "sky130" / "sizing.json"
BUILT_GDS = BUILD / "sky130" / "gds" / "mirror_array.gds"
TOKEN = re.compile(r"([12])(in|B(\d+))")


def read_case(name):
    return tomllib.loads((LAYOUT_CASES / f"{name}.toml").read_text())


def case_params():
    params = []
    for path in sorted(LAYOUT_CASES.glob("*.toml")):
        case = read_case(path.stem)
        marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {case['miss']}")] if "miss" in case else []
        params.append(pytest.param(path.stem, marks=marks))
    return params


def parse_grid(lines):
    """A Placement from grid lines written top row first: 1B4 is G1 bit 4, 2in a G2 input unit, --- a dummy."""
    labels = []
    for line in reversed(lines):
        row = []
        for token in line.split():
            if token == "---":
                row.append(DUMMY)
                continue
            match = TOKEN.fullmatch(token)
            assert match, f"unknown grid token {token!r}"
            row.append((f"G{match.group(1)}", INPUT if match.group(2) == "in" else int(match.group(3))))
        labels.append(tuple(row))
    assert len({len(row) for row in labels}) == 1, "grid rows of unequal length"
    return Placement(len(labels), len(labels[0]), tuple(labels))


@pytest.fixture(scope="module")
def sizing(sky130):
    return load_sizing(SIZING, sky130)


def case_sizing(sizing, name):
    """The built sizing with the input units that a case's grid was written for; an edited case takes its base's."""
    case = read_case(name)
    while "grid" not in case:
        case = read_case(case["base"])
    return dict(sizing, input_units=case["input_units"])


# GDS edits, each on a library read from the base case's GDS


def _cell(library, name):
    return next(cell for cell in library.cells if cell.name == name)


def _reference_name(reference):
    return reference.cell if isinstance(reference.cell, str) else reference.cell.name


def _on(polygon, kit, layer):
    return (polygon.layer, polygon.datatype) == kit.layer(layer)


def ring_gap(library, kit, case):
    ring = _cell(library, f"{NAME}_guard_ring")
    (_, y0), (x1, y1) = ring.bounding_box()
    middle = (y0 + y1) / 2
    window = gdstk.rectangle((x1 - 1.0, middle - 0.5), (x1 + 1.0, middle + 0.5))
    kept = []
    for polygon in ring.polygons:
        kept += gdstk.boolean(polygon, window, "not", layer=polygon.layer, datatype=polygon.datatype)
    cut = sum(polygon.area() for polygon in ring.polygons) - sum(polygon.area() for polygon in kept)
    assert cut > 0.5, "the gap removed nothing from the ring"
    ring.remove(*ring.polygons)
    ring.add(*kept)


def ring_without_cuts(library, kit, case):
    ring = _cell(library, f"{NAME}_guard_ring")
    cuts = [polygon for polygon in ring.polygons if _on(polygon, kit, "licon") or _on(polygon, kit, "mcon")]
    assert cuts, "the ring has no cuts to remove"
    ring.remove(*cuts)


def drop_ring_cuts(library, kit, case):
    """Remove COUNT cuts of LAYER from the middle of the ring's bottom side; gives the run that leaves."""
    ring = _cell(library, f"{NAME}_guard_ring")
    taps = [polygon.bounding_box() for polygon in ring.polygons if _on(polygon, kit, "tap")]
    (_, bottom_y0), (_, bottom_y1) = min(taps, key=lambda box: box[0][1])
    assert case["side"] == "bottom"
    cuts = [polygon for polygon in ring.polygons
            if _on(polygon, kit, case["layer"]) and bottom_y0 <= polygon.bounding_box()[0][1] <= bottom_y1]
    cuts.sort(key=lambda polygon: polygon.bounding_box()[0][0])
    start = (len(cuts) - case["count"]) // 2
    before, after = cuts[start - 1], cuts[start + case["count"]]
    ring.remove(*cuts[start:start + case["count"]])
    return after.bounding_box()[0][0] - before.bounding_box()[1][0]


def _dummy_reference(library, row, column):
    top = _cell(library, NAME)
    dummies = [reference for reference in top.references if _reference_name(reference) == "array_dummy"]
    xs = sorted({round(reference.origin[0], 6) for reference in dummies})
    ys = sorted({round(reference.origin[1], 6) for reference in dummies})
    found = [reference for reference in dummies
             if (round(reference.origin[0], 6), round(reference.origin[1], 6)) == (xs[column], ys[row])]
    assert len(found) == 1, f"no single dummy at row {row} column {column}"
    return top, found[0]


def remove_dummy(library, kit, case):
    top, reference = _dummy_reference(library, case["row"], case["column"])
    top.remove(reference)


def float_dummy_gate(library, kit, case):
    """Place a copy of the dummy without the met1 tie from its M7a gate down to the VSS rail."""
    top, reference = _dummy_reference(library, case["row"], case["column"])
    floating = _cell(library, "array_dummy").copy("array_dummy_floating")
    ties = [polygon for polygon in floating.polygons if _on(polygon, kit, "met1")]
    floating.remove(min(ties, key=lambda polygon: polygon.bounding_box()[0][1]))
    library.add(floating)
    top.remove(reference)
    top.add(gdstk.Reference(floating, reference.origin))


EDITS = {"ring_gap": ring_gap, "ring_without_cuts": ring_without_cuts, "drop_ring_cuts": drop_ring_cuts,
         "remove_dummy": remove_dummy, "float_dummy_gate": float_dummy_gate}


@pytest.fixture(scope="module")
def built(sky130, sizing, tmp_path_factory):
    """Build the GDS of a case once for the module; gives its path and what its edit returned."""
    folder = tmp_path_factory.mktemp("layout_check")
    cache = {}

    def build(name):
        if name in cache:
            return cache[name]
        case = read_case(name)
        path = folder / f"{name}.gds"
        extra = None
        if "grid" in case:
            print(f"building {name} from its grid")
            library, _ = mirror_array(sky130, case_sizing(sizing, name), parse_grid(case["grid"]))
            library.write_gds(str(path))
        else:
            base, _ = build(case["base"])
            print(f"building {name}: {case['edit']} on {case['base']}")
            library = gdstk.read_gds(str(base))
            extra = EDITS[case["edit"]](library, sky130, case)
            library.write_gds(str(path))
        cache[name] = (path, extra)
        return cache[name]

    return build


@pytest.fixture(scope="module")
def checked(built, sky130, sizing):
    """The check's report on a case, run once for the module, with what the case's edit returned."""
    cache = {}

    def run(name):
        if name not in cache:
            path, extra = built(name)
            cache[name] = (check(sky130, path, case_sizing(sizing, name)), extra)
        return cache[name]

    return run


def assert_figures(report, placement, sizing):
    """The check's centroids and joint centroids against those of PLACEMENT."""
    labels = group_labels(sizing["groups"], sizing["input_units"])
    assert report.grid[:2] == (placement.rows + 2, placement.columns + 2)
    for label in labels:
        x, y = centroid(placement, label)
        group = report.groups[label]
        assert math.isclose(group.dx, x, abs_tol=1e-9) and math.isclose(group.dy, y, abs_tol=1e-9), label
        assert len(group.positions) == len(placement.members(label)), label
    for key in {label[1] for label in labels}:
        points = [centroid(placement, (mirror, key)) for mirror in ("G1", "G2")]
        joint = math.hypot((points[0][0] + points[1][0]) / 2, (points[0][1] + points[1][1]) / 2)
        assert math.isclose(report.pairs[key][2], joint, abs_tol=1e-9), key


@pytest.mark.parametrize("name", case_params())
def test_case(name, checked, sizing):
    case = read_case(name)
    report, extra = checked(name)
    print(report.text())
    assert report.failed_parts() == case["fails"]
    assert report.status == (0 if case["verdict"] == "pass" else 1)
    if "grid" in case:
        assert_figures(report, parse_grid(case["grid"]), case_sizing(sizing, name))
    if case.get("edit") == "drop_ring_cuts":
        count, run = report.ring[(case["side"], case["layer"])]
        print(f"{case['layer']} run on the {case['side']} side: {run:.3f} um, made {extra:.3f} um, "
              f"limit {CONTACT_RUN_LIMIT:g} um")
        assert math.isclose(run, extra, abs_tol=1e-6)


def test_grid_of_other_input_units_fails(built, sky130, sizing):
    # the generator's placement at three input units a mirror, checked against a sizing of four
    path, _ = built("even_6")
    report = check(sky130, path, dict(sizing, input_units=4))
    print(report.text())
    assert report.failed_parts() == ["G1 input units", "G2 input units"]
    assert report.status == 1


def test_quarter_cases_straddle_the_limit(checked):
    exact = checked("quarter_exact")[0].groups[("G1", 2)]
    past = checked("quarter_past")[0].groups[("G1", 4)]
    print(f"G1 B2 at {exact.distance!r}, G1 B4 at {past.distance!r} pitch, limit {exact.limit}")
    assert exact.distance == exact.limit == 0.25
    assert past.limit < past.distance < past.limit + 0.01


def test_odd_columns_name_the_one_unit_pair(checked):
    report = checked("odd_7")[0]
    dx, dy, joint = report.pairs[0]
    print(f"G1 and G2 B0 joint centroid ({dx}, {dy}), {joint} pitch")
    assert joint > JOINT_LIMIT
    assert report.failed_parts() == ["G1 and G2 B0"]


def test_built_array_passes(sky130, sizing):
    result = subprocess.run([sys.executable, "-m", "paltrim.layout.check", "--kit", "sky130", str(BUILT_GDS),
                             "--sizing", str(SIZING)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.strip().endswith("mirror array check: PASS")
    _, placement = mirror_array(sky130, sizing)
    assert check_centroids(placement, sizing["groups"], sizing["input_units"]) == []
    assert_figures(check(sky130, BUILT_GDS, sizing), placement, sizing)


# Inputs that the check refuses with exit status 2


def refused_with(capsys, arguments, message):
    status = main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert status == 2
    assert message in captured.err


def test_truncated_gds(built, tmp_path, capsys):
    data = built("even_6")[0].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    refused_with(capsys, ["--kit", "sky130", str(path), "--sizing", str(SIZING)], "not a readable GDS file")


def test_missing_gds(tmp_path, capsys):
    refused_with(capsys, ["--kit", "sky130", str(tmp_path / "none.gds"), "--sizing", str(SIZING)], "does not exist")


def test_gds_of_another_cell(sky130, sizing, tmp_path, capsys):
    path = tmp_path / "unit_stage.gds"
    unit_stage(sky130, sizing["unit_stage"]).write_gds(str(path))
    refused_with(capsys, ["--kit", "sky130", str(path), "--sizing", str(SIZING)], "there is no cell 'mirror_array'")


def test_missing_sizing(tmp_path, capsys):
    refused_with(capsys, ["--kit", "sky130", str(BUILT_GDS), "--sizing", str(tmp_path / "sizing.json")],
                 "does not exist")


def test_garbled_sizing(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"format": ')
    refused_with(capsys, ["--kit", "sky130", str(BUILT_GDS), "--sizing", str(path)], "is not valid JSON")


def test_unknown_kit(capsys):
    refused_with(capsys, ["--kit", "nokit", str(BUILT_GDS), "--sizing", str(SIZING)], "unknown kit 'nokit'")
