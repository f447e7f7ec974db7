# Mirror array of the two programmable mirrors

from dataclasses import dataclass, field

import gdstk

from ..errors import RuleError
from .geometry import Box, Painter, terminal_boxes, terminals
from .placement import DUMMY, INPUT, choose
from .primitives import guard_ring, mosfet, tap
from .unit_stage import library_of, unit_stage

NAME = "mirror_array"

# Routing: met2 runs vertically, met3 horizontally and met4 vertically
TRACK = 0.3
TRACK_PITCH = 0.46
FIRST_SLOT = 0.775
LINE = 0.4
LINE_PITCH = 0.7
STUB = 0.34
PAD = 0.32
LANDING2 = 0.38
LANDING3 = 0.5

# Guard ring around the units and their dummy ring
RING_GAP = 0.8
RING_WIDTH = 0.5

# Periphery rows: small devices on a fixed pitch, with their drain tapped beside the diffusion
DEVICE_PITCH = 2.0
DRAIN_JOG = 1.05
WELL_GAP = 1.0
GROUP_GAP = 1.0
TIE_HEIGHT = 0.5


@dataclass
class Net:
    """A net of the top cell: its met3 line at a height, and the x of everything that lands on it."""
    name: str
    y: float = 0.0
    xs: list = field(default_factory=list)


def _cut(painter, layer, x, y, size):
    _square(painter, layer, x, y, size)


