# Sizer of the programmable OTA

import json
import math
from pathlib import Path

import numpy as np

from . import mismatch as mismatch_runs
from . import offset
from . import spice
from .errors import PaltrimError
from .files import write_file
from .lookup import RangeError

FORMAT = 3
GROUPS = (1, 2, 4, 8, 16)
CODES = (1, 16, 31)
POINTS = ("low", "nominal", "high")
BUDGET_CORNERS = ("ss_cold", "ff_hot")
NOMINAL_CORNER = "tt"
BOLTZMANN = 1.380649e-23

# Each input swings 75 mV either way at the 150 mV of the linearity row
SWING = 0.075

# A sample fails the 15 to 16 step with a probability below 2.5e-4 at 3.7 sigma
STEP_SIGMAS = 3.7
DNL_LIMIT = 0.5

# The least tuning ratio at code 16 of the specification's Vctrl range row
TUNE_LIMIT = 4.0

# The quad's gate nodes must keep their pole at least twice the specification's 20 MHz gm bandwidth row,
# because the mirror node's pole already sits near that row
SHIFTER_POLE_MIN = 2 * 20e6

# Share of its saturation voltage that the buffer device above the mirror input keeps
BUFFER_SHARE = 0.5

# Nets of the OTA that barely move with the code, recorded at the confirmation point as the
# start of every bench's operating points
START_NETS = ("vbn", "vbv", "vcasc", "cascode_foot", "vcasc_top", "top_foot", "vcascp", "pbias", "tail", "steer",
              "steer_a", "g1", "g2", "g3", "g4", "d1", "d2", "a1", "a2", "cmfb", "sense", "ct1", "ct2")

SIZING_KEYS = ("vcm", "ibias", "vctrl", "devices", "input_units", "groups", "compensation", "unit_stage",
               "predicted", "budget", "vb_offset", "confirmation")


class BudgetError(PaltrimError):
    """A headroom budget that does not close, naming its term."""


def k_factor(mu_cox, width, length):
    """K = 0.5 uCox W/L of a quad device."""
    return 0.5 * mu_cox * width / length


def mu_cox(value, corner, width, length, vsg1, vb, vds):
    """uCox at the quad's operating point, the slope of gm between the gate voltages of M1 and M3.

    VALUE is the table lookup value(device, quantity, corner, width, length, vgs, vds, vsb).
    """
    gm1 = value("pmos", "gm", corner, width, length, vsg1, vds, 0.0)
    gm3 = value("pmos", "gm", corner, width, length, vsg1 - vb, vds, 0.0)
    return (gm1 - gm3) / vb * length / width


