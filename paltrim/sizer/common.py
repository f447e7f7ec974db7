# Lookups and records shared by the parts of the sizer

import math

from ..errors import PaltrimError

FORMAT = 4
GROUPS = (1, 2, 4, 8, 16)
CODES = (1, 16, 31)
POINTS = ("low", "nominal", "high")
BUDGET_CORNERS = ("ss_cold", "ff_hot")
NOMINAL_CORNER = "tt"


class BudgetError(PaltrimError):
    """A part of the OTA that cannot be sized, naming the term or device that limits it."""

    def __init__(self, message, term, detail=None):
        super().__init__(message)
        self.term = term
        # The inner refusal without the target and the span, where MESSAGE adds them
        self.detail = message if detail is None else detail


def solve(function, low, high, device, tolerance=1e-7, quantity="solution"):
    """The root of a rising or falling FUNCTION between LOW and HIGH by bisection, for the device of role DEVICE."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise BudgetError(f"term '{device}': no {quantity} between {low:.4g} and {high:.4g}", device)
    while high - low > tolerance * max(1.0, abs(low), abs(high)):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


class Circuit:
    """The drawn devices and the table lookups at their bias."""

    def __init__(self, kit, tables):
        self.kit, self.tables = kit, tables
        self.vdd = kit.supply
        axes = tables.axes
        self.width_range = (float(axes["width"][0]), float(axes["width"][-1]))
        self.length_range = (float(axes["length"][0]), float(axes["length"][-1]))
        self.vgs_top = float(axes["vgs"][-1])
        self.devices = {}

    # A device wider than the table is taken as equal parallel devices
    def fold(self, width):
        parts = max(1, math.ceil(width / self.width_range[1] - 1e-9))
        return width / parts, parts

    def clip(self, vds, vsb):
        """VDS and VSB on the table's grid. The far ends of a bisection reach past the grid, where
        the edge value stands in, so a solution that sits on the edge must be read with care."""
        axes = self.tables.axes
        return (min(max(vds, float(axes["vds"][0])), float(axes["vds"][-1])),
                min(max(vsb, 0.0), float(axes["vsb"][-1])))

    def vgs(self, device, corner, current, width, length, vds, vsb, parts=None):
        """Gate voltage at CURRENT; a device of PARTS equal parallel parts, where given, is looked up by its part."""
        vds, vsb = self.clip(vds, vsb)
        width, parts = self.fold(width) if parts is None else (width / parts, parts)
        return self.tables.vgs_for_current(device, corner, current / parts, length, width, vds, vsb)

    def value(self, device, quantity, corner, width, length, vgs, vds, vsb, parts=None):
        vds, vsb = self.clip(vds, vsb)
        width, parts = self.fold(width) if parts is None else (width / parts, parts)
        scale = parts if quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd") else 1
        return scale * self.tables.value(device, quantity, corner, length, width, vgs, vds, vsb)

    def saturation(self, device, corner, width, length, vgs, vds, vsb):
        """The drain voltage that a device needs to stay saturated, estimated as 2 / (gm/ID)."""
        return 2.0 * self.value(device, "id", corner, width, length, vgs, vds, vsb) / self.value(
            device, "gm", corner, width, length, vgs, vds, vsb)

    def add(self, role, device, width, length, fingers=1, parts=None):
        """Record a device; one wider than the table is drawn as equal parallel instances, PARTS of them where given."""
        part, parts = self.fold(width) if parts is None else (width / parts, parts)
        if part < self.width_range[0] * (1 - 1e-6) or length < self.length_range[0] * (1 - 1e-6):
            raise BudgetError(f"term '{role}': {part:.3g}/{length:.3g} um is below the kit's least device of "
                              f"{self.width_range[0]:g}/{self.length_range[0]:g} um", role)
        self.devices[role] = {"type": device, "w": round(width, 3), "l": round(length, 3), "fingers": fingers,
                              "parts": parts, "part_w": round(part, 3)}
        return self.devices[role]

    def diode_gate(self, device, corner, current):
        """Gate-source voltage of a diode-connected DEVICE (a role's entry) at CURRENT."""
        vgs = 0.6 * self.vdd
        for _ in range(5):
            vgs = self.vgs(device["type"], corner, current, device["w"], device["l"], vgs, 0.0)
        return vgs

    def width_for(self, role, device, current, corner, length, vgs, vds, low, high):
        """The width of ROLE that carries CURRENT at VGS and VDS, solved on the tables between LOW and HIGH."""
        def error(log_width):
            return math.log(self.value(device, "id", corner, math.exp(log_width), length, vgs, vds, 0.0)) - math.log(current)

        try:
            return math.exp(solve(error, math.log(low), math.log(high), role, quantity="width"))
        except BudgetError:
            raise BudgetError(f"term '{role}': no width between {low:.3g} and {high:.3g} um at L = {length:g} um "
                              f"carries {current:.3g} A at VGS = {vgs:.3f} V ({corner})", role) from None