def _square(painter, layer, x, y, size):
    """A square centred on the grid point nearest (X, Y), so that a cut keeps its exact size."""
    x, y = painter.snap(x), painter.snap(y)
    return painter.rect(layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def _via1(painter, kit, x, y):
    _square(painter, "met1", x, y, PAD)
    _cut(painter, "via", x, y, kit.rule("via_size"))


def _via2(painter, kit, x, y):
    _cut(painter, "via2", x, y, kit.rule("via2_size"))


def _via3(painter, kit, x, y):
    _cut(painter, "via3", x, y, kit.rule("via3_size"))


def _stack_to_met4(painter, kit, x, y):
    """met1 pad up to met4 at one point."""
    _via1(painter, kit, x, y)
    _square(painter, "met2", x, y, LANDING2)
    _via2(painter, kit, x, y)
    _square(painter, "met3", x, y, LANDING3)
    _via3(painter, kit, x, y)


def _vertical(painter, layer, x, y0, y1, width):
    """A vertical wire whose ends reach 0.2 um past the end points, enough to enclose any via there."""
    low, high = min(y0, y1), max(y0, y1)
    x = painter.snap(x)
    return painter.rect(layer, Box(x - width / 2, low - 0.2, x + width / 2, high + 0.2))


def _horizontal(painter, layer, y, x0, x1, width):
    low, high = min(x0, x1), max(x0, x1)
    y = painter.snap(y)
    return painter.rect(layer, Box(low - 0.2, y - width / 2, high + 0.2, y + width / 2))


# Unit cells


def _unit_cells(kit, unit):
    """The array's unit, its input-unit copy and its dummy, each a cell of the same geometry.

    The input unit ties the upper device's gate, source and drain together on the mirror input, so
    that it is a shorted device there, as the dummy ties every terminal of both devices to VSS.
    """
    library = unit_stage(kit, unit, name="array_unit", pins=False)
    base = next(cell for cell in library.cells if cell.name == "array_unit")
    marks = terminals(base)
    boundary = next(box for name, _, box in marks if name == "VSS")
    strap = terminal_boxes(marks, "STRAP")[0]
    pitch_x, pitch_y = boundary.width, strap.height
    out = terminal_boxes(marks, "OUT")[0]
    gate = terminal_boxes(marks, "GATE")[0]
    casc = terminal_boxes(marks, "CASC")[0]
    sources = terminal_boxes(marks, "CASCODE_SOURCE")

    def variant(name, ties):
        painter = Painter(kit, name)
        painter.place(base)
        for box in ties:
            painter.rect("met1", box)
        painter.rect("boundary", Box(0, 0, pitch_x, pitch_y))
        return painter.cell

    # Upper sources up to the output bus, and the upper gate across to the nearer source
    shorted = [Box(box.x0, box.y1 - 0.01, box.x1, out.y0 + 0.01) for box in sources]
    nearest = max(sources, key=lambda box: box.x1)
    input_unit = variant("array_input", shorted + [Box(nearest.x1 - 0.01, casc.y0, casc.x0 + 0.01, casc.y1)])

    # The dummy's upper gate goes to the VSS strap instead
    casc_tie = Box(casc.x1 - 0.01, casc.y0, strap.x0 + 0.01, casc.y1)

    # Gate down to the bottom rail and the output bus across to the VSS strap
    gate_tie = Box(gate.x0, boundary.y1 - 0.01, gate.x1, gate.y0 + 0.01)
    out_tie = Box(out.x1 - 0.01, out.y0, strap.x0 + 0.01, out.y1)
    dummy = variant("array_dummy", shorted + [casc_tie, gate_tie, out_tie])

    geometry = {"pitch_x": pitch_x, "pitch_y": pitch_y, "gate": gate, "casc": casc, "out": out}
    return {"unit": base, INPUT: input_unit, DUMMY: dummy}, geometry


# Column tracks


def _slots(pitch_x, casc):
    """Track centres inside a column, clear of the gate track and of the cascode-gate landing."""
    limit = casc.center[0] - LANDING2 / 2 - 0.14 - TRACK / 2
    slots = []
    x = FIRST_SLOT
    while x <= limit + 1e-9:
        slots.append(round(x, 3))
        x += TRACK_PITCH
    return slots


@dataclass
class Track:
    net: str
    x: float
    y0: float
    y1: float
    upward: bool
    vias: list = field(default_factory=list)


def _column_tracks(placement, geometry, origin_x, origin_y, slots):
    """The met2 tracks of every active column, with the rows where each lands on its units."""
    pitch_x, pitch_y = geometry["pitch_x"], geometry["pitch_y"]
    gate, casc, out = geometry["gate"], geometry["casc"], geometry["out"]
    tracks = []
    straps = []
    for column in range(placement.columns):
        x_cell = origin_x + (column + 1) * pitch_x
        labels = [(row, placement.label(row, column)) for row in range(placement.rows)]
        members = [(row, label) for row, label in labels if label != DUMMY]
        if not members:
            continue
        mirror = members[0][1][0]
        if any(label[0] != mirror for _, label in members):
            raise RuleError(f"column {column} of the mirror array holds units of both mirrors, which one gate track "
                            f"would join")
        side = mirror[1]
        upward = mirror == "G1"

        # Mirror gate on the gate pads, down for G1 and up for G2
        gate_x = x_cell + gate.center[0]
        vias = [origin_y + (row + 1) * pitch_y + gate.center[1] for row, _ in members]
        tracks.append(Track(f"a{side}", gate_x, min(vias), max(vias), not upward, [(gate_x, y) for y in vias]))

        # Cascode gate and output of each group, and the input units' drain
        keys = sorted({label[1] for _, label in members}, key=lambda key: (key == INPUT, str(key)))
        needed = sum(1 if key == INPUT else 2 for key in keys)
        if needed > len(slots):
            raise RuleError(f"column {column} of the mirror array needs {needed} tracks and has room for {len(slots)}")
        free = iter(slots)
        for key in keys:
            rows = [row for row, label in members if label[1] == key]
            y_out = [origin_y + (row + 1) * pitch_y + out.center[1] for row in rows]
            if key == INPUT:
                x = x_cell + next(free)
                tracks.append(Track(f"d{side}", x, min(y_out), max(y_out), not upward, [(x, y) for y in y_out]))
                continue
            x_cg = x_cell + next(free)
            x_og = x_cell + next(free)
            y_casc = [origin_y + (row + 1) * pitch_y + casc.center[1] for row in rows]
            tracks.append(Track(f"cg{side}_{key}", x_cg, min(y_casc), max(y_casc), upward))
            tracks.append(Track(f"og{side}_{key}", x_og, min(y_out), max(y_out), upward, [(x_og, y) for y in y_out]))
            for y in y_casc:
                straps.append((x_cg, x_cell + casc.center[0], y))
    return tracks, straps


# Periphery devices


@dataclass
class Device:
    kind: str
    role: str
    gate: str
    source: str
    drain: str
    fingers: int = 1
    down: tuple = ()


def _group_devices(side, bit):
    """The devices that switch one group of one mirror, left to right along the periphery row."""
    cg, og, tg = f"cg{side}_{bit}", f"og{side}_{bit}", f"tg{side}_{bit}"
    output = "OUTP" if side == "1" else "OUTN"
    nmos = [Device("nmos", "switch", f"B{bit}", "vcasc", cg, down=("D",)),
            Device("nmos", "discharge", f"B{bit}_n", "VSS", cg, down=("D",)),
            Device("nmos", "discharge", f"B{bit}_n", "VSS", tg)]
    pmos = [Device("pmos", "top_switch", f"B{bit}_n", "vcasc_top", tg),
            Device("pmos", "pull_up", f"B{bit}", "VDD", og, down=("D",))]
    cascode = Device("nmos", f"top_cascode_{bit}", tg, og, output, down=("S",))
    return nmos, pmos, cascode


@dataclass
class Row:
    """Stubs of a periphery row: met2 up to the rail band and met4 down to the channel."""
    up: list = field(default_factory=list)
    down: list = field(default_factory=list)
    width: float = 0.0
    top: float = 0.0


def _cached(cache, name, build):
    if name not in cache:
        cache[name] = build(name)
    return cache[name]


def _small(painter, kit, sizing, device, x, base, row, cache):
    """A one-finger device at X with its diffusion's bottom at BASE, its gate pad on the left."""
    size = sizing["devices"][device.role]
    cell = _cached(cache, f"{NAME}_{device.kind}_{device.role}",
                   lambda name: mosfet(kit, device.kind, size["w"], size["l"], 1, gate_side="top",
                                       gate_end="left", name=name))
    placed = painter.place(cell, x, base)
    gate = terminal_boxes(placed, "G")[0]
    source = terminal_boxes(placed, "S")[0]
    drain = terminal_boxes(placed, "D")[0]
    pad_y = (source.y0 + source.y1) / 2
    points = {"G": (gate.center[0], gate.center[1]), "S": (source.center[0], pad_y),
              "D": (x + DRAIN_JOG, pad_y)}

    # Drain jogged beside the diffusion, so that its stub clears the source's
    painter.rect("met1", Box(drain.x0, pad_y - 0.12, x + DRAIN_JOG, pad_y + 0.12))
    nets = {"G": device.gate, "S": device.source, "D": device.drain}
    for terminal, (px, py) in points.items():
        if terminal in device.down:
            _stack_to_met4(painter, kit, px, py)
            row.down.append((nets[terminal], px, py))
        else:
            if terminal != "G":
                _via1(painter, kit, px, py)
            else:
                _cut(painter, "via", px, py, kit.rule("via_size"))
            row.up.append((nets[terminal], px, py))
    (_, _), (_, y1) = cell.bounding_box()
    row.top = max(row.top, base + y1)
    return cell


def _cascode(painter, kit, sizing, device, x, base, row, cache):
    """The group's second cascode in fingers of its part width, its sources joined below and drains above."""
    size = sizing["devices"][device.role]
    fingers = size["parts"]
    cell = _cached(cache, f"{NAME}_{device.role}",
                   lambda name: mosfet(kit, "nmos", size["part_w"] * fingers, size["l"], fingers, gate_side="top",
                                       gate_end="left", name=name))
    placed = painter.place(cell, x, base)
    gate = terminal_boxes(placed, "G")[0]
    sources = sorted(terminal_boxes(placed, "S"), key=lambda box: box.x0)
    drains = sorted(terminal_boxes(placed, "D"), key=lambda box: box.x0)
    (_, _), (_, y1) = cell.bounding_box()
    top = base + y1

    # Sources down to a bar under the diffusion, drains up over the gate bar to a bar above
    low = Box(sources[0].x0, base - 0.5, sources[-1].x1, base - 0.5 + PAD)
    painter.rect("met1", low)
    for box in sources:
        painter.rect("met1", Box(box.x0, low.y0, box.x1, box.y1))
    high = Box(drains[0].x0, top + 0.2, drains[-1].x1 + 0.4, top + 0.2 + PAD)
    painter.rect("met1", high)
    for box in drains:
        painter.rect("met1", Box(box.x0, box.y0, box.x1, high.y1))

    # Stubs: gate up to tg, drains up to the output rail, sources down to the output track's line
    gate_x, gate_y = gate.center
    _cut(painter, "via", gate_x, gate_y, kit.rule("via_size"))
    row.up.append((device.gate, gate_x, gate_y))
    drain_x = high.x1 - PAD / 2
    _via1(painter, kit, drain_x, high.center[1])
    row.up.append((device.drain, drain_x, high.center[1]))
    source_x = low.x0 + PAD / 2
    _stack_to_met4(painter, kit, source_x, low.center[1])
    row.down.append((device.source, source_x, low.center[1]))
    row.top = max(row.top, high.y1)
    return max(high.x1, x + cell.bounding_box()[1][0]) - x


def _well(painter, kit, x0, x1, base, height, row, cache):
    """n-well over a run of PMOS devices, with an n-tap strip on VDD above them."""
    enclosure = kit.rule("nwell_pdiff_enclosure")
    strip_y = base + height + 1.2
    width = kit.snap(x1 - x0 - 0.6)
    strip = _cached(cache, f"{NAME}_ntap_{round(width * 1000)}", lambda name: tap(kit, "ntap", width, TIE_HEIGHT, name=name))
    painter.place(strip, x0 + 0.3, strip_y)
    top = painter.rect("nwell", Box(x0, base - enclosure - 0.3, x1, strip_y + TIE_HEIGHT + enclosure + 0.1)).y1
    row.top = max(row.top, top)
    tie_x = x1 - 0.6
    _cut(painter, "via", tie_x, strip_y + TIE_HEIGHT / 2, kit.rule("via_size"))
    row.up.append(("VDD", tie_x, strip_y + TIE_HEIGHT / 2))


def _periphery(kit, sizing, side, inverters, cache):
    """One mirror's group devices in a row, with their stubs. Returns the cell's painter and its row.

    The row's diffusions start at y = 0. Rails come later, above the row; met4 stubs reach down
    to the channel under the row, whose lines the top cell draws.
    """
    painter = Painter(kit, f"{NAME}_periphery_{side}")
    row = Row()
    base = TIE_HEIGHT + 1.0
    x = 1.0

    # Substrate tie along the row, on VSS through its own stub at the left end
    runs = []
    for bit in range(len(sizing["groups"])):
        nmos, pmos, cascode = _group_devices(side, bit)
        for device in nmos:
            _small(painter, kit, sizing, device, x + 0.6, base, row, cache)
            x += DEVICE_PITCH
        well_x0 = x + WELL_GAP - 0.5
        x = well_x0 + 0.9
        for device in pmos:
            _small(painter, kit, sizing, device, x, base, row, cache)
            x += DEVICE_PITCH
        well_x1 = x + 0.4
        runs.append((well_x0, well_x1))
        x = well_x1 + WELL_GAP + 0.6
        x += _cascode(painter, kit, sizing, cascode, x, base, row, cache) + GROUP_GAP
    if inverters:
        for bit in range(len(sizing["groups"])):
            _small(painter, kit, sizing, Device("nmos", "inverter_n", f"B{bit}", "VSS", f"B{bit}_n"), x + 0.6, base, row,
                   cache)
            x += DEVICE_PITCH
        well_x0 = x + WELL_GAP - 0.5
        x = well_x0 + 0.9
        for bit in range(len(sizing["groups"])):
            _small(painter, kit, sizing, Device("pmos", "inverter_p", f"B{bit}", "VDD", f"B{bit}_n"), x, base, row,
                   cache)
            x += DEVICE_PITCH
        well_x1 = x + 0.4
        runs.append((well_x0, well_x1))
        x = well_x1 + WELL_GAP
    row.width = x
    for x0, x1 in runs:
        _well(painter, kit, x0, x1, base, 0.42, row, cache)

    # p-tap under the NMOS devices, broken under each well
    edges = [0.0] + [edge for x0, x1 in runs for edge in (x0 - 0.6, x1 + 0.6)] + [row.width]
    for x0, x1 in zip(edges[::2], edges[1::2]):
        width = kit.snap(x1 - x0)
        if width > 1.0:
            strip = _cached(cache, f"{NAME}_ptap_{round(width * 1000)}",
                            lambda name, width=width: tap(kit, "ptap", width, TIE_HEIGHT, name=name))
            painter.place(strip, x0, 0.0)
    _cut(painter, "via", 0.45, TIE_HEIGHT / 2, kit.rule("via_size"))
    row.up.append(("VSS", 0.45, TIE_HEIGHT / 2))
    row.top += 0.6
    return painter, row


# Assembly


def _channel_order(side, groups):
    """Lines of the channel next to the periphery of mirror SIDE, from the array outwards."""
    other = "2" if side == "1" else "1"
    names = [f"a{other}", f"d{other}"]
    for group in groups:
        names += [f"cg{side}_{group['bit']}", f"og{side}_{group['bit']}"]
    return names


def _rail_order(side, groups):
    """Lines of the rail band of mirror SIDE, from the row outwards. tg holds every group's own segment."""
    output = "OUTP" if side == "1" else "OUTN"
    return (["tg", output, "vcasc", "vcasc_top", "VSS", "VDD"] + [f"B{group['bit']}" for group in groups]
            + [f"B{group['bit']}_n" for group in groups])


SHARED_RAILS = ("vcasc", "vcasc_top", "VSS", "VDD")


def mirror_array(kit, sizing, placement=None, name=NAME):
    """The mirror array cell as a gdstk library whose top cell is NAME, with its placement.

    Units, input units and their dummy ring sit inside a closed substrate guard ring. Mirror G1's
    group devices form a row above the ring and G2's a row below it, each with a channel of met3
    lines between the row and the ring and a band of met3 rails on the row's far side.
    """
    groups = sizing["groups"]
    cells, geometry = _unit_cells(kit, sizing["unit_stage"])
    pitch_x, pitch_y = geometry["pitch_x"], geometry["pitch_y"]
    if placement is None:
        placement = choose(groups, sizing["input_units"], pitch_x, pitch_y)
    painter = Painter(kit, name)
    rows, columns = placement.rows, placement.columns
    width, height = (columns + 2) * pitch_x, (rows + 2) * pitch_y

    # Units, input units and dummies, with a dummy in every ring position
    for row in range(rows + 2):
        for column in range(columns + 2):
            inside = 0 < row <= rows and 0 < column <= columns
            label = placement.label(row - 1, column - 1) if inside else DUMMY
            kind = DUMMY if label == DUMMY else INPUT if label[1] == INPUT else "unit"
            painter.place(cells[kind], column * pitch_x, row * pitch_y)

    # Guard ring, with every VSS rail of the units carried out to it
    painter.place(guard_ring(kit, "ptap", width + 2 * RING_GAP, height + 2 * RING_GAP, RING_WIDTH,
                             name=f"{name}_guard_ring"), -RING_GAP, -RING_GAP)
    rail = 0.24
    for row in range(rows + 3):
        y = row * pitch_y
        painter.rect("met1", Box(-RING_GAP - 0.05, y - rail, 0.01, y + rail))
        painter.rect("met1", Box(width - 0.01, y - rail, width + RING_GAP + 0.05, y + rail))
    ring_top = height + RING_GAP + RING_WIDTH
    ring_bottom = -RING_GAP - RING_WIDTH

    # Column tracks and the cascode-gate straps of every unit
    slots = _slots(pitch_x, geometry["casc"])
    tracks, straps = _column_tracks(placement, geometry, 0.0, 0.0, slots)
    for x_track, x_pad, y in straps:
        _via1(painter, kit, x_pad, y)
        _square(painter, "met2", x_pad, y, LANDING2)
        _via2(painter, kit, x_pad, y)
        _horizontal(painter, "met3", y, x_track, x_pad, LINE)
        _via2(painter, kit, x_track, y)
    for track in tracks:
        for x, y in track.vias:
            _cut(painter, "via", x, y, kit.rule("via_size"))

    # Periphery rows of both mirrors
    cache = {}
    top_row, top_info = _periphery(kit, sizing, "1", True, cache)
    bottom_row, bottom_info = _periphery(kit, sizing, "2", False, cache)
    row_width = max(top_info.width, bottom_info.width)
    row_x = min(0.0, (width - row_width) / 2)
    side_names = list(SHARED_RAILS) + [f"B{group['bit']}" for group in groups] + [f"B{group['bit']}_n" for group in groups]
    side_x0 = min(row_x, ring_bottom) - 1.5 - len(side_names) * LINE_PITCH

    # Channels, rows and rail bands, G1 above the array and G2 below it
    lines = {}
    rails = {}
    ends = {}
    for side, row_painter, info, sign, edge in (("1", top_row, top_info, 1, ring_top),
                                                ("2", bottom_row, bottom_info, -1, ring_bottom)):
        order = _channel_order(side, groups)
        start = edge + sign * 1.0
        for level, net in enumerate(order):
            lines[net] = Net(net, start + sign * (level + 0.5) * LINE_PITCH)
        row_y = start + sign * (len(order) * LINE_PITCH + 0.5)
        painter.cell.add(gdstk.Reference(row_painter.cell, (kit.snap(row_x), kit.snap(row_y)), x_reflection=sign < 0))
        band = row_y + sign * (info.top + 0.8)
        for level, net in enumerate(_rail_order(side, groups)):
            rails[(side, net)] = Net(net, band + sign * (level + 0.5) * LINE_PITCH)
        ends[side] = band + sign * (len(_rail_order(side, groups)) * LINE_PITCH)

        # Stubs up to the rails on met2, down to the channel on met4
        for net, x, y in info.up:
            x, y = row_x + x, row_y + sign * y
            rail_key = (side, "tg") if net.startswith("tg") else (side, net)
            target = rails[rail_key]
            target.xs.append((net, x))
            _vertical(painter, "met2", x, y, target.y, TRACK)
            _via2(painter, kit, x, target.y)
        for net, x, y in info.down:
            x, y = row_x + x, row_y + sign * y
            target = lines[net]
            target.xs.append(x)
            _vertical(painter, "met4", x, y, target.y, STUB)
            _via3(painter, kit, x, target.y)

    # Column tracks up or down to their channel lines
    for track in tracks:
        target = lines[track.net]
        target.xs.append(track.x)
        end = target.y
        _vertical(painter, "met2", track.x, track.y0 if track.upward else track.y1, end, TRACK)
        _via2(painter, kit, track.x, end)

    # Channel lines, the G1 and G2 lines of each pair drawn to one length
    spans = {net: (min(line.xs), max(line.xs)) for net, line in lines.items() if line.xs}
    missing = [net for net, line in lines.items() if not line.xs]
    if missing:
        raise RuleError(f"mirror array: nothing lands on channel line {', '.join(missing)}")
    for net, line in lines.items():
        twin = _twin(net)
        low, high = spans[net]
        length = max(high - low, spans[twin][1] - spans[twin][0]) if twin in spans else high - low
        _horizontal(painter, "met3", line.y, low, low + length, LINE)

    # Rails: shared ones reach the side lines, each group's tg rail covers its own stubs only
    for (side, key), rail in rails.items():
        if key == "tg":
            by_net = {}
            for net, x in rail.xs:
                by_net.setdefault(net, []).append(x)
            for net, xs in by_net.items():
                _horizontal(painter, "met3", rail.y, min(xs), max(xs), LINE)
            continue
        xs = [x for _, x in rail.xs]
        if not xs:
            raise RuleError(f"mirror array: nothing lands on rail {key} of G{side}")
        low = side_x0 if key in side_names else min(xs)
        _horizontal(painter, "met3", rail.y, low, max(xs), LINE)

    # Side lines join the rails of both bands
    for index, net in enumerate(side_names):
        x = side_x0 + (index + 0.5) * LINE_PITCH
        top, bottom = rails[("1", net)].y, rails[("2", net)].y
        _vertical(painter, "met2", x, bottom, top, TRACK)
        _via2(painter, kit, x, top)
        _via2(painter, kit, x, bottom)
        if net == "VSS":
            # Guard ring to the VSS side line in met1
            y = height / 2
            painter.rect("met1", Box(x - PAD / 2, y - 0.2, -RING_GAP - RING_WIDTH + 0.05, y + 0.2))
            _via1(painter, kit, x, y)

    # Ports on met3
    def pin(net, y, x):
        painter.pin(net, "met3", Box(x - 0.2, y - LINE / 2, x + 0.2, y + LINE / 2))

    for net in ("a1", "d1", "a2", "d2"):
        line = lines[net]
        low, high = spans[net]
        pin(net, line.y, low if net.endswith("1") else high)
    for side, output in (("1", "OUTP"), ("2", "OUTN")):
        rail = rails[(side, output)]
        pin(output, rail.y, max(x for _, x in rail.xs))
    for net in side_names:
        if net.endswith("_n"):
            continue
        pin(net, rails[("1", net)].y, side_x0 + 0.3)

    # Boundary
    (x0, y0), (x1, y1) = painter.cell.bounding_box()
    painter.rect("boundary", Box(x0, y0, x1, y1))
    return library_of(painter.cell), placement


def _twin(net):
    """The same net of the other mirror."""
    for first, second in (("1", "2"), ("2", "1")):
        if net[-1] == first and net[:-1] in ("a", "d"):
            return net[:-1] + second
        if "_" in net and net[-3] == first and net[:-3] in ("cg", "og"):
            return net[:-3] + second + net[-2:]
    return None