def _solve(function, low, high, what, tolerance=1e-7):
    """The root of a rising or falling FUNCTION between LOW and HIGH by bisection."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise BudgetError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    while high - low > tolerance * max(1.0, abs(low), abs(high)):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


class Sizer:
    def __init__(self, kit, design, tables, mismatch):
        self.kit, self.design, self.tables, self.mismatch = kit, design, tables, mismatch
        self.choice, self.target = design["choice"], design["target"]
        self.vdd = kit.supply
        self.vcm = self.choice["vcm"]
        axes = tables.axes
        self.width_range = (float(axes["width"][0]), float(axes["width"][-1]))
        self.length_range = (float(axes["length"][0]), float(axes["length"][-1]))
        self.vgs_top = float(axes["vgs"][-1])
        self.devices = {}
        self._gates = {}

    # Lookups at a bias, with a device wider than the table taken as equal parallel devices
    def _fold(self, width):
        parts = max(1, math.ceil(width / self.width_range[1] - 1e-9))
        return width / parts, parts

    def _clip(self, vds, vsb):
        """VDS and VSB on the table's grid. The far ends of a bisection reach past the grid, where
        the edge value stands in, so a solution that sits on the edge must be read with care."""
        axes = self.tables.axes
        return (min(max(vds, float(axes["vds"][0])), float(axes["vds"][-1])),
                min(max(vsb, 0.0), float(axes["vsb"][-1])))

    def vgs(self, device, corner, current, width, length, vds, vsb):
        vds, vsb = self._clip(vds, vsb)
        width, parts = self._fold(width)
        return self.tables.vgs_for_current(device, corner, current / parts, length, width, vds, vsb)

    def value(self, device, quantity, corner, width, length, vgs, vds, vsb):
        vds, vsb = self._clip(vds, vsb)
        width, parts = self._fold(width)
        scale = parts if quantity in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd") else 1
        return scale * self.tables.value(device, quantity, corner, length, width, vgs, vds, vsb)

    def saturation(self, device, corner, width, length, vgs, vds, vsb):
        """The drain voltage that a device needs to stay saturated, estimated as 2 / (gm/ID)."""
        return 2.0 * self.value(device, "id", corner, width, length, vgs, vds, vsb) / self.value(
            device, "gm", corner, width, length, vgs, vds, vsb)

    def add(self, role, device, width, length, fingers=1, parts=None):
        """Record a device; one wider than the table is drawn as equal parallel instances, PARTS of them where given."""
        part, parts = self._fold(width) if parts is None else (width / parts, parts)
        self.devices[role] = {"type": device, "w": round(width, 3), "l": round(length, 3), "fingers": fingers,
                              "parts": parts, "part_w": round(part, 3)}
        return self.devices[role]

    # Bias currents and the devices that carry them
    def currents(self):
        choice = self.choice
        reference = choice["ibias"]
        self.reference = reference
        self.tail = choice["tail_ratio"] * reference
        self.follower = choice["follower_ratio"] * reference
        self.steering = choice["steering_ratio"] * reference
        self.buffer = choice["buffer_ratio"] * reference
        self.cmfb = choice["cmfb_ratio"] * reference

        # Mirror copies scale the reference width at the bias length
        length = choice["bias_length"]
        pmos_width, nmos_width = choice["pmos_reference_width"], choice["nmos_reference_width"]
        self.add("bias_p", "pmos", pmos_width, length)
        self.add("bias_copy_p", "pmos", pmos_width, length)
        self.add("bias_n", "nmos", nmos_width, length)
        self.add("tail", "pmos", pmos_width * choice["tail_ratio"], length)
        self.add("follower_sink", "nmos", nmos_width * choice["follower_ratio"], length)
        self.add("steer_tail", "nmos", nmos_width * choice["steering_ratio"], length)
        self.add("steer_diode_p", "pmos", pmos_width * choice["steering_ratio"], length)
        # The steered sinks and their diode are a chosen number of reference widths wide: wide enough to
        # saturate at the far end of the linear range with the whole steered current, narrow enough
        # that their leakage at the low Vctrl point stays small against the floor at ff_hot
        self.add("steer_diode_n", "nmos", nmos_width * choice["steered_sink_scale"], length)
        self.add("steer_sink", "nmos", nmos_width * choice["steered_sink_scale"], length)
        self.floor = choice["floor_ratio"] * self.follower
        if self.floor > 0:
            self.size_floor(nmos_width * choice["follower_ratio"] * choice["floor_ratio"], length)
        self.add("buffer_source", "pmos", pmos_width * choice["buffer_ratio"], length)
        self.add("cascode_source", "pmos", pmos_width, length)
        self.add("pcascode_sink", "nmos", nmos_width, length)
        self.add("cmfb_tail", "nmos", nmos_width * choice["cmfb_ratio"], length)
        self.add("follower", "nmos", choice["follower_width"], choice["follower_length"])
        self.add("steer_pair", "nmos", choice["steering_width"], choice["bias_length"] / 2)

        # Switches and inverters at the kit's smallest device
        width, short = self.width_range[0], self.length_range[0]
        for role in ("switch", "discharge", "inverter_n"):
            self.add(role, "nmos", width, short)
        self.add("inverter_p", "pmos", 2 * width, short)
        self.add("top_switch", "pmos", width, short)

    def size_floor(self, width, length):
        """The floor sink of g1 and g2, solved on the tables at the NMOS reference's gate for its share of the
        follower current at the typical corner. A narrow copy carries less than its width ratio says
        in weak inversion, so the width is solved rather than scaled."""
        self.add("shifter_floor", "nmos", width, length)
        vgs = self.reference_gates(NOMINAL_CORNER)[1]
        drain = 0.3

        def error(log_width):
            return math.log(self.value("nmos", "id", NOMINAL_CORNER, math.exp(log_width), length, vgs, drain, 0.0)) - math.log(self.floor)

        low, high = math.log(self.width_range[0]), math.log(4 * width)
        self.add("shifter_floor", "nmos", math.exp(_solve(error, low, high, "shifter floor")), length)

    # Reference diodes and mirror copies
    def diode_gate(self, device, corner, current):
        """Gate-source voltage of a diode-connected DEVICE (a role's entry) at CURRENT."""
        vgs = 0.6 * self.vdd
        for _ in range(5):
            vgs = self.vgs(device["type"], corner, current, device["w"], device["l"], vgs, 0.0)
        return vgs

    def reference_gates(self, corner):
        """Gate voltages of the PMOS and NMOS reference diodes; the NMOS one is fed by a PMOS copy."""
        if corner not in self._gates:
            vsg = self.diode_gate(self.devices["bias_p"], corner, self.reference)
            copy = self.devices["bias_copy_p"]
            vgs = 0.5 * self.vdd
            for _ in range(4):
                current = self.value("pmos", "id", corner, copy["w"], copy["l"], vsg, self.vdd - vgs, 0.0)
                vgs = self.diode_gate(self.devices["bias_n"], corner, current)
            self._gates[corner] = (vsg, vgs)
        return self._gates[corner]

    def copy(self, corner, role, vds, quantity="id"):
        """Current (or another QUANTITY) of the mirror copy ROLE of a reference diode at drain-source voltage VDS."""
        device = self.devices[role]
        vsg, vgs = self.reference_gates(corner)
        gate = vsg if device["type"] == "pmos" else vgs
        return self.value(device["type"], quantity, corner, device["w"], device["l"], gate, vds, 0.0)

    # Vctrl steering and the level shifters
    def steered(self, corner, vctrl):
        """The VCTRL side's current of the steering pair, the gate voltage of the sinks that copy it, the
        pair's tail and the VCTRL side's share of it."""
        pair = self.devices["steer_pair"]
        node, drain, share = self.vcm - 0.5 * self.vdd, 0.6 * self.vdd, 0.5
        for _ in range(4):
            tail = self.copy(corner, "steer_tail", node)

            def error(share, tail=tail, node=node, drain=drain):
                vgs_vcm = self.vgs("nmos", corner, tail * (1 - share), pair["w"], pair["l"], self.vdd - node, node)
                vgs_ctrl = self.vgs("nmos", corner, tail * share, pair["w"], pair["l"], drain - node, node)
                return (vgs_ctrl - vgs_vcm) - (vctrl - self.vcm)

            # Beyond 1 % either way the pair counts as fully steered
            low, high = 0.01, 0.99
            if error(low) > 0:
                share = low
            elif error(high) < 0:
                share = high
            else:
                share = _solve(error, low, high, f"steering pair at VCTRL = {vctrl:.3f} V ({corner})")
            pair_vgs = self.vgs("nmos", corner, tail * (1 - share), pair["w"], pair["l"], self.vdd - node, node)
            node = self.vcm - pair_vgs
            drain = self.vdd - self.diode_gate(self.devices["steer_diode_p"], corner, tail * share)
        current = tail * share

        # Copy the VCTRL side through the PMOS diode and the NMOS diode of the sinks
        diode_p = self.devices["steer_diode_p"]
        vsg = self.diode_gate(diode_p, corner, current)
        vgs = 0.4 * self.vdd
        for _ in range(4):
            copied = self.value("pmos", "id", corner, diode_p["w"], diode_p["l"], vsg, self.vdd - vgs, 0.0)
            vgs = self.diode_gate(self.devices["steer_diode_n"], corner, copied)
        return current, vgs, tail, share

    def follower_out(self, corner, gate, sink, sink_gds):
        """Source voltage, small-signal gain, gm and current of a level shifter whose sink carries SINK(node)
        with SINK_GDS(node)."""
        device = self.devices["follower"]
        node = gate - 0.6
        for _ in range(8):
            node = gate - self.vgs("nmos", corner, sink(node), device["w"], device["l"], self.vdd - node, node)
        vgs = gate - node
        gm = self.value("nmos", "gm", corner, device["w"], device["l"], vgs, self.vdd - node, node)
        gmb = self.value("nmos", "gmb", corner, device["w"], device["l"], vgs, self.vdd - node, node)
        gds = self.value("nmos", "gds", corner, device["w"], device["l"], vgs, self.vdd - node, node)
        return node, gm / (gm + gmb + gds + sink_gds(node)), gm, sink(node)

    def shifters(self, corner, vctrl, gate=None):
        """Gate voltages of M1 and M3, Vb and the two followers' gains."""
        gate = self.vcm if gate is None else gate
        steered, steer_gate, steer_tail, share = self.steered(corner, vctrl)
        extra = self.devices["steer_sink"]

        def sink1(node, quantity="id"):
            floor = self.copy(corner, "shifter_floor", node, quantity) if self.floor > 0 else 0.0
            return self.copy(corner, "follower_sink", node, quantity) + floor + self.value(
                "nmos", quantity, corner, extra["w"], extra["l"], steer_gate, node, 0.0)

        def sink3(node, quantity="id"):
            return self.copy(corner, "follower_sink", node, quantity)

        g1, gain1, gm1, current1 = self.follower_out(corner, gate, sink1, lambda node: sink1(node, "gds"))
        g3, gain3, gm3, current3 = self.follower_out(corner, gate, sink3, lambda node: sink3(node, "gds"))
        return {"g1": g1, "g3": g3, "vb": g3 - g1, "gain1": gain1, "gain3": gain3, "extra": steered, "steer_tail": steer_tail, "share": share,
                "follower_gm1": gm1, "follower_gm3": gm3, "follower_current1": current1, "follower_current3": current3}

    # Quad
    def quad_point(self, corner, width, length, shift, drain):
        """Source node and M1, M3 source-gate voltages of the quad at rest, with the tail fixed."""
        vb = shift["vb"]

        def tail_current(vsg1):
            return self.copy(corner, "tail", self.vdd - shift["g1"] - vsg1)

        def error(vsg1):
            vds = vsg1 + shift["g1"] - drain
            return 2 * (self.value("pmos", "id", corner, width, length, vsg1, vds, 0.0)
                        + self.value("pmos", "id", corner, width, length, vsg1 - vb, vds, 0.0)) - tail_current(vsg1)

        vsg1 = _solve(error, vb + 0.05, self.vgs_top, f"quad {width:.3g}/{length:.3g} um with a {self.tail:.3g} A tail ({corner})")
        source = shift["g1"] + vsg1
        vds = source - drain
        slope = mu_cox(self.value, corner, width, length, vsg1, vb, vds)
        gm1 = self.value("pmos", "gm", corner, width, length, vsg1, vds, 0.0)
        gm3 = self.value("pmos", "gm", corner, width, length, vsg1 - vb, vds, 0.0)
        gain = (shift["gain1"] * gm1 - shift["gain3"] * gm3) / (gm1 - gm3)
        vth = self.value("pmos", "vth", corner, width, length, vsg1, vds, 0.0)
        return {"source": source, "vsg1": vsg1, "vsg3": vsg1 - vb, "vds": vds, "mu_cox": slope, "gm1": gm1, "gm3": gm3,
                "gain": gain, "vth": vth, "k": k_factor(slope, width, length), "tail": tail_current(vsg1)}

    def size_quad(self, shift):
        """The quad width whose K gives the target gm at code 16 and the nominal Vctrl point."""
        length = self.choice["quad_length"]
        drain = self.drain
        gain_guess = 0.5 * (shift["gain1"] + shift["gain3"])
        wanted = self.target["gm_c16"] * self.choice["input_units"] / (16 * shift["vb"] * gain_guess)

        def error(log_width):
            point = self.quad_point(NOMINAL_CORNER, math.exp(log_width), length, shift, drain)
            return math.log(point["k"] * point["gain"] / gain_guess) - math.log(wanted)

        # Bracket the width on a coarse grid first, because the far ends of the table may hold no operating point.
        # A quad wider than the table is drawn as parallel parts, up to four of them.
        widest = 4 * self.width_range[1]
        grid = np.linspace(math.log(self.width_range[0]), math.log(widest), 25)
        errors = []
        for log_width in grid:
            try:
                errors.append(error(log_width))
            except (BudgetError, RangeError):
                errors.append(math.nan)
        brackets = [index for index in range(len(grid) - 1) if errors[index] * errors[index + 1] <= 0]
        try:
            if not brackets:
                raise BudgetError("quad width")
            width = math.exp(_solve(error, grid[brackets[0]], grid[brackets[0] + 1], "quad width"))
        except BudgetError:
            raise BudgetError(f"quad: no width between {self.width_range[0]:g} and {widest:g} um "
                              f"at L = {length:g} um gives K = {wanted:.3g} A/V2 for the target gm") from None
        self.add("quad", "pmos", width, length)
        return width

    # Unit output stage
    def size_unit(self, unit_current, excluded=()):
        """The unit with the least gate capacitance whose current sigma holds the 15 to 16 step."""
        allowed = 100 * DNL_LIMIT / (STEP_SIGMAS * math.sqrt(2 * 31) / 2)
        data = self.mismatch
        points = data.points
        widths = sorted({point["w"] for point in points if point["device"] == "nmos"})
        lengths = sorted({point["l"] for point in points if point["device"] == "nmos"})
        levels = sorted({point["gm_id"] for point in points if point["device"] == "nmos"})
        candidates = []
        smallest = 2 * self.width_range[0]
        # Narrow devices match worse than their area says, so the width stays on the data's own grid
        for width in widths:
            for length in sorted({*lengths, *np.round(np.geomspace(lengths[0], lengths[-1], 13), 2)}):
                if width < smallest or (width, float(length)) in excluded:
                    continue
                try:
                    drain = self.unit_drain(unit_current, width, length)
                    if drain is None:
                        continue
                    vgs = self.vgs("nmos", NOMINAL_CORNER, unit_current, width, length, drain, 0.0)
                except RangeError:
                    continue
                level = self.tables.gm_id("nmos", NOMINAL_CORNER, length, width, vgs, drain, 0.0)
                if not levels[0] <= level <= levels[-1]:
                    continue
                sigma = data.sigma("nmos", "sigma_id_pct", width, length, level)
                cgg = self.value("nmos", "cgg", NOMINAL_CORNER, width, length, vgs, drain, 0.0)
                if sigma <= allowed:
                    candidates.append((cgg, width * length, width, length, vgs, level, sigma, drain))
        if not candidates:
            raise BudgetError(f"unit: no size in the mismatch data reaches {allowed:.2f} % of current sigma "
                              f"at {unit_current:.3g} A")
        cgg, _, width, length, vgs, level, sigma, drain = min(candidates)
        width, length = float(width), float(length)
        self.drain = drain
        self.add("unit_mirror", "nmos", width, length, 2)
        self.add("unit_cascode", "nmos", width, self.choice["cascode_length"], 2)
        return {"current": unit_current, "w": width, "l": length, "vgs": vgs, "drain": drain, "gm_id": level, "sigma_pct": sigma,
                "allowed_sigma_pct": allowed, "step_sigma_lsb": sigma / 100 * math.sqrt(2 * 31) / 2,
                "cgg_ff": cgg * 1e15}

    def unit_drain(self, current, width, length):
        """The units' drain voltage: their saturation voltage and a margin at the budget corners.

        None where the buffer device, whose drain is the units' gate, would then have no room. The
        buffer device may sit at half its saturation voltage, because the loop around it still
        holds the mirror input there.
        """
        probe = 0.2
        cascode = self.choice["cascode_length"]
        lowest, highest = 0.0, math.inf
        for corner in BUDGET_CORNERS:
            vgs = self.vgs("nmos", corner, current, width, length, probe, 0.0)
            top = self.vgs("nmos", corner, current, width, cascode, 0.3, probe)
            lowest = max(lowest, self.saturation("nmos", corner, width, length, vgs, probe, 0.0) + self.choice["unit_drain_margin"])
            highest = min(highest, vgs - BUFFER_SHARE * self.saturation("nmos", corner, width, cascode, top, 0.3, probe))
        return round(lowest, 3) if lowest <= highest else None

    def diode(self, device, corner, length, vgs):
        """Width, length and current share of a diode that sits at VGS on a share of the reference.

        The share is a power of 2 down to a quarter, and the length grows to the table's longest,
        until the width lies inside the table.
        """
        low, high = (math.log(value) for value in self.width_range)
        for share in (1.0, 0.5, 0.25):
            current = share * self.reference
            size = length
            while size <= self.length_range[1]:
                def error(log_width, size=size, current=current):
                    width = math.exp(log_width)
                    return math.log(self.value(device, "id", corner, width, size, vgs, vgs, 0.0)) - math.log(current)
                try:
                    return math.exp(_solve(error, low, high, "diode")), size, share
                except (BudgetError, RangeError):
                    size *= 2
        raise BudgetError(f"no {device} diode in the table grid carries a quarter of the reference or more at {vgs:.3f} V")

    def size_cascode_bias(self, unit, gate, foot, cascode, roles):
        """A replica of a unit cascode on a triode device with the same GATE voltage, so its source sits at FOOT."""
        diode_role, foot_role, source_role = roles
        low, high = (math.log(value) for value in self.width_range)
        for share in (1, 2, 4):
            current = share * self.reference
            top = cascode["w"] * current / unit["current"]
            if top < self.width_range[0]:
                continue
            length = self.choice["bias_length"]
            while length <= self.length_range[1]:
                def error(log_width, length=length, current=current):
                    return math.log(self.value("nmos", "id", NOMINAL_CORNER, math.exp(log_width), length,
                                               gate, foot, 0.0)) - math.log(current)
                try:
                    bottom = math.exp(_solve(error, low, high, "cascode bias"))
                except (BudgetError, RangeError):
                    length *= 2
                    continue
                self.add(diode_role, "nmos", top, cascode["l"])
                self.add(foot_role, "nmos", bottom, length)
                self.add(source_role, "pmos", self.choice["pmos_reference_width"] * share, self.choice["bias_length"])
                return
        raise BudgetError(f"cascode bias: no triode device in the table grid holds {foot:.3f} V under the "
                          f"cascode replica at up to 4 times the reference")

    # Cascode biases, buffer and output sources
    def size_cascodes(self, unit):
        drain = self.drain
        cascode = self.devices["unit_cascode"]
        vgs_cascode = self.vgs("nmos", NOMINAL_CORNER, unit["current"], cascode["w"], cascode["l"], self.vcm - drain, drain)
        self.vcasc = drain + vgs_cascode
        self.size_cascode_bias(unit, self.vcasc, drain, cascode, ("cascode_diode", "cascode_foot", "cascode_source"))

        # A second cascode for each group, above the units, where the design stacks one
        self.stack = None
        length = self.choice["top_cascode_length"]
        if length > 0:
            needed = max(self.saturation("nmos", corner, cascode["w"], cascode["l"],
                                         self.vgs("nmos", corner, unit["current"], cascode["w"], cascode["l"], 0.2, drain),
                                         0.2, drain) for corner in BUDGET_CORNERS)
            self.stack = drain + needed + self.choice["unit_drain_margin"]
            # Four times the unit's width keeps the second cascode in weak inversion, where it saturates at the least drop
            top = self.add("top_cascode", "nmos", 4 * cascode["w"], length)
            vgs_top = self.vgs("nmos", NOMINAL_CORNER, unit["current"], top["w"], top["l"], self.vcm - self.stack, self.stack)
            self.vcasc_top = self.stack + vgs_top
            # Its bias replica stands on a triode device with the same gate, as the first cascode's does, so that
            # the stack's node follows the corners; a diode there fell 0.25 V at ff_hot on SG13G2
            self.size_cascode_bias(unit, self.vcasc_top, self.stack, top,
                                   ("top_cascode_diode", "top_cascode_foot", "top_cascode_source"))
            for bit, stages in enumerate(GROUPS):
                self.add(f"top_cascode_{bit}", "nmos", stages * top["w"], length)

        # Give the buffer device the cascode's current density, so that the input units see the output units' drain voltage
        self.add("buffer", "nmos", cascode["w"] * self.buffer / unit["current"], cascode["l"])

        # PMOS output sources: each group copies the unit current from the replica diode, and a
        # share of each group's width takes its gate from the CMFB, so that the loop's range and
        # its loop gain follow the code
        current = unit["current"]
        length = self.choice["source_length"]
        width = self.choice["source_reference_width"] * current / 1e-6 * length / self.choice["bias_length"]
        self.add("source_unit", "pmos", width, length)
        diode = self.add("source_diode", "pmos", 2 * width, length)
        vsg = self.diode_gate(diode, NOMINAL_CORNER, 2 * current)
        drop, share = self.choice["source_drain_voltage"], self.choice["trim_share"]

        # The trim devices keep the sources' W/L at a quarter of their length, so that the CMFB node carries little gate area
        trim = max(self.length_range[0], length / 4)

        # Current per width moves with the width, so each main device is solved on the tables at the diode's gate
        for bit, stages in enumerate(GROUPS):
            wanted = (1 - share) * stages * current

            # Solved for one part at a fixed part count: across a count's step the current jumps, and a
            # solve over the whole width stopped on the step and left the 4-stage group short enough to
            # hold the output common mode 47 mV below VCM at code 4 on SKY130
            parts = max(1, math.ceil((1 - share) * stages * width / self.width_range[1]))
            while True:
                def part_error(log_width, wanted=wanted, parts=parts):
                    return math.log(parts * self.value("pmos", "id", NOMINAL_CORNER, math.exp(log_width), length, vsg,
                                                       drop, 0.0)) - math.log(wanted)
                try:
                    part = math.exp(_solve(part_error, math.log(self.width_range[0]), math.log(self.width_range[1]),
                                           f"output source group {bit}"))
                    break
                except BudgetError:
                    if parts > 4 * stages:
                        raise
                    parts += 1
            self.add(f"source_main_{bit}", "pmos", parts * part, length, parts=parts)
            # The trim is solved the same way, and one narrower than the kit allows takes a longer channel instead
            wanted = share * stages * current
            narrowest = self.width_range[0]

            def trim_error(log_size, wanted=wanted, narrow=False):
                size = math.exp(log_size)
                width, channel = (narrowest, size) if narrow else (size, trim)
                return math.log(self.value("pmos", "id", NOMINAL_CORNER, width, channel, vsg, drop, 0.0)) - math.log(wanted)

            if trim_error(math.log(narrowest)) > 0:
                channel = math.exp(_solve(lambda size: trim_error(size, narrow=True), math.log(trim),
                                          math.log(self.length_range[1]), f"output source trim {bit}"))
                self.add(f"source_trim_{bit}", "pmos", narrowest, channel)
            else:
                self.add(f"source_trim_{bit}", "pmos", math.exp(_solve(trim_error, math.log(narrowest),
                                                                       math.log(4 * stages * width), f"output source trim {bit}")), trim)
            self.add(f"source_cascode_{bit}", "pmos", stages * width, self.choice["cascode_length"])
        self.add("pull_up", "pmos", self.width_range[0], self.length_range[0])

        # CMFB loads at the replica diode's gate voltage for their balanced current, so that the balanced pairs put the trim gates there
        def load_error(log_width):
            return math.log(self.value("pmos", "id", NOMINAL_CORNER, math.exp(log_width), trim, vsg, vsg, 0.0)) - math.log(self.cmfb)

        self.add("cmfb_load", "pmos", math.exp(_solve(load_error, math.log(self.width_range[0]), math.log(64 * width),
                                                      "CMFB load")), trim)
        self.add("cmfb_pair", "nmos", self.choice["steering_width"], self.choice["bias_length"] / 2)
        source_drop = self.choice["source_drain_voltage"]
        top = self.devices["source_cascode_0"]
        # The cascodes' n-well sits on VDD, so their threshold carries the source drop as body bias
        vsg = self.vgs("pmos", NOMINAL_CORNER, current, top["w"], top["l"], self.vdd - source_drop - self.vcm, source_drop)
        self.vcascp = self.vdd - source_drop - vsg
        width, length, share = self.diode("pmos", NOMINAL_CORNER, self.choice["bias_length"], self.vdd - self.vcascp)
        self.add("pcascode_diode", "pmos", width, length)
        self.add("pcascode_sink", "nmos", self.choice["nmos_reference_width"] * share, self.choice["bias_length"])
        side = self.choice["compensation_side"]
        self.compensation = {"w": side, "l": side}

    # Vctrl points
    def gm_at(self, corner, vctrl, code):
        shift = self.shifters(corner, vctrl)
        quad = self.devices["quad"]
        point = self.quad_point(corner, quad["w"], quad["l"], shift, self.drain)
        return point["k"] * shift["vb"] * code / self.choice["input_units"] * point["gain"], shift, point

    def choose_vctrl(self):
        """Low point: the highest VCTRL at which the code-16 tuning ratio holds at ss_cold and ff_hot, both
        without an offset (at its target, which leaves room for the prediction's error) and with a
        common offset of 3.7 sigma(Vb) in either sign (at the row's 4). Lower points only lower Vb
        there, so where Vb at this point is short of five sigma at any corner, no point holds."""
        nominal = self.vcm
        high = self.vcm + self.choice["vctrl_high_offset"]
        target = self.choice["tune_target"]
        corners = (NOMINAL_CORNER, *BUDGET_CORNERS)
        tops = {corner: self.gm_at(corner, high, 16) for corner in BUDGET_CORNERS}
        sigma_high = offset.vb_sigma(self, high)["sigma"]
        vctrl = nominal
        while vctrl > nominal - 0.5:
            vctrl = round(vctrl - 0.005, 3)
            try:
                lows = {corner: self.gm_at(corner, vctrl, 16) for corner in corners}
                sigma = offset.vb_sigma(self, vctrl)["sigma"]
            except (BudgetError, RangeError):
                continue
            ratios = [tops[corner][0] / lows[corner][0] for corner in BUDGET_CORNERS]
            held = [offset.offset_ratio(tops[corner][0], tops[corner][1]["vb"], sigma_high, lows[corner][0],
                                        lows[corner][1]["vb"], sigma) for corner in BUDGET_CORNERS]
            if min(ratios) < target or min(held) < TUNE_LIMIT:
                continue
            floors = {corner: lows[corner][1]["vb"] / sigma for corner in corners}
            corner = min(floors, key=floors.get)
            if floors[corner] < offset.FLOOR_SIGMAS:
                raise BudgetError(
                    f"Vb offset: at VCTRL = {vctrl:.3f} V, the highest low point that holds the tuning ratio with a "
                    f"{offset.RATIO_SIGMAS:g}-sigma offset, Vb is {1000 * lows[corner][1]['vb']:.1f} mV at {corner}, "
                    f"{floors[corner]:.2f} times its sigma of {1000 * sigma:.2f} mV against {offset.FLOOR_SIGMAS:g}; "
                    f"lower sigma(Vb) with larger quad and level-shifter devices, or raise Vb at the high point")
            return {"low": vctrl, "nominal": nominal, "high": high}
        raise BudgetError(f"Vctrl range: no low point within 0.5 V below VCM reaches a tuning ratio of {target:g}, "
                          f"and {TUNE_LIMIT:g} with a {offset.RATIO_SIGMAS:g}-sigma offset of Vb, at "
                          f"{' and '.join(BUDGET_CORNERS)}")

    def offset_record(self):
        """Sigma(Vb) with its parts at each Vctrl point, and the two rules at tt and the budget corners."""
        record = {"source": f"mismatch data at {offset.CORNER}, each device at its drawn area by the area law",
                  "floor_sigmas": offset.FLOOR_SIGMAS, "ratio_sigmas": offset.RATIO_SIGMAS,
                  "sigma_mv": {}, "parts_mv": {}, "corners": {}}
        sigmas = {}
        for name in POINTS:
            result = offset.vb_sigma(self, self.vctrl[name])
            sigmas[name] = result["sigma"]
            record["sigma_mv"][name] = round(1000 * result["sigma"], 4)
            record["parts_mv"][name] = {part: round(1000 * value, 4) for part, value in result["parts"].items()}
        for corner in (NOMINAL_CORNER, *BUDGET_CORNERS):
            low, low_shift, _ = self.gm_at(corner, self.vctrl["low"], 16)
            high, high_shift, _ = self.gm_at(corner, self.vctrl["high"], 16)
            record["corners"][corner] = {
                "vb_low_mv": round(1000 * low_shift["vb"], 3), "vb_high_mv": round(1000 * high_shift["vb"], 3),
                "floor": round(low_shift["vb"] / sigmas["low"], 3), "ratio": round(high / low, 4),
                "offset_ratio": round(offset.offset_ratio(high, high_shift["vb"], sigmas["high"], low, low_shift["vb"],
                                                          sigmas["low"]), 4)}
        return record

    def shifter_poles(self):
        """The pole of each quad gate node at the low Vctrl point at ss_cold and ff_hot: the shifter's gm over the
        gate capacitance of its quad device. It leaves out the sinks' drains and the shifter's own source, so it
        reads high; at the low point gm is the small difference of the M1 and M3 paths, where both poles count."""
        rows = []
        quad = self.devices["quad"]
        for corner in BUDGET_CORNERS:
            shift = self.shifters(corner, self.vctrl["low"])
            point = self.quad_point(corner, quad["w"], quad["l"], shift, self.drain)
            for node, gm, vsg in (("g1", shift["follower_gm1"], point["vsg1"]), ("g3", shift["follower_gm3"], point["vsg3"])):
                cgg = self.value("pmos", "cgg", corner, quad["w"], quad["l"], vsg, point["vds"], 0.0)
                rows.append({"corner": corner, "node": node, "pole_mhz": round(gm / (2 * math.pi * cgg) / 1e6, 2)})
        return rows

    @staticmethod
    def check_shifter_poles(rows):
        slowest = min(rows, key=lambda row: row["pole_mhz"])
        if slowest["pole_mhz"] < SHIFTER_POLE_MIN / 1e6:
            raise BudgetError(f"shifter pole: the {slowest['node']} node at {slowest['corner']}, low Vctrl point, has its pole "
                              f"at {slowest['pole_mhz']:.1f} MHz against {SHIFTER_POLE_MIN / 1e6:g} MHz; a larger quad loads it, "
                              f"so lower sigma(Vb) through the level shifters first")

    # Headroom budget
    def budget(self, unit):
        rows = []
        quad = self.devices["quad"]
        drain = self.drain
        swing = self.target["output_swing"]
        for corner in BUDGET_CORNERS:
            for name in ("low", "high"):
                vctrl = self.vctrl[name]

                # The quad at rest and with each input 75 mV up at the followers
                shift = self.shifters(corner, vctrl)
                point = self.quad_point(corner, quad["w"], quad["l"], shift, drain)
                raised = self.shifters(corner, vctrl, self.vcm + SWING)
                lowered = self.shifters(corner, vctrl, self.vcm - SWING)
                rise = raised["g1"] - shift["g1"]
                tail = self.devices["tail"]
                tail_vgs = self.vgs("pmos", corner, self.tail, tail["w"], tail["l"], self.vdd - point["source"], 0.0)
                tail_sat = self.saturation("pmos", corner, tail["w"], tail["l"], tail_vgs, 0.3, 0.0)
                terms = [
                    ("tail", self.vdd - (point["source"] + rise), tail_sat),
                    ("quad strong inversion", point["vsg3"] - point["vth"] - rise, self.choice["strong_inversion"]),
                    ("quad drain", shift["g1"] - rise + point["vth"] - drain, 0.0),
                ]

                # Level shifter sinks at the lowest gate
                sink_sat = 0.0
                for role, current in (("follower_sink", self.follower), ("steer_sink", shift["extra"])):
                    sink = self.devices[role]
                    sink_vgs = self.vgs("nmos", corner, current, sink["w"], sink["l"], 0.3, 0.0)
                    sink_sat = max(sink_sat, self.saturation("nmos", corner, sink["w"], sink["l"], sink_vgs, 0.3, 0.0))
                terms.append(("level shifters", lowered["g1"], sink_sat))

                # Mirror input at the unit's drain voltage, and the buffer device above it
                mirror = self.devices["unit_mirror"]
                mirror_vgs = self.vgs("nmos", corner, unit["current"], mirror["w"], mirror["l"], drain, 0.0)
                mirror_sat = self.saturation("nmos", corner, mirror["w"], mirror["l"], mirror_vgs, drain, 0.0)
                terms.append(("mirror input", drain, mirror_sat))
                cascode = self.devices["unit_cascode"]
                cascode_vgs = self.vgs("nmos", corner, unit["current"], cascode["w"], cascode["l"], 0.3, drain)
                cascode_sat = self.saturation("nmos", corner, cascode["w"], cascode["l"], cascode_vgs, 0.3, drain)
                terms.append(("buffer", mirror_vgs - drain, BUFFER_SHARE * cascode_sat))

                # Cascoded output with its swing, at the code-16 current
                if self.stack is None:
                    terms.append(("output cascode", self.vcm - swing - drain, cascode_sat))
                else:
                    top = self.devices["top_cascode"]
                    top_vgs = self.vgs("nmos", corner, unit["current"], top["w"], top["l"], 0.3, self.stack)
                    top_sat = self.saturation("nmos", corner, top["w"], top["l"], top_vgs, 0.3, self.stack)
                    terms.append(("output cascode", self.stack - drain, cascode_sat))
                    terms.append(("top cascode", self.vcm - swing - self.stack, top_sat))
                source, top = self.devices["source_unit"], self.devices["source_cascode_0"]
                source_vsg = self.vgs("pmos", corner, unit["current"], source["w"], source["l"], 0.3, 0.0)
                source_sat = self.saturation("pmos", corner, source["w"], source["l"], source_vsg, 0.3, 0.0)
                top_vsg = self.vgs("pmos", corner, unit["current"], top["w"], top["l"], 0.3, 0.0)
                top_sat = self.saturation("pmos", corner, top["w"], top["l"], top_vsg, 0.3, 0.0)
                terms.append(("output sources", self.vdd - self.vcm - swing, source_sat + top_sat))
                for term, available, needed in terms:
                    rows.append({"corner": corner, "vctrl": name, "term": term, "available": round(available, 4),
                                 "needed": round(needed, 4), "margin": round(available - needed, 4)})
        return rows

    def check_budget(self, rows):
        failing = [row for row in rows if row["margin"] < 0]
        if failing:
            worst = min(failing, key=lambda row: row["margin"])
            raise BudgetError(f"headroom budget does not close: term '{worst['term']}' at {worst['corner']}, "
                              f"{worst['vctrl']} Vctrl point, has {1000 * worst['available']:.0f} mV against "
                              f"{1000 * worst['needed']:.0f} mV needed (margin {1000 * worst['margin']:.0f} mV)")

    # Predictions at the typical corner
    def predict(self, unit):
        gm, vb, units = {}, {}, {}
        for name in POINTS:
            value, shift, point = self.gm_at(NOMINAL_CORNER, self.vctrl[name], 1)
            gm[name] = {str(code): value * code for code in CODES}
            vb[name] = shift["vb"]
            units[name] = (point["tail"] / 2 + self.buffer) / self.choice["input_units"]
        shift = self.shifters(NOMINAL_CORNER, self.vctrl["nominal"])
        quad = self.devices["quad"]
        point = self.quad_point(NOMINAL_CORNER, quad["w"], quad["l"], shift, self.drain)

        # Equation 7 of the paper, referred through the followers. The quad's bulk sits on its
        # source, so the body term chi is zero.
        temperature = 300.15
        transconductance = point["gm1"] - point["gm3"]
        density = 16 / 3 * BOLTZMANN * temperature / transconductance * (2 * point["gm3"] / transconductance)
        noise = math.sqrt(density) / point["gain"] * 1e9

        # Supply current at code 31 and the high Vctrl point
        extra = self.steered(NOMINAL_CORNER, self.vctrl["high"])[0]
        high = units["high"]
        tail = self.choice["input_units"] * 2 * high - 2 * self.buffer
        supply = (4 * self.reference + tail + self.steering + extra + 4 * self.follower + 2 * extra
                  + 2 * self.buffer + 2 * 31 * high + 2 * high + 2 * self.cmfb)
        # Each output carries gm times Vid, so the differential output is twice gm over one output's conductance
        gain = {name: 20 * math.log10(2 * gm[name]["1"] / self.output_conductance(units[name])) for name in POINTS}
        return {"gm": gm, "vb": vb, "noise_500k_nv": noise, "idd_c31": supply, "quad": point, "dc_gain_db": gain,
                "unit_current": units}

    def output_conductance(self, current):
        """Conductance of one output for each active unit: the cascoded unit and its share of the PMOS sources.

        Both sides carry the code's current, so the conductance for each unit, and with it the
        DC gain, hardly moves with the code.
        """
        drain = self.drain
        mirror, cascode = self.devices["unit_mirror"], self.devices["unit_cascode"]
        vgs = self.vgs("nmos", NOMINAL_CORNER, current, mirror["w"], mirror["l"], drain, 0.0)
        gds_mirror = self.value("nmos", "gds", NOMINAL_CORNER, mirror["w"], mirror["l"], vgs, drain, 0.0)
        top = self.vcm - drain
        vgs = self.vgs("nmos", NOMINAL_CORNER, current, cascode["w"], cascode["l"], top, drain)
        gm = sum(self.value("nmos", quantity, NOMINAL_CORNER, cascode["w"], cascode["l"], vgs, top, drain)
                 for quantity in ("gm", "gmb"))
        units = gds_mirror * self.value("nmos", "gds", NOMINAL_CORNER, cascode["w"], cascode["l"], vgs, top, drain) / gm
        if self.stack is not None:
            upper, top = self.devices["top_cascode"], self.vcm - self.stack
            vgs = self.vgs("nmos", NOMINAL_CORNER, current, upper["w"], upper["l"], top, self.stack)
            gm = sum(self.value("nmos", quantity, NOMINAL_CORNER, upper["w"], upper["l"], vgs, top, self.stack)
                     for quantity in ("gm", "gmb"))
            units *= self.value("nmos", "gds", NOMINAL_CORNER, upper["w"], upper["l"], vgs, top, self.stack) / gm

        # Each unit's share of the PMOS output sources, from the 16-stage group with its trim device
        drop, share = self.choice["source_drain_voltage"], self.choice["trim_share"]
        main, trim, upper = (self.devices[f"{role}_4"] for role in ("source_main", "source_trim", "source_cascode"))
        gds_source = 0.0
        for device, part in ((main, 1 - share), (trim, share)):
            vsg = self.vgs("pmos", NOMINAL_CORNER, 16 * part * current, device["w"], device["l"], drop, 0.0)
            gds_source += self.value("pmos", "gds", NOMINAL_CORNER, device["w"], device["l"], vsg, drop, 0.0)
        top = self.vdd - drop - self.vcm
        vsg = self.vgs("pmos", NOMINAL_CORNER, 16 * current, upper["w"], upper["l"], top, drop)
        gm = sum(self.value("pmos", quantity, NOMINAL_CORNER, upper["w"], upper["l"], vsg, top, drop)
                 for quantity in ("gm", "gmb"))
        sources = gds_source * self.value("pmos", "gds", NOMINAL_CORNER, upper["w"], upper["l"], vsg, top, drop) / gm / 16
        return units + sources


def size(kit, design, tables, mismatch, excluded=()):
    """Size every device; return the contents of sizing.json without the confirmation runs."""
    sizer = Sizer(kit, design, tables, mismatch)
    choice = design["choice"]
    sizer.currents()

    # Unit first, because its drain voltage sets the quad's drains
    unit_current = (sizer.tail / 2 + sizer.buffer) / choice["input_units"]
    unit = sizer.size_unit(unit_current, excluded)

    # Quad and cascode biases at the nominal Vctrl point
    shift = sizer.shifters(NOMINAL_CORNER, sizer.vcm)
    sizer.size_quad(shift)
    sizer.size_cascodes(unit)

    # Vctrl points and the headroom budget at both ends
    sizer.vctrl = sizer.choose_vctrl()
    rows = sizer.budget(unit)
    sizer.check_budget(rows)

    # Predictions, the offset of Vb and the mirror node's load
    prediction = sizer.predict(unit)
    vb_offset = sizer.offset_record()
    vb_offset["shifter_poles"] = sizer.shifter_poles()
    sizer.check_shifter_poles(vb_offset["shifter_poles"])
    load = (31 + choice["input_units"]) * unit["cgg_ff"] * 1e-15
    unit["a1_load_pf"] = load * 1e12
    mirror = sizer.devices["unit_mirror"]
    gm_input = choice["input_units"] * sizer.value("nmos", "gm", NOMINAL_CORNER, mirror["w"], mirror["l"], unit["vgs"],
                                                   sizer.drain, 0.0)
    unit["a1_diode_pole_mhz"] = gm_input / (2 * math.pi * load) / 1e6
    devices = sizer.devices
    return {
        "format": FORMAT, "kit": kit.name, "design": str(design["path"]), "written_by": "python -m paltrim size",
        "choice": dict(choice), "target": dict(design["target"]),
        "supply": kit.supply, "vcm": sizer.vcm, "ibias": sizer.reference,
        "vctrl": sizer.vctrl, "vcasc": sizer.vcasc, "vcascp": sizer.vcascp, "unit_drain": sizer.drain,
        "stack": sizer.stack, "vcasc_top": sizer.vcasc_top if sizer.stack is not None else None,
        "currents": {"tail": sizer.tail, "follower": sizer.follower, "steering": sizer.steering,
                     "buffer": sizer.buffer, "cmfb": sizer.cmfb, "unit": unit_current},
        "input_units": choice["input_units"],
        "groups": [{"bit": bit, "stages": stages} for bit, stages in enumerate(GROUPS)],
        "devices": devices,
        "well_ties": {"quad": "tail", "pmos": "VDD", "nmos": "VSS"},
        "compensation": sizer.compensation,
        "unit_stage": {"mirror_w": devices["unit_mirror"]["w"], "mirror_l": devices["unit_mirror"]["l"],
                       "mirror_fingers": 2, "cascode_w": devices["unit_cascode"]["w"],
                       "cascode_l": devices["unit_cascode"]["l"], "cascode_fingers": 2},
        "unit": {key: (float(f"{value:.6g}") if isinstance(value, float) else value) for key, value in unit.items()},
        "budget": rows,
        "vb_offset": vb_offset,
        "predicted": {"gm": prediction["gm"], "vb": prediction["vb"], "noise_500k_nv": prediction["noise_500k_nv"],
                      "idd_c31": prediction["idd_c31"], "dc_gain_db": prediction["dc_gain_db"],
                      "unit_current": prediction["unit_current"],
                      "quad": {key: value for key, value in prediction["quad"].items()}},
    }


def save_sizing(sizing, path):
    write_file(path, lambda temporary: temporary.write_text(json.dumps(sizing, indent=1) + "\n"))


def _bench(kit, sizing, netlist, code, vctrl):
    vcm, vdd = sizing["vcm"], kit.supply
    bits = [f"VB{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join([netlist.rstrip("\n"), f"Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vcm}", f"Vctrl vctrl 0 {vctrl}",
                      f"Ibias ib 0 {sizing['ibias']}", f"Vip inp 0 dc {vcm} ac 0.5", f"Vin inn 0 dc {vcm} ac -0.5",
                      f"Vop outp 0 {vcm}", f"Von outn 0 {vcm}", *bits,
                      "Xota vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota", ""])


