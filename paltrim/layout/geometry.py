# Drawing helpers on the kit's layer table

import math
from dataclasses import dataclass

import gdstk

from ..errors import RuleError


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


class Painter:
    """A gdstk cell drawn on named kit layers, with terminals kept as cell properties."""

    def __init__(self, kit, name):
        self.kit = kit
        self.cell = gdstk.Cell(name)

    def snap(self, value):
        return self.kit.snap(value)

    def rect(self, layer, box):
        number, datatype = self.kit.layer(layer)
        box = Box(*(self.snap(value) for value in (box.x0, box.y0, box.x1, box.y1)))
        if box.width <= 0 or box.height <= 0:
            raise RuleError(f"{self.cell.name}: empty {layer} rectangle {box}")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                      layer=number, datatype=datatype))
        return box

    def terminal(self, name, layer, box):
        self.cell.set_property("terminal", [name, layer, box.x0, box.y0, box.x1, box.y1])

    def pin(self, name, layer, box):
        """Label a port on metal with a pin box, in this cell."""
        self.rect(f"{layer}_pin", box)
        self.terminal(name, layer, box)
        number, datatype = self.kit.layer(f"{layer}_label")
        x, y = box.center
        self.cell.add(gdstk.Label(name, (self.snap(x), self.snap(y)),
                                  layer=number, texttype=datatype))

    def place(self, child, dx=0.0, dy=0.0):
        self.cell.add(gdstk.Reference(child, (self.snap(dx), self.snap(dy))))
        return [(name, layer, box.moved(self.snap(dx), self.snap(dy)))
                for name, layer, box in terminals(child)]


def terminals(cell):
    """The terminal boxes that a primitive left on its cell, as (name, layer, Box)."""
    found = []
    for entry in cell.properties:
        if entry[0] == "terminal":
            name, layer, x0, y0, x1, y1 = entry[1:]
            name = name.decode() if isinstance(name, bytes) else name
            layer = layer.decode() if isinstance(layer, bytes) else layer
            found.append((name, layer, Box(x0, y0, x1, y1)))
    return found


def terminal_boxes(items, name):
    return [box for item_name, _, box in items if item_name == name]


def cut_positions(start, stop, size, space, enclosure, grid):
    """Left edges of the most cuts of SIZE that fit in [start, stop] with ENCLOSURE at both ends."""
    room = stop - start - 2 * enclosure
    count = math.floor((room + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    # keep the leftover on the grid so that neither end loses enclosure
    half = math.floor((room - span) / 2 / grid + 1e-9) * grid
    first = start + enclosure + half
    return [round(first + index * (size + space), 6) for index in range(count)]


def fits_or_refuse(kit, name, value, rule, what):
    minimum = kit.rule(rule)
    if value < minimum - 1e-9:
        raise RuleError(f"{what}: {name} = {value:g} um is below the minimum of "
                        f"{minimum:g} um ({kit.rules[rule].source})")
