# Unit output stage of the programmable mirror

import gdstk

from ..errors import RuleError
from .geometry import Box, Painter, terminal_boxes, terminals
from .primitives import mosfet, tap

PORTS = ("GATE", "CASC", "OUT", "VSS")


def unit_stage(kit, unit, name="unit_stage", pins=True):
    """Mirror device M7a under cascode M7b, between VSS rails on the cell's top and bottom edges.

    Both devices have an even finger count. The outer columns of M7a are its sources on the
    bottom rail, and the inner columns of M7b are its drains on the output bus.

    The rails and their substrate ties are centred on the edges and run the full width, so the
    cell abuts itself in x and in y. Returns a gdstk library whose top cell is NAME. Without PINS the
    ports are kept as terminals only, with no label, for a copy that an array places many times.
    """
    if unit["mirror_fingers"] % 2 or unit["cascode_fingers"] % 2:
        raise RuleError("unit stage: both devices need an even finger count, so that "
                        "their outer columns reach the rails")
    mirror = mosfet(kit, "nmos", unit["mirror_w"], unit["mirror_l"], unit["mirror_fingers"],
                    gate_side="top", gate_end="left", name=f"{name}_m7a")
    cascode = mosfet(kit, "nmos", unit["cascode_w"], unit["cascode_l"], unit["cascode_fingers"],
                     gate_side="bottom", gate_end="right", name=f"{name}_m7b")
    painter = Painter(kit, name)
    snap = kit.snap

    rail_height = 0.48
    tap_height = 0.34
    edge = 0.15
    met1_space = kit.rule("met1_space")
    bus_height = 0.3
    diff_to_tap = kit.rule("diff_space") + 0.03
    bar = kit.rule("poly_endcap") + kit.rule("licon_size") + 2 * kit.rule("poly_licon_enclosure")
    pad_overhang = kit.rule("met1_mcon_enclosure_end") - kit.rule("poly_licon_enclosure")
    mirror_w = snap(unit["mirror_w"] / unit["mirror_fingers"])
    cascode_w = snap(unit["cascode_w"] / unit["cascode_fingers"])

    # Stack in y: rail, M7a, its gate bar, shared-node bus, M7b's gate bar, M7b, output bus, rail
    mirror_y = snap(tap_height / 2 + diff_to_tap)
    shared_y = snap(mirror_y + mirror_w + bar + pad_overhang + met1_space)
    cascode_y = snap(shared_y + bus_height + met1_space + pad_overhang + bar)
    out_y = snap(cascode_y + cascode_w + kit.rule("met1_mcon_enclosure_end") + met1_space)
    pitch_y = snap(max(out_y + bus_height + met1_space + rail_height / 2,
                       cascode_y + cascode_w + diff_to_tap + tap_height / 2))

    # Widths in x: both devices centred, gate heads at opposite ends
    def extent(cell):
        (x0, _), (x1, _) = cell.bounding_box()
        return x0, x1
    mirror_x0, mirror_x1 = extent(mirror)
    cascode_x0, cascode_x1 = extent(cascode)
    mirror_diff = max(box.x1 for box in terminal_boxes(terminals(mirror), "S"))
    cascode_diff = max(box.x1 for box in terminal_boxes(terminals(cascode), "S"))
    half = max(mirror_diff / 2 - mirror_x0, mirror_x1 - mirror_diff / 2,
               cascode_diff / 2 - cascode_x0, cascode_x1 - cascode_diff / 2)
    strap = 0.3
    center = snap(half + edge)
    pitch_x = snap(2 * center + strap)
    mirror_terms = painter.place(mirror, snap(center - mirror_diff / 2), mirror_y)
    cascode_terms = painter.place(cascode, snap(center - cascode_diff / 2), cascode_y)

    # VSS rails with substrate ties on both edges
    ties = tap(kit, "ptap", pitch_x, tap_height, name=f"{name}_tie")
    for rail_y in (0.0, pitch_y):
        painter.place(ties, 0.0, rail_y - tap_height / 2)
        painter.rect("met1", Box(0, rail_y - rail_height / 2, pitch_x, rail_y + rail_height / 2))

    # Strap on the right edge, so that each rail reaches VSS in metal and not only through the substrate
    painter.rect("met1", Box(pitch_x - strap, 0, pitch_x, pitch_y))

    # n+ implant between the ties' p+ strips, abutting them and the cell sides
    implant = kit.rule("implant_enclosure")
    painter.rect("nsdm", Box(0, tap_height / 2 + implant, pitch_x, pitch_y - tap_height / 2 - implant))

    # Mirror sources down to the bottom rail
    for box in terminal_boxes(mirror_terms, "S"):
        painter.rect("met1", Box(box.x0, 0, box.x1, box.y1))

    # Shared node: mirror drains up, cascode sources down, joined by a bus
    # The cascode's outer columns are its sources, so the output line carries
    # only the inner drain columns of each unit.
    lower = terminal_boxes(mirror_terms, "D")
    upper = terminal_boxes(cascode_terms, "S")
    shared = Box(min(box.x0 for box in lower + upper), shared_y,
                 max(box.x1 for box in lower + upper), shared_y + bus_height)
    painter.rect("met1", shared)
    for box in lower:
        painter.rect("met1", Box(box.x0, box.y0, box.x1, shared.y1))
    for box in upper:
        painter.rect("met1", Box(box.x0, shared.y0, box.x1, box.y1))

    # Cascode drains up to an output bus across the cell, so that a track above can land anywhere on it
    drains = terminal_boxes(cascode_terms, "D")
    out = Box(met1_space, out_y, pitch_x - strap - met1_space, out_y + bus_height)
    painter.rect("met1", out)
    for box in drains:
        painter.rect("met1", Box(box.x0, box.y0, box.x1, out.y1))

    # Ports and boundary
    mark = painter.pin if pins else painter.terminal
    mark("GATE", "met1", terminal_boxes(mirror_terms, "G")[0])
    mark("CASC", "met1", terminal_boxes(cascode_terms, "G")[0])
    mark("OUT", "met1", out)
    mark("VSS", "met1", Box(0, -rail_height / 2, pitch_x, rail_height / 2))
    painter.rect("boundary", Box(0, 0, pitch_x, pitch_y))

    # Inner buses, for the array's ties of its dummies and input units
    painter.terminal("SHARED", "met1", shared)
    for box in upper:
        painter.terminal("CASCODE_SOURCE", "met1", box)
    painter.terminal("STRAP", "met1", Box(pitch_x - strap, 0, pitch_x, pitch_y))

    return library_of(painter.cell)