def confirm(kit, sizing, netlist, tables, build="build"):
    """One operating point of the whole OTA at code 16 and the nominal Vctrl point."""
    probes = {"m1": kit.probe("pmos", "xota.xm1", "id"), "m3": kit.probe("pmos", "xota.xm3", "id"),
              "unit": kit.probe("nmos", "xota.x1_4_0.xm7a", "id")}
    present = {word for line in netlist.splitlines() if line.startswith("X") for word in line.split()[1:]}
    missing = [net for net in START_NETS if net not in present]
    if missing:
        raise PaltrimError(f"the OTA netlist has no net {', '.join(missing)} for the benches' start point")
    nodes = [f"v(xota.{net})" for net in START_NETS]
    control = [*spice.save_lines([*nodes, *probes.values(), "i(vop)", "i(von)"]), "op", "ac lin 1 1k 1k"]
    result = spice.run(kit, "size_confirm", _bench(kit, sizing, netlist, 16, sizing["vctrl"]["nominal"]), control,
                       [nodes + list(probes.values()), ["i(vop)", "i(von)"]], process=NOMINAL_CORNER, temp=27.0,
                       build=build)
    point, small = result.plots
    read = {name: float(np.real(point[vector][0])) for name, vector in probes.items()}
    read.update({node[7:-1]: float(np.real(point[node][0])) for node in nodes})
    gm = 0.5 * abs(float(np.real(small["i(vop)"][0] - small["i(von)"][0])))
    predicted = sizing["predicted"]
    simulated = {"vb": read["g3"] - read["g1"], "tail_node": read["tail"], "mirror_input": read["d1"],
                 "vcasc": read["vcasc"], "m1_current": abs(read["m1"]), "m3_current": abs(read["m3"]),
                 "unit_current": abs(read["unit"]), "gm_c16": gm}
    expected = {"vb": predicted["vb"]["nominal"], "tail_node": predicted["quad"]["source"],
                "mirror_input": sizing["unit_drain"], "vcasc": sizing["vcasc"],
                "unit_current": predicted["unit_current"]["nominal"], "gm_c16": predicted["gm"]["nominal"]["16"]}
    operating = {"run": str(result.deck), "corner": NOMINAL_CORNER, "code": 16, "vctrl": sizing["vctrl"]["nominal"],
                 "simulated": simulated, "predicted": expected,
                 "error_pct": {key: round(100 * (simulated[key] / value - 1), 2) for key, value in expected.items()},
                 "start": {net: round(read[net], 4) for net in START_NETS}}
    return operating


