# Structure check of the mirror array

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..errors import PaltrimError, refused
from ..kit import load_kit
from ..sizer import load_sizing
from .placement import INPUT, JOINT_LIMIT, LARGE_GROUP, LARGE_LIMIT, SMALL_LIMIT

PROGRAM = "python -m paltrim.layout.check"
TOP = "mirror_array"
GDS_HEADER = b"\x00\x06\x00\x02"

# Positions and sizes agree within this, in um
TOLERANCE = 0.01
SIZE_TOLERANCE = 1e-3

# A full row of cuts leaves runs of about 0.5 um at most, so a longer run than this is a broken row
CONTACT_RUN_LIMIT = 2.0

MIRROR_NETS = {"a1": "G1", "a2": "G2"}
INPUT_NETS = {"d1": "G1", "d2": "G2"}
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
CONDUCTORS = ("nwell", "nsd", "psd", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3",
              "via3", "met4")
CONNECTIONS = (("nwell", "tap"), ("nsd", "licon"), ("psd", "licon"), ("tap", "licon"), ("poly", "licon"),
               ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
               ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"))
SIDES = ("bottom", "right", "top", "left")


@dataclass
class Island:
    """One diffusion island of unit size, with the fingers whose gates lie on it."""
    box: db.DBox
    lengths: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    gates: set = field(default_factory=set)
    diffusions: set = field(default_factory=set)

    def __post_init__(self):
        self.center = self.box.center()

    @property
    def width(self):
        return sum(self.widths)

    @property
    def length(self):
        return self.lengths[0]


@dataclass
class Position:
    row: int
    column: int
    x: float
    y: float
    lower: Island = None
    upper: Island = None


@dataclass
class Group:
    mirror: str
    key: object
    positions: list
    expected: int = 0
    dx: float = 0.0
    dy: float = 0.0

    @property
    def name(self):
        return f"{self.mirror} {_key_name(self.key)}"

    @property
    def distance(self):
        return math.hypot(self.dx, self.dy)

    @property
    def limit(self):
        return LARGE_LIMIT if self.key != INPUT and self.expected >= LARGE_GROUP else SMALL_LIMIT


@dataclass
class Report:
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    pairs: dict = field(default_factory=dict)
    ring: dict = field(default_factory=dict)
    grid: tuple = None

    def say(self, text=""):
        self.lines.append(text)

    def fail(self, part, message, excess=None):
        self.failures.append((part, message, excess))

    @property
    def status(self):
        return 1 if self.failures else 0

    def ordered_failures(self):
        """Structure failures first in the order found, then centroid failures worst first."""
        plain = [item for item in self.failures if item[2] is None]
        ranked = sorted((item for item in self.failures if item[2] is not None), key=lambda item: -item[2])
        return plain + ranked

    def failed_parts(self):
        return list(dict.fromkeys(part for part, _, _ in self.ordered_failures()))

    def text(self):
        lines = list(self.lines)
        if not self.failures:
            return "\n".join(lines + ["mirror array check: PASS"])
        lines.append("failures:")
        lines += [f"  {part}: {message}" for part, message, _ in self.ordered_failures()]
        lines.append(f"mirror array check: FAIL ({'; '.join(self.failed_parts())})")
        return "\n".join(lines)


def _key_name(key):
    return "input units" if key == INPUT else f"B{key}"


def read_layout(path):
    """The layout of the GDS at PATH and its top cell mirror_array."""
    path = Path(path)
    if not path.is_file():
        raise PaltrimError(f"{path} does not exist")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise PaltrimError(f"{path}: not a GDS file (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PaltrimError(f"{path}: not a readable GDS file ({error})") from None
    names = sorted(layout.cell(index).name for index in layout.each_cell_top_down())
    if not layout.has_cell(TOP):
        raise PaltrimError(f"{path}: there is no cell '{TOP}' (cells: {', '.join(names) or 'none'})")
    top = layout.cell(TOP)
    if not top.is_top():
        raise PaltrimError(f"{path}: '{TOP}' is placed inside another cell, so it is not the top cell")
    return layout, top


class Extraction:
    """Nets and devices of the flattened top cell, with the net of every met3 port label."""

    def __init__(self, kit, layout, top):
        self.kit, self.layout, self.top = kit, layout, top
        label_layer = layout.layer(*kit.layer("met3_label"))
        self.texts = [(shape.text_string, shape.text_dpos) for shape in top.shapes(label_layer).each()
                      if shape.is_text()]

        # Flatten first, so that every device and net is in the top circuit, where a probe finds it
        top.flatten(True)
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        extractor = self.extractor

        # Device layers, with the substrate as the nfet bulk
        drawn = {name: extractor.make_layer(layout.layer(*kit.layer(name)), name) for name in DRAWN}
        bulk = extractor.make_layer("bulk")
        ndiff = drawn["diff"] - drawn["nwell"]
        pdiff = drawn["diff"] & drawn["nwell"]
        layers = dict(drawn)
        layers["ngate"] = ndiff & drawn["poly"]
        layers["pgate"] = pdiff & drawn["poly"]
        layers["nsd"] = ndiff - drawn["poly"]
        layers["psd"] = pdiff - drawn["poly"]
        for name in ("ngate", "pgate", "nsd", "psd"):
            extractor.register(layers[name], name)
        extractor.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                                  {"SD": layers["nsd"], "G": layers["ngate"], "P": drawn["poly"], "W": bulk})
        extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                                  {"SD": layers["psd"], "G": layers["pgate"], "P": drawn["poly"], "W": drawn["nwell"]})

        # Conductors and their connections up to met4
        for name in CONDUCTORS:
            extractor.connect(layers[name])
        for lower, upper in CONNECTIONS:
            extractor.connect(layers[lower], layers[upper])
        extractor.connect_global(bulk, "SUBSTRATE")
        extractor.extract_netlist()
        self.layers = layers
        self.circuit = extractor.netlist().circuit_by_cell_index(top.cell_index())
        if self.circuit is None:
            raise PaltrimError(f"the netlist of '{TOP}' could not be extracted")

        # Port labels and the nets they name
        self.names = {}
        self.labels = {}
        self.unplaced = []
        for text, point in self.texts:
            net = extractor.probe_net(layers["met3"], point)
            if net is None:
                self.unplaced.append((text, point))
                continue
            self.names.setdefault(net.cluster_id, set()).add(text)
            self.labels.setdefault(text, set()).add(net.cluster_id)
        self.nets = {net.cluster_id: net for net in self.circuit.each_net()}

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*self.kit.layer(name)))).merged()

    def net_name(self, net):
        """The port name of the net with cluster id NET, or the extractor's own name where it has no label."""
        if net is None:
            return "unconnected"
        names = self.names.get(net)
        return ",".join(sorted(names)) if names else self.nets[net].expanded_name()

    def devices(self, kind):
        """Devices of class KIND with the cluster id of each terminal's net (None where unconnected)."""
        for device in self.circuit.each_device():
            if device.device_class().name != kind:
                continue
            terminals = {}
            for name in ("S", "G", "D"):
                net = device.net_for_terminal(name)
                terminals[name] = None if net is None else net.cluster_id
            yield device, terminals


