# Sampler of the layout primitives

from .geometry import Box, Painter, terminal_boxes
from .primitives import guard_ring, mosfet, via_stack
from .unit_stage import library_of

PORTS = ("PS", "PD", "PG", "PB", "NS", "ND", "NG", "NB")

SIZES = {"pmos": (1.0, 0.5, 1), "nmos": (1.0, 0.15, 1)}


def sampler(kit, name="primitives"):
    """A pfet in an ntap ring and an nfet in a ptap ring, the nfet's drain lifted to met3.

    Every primitive appears once, so that drc, lvs and pex prove them before the OTA uses them.
    """
    painter = Painter(kit, name)
    margin = 0.8
    ring = 0.34
    x = 0.0
    for kind, prefix, tie in (("pmos", "P", "ntap"), ("nmos", "N", "ptap")):
        w, l, fingers = SIZES[kind]
        device = mosfet(kit, kind, w, l, fingers, name=f"{name}_{kind}")
        (x0, y0), (x1, y1) = device.bounding_box()
        stack_width = 0.6 if kind == "nmos" else 0.0
        room = stack_width + margin if stack_width else 0.0
        opening = Box(0, 0, x1 - x0 + 2 * margin + room, y1 - y0 + 2 * margin)
        placed = painter.place(device, x - x0 + margin, -y0 + margin)
        loop = painter.place(guard_ring(kit, tie, opening.width, opening.height, ring,
                                        name=f"{name}_{tie}_ring"), x, 0)
        for terminal in ("S", "G"):
            painter.pin(f"{prefix}{terminal}", "met1", terminal_boxes(placed, terminal)[0])
        painter.pin(f"{prefix}B", "met1", terminal_boxes(loop, "B")[0])
        drain = terminal_boxes(placed, "D")[0]
        if stack_width:
            # Drain strapped in met1 to a via stack, labelled on met3
            middle = (drain.y0 + drain.y1) / 2
            stack = painter.place(via_stack(kit, "li1", "met3", stack_width, stack_width,
                                            name=f"{name}_stack"),
                                  drain.x1 + margin, middle - stack_width / 2)
            top = terminal_boxes(stack, "met3")[0]
            painter.rect("met1", Box(drain.x0, middle - 0.15, top.x0 + stack_width / 2, middle + 0.15))
            painter.pin(f"{prefix}D", "met3", top)
        else:
            painter.pin(f"{prefix}D", "met1", drain)
        x += opening.width + 2 * ring + 2.0
    return library_of(painter.cell)