def confirm_unit(kit, sizing, tables, build="build"):
    """The unit at its drawn size and current, 100 instances; None where it spreads more than the step allows."""
    unit = sizing["unit_stage"]
    record = mismatch_runs.measure(kit, tables, "nmos", unit["mirror_w"], unit["mirror_l"],
                                   current=sizing["currents"]["unit"], samples=100, seed=7,
                                   name="size_unit_mismatch", build=build)
    allowed = sizing["unit"]["allowed_sigma_pct"]
    return {"w": unit["mirror_w"], "l": unit["mirror_l"], "run": record["run"], "samples": record["samples"],
            "seed": record["seed"], "sigma_id_pct": record["sigma_id_pct"], "sigma_vgs_mv": record["sigma_vgs_mv"],
            "gm_id": record["gm_id_bias"], "allowed_sigma_pct": allowed,
            "holds": record["sigma_id_pct"]["value"] <= allowed}


# A unit that the mismatch run refuses is dropped and the next one sized, a few times at most
UNIT_ATTEMPTS = 4


def size_and_confirm(kit, design, tables, mismatch, source, build="build"):
    """Size, confirm the unit with a mismatch run and the whole OTA with one operating point."""
    from .netlist import ota_netlist

    excluded, rejected = [], []
    for _ in range(UNIT_ATTEMPTS):
        sizing = size(kit, design, tables, mismatch, excluded)
        run = confirm_unit(kit, sizing, tables, build)
        if run["holds"]:
            break
        rejected.append(run)
        excluded.append((run["w"], run["l"]))
    else:
        last = rejected[-1]
        raise BudgetError(f"unit: {UNIT_ATTEMPTS} sizes in turn spread more than the {last['allowed_sigma_pct']:.2f} % "
                          f"that the 15 to 16 step allows in 100 instances (last {last['w']:g}/{last['l']:g} um, "
                          f"{last['sigma_id_pct']['value']:.2f} %)")
    # The point's deviations are recorded, not enforced, so that a netlist unlike the sizing (a
    # planted group fault, say) is still built and then fails the benches by measurement
    operating = confirm(kit, sizing, ota_netlist(kit, sizing, source), tables, build)
    sizing["confirmation"] = {"unit_mismatch": run, "rejected_units": rejected, "operating_point": operating}
    return sizing


def load_sizing(path, kit):
    """Read sizing.json of KIT, or stop with the command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise PaltrimError(f"{path} does not exist; write it with python -m paltrim size --kit {kit.name}")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PaltrimError(f"{path} is not valid JSON ({error}); rerun python -m paltrim size --kit {kit.name}") from None
    missing = [key for key in SIZING_KEYS if key not in sizing]
    if sizing.get("format") != FORMAT or sizing.get("kit") != kit.name or missing:
        detail = f"lacks {', '.join(missing)}" if missing else f"is not a format-{FORMAT} sizing of kit {kit.name}"
        raise PaltrimError(f"{path} {detail}; rerun python -m paltrim size --kit {kit.name}")
    return sizing