def _on(extraction, nets, name):
    return all(net is not None and extraction.names.get(net) == {name} for net in nets)


def _named(extraction, net):
    names = extraction.names.get(net) if net is not None else None
    return next(iter(names)) if names and len(names) == 1 else None


# Unit devices and their grid


def find_islands(extraction, unit):
    """Diffusion islands that carry a finger of the unit's M7a or M7b length, as (lower, upper) lists."""
    lengths = {"lower": unit["mirror_l"], "upper": unit["cascode_l"]}
    if abs(lengths["lower"] - lengths["upper"]) < SIZE_TOLERANCE:
        raise PaltrimError(f"M7a and M7b have the same length ({lengths['lower']:g} um), "
                           f"and the check tells them apart by their length")
    diffusion = (extraction.region("diff") - extraction.region("nwell")).merged()
    dbu = extraction.layout.dbu
    bucket_size = 5.0
    buckets = {}
    islands = []
    for polygon in diffusion.each():
        box = polygon.bbox().to_dtype(dbu)
        islands.append((polygon, Island(box)))
        for i in range(math.floor(box.left / bucket_size), math.floor(box.right / bucket_size) + 1):
            for j in range(math.floor(box.bottom / bucket_size), math.floor(box.top / bucket_size) + 1):
                buckets.setdefault((i, j), []).append(len(islands) - 1)

    found = {"lower": [], "upper": []}
    seen = set()
    for device, terminals in extraction.devices("NMOS"):
        length = device.parameter("L")
        kind = next((kind for kind, value in lengths.items() if abs(length - value) < SIZE_TOLERANCE), None)
        if kind is None:
            continue
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        key = (math.floor(centre.x / bucket_size), math.floor(centre.y / bucket_size))
        index = next((index for index in buckets.get(key, []) if islands[index][0].inside(point)), None)
        if index is None:
            raise PaltrimError(f"the gate of an nfet at ({centre.x:.3f}, {centre.y:.3f}) um lies on no diffusion")
        island = islands[index][1]
        island.lengths.append(length)
        island.widths.append(device.parameter("W"))
        island.gates.add(terminals["G"])
        island.diffusions.update((terminals["S"], terminals["D"]))
        if index not in seen:
            seen.add(index)
            found[kind].append(island)
    return found["lower"], found["upper"]


