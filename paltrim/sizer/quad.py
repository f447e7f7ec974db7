# Quad and level shifters

import math

import numpy as np

from ..lookup import RangeError
from .common import BUDGET_CORNERS, NOMINAL_CORNER, BudgetError, solve

# Input units beyond the 31 output units of a mirror would divide its gm down further than the code does
INPUT_UNITS_MAX = 31

# The quad's gate nodes must keep their pole at least twice the specification's 20 MHz gm bandwidth row,
# because the mirror node's pole already sits near that row
SHIFTER_POLE_MIN = 2 * 20e6

# A quad wider than the chosen width is drawn as parallel parts, up to this many
QUAD_PARTS_MAX = 32

# Each part is between these shares of the chosen width, so that its current density stays near the
# chosen one; a part a little wider than the chosen one is the chosen quad at a slightly different drain
PART_SHARE_MIN, PART_SHARE_MAX = 0.9, 1.02


def layouts(count, units):
    """Input units and quad parts for a quad of COUNT chosen widths at UNITS input units, in the order tried.

    More input units need a proportionally larger quad for the same gm at code 16. Each unit count from
    UNITS up whose quad splits into parts of PART_SHARE_MIN to PART_SHARE_MAX of the chosen width is a
    choice, the fewest units first; where none does, the units whose parts come nearest the chosen
    width. Returns a list of (units, parts, quad count)."""
    if units > INPUT_UNITS_MAX:
        raise BudgetError(f"term 'input units': {units} input units are more than the {INPUT_UNITS_MAX} output "
                          f"units of a mirror", "input units")
    choices, best = [], None
    for more in range(units, INPUT_UNITS_MAX + 1):
        scaled = count * more / units
        parts = max(1, math.ceil(scaled / PART_SHARE_MAX))
        share = scaled / parts
        if parts > QUAD_PARTS_MAX:
            if not choices:
                raise BudgetError(f"term 'quad': the target needs {scaled:.1f} quad parts of the chosen width at "
                                  f"{more} input units, more than {QUAD_PARTS_MAX}", "quad")
            break
        if share >= PART_SHARE_MIN:
            choices.append((more, parts, scaled))
        elif best is None or share > best[3]:
            best = (more, parts, scaled, share)
    if choices:
        return choices
    if best[3] < 0.5:
        raise BudgetError(f"term 'input units': the target needs a quad of {count:.3g} chosen widths at {units} input "
                          f"units, under half a part at {INPUT_UNITS_MAX}", "input units")
    return [best[:3]]


def layout(count, units):
    """The first choice of layouts()."""
    return layouts(count, units)[0]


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