def unit_tile(kit, unit, columns=2, rows=2, name="unit_tile"):
    """COLUMNS x ROWS unit stages abutted on their pitch, each port labelled with its column and row.

    The tile shows that the unit stage abuts itself in x and y with shared VSS rails.
    """
    if columns < 1 or rows < 1:
        raise RuleError("a unit tile needs at least one column and one row")
    stage = unit_stage(kit, unit).cells
    top = next(cell for cell in stage if cell.name == "unit_stage")
    boundary = next(polygon for polygon in top.polygons
                    if (polygon.layer, polygon.datatype) == kit.layer("boundary"))
    (x0, y0), (x1, y1) = boundary.bounding_box()
    painter = Painter(kit, name)
    for row in range(rows):
        for column in range(columns):
            placed = painter.place(top, column * (x1 - x0), row * (y1 - y0))
            for port in ("GATE", "CASC", "OUT"):
                painter.pin(f"{port}_{row}_{column}", "met1", terminal_boxes(placed, port)[0])
            if row == 0 and column == 0:
                painter.pin("VSS", "met1", terminal_boxes(placed, "VSS")[0])
    painter.rect("boundary", Box(0, 0, columns * (x1 - x0), rows * (y1 - y0)))
    return library_of(painter.cell)


def tile_ports(columns=2, rows=2):
    return [f"{port}_{row}_{column}" for row in range(rows) for column in range(columns)
            for port in ("GATE", "CASC", "OUT")] + ["VSS"]


def library_of(top):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    return library