def _overlap_x(first, second):
    return min(first.box.right, second.box.right) - max(first.box.left, second.box.left) > 0


def pair_units(lowers, uppers):
    """Pair each M7a island with the M7b island right above it, as (lower, upper, x, y) with either one None."""
    everything = [("lower", island) for island in lowers] + [("upper", island) for island in uppers]
    used = set()
    pairs = []
    for lower in lowers:
        above = [(island.center.y - lower.center.y, kind, island) for kind, island in everything
                 if island is not lower and island.center.y > lower.center.y and _overlap_x(lower, island)]
        nearest = min(above, key=lambda item: item[0], default=None)
        if nearest is not None and nearest[1] == "upper" and id(nearest[2]) not in used:
            used.add(id(nearest[2]))
            pairs.append((lower, nearest[2]))
        else:
            pairs.append((lower, None))
    offsets = [(upper.center.x - lower.center.x, upper.center.y - lower.center.y) for lower, upper in pairs if upper]
    shift = ((statistics.median(x for x, _ in offsets), statistics.median(y for _, y in offsets))
             if offsets else (0.0, 0.0))
    units = [(lower, upper, lower.center.x, lower.center.y) for lower, upper in pairs]
    units += [(None, upper, upper.center.x - shift[0], upper.center.y - shift[1]) for upper in uppers
              if id(upper) not in used]
    return units


def _axis(values):
    """Origin and pitch of the positions VALUES along one axis; the pitch is None for a single value."""
    distinct = []
    for value in sorted(values):
        if not distinct or value - distinct[-1] > TOLERANCE:
            distinct.append(value)
    if len(distinct) < 2:
        return distinct[0], None
    return distinct[0], min(second - first for first, second in zip(distinct, distinct[1:]))


def _index(value, origin, pitch):
    index = round((value - origin) / pitch)
    return index if abs(value - origin - index * pitch) <= TOLERANCE else None


# Parts of the check


def check_ports(extraction, groups, report):
    needed = ["VSS", *MIRROR_NETS, *INPUT_NETS] + [f"B{group['bit']}" for group in groups]
    for text, point in extraction.unplaced:
        report.fail("ports", f"label {text} at ({point.x:.3f}, {point.y:.3f}) um is not on met3")
    for name in needed:
        nets = extraction.labels.get(name, set())
        if len(nets) != 1:
            report.fail("ports", f"{name} is labelled on met3 on {len(nets)} nets, not 1")
    for names in extraction.names.values():
        if len(names) > 1:
            report.fail("ports", f"{', '.join(sorted(names))} are one net")
    report.say(f"ports: {len(extraction.texts)} labels on met3, {', '.join(needed)} read by this check")