class Quad:
    """M1 to M4 with their level shifters, sized for the target gm at code 16 and the nominal Vctrl point."""

    def __init__(self, circuit, bias, choice, vcm, input_units):
        self.circuit, self.bias, self.choice, self.vcm = circuit, bias, choice, vcm
        self.input_units = input_units
        self.drain = None

    def draw_shifters(self):
        self.circuit.add("follower", "nmos", self.choice["follower_width"] * self.bias.scale, self.choice["follower_length"])

    # Level shifters
    def follower_out(self, corner, gate, sink, sink_gds):
        """Source voltage, small-signal gain, gm and current of a level shifter whose sink carries SINK(node)
        with SINK_GDS(node)."""
        circuit = self.circuit
        device = circuit.devices["follower"]
        vdd = circuit.vdd
        node = gate - 0.6
        for _ in range(8):
            node = gate - circuit.vgs("nmos", corner, sink(node), device["w"], device["l"], vdd - node, node)
        vgs = gate - node
        gm = circuit.value("nmos", "gm", corner, device["w"], device["l"], vgs, vdd - node, node)
        gmb = circuit.value("nmos", "gmb", corner, device["w"], device["l"], vgs, vdd - node, node)
        gds = circuit.value("nmos", "gds", corner, device["w"], device["l"], vgs, vdd - node, node)
        return node, gm / (gm + gmb + gds + sink_gds(node)), gm, sink(node)

    def shifters(self, corner, vctrl, gate=None):
        """Gate voltages of M1 and M3, Vb and the two followers' gains."""
        circuit, bias = self.circuit, self.bias
        gate = self.vcm if gate is None else gate
        steered, steer_gate, steer_tail, share = bias.steered(corner, vctrl)
        extra = circuit.devices["steer_sink"]

        def sink1(node, quantity="id"):
            floor = bias.copy(corner, "shifter_floor", node, quantity) if bias.floor > 0 else 0.0
            return bias.copy(corner, "follower_sink", node, quantity) + floor + circuit.value(
                "nmos", quantity, corner, extra["w"], extra["l"], steer_gate, node, 0.0)

        def sink3(node, quantity="id"):
            return bias.copy(corner, "follower_sink", node, quantity)

        g1, gain1, gm1, current1 = self.follower_out(corner, gate, sink1, lambda node: sink1(node, "gds"))
        g3, gain3, gm3, current3 = self.follower_out(corner, gate, sink3, lambda node: sink3(node, "gds"))
        return {"g1": g1, "g3": g3, "vb": g3 - g1, "gain1": gain1, "gain3": gain3, "extra": steered,
                "steer_tail": steer_tail, "share": share, "follower_gm1": gm1, "follower_gm3": gm3,
                "follower_current1": current1, "follower_current3": current3}

    # Quad at rest
    def point(self, corner, width, length, shift, drain, parts=1):
        """Source node and M1, M3 source-gate voltages of the quad of PARTS parallel parts at rest, with the tail fixed."""
        circuit, bias = self.circuit, self.bias
        vdd = circuit.vdd
        vb = shift["vb"]

        def lookup(device, quantity, corner, width, length, vgs, vds, vsb):
            return circuit.value(device, quantity, corner, width, length, vgs, vds, vsb, parts=parts)

        def tail_current(vsg1):
            return bias.copy(corner, "tail", vdd - shift["g1"] - vsg1)

        def error(vsg1):
            vds = vsg1 + shift["g1"] - drain
            return 2 * (lookup("pmos", "id", corner, width, length, vsg1, vds, 0.0)
                        + lookup("pmos", "id", corner, width, length, vsg1 - vb, vds, 0.0)) - tail_current(vsg1)

        vsg1 = solve(error, vb + 0.05, circuit.vgs_top, "quad",
                     quantity=f"operating point of {width:.3g}/{length:.3g} um with a {bias.tail:.3g} A tail ({corner})")
        source = shift["g1"] + vsg1
        vds = source - drain
        slope = mu_cox(lookup, corner, width, length, vsg1, vb, vds)
        gm1 = lookup("pmos", "gm", corner, width, length, vsg1, vds, 0.0)
        gm3 = lookup("pmos", "gm", corner, width, length, vsg1 - vb, vds, 0.0)
        gain = (shift["gain1"] * gm1 - shift["gain3"] * gm3) / (gm1 - gm3)
        vth = lookup("pmos", "vth", corner, width, length, vsg1, vds, 0.0)
        return {"source": source, "vsg1": vsg1, "vsg3": vsg1 - vb, "vds": vds, "mu_cox": slope, "gm1": gm1, "gm3": gm3,
                "gain": gain, "vth": vth, "k": k_factor(slope, width, length), "tail": tail_current(vsg1)}

    def size(self, target_gm, drain, parts=None):
        """The quad width whose K gives TARGET_GM at code 16 and the nominal Vctrl point at the chosen length.

        Without PARTS, the quad is counted in parts of the chosen width, a count that need not be whole,
        so that its current density stays as at the chosen quad: SKY130 PMOS devices carry about 10 % less
        current for each um at 4.4 um than at 2.2 um, which costs the tail its headroom. With PARTS, the
        part width of a drawn quad of that many parts is solved, and the quad is recorded. Returns the
        total width."""
        self.drain = drain
        length, chosen = self.choice["quad_length"], self.choice["quad_width"]
        shift = self.shifters(NOMINAL_CORNER, self.vcm)
        gain_guess = 0.5 * (shift["gain1"] + shift["gain3"])
        wanted = target_gm * self.input_units / (16 * shift["vb"] * gain_guess)

        def error(log_width):
            width = math.exp(log_width)
            point = self.point(NOMINAL_CORNER, width, length, shift, drain, width / chosen if parts is None else parts)
            return math.log(point["k"] * point["gain"] / gain_guess) - math.log(wanted)

        if parts is None:
            low, high, drawn = chosen / 64, 2 * QUAD_PARTS_MAX * chosen, f"parts of {chosen:g} um"
        elif parts == 1:
            # The table's whole width range, on the grid that sized the chosen quad: K is not monotonic
            # in the width everywhere between the table's width points, and this grid finds the root
            # that the chosen width records
            low, high, drawn = self.circuit.width_range[0], 4 * self.circuit.width_range[1], "one part"
        else:
            low, high = parts * max(chosen / 2, self.circuit.width_range[0]), parts * min(2 * chosen, self.circuit.width_range[1])
            drawn = f"{parts} parts"
        # The far ends may hold no operating point, so the root is bracketed on a coarse grid first
        grid = np.linspace(math.log(low), math.log(high), 25)
        errors = []
        for variable in grid:
            try:
                errors.append(error(variable))
            except (BudgetError, RangeError):
                errors.append(math.nan)
        brackets = [index for index in range(len(grid) - 1) if errors[index] * errors[index + 1] <= 0]
        if not brackets:
            raise BudgetError(f"term 'quad': no quad of {drawn} at L = {length:g} um between {low:.3g} and "
                              f"{high:.3g} um in all gives K = {wanted:.3g} A/V2 for the target gm", "quad")
        index = brackets[0]
        width = math.exp(solve(error, grid[index], grid[index + 1], "quad", quantity="width"))
        if parts is not None:
            self.circuit.add("quad", "pmos", width, length, parts=parts)
        return width

    def gm_at(self, corner, vctrl, code):
        shift = self.shifters(corner, vctrl)
        quad = self.circuit.devices["quad"]
        point = self.point(corner, quad["w"], quad["l"], shift, self.drain, quad["parts"])
        return point["k"] * shift["vb"] * code / self.input_units * point["gain"], shift, point

    def shifter_poles(self, vctrl):
        """The pole of each quad gate node at VCTRL at ss_cold and ff_hot: the shifter's gm over the
        gate capacitance of its quad device. It leaves out the sinks' drains and the shifter's own source, so it
        reads high; at the low point gm is the small difference of the M1 and M3 paths, where both poles count."""
        rows = []
        circuit = self.circuit
        quad = circuit.devices["quad"]
        for corner in BUDGET_CORNERS:
            shift = self.shifters(corner, vctrl)
            point = self.point(corner, quad["w"], quad["l"], shift, self.drain, quad["parts"])
            for node, gm, vsg in (("g1", shift["follower_gm1"], point["vsg1"]), ("g3", shift["follower_gm3"], point["vsg3"])):
                cgg = circuit.value("pmos", "cgg", corner, quad["w"], quad["l"], vsg, point["vds"], 0.0, parts=quad["parts"])
                rows.append({"corner": corner, "node": node, "pole_mhz": round(gm / (2 * math.pi * cgg) / 1e6, 2)})
        return rows


def check_shifter_poles(rows):
    slowest = min(rows, key=lambda row: row["pole_mhz"])
    if slowest["pole_mhz"] < SHIFTER_POLE_MIN / 1e6:
        raise BudgetError(f"term 'shifter pole': the {slowest['node']} node at {slowest['corner']}, low Vctrl point, "
                          f"has its pole at {slowest['pole_mhz']:.1f} MHz against {SHIFTER_POLE_MIN / 1e6:g} MHz; a "
                          f"larger quad loads it, so lower sigma(Vb) through the level shifters first", "shifter pole")
