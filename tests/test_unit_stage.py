# Unit output stage cell

import gdstk
import pytest

from paltrim.errors import PaltrimError
from paltrim.layout import sampler
from paltrim.layout.ports import port_labels, require_ports
from paltrim.layout.unit_stage import PORTS, tile_ports, unit_stage, unit_tile
from paltrim.netlist import sampler_netlist, unit_stage_netlist

from conftest import BUILD

# The module fixtures run once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_unit_stage")


@pytest.fixture(scope="module")
def unit(built_sizing):
    return built_sizing["sky130"]["unit_stage"]


@pytest.fixture(scope="module")
def stage_gds(sky130, unit, tmp_path_factory):
    path = tmp_path_factory.mktemp("unit") / "unit_stage.gds"
    unit_stage(sky130, unit).write_gds(str(path))
    return path


def test_top_cell_and_every_port(sky130, stage_gds):
    found = require_ports(stage_gds, "unit_stage", PORTS, sky130)
    print(f"unit_stage ports: {found}")
    assert set(found) == set(PORTS)
    assert all(metal == "met1" for metal in found.values())


def test_missing_gds_fails(sky130, tmp_path):
    with pytest.raises(PaltrimError, match="does not exist"):
        require_ports(tmp_path / "unit_stage.gds", "unit_stage", PORTS, sky130)


def test_garbled_gds_fails(sky130, tmp_path):
    path = tmp_path / "unit_stage.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(PaltrimError, match="not a readable GDS"):
        require_ports(path, "unit_stage", PORTS, sky130)


def test_missing_top_cell_fails(sky130, stage_gds):
    with pytest.raises(PaltrimError, match="no cell 'ota'"):
        require_ports(stage_gds, "ota", PORTS, sky130)


def test_subcell_is_not_a_top_cell(sky130, stage_gds):
    with pytest.raises(PaltrimError, match="not the top cell"):
        require_ports(stage_gds, "unit_stage_m7a", [], sky130)


@pytest.mark.parametrize("port", PORTS)
def test_missing_label_fails(sky130, stage_gds, tmp_path, port):
    library = gdstk.read_gds(str(stage_gds))
    top = next(cell for cell in library.cells if cell.name == "unit_stage")
    top.remove(*[label for label in top.labels if label.text == port])
    path = tmp_path / "unit_stage.gds"
    library.write_gds(str(path))
    with pytest.raises(PaltrimError, match=f"no label on metal for {port}"):
        require_ports(path, "unit_stage", PORTS, sky130)


def test_label_off_metal_fails(sky130, stage_gds, tmp_path):
    library = gdstk.read_gds(str(stage_gds))
    top = next(cell for cell in library.cells if cell.name == "unit_stage")
    label = next(label for label in top.labels if label.text == "OUT")
    label.origin = (-5.0, -5.0)
    path = tmp_path / "unit_stage.gds"
    library.write_gds(str(path))
    with pytest.raises(PaltrimError, match="OUT .* is not on met1"):
        port_labels(path, "unit_stage", sky130)


def test_cell_abuts_on_its_boundary(sky130, unit):
    library = unit_stage(sky130, unit)
    top = next(cell for cell in library.cells if cell.name == "unit_stage")
    boundary = [p for p in top.polygons if (p.layer, p.datatype) == sky130.layer("boundary")]
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    print(f"unit_stage pitch {x1 - x0:.3f} x {y1 - y0:.3f} um")
    assert (x0, y0) == (0, 0)

    # Rails run the full width and are centred on the bottom and top edges
    metal = gdstk.boolean([p for p in top.get_polygons(layer=sky130.layer("met1")[0],
                                                       datatype=sky130.layer("met1")[1])], [], "or")
    for y in (0.0, y1):
        assert gdstk.inside([(x0 + 0.01, y), (x1 - 0.01, y)], metal) == (True, True)


def test_tile_holds_every_port(sky130, unit, tmp_path):
    path = tmp_path / "unit_tile.gds"
    unit_tile(sky130, unit).write_gds(str(path))
    found = require_ports(path, "unit_tile", tile_ports(), sky130)
    assert len(found) == 13


def test_schematic_matches_sizing(sky130, unit):
    source = BUILD / "sky130" / "sizing.json"
    text = unit_stage_netlist(sky130, unit, source)
    print(text)
    assert ".subckt unit_stage GATE CASC OUT VSS" in text
    assert f"from {source.as_posix()}" in text
    assert f"{sky130.devices['nmos']} w={unit['mirror_w']} l={unit['mirror_l']}" in text
    assert f"{sky130.devices['nmos']} w={unit['cascode_w']} l={unit['cascode_l']}" in text
    assert " m=" not in text


def test_sampler_holds_every_port(sky130, tmp_path):
    path = tmp_path / "primitives.gds"
    sampler.sampler(sky130).write_gds(str(path))
    found = require_ports(path, "primitives", sampler.PORTS, sky130)
    print(f"primitives ports: {found}")
    assert found["ND"] == "met3"
    assert sampler_netlist(sky130).count(" w=") == 2