def _runs(cuts, start, stop, axis):
    """The longest stretch of [START, STOP] that no cut covers along AXIS (0 for x, 1 for y)."""
    spans = sorted((box.left, box.right) if axis == 0 else (box.bottom, box.top) for box in cuts)
    longest, reach = 0.0, start
    for low, high in spans:
        longest = max(longest, low - reach)
        reach = max(reach, high)
    return max(longest, stop - reach)


def _opening(polygon, inner):
    """The hole of POLYGON that holds the whole box INNER, or None."""
    for hole in range(polygon.holes()):
        opening = db.Polygon(list(polygon.each_point_hole(hole)))
        if (db.Region(inner) - db.Region(opening)).is_empty():
            return opening
    return None


def _encloses(region, inner):
    return any(_opening(polygon, inner) is not None for polygon in region.each())


def check_ring(extraction, islands, report):
    dbu = extraction.layout.dbu
    array = db.Box()
    for island in islands:
        array += island.box.to_itype(dbu)
    if array.empty():
        report.fail("guard ring", "there is no unit device for a guard ring to enclose")
        return

    # Smallest tap ring whose opening holds every unit device
    best = None
    for polygon in extraction.region("tap").each():
        opening = _opening(polygon, array)
        if opening is not None and (best is None or polygon.area() < best[0].area()):
            best = (polygon, opening)
    if best is None:
        report.say("guard ring: no closed ring of tap diffusion encloses the unit devices")
        report.fail("guard ring", "no closed ring of tap diffusion encloses the unit devices")
        return
    polygon, opening = best
    band = db.Region(polygon)
    inner, outer = opening.bbox().to_dtype(dbu), polygon.bbox().to_dtype(dbu)
    report.say(f"guard ring: tap ring, outer box ({outer.left:.3f}, {outer.bottom:.3f}) to "
               f"({outer.right:.3f}, {outer.top:.3f}) um, inner box ({inner.left:.3f}, {inner.bottom:.3f}) to "
               f"({inner.right:.3f}, {inner.top:.3f}) um, encloses {len(islands)} unit devices")

    # li1 and met1 closed over the ring
    for metal in ("li1", "met1"):
        closed = _encloses((extraction.region(metal) & band).merged(), array)
        report.say(f"  {metal} over the ring: {'closed' if closed else 'open'}")
        if not closed:
            report.fail("guard ring", f"its {metal} is not closed around the units")

    # Cuts along each side, the corners counted with the bottom and top sides
    sides = {"bottom": (db.DBox(outer.left, outer.bottom, outer.right, inner.bottom), 0),
             "top": (db.DBox(outer.left, inner.top, outer.right, outer.top), 0),
             "left": (db.DBox(outer.left, inner.bottom, inner.left, inner.top), 1),
             "right": (db.DBox(inner.right, inner.bottom, outer.right, inner.top), 1)}
    cuts = {layer: [box.bbox().to_dtype(dbu) for box in extraction.region(layer).inside(band).each()]
            for layer in ("licon", "mcon")}
    report.say(f"  {'side':8}{'licon':>7}{'mcon':>7}  longest run without licon, mcon (limit {CONTACT_RUN_LIMIT:g} um)")
    for side in SIDES:
        box, axis = sides[side]
        start, stop = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
        counts, runs = [], []
        for layer in ("licon", "mcon"):
            mine = [cut for cut in cuts[layer] if box.contains(cut.center())]
            counts.append(len(mine))
            runs.append(_runs(mine, start, stop, axis))
            report.ring[(side, layer)] = (len(mine), runs[-1])
            if not mine:
                report.fail("guard ring", f"its {side} side has no {layer}")
            elif runs[-1] > CONTACT_RUN_LIMIT + 1e-9:
                report.fail("guard ring", f"its {side} side runs {runs[-1]:.3f} um without {layer}, "
                                          f"over {CONTACT_RUN_LIMIT:g} um")
        report.say(f"  {side:8}{counts[0]:7d}{counts[1]:7d}  {runs[0]:.3f} um, {runs[1]:.3f} um")

    # Net of the ring's tap
    probe = next((point for side in SIDES for point in [sides[side][0].center()]
                  if polygon.inside(db.Point(round(point.x / dbu), round(point.y / dbu)))), None)
    net = extraction.extractor.probe_net(extraction.layers["tap"], probe) if probe else None
    net = None if net is None else net.cluster_id
    name = extraction.net_name(net)
    report.say(f"  net: {name}")
    if not _on(extraction, [net], "VSS"):
        report.fail("guard ring", f"its tap is on net {name}, not VSS")


def build_grid(units, report):
    """The unit positions on their grid as {(row, column): Position}, or None when they form no grid."""
    x0, pitch_x = _axis([x for _, _, x, _ in units])
    y0, pitch_y = _axis([y for _, _, _, y in units])
    if pitch_x is None or pitch_y is None:
        report.fail("grid", "the unit devices do not span two rows and two columns")
        return None
    grid = {}
    for lower, upper, x, y in units:
        column, row = _index(x, x0, pitch_x), _index(y, y0, pitch_y)
        if column is None or row is None:
            report.fail("grid", f"a unit at ({x:.3f}, {y:.3f}) um is off the {pitch_x:.3f} x {pitch_y:.3f} um grid")
            continue
        position = grid.setdefault((row, column), Position(row, column, x, y))
        for role, island in (("lower", lower), ("upper", upper)):
            if island is None:
                continue
            if getattr(position, role) is not None:
                report.fail("grid", f"row {row} column {column} holds two devices of one kind")
            setattr(position, role, island)
    if not grid:
        return None
    rows = max(row for row, _ in grid) + 1
    columns = max(column for _, column in grid) + 1
    report.grid = (rows, columns, pitch_x, pitch_y)
    report.say(f"grid: {columns} columns x {rows} rows of unit positions, pitch {pitch_x:.3f} um x {pitch_y:.3f} um, "
               f"centre ({x0 + (columns - 1) * pitch_x / 2:.3f}, {y0 + (rows - 1) * pitch_y / 2:.3f}) um")
    return grid


def _size_faults(position, unit):
    faults = []
    for role, name, width, length in (("lower", "M7a", unit["mirror_w"], unit["mirror_l"]),
                                      ("upper", "M7b", unit["cascode_w"], unit["cascode_l"])):
        island = getattr(position, role)
        if island is None:
            faults.append(f"no {name}")
            continue
        if (abs(island.width - width) > SIZE_TOLERANCE
                or any(abs(value - length) > SIZE_TOLERANCE for value in island.lengths)):
            faults.append(f"{name} is W {island.width:g} um L {island.length:g} um, not W {width:g} um L {length:g} um")
    return faults


def classify(extraction, position, unit):
    """What POSITION holds: ('dummy',), ('unit', mirror, cascode-gate net), ('input', mirror), or ('fault', text)."""
    faults = _size_faults(position, unit)
    if faults:
        return ("fault", "; ".join(faults))
    lower, upper = position.lower, position.upper
    every = lower.gates | lower.diffusions | upper.gates | upper.diffusions
    if _on(extraction, every, "VSS"):
        return ("dummy",)
    if len(lower.gates) != 1 or len(upper.gates) != 1:
        return ("fault", "fingers of one device on different gate nets")
    gate = _named(extraction, next(iter(lower.gates)))
    if gate not in MIRROR_NETS:
        return ("fault", f"M7a gate on {extraction.net_name(next(iter(lower.gates)))}, not a1 or a2")
    mirror = MIRROR_NETS[gate]
    cascode_gate = next(iter(upper.gates))
    vss = [net for net in lower.diffusions if _on(extraction, [net], "VSS")]
    inner = [net for net in lower.diffusions if net not in vss]
    if len(vss) != 1 or len(inner) != 1:
        return ("fault", f"M7a source and drain on {', '.join(sorted(map(extraction.net_name, lower.diffusions)))}")
    drain = inner[0]
    name = _named(extraction, drain)
    if name in INPUT_NETS:
        if upper.gates | upper.diffusions != {drain}:
            return ("fault", f"input unit's upper device is not shorted on {name}")
        if INPUT_NETS[name] != mirror:
            return ("fault", f"input unit of {mirror} with its drain on {name}")
        return ("input", mirror)
    if drain not in upper.diffusions or len(upper.diffusions) != 2:
        return ("fault", "M7b is not in series with M7a")
    return ("unit", mirror, cascode_gate)


def check_dummies(extraction, grid, unit, report):
    rows, columns = report.grid[:2]
    ring = [(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]
    good = 0
    for row, column in ring:
        position = grid.get((row, column))
        if position is None:
            report.fail("dummy ring", f"row {row} column {column}: no dummy")
            continue
        faults = _size_faults(position, unit)
        if not faults:
            for role, name in (("lower", "M7a"), ("upper", "M7b")):
                island = getattr(position, role)
                for terminal, nets in (("gate", island.gates), ("source and drain", island.diffusions)):
                    if not _on(extraction, nets, "VSS"):
                        faults.append(f"{name} {terminal} on {', '.join(sorted(map(extraction.net_name, nets)))}, "
                                      f"not VSS")
        if faults:
            report.fail("dummy ring", f"row {row} column {column}: {'; '.join(faults)}")
        else:
            good += 1
    report.say(f"dummy ring: {good} of {len(ring)} ring positions hold a dummy of M7a W {unit['mirror_w']:g} um "
               f"L {unit['mirror_l']:g} um and M7b W {unit['cascode_w']:g} um L {unit['cascode_l']:g} um "
               f"with gate, source and drain on VSS")


def _switch_bits(extraction, net):
    bits = set()
    for _, terminals in extraction.devices("NMOS"):
        if net not in (terminals["S"], terminals["D"]):
            continue
        name = _named(extraction, terminals["G"])
        match = re.fullmatch(r"B(\d+)", name or "")
        if match:
            bits.add(int(match.group(1)))
    return bits


def _clean(value):
    """VALUE without the rounding residue of a sum of grid offsets, and never -0."""
    return round(value, 12) + 0.0


def check_groups(extraction, grid, sizing, report):
    unit = sizing["unit_stage"]
    rows, columns = report.grid[:2]
    ring = {(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)}
    by_net = {}
    inputs = {"G1": [], "G2": []}
    for key in sorted(set(grid) - ring):
        position = grid[key]
        kind = classify(extraction, position, unit)
        if kind[0] == "fault":
            report.fail("units", f"row {position.row} column {position.column}: {kind[1]}")
        elif kind[0] == "input":
            inputs[kind[1]].append(position)
        elif kind[0] == "unit":
            by_net.setdefault(kind[2], []).append((kind[1], position))
    missing = [(row, column) for row in range(1, rows - 1) for column in range(1, columns - 1)
               if (row, column) not in grid]
    for row, column in missing:
        report.fail("units", f"row {row} column {column}: no unit")

    # Groups named by the switch on their cascode-gate net and by their units' mirror net
    stages = {group["bit"]: group["stages"] for group in sizing["groups"]}
    found = {}
    for net, members in by_net.items():
        mirrors = {mirror for mirror, _ in members}
        bits = _switch_bits(extraction, net)
        label = f"cascode-gate net {extraction.net_name(net)} of {len(members)} units"
        if len(mirrors) != 1:
            report.fail("units", f"{label} mixes mirrors {', '.join(sorted(mirrors))}")
            continue
        if len(bits) != 1 or next(iter(bits)) not in stages:
            switched = ", ".join(f"B{bit}" for bit in sorted(bits)) or "no B port"
            report.fail("units", f"{label} is switched by {switched}")
            continue
        key = (mirrors.pop(), bits.pop())
        if key in found:
            report.fail(f"{key[0]} B{key[1]}", "has two cascode-gate nets")
            continue
        found[key] = [position for _, position in members]
    for mirror, positions in inputs.items():
        if positions:
            found[(mirror, INPUT)] = positions

    # Centroids in pitches from the centre of the grid
    centre_column, centre_row = (columns - 1) / 2, (rows - 1) / 2
    keys = [group["bit"] for group in sizing["groups"]] + [INPUT]
    expected = dict(stages, **{INPUT: sizing["input_units"]})
    report.say("centroids, in pitches from the centre of the grid:")
    report.say(f"  {'group or pair':22}{'units':>6}{'table':>6}{'dx':>9}{'dy':>9}{'distance':>10}{'limit':>7}")
    for mirror in ("G1", "G2"):
        for key in keys:
            positions = found.get((mirror, key), [])
            group = Group(mirror, key, positions, expected[key])
            name = group.name
            if not positions:
                report.say(f"  {name:22}{0:6d}{expected[key]:6d}   no units")
                report.fail(name, f"has no units, not {expected[key]}")
                continue
            group.dx = _clean(sum(position.column for position in positions) / len(positions) - centre_column)
            group.dy = _clean(sum(position.row for position in positions) / len(positions) - centre_row)
            report.groups[(mirror, key)] = group
            report.say(f"  {name:22}{len(positions):6d}{expected[key]:6d}{group.dx:9.4f}{group.dy:9.4f}"
                       f"{group.distance:10.4f}{group.limit:7.2f}")
            if len(positions) != expected[key]:
                report.fail(name, f"has {len(positions)} units, not {expected[key]}")
            if group.distance > group.limit + 1e-9:
                report.fail(name, f"centroid {group.distance:.4f} pitch from the centre, over {group.limit:g}",
                            group.distance - group.limit)
    for key in keys:
        pair = [report.groups.get((mirror, key)) for mirror in ("G1", "G2")]
        if None in pair:
            continue
        dx, dy = _clean((pair[0].dx + pair[1].dx) / 2), _clean((pair[0].dy + pair[1].dy) / 2)
        joint = math.hypot(dx, dy)
        report.pairs[key] = (dx, dy, joint)
        name = f"G1 and G2 {_key_name(key)}"
        report.say(f"  {name:34}{dx:9.4f}{dy:9.4f}{joint:10.4f}{JOINT_LIMIT:7.2f}")
        if joint > JOINT_LIMIT + 1e-9:
            report.fail(name, f"joint centroid {joint:.4f} pitch from the centre, over {JOINT_LIMIT:g}",
                        joint - JOINT_LIMIT)


def check(kit, gds, sizing):
    """Check the mirror array in the GDS at path GDS against SIZING; returns a Report."""
    kit.need("layers")
    layout, top = read_layout(gds)
    try:
        extraction = Extraction(kit, layout, top)
    except RuntimeError as error:
        raise PaltrimError(f"{gds}: the extraction of '{TOP}' failed ({error})") from None
    report = Report()
    report.say(f"mirror array structure check of {gds} (kit {kit.name})")
    check_ports(extraction, sizing["groups"], report)
    lowers, uppers = find_islands(extraction, sizing["unit_stage"])
    check_ring(extraction, lowers + uppers, report)
    grid = build_grid(pair_units(lowers, uppers), report) if lowers or uppers else None
    if grid is None:
        if not lowers and not uppers:
            report.fail("grid", "there is no unit device")
        return report
    check_dummies(extraction, grid, sizing["unit_stage"], report)
    check_groups(extraction, grid, sizing, report)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Check the structure of the mirror array's GDS.")
    parser.add_argument("gds", help="GDS file whose top cell is mirror_array")
    parser.add_argument("--kit", required=True, help="kit name, such as sky130")
    parser.add_argument("--sizing", help="sizing file (default build/KIT/sizing.json)")
    options = parser.parse_args(argv)
    try:
        kit = load_kit(options.kit)
        kit.need("layers")
        sizing = load_sizing(Path(options.sizing or f"build/{kit.name}/sizing.json"), kit)
        report = check(kit, options.gds, sizing)
    except PaltrimError as error:
        return refused(error, PROGRAM)
    print(report.text())
    return report.status


if __name__ == "__main__":
    sys.exit(main())
