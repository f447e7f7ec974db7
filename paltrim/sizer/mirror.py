# Mirror units, their cascodes and the buffer of each mirror input

import math

import numpy as np

from ..lookup import RangeError
from .common import BUDGET_CORNERS, GROUPS, NOMINAL_CORNER, BudgetError

# A sample fails the 15 to 16 step with a probability below 2.5e-4 at 3.7 sigma
STEP_SIGMAS = 3.7
DNL_LIMIT = 0.5

# Share of its saturation voltage that the buffer device above the mirror input keeps
BUFFER_SHARE = 0.5

# The least pole of the input units' diode at the mirror node, estimated at tt from the unit's gate
# load. The gm bandwidth row's 20 MHz was measured at 1.29 (SKY130) and 1.38 (SG13G2) times this
# estimate at the worst corner of each kit's default sizing (.ci/run at ecd1eb3), so 16 MHz keeps the
# row with the smaller of the two ratios
NODE_POLE_MIN = 16e6

# Currents of a cascode bias replica, in reference currents, tried in turn
REPLICA_SHARES = (1, 2, 4, 8, 16, 32)


class Mirror:
    """The unit output stage, the cascodes above it with their bias replicas, and the buffer device."""

    def __init__(self, circuit, bias, mismatch, choice, vcm, input_units, swing):
        self.circuit, self.bias, self.mismatch, self.choice, self.vcm = circuit, bias, mismatch, choice, vcm
        self.swing = swing
        self.input_units = input_units
        self.current = (bias.tail / 2 + bias.buffer) / input_units
        self.drain = None
        self.stack = None
        self.vcasc = self.vcasc_top = None

    # Unit output stage
    def size_unit(self, excluded=(), keep_pole=True):
        """The unit with the least gate capacitance whose current sigma holds the 15 to 16 step and, with
        KEEP_POLE, that keeps the mirror node's pole."""
        circuit, current = self.circuit, self.current
        allowed = 100 * DNL_LIMIT / (STEP_SIGMAS * math.sqrt(2 * 31) / 2)
        points = [point for point in self.mismatch.points if point["device"] == "nmos"]
        widths = sorted({point["w"] for point in points})
        lengths = sorted({point["l"] for point in points})
        levels = sorted({point["gm_id"] for point in points})
        candidates = []
        smallest = 2 * circuit.width_range[0]
        # Narrow devices match worse than their area says, so the width stays on the data's own grid
        for width in widths:
            for length in sorted({*lengths, *np.round(np.geomspace(lengths[0], lengths[-1], 13), 2)}):
                if width < smallest or (width, float(length)) in excluded:
                    continue
                try:
                    drain = self.unit_drain(width, length)
                    if drain is None or not self.stack_fits(width, drain):
                        continue
                    vgs = circuit.vgs("nmos", NOMINAL_CORNER, current, width, length, drain, 0.0)
                except RangeError:
                    continue
                level = circuit.tables.gm_id("nmos", NOMINAL_CORNER, length, width, vgs, drain, 0.0)
                if not levels[0] <= level <= levels[-1]:
                    continue
                sigma = self.mismatch.sigma("nmos", "sigma_id_pct", width, length, level)
                cgg = circuit.value("nmos", "cgg", NOMINAL_CORNER, width, length, vgs, drain, 0.0)
                if sigma <= allowed:
                    gm = circuit.value("nmos", "gm", NOMINAL_CORNER, width, length, vgs, drain, 0.0)
                    candidates.append((cgg, width * length, width, length, vgs, level, sigma, drain,
                                       self.pole(gm, cgg)))
        if not candidates:
            raise BudgetError(f"term 'unit_mirror': no size in the mismatch data reaches {allowed:.2f} % of current "
                              f"sigma at {current:.3g} A with room for its cascode", "unit_mirror")
        # The least gate capacitance among the units that keep the mirror node's pole
        fast = [candidate for candidate in candidates if candidate[-1] >= NODE_POLE_MIN or not keep_pole]
        if not fast:
            best = max(candidates, key=lambda candidate: candidate[-1])
            check_node_pole(best[-1] / 1e6, self.input_units, current)
        cgg, _, width, length, vgs, level, sigma, drain, _ = min(fast)
        width, length = float(width), float(length)
        self.drain = drain
        circuit.add("unit_mirror", "nmos", width, length, 2)
        circuit.add("unit_cascode", "nmos", width, self.choice["cascode_length"], 2)
        return {"current": current, "w": width, "l": length, "vgs": vgs, "drain": drain, "gm_id": level,
                "sigma_pct": sigma, "allowed_sigma_pct": allowed, "step_sigma_lsb": sigma / 100 * math.sqrt(2 * 31) / 2,
                "cgg_ff": cgg * 1e15}

    def unit_drain(self, width, length):
        """The units' drain voltage: their saturation voltage and a margin at the budget corners.

        None where the buffer device, whose drain is the units' gate, would then have no room. The
        buffer device may sit at half its saturation voltage, because the loop around it still
        holds the mirror input there.
        """
        circuit, current = self.circuit, self.current
        probe = 0.2
        cascode = self.choice["cascode_length"]
        lowest, highest = 0.0, math.inf
        for corner in BUDGET_CORNERS:
            vgs = circuit.vgs("nmos", corner, current, width, length, probe, 0.0)
            top = circuit.vgs("nmos", corner, current, width, cascode, 0.3, probe)
            lowest = max(lowest, circuit.saturation("nmos", corner, width, length, vgs, probe, 0.0)
                         + self.choice["unit_drain_margin"])
            highest = min(highest, vgs - BUFFER_SHARE * circuit.saturation("nmos", corner, width, cascode, top, 0.3, probe))
        return round(lowest, 3) if lowest <= highest else None

    def stack_fits(self, width, drain):
        """Whether the cascodes of a unit of WIDTH above DRAIN saturate below VCM less the swing at the budget
        corners, as the headroom budget's output terms ask; at high unit currents a small unit leaves its
        cascodes too little."""
        circuit, current, choice = self.circuit, self.current, self.choice
        cascode, top = choice["cascode_length"], choice["top_cascode_length"]
        ceiling = self.vcm - self.swing
        needed = max(circuit.saturation("nmos", corner, width, cascode,
                                        circuit.vgs("nmos", corner, current, width, cascode, 0.2, drain), 0.2, drain)
                     for corner in BUDGET_CORNERS)
        if top <= 0:
            return ceiling - drain >= needed
        stack = drain + needed + choice["unit_drain_margin"]
        return all(ceiling - stack >= circuit.saturation(
            "nmos", corner, 4 * width, top, circuit.vgs("nmos", corner, current, 4 * width, top, 0.3, stack), 0.3, stack)
            for corner in BUDGET_CORNERS)

    # Cascode biases
    def size_replica(self, gate, foot, cascode, roles):
        """A replica of a unit cascode on a triode device with the same GATE voltage, so its source sits at FOOT."""
        circuit = self.circuit
        diode_role, foot_role, source_role = roles
        for share in REPLICA_SHARES:
            current = share * self.bias.reference
            top = cascode["w"] * current / self.current
            if top < circuit.width_range[0]:
                continue
            length = self.choice["bias_length"]
            while length <= circuit.length_range[1]:
                try:
                    bottom = circuit.width_for(foot_role, "nmos", current, NOMINAL_CORNER, length, gate, foot,
                                               *circuit.width_range)
                except (BudgetError, RangeError):
                    length *= 2
                    continue
                circuit.add(diode_role, "nmos", top, cascode["l"])
                circuit.add(foot_role, "nmos", bottom, length)
                circuit.add(source_role, "pmos", self.choice["pmos_reference_width"] * share, self.choice["bias_length"])
                return
        raise BudgetError(f"term '{foot_role}': no triode device in the table grid holds {foot:.3f} V under the "
                          f"cascode replica at up to {REPLICA_SHARES[-1]} times the reference", foot_role)

    def size_cascodes(self):
        circuit, drain, current = self.circuit, self.drain, self.current
        cascode = circuit.devices["unit_cascode"]
        vgs_cascode = circuit.vgs("nmos", NOMINAL_CORNER, current, cascode["w"], cascode["l"], self.vcm - drain, drain)
        self.vcasc = drain + vgs_cascode
        self.size_replica(self.vcasc, drain, cascode, ("cascode_diode", "cascode_foot", "cascode_source"))

        # A second cascode for each group, above the units, where the design stacks one
        length = self.choice["top_cascode_length"]
        if length > 0:
            needed = max(circuit.saturation("nmos", corner, cascode["w"], cascode["l"],
                                            circuit.vgs("nmos", corner, current, cascode["w"], cascode["l"], 0.2, drain),
                                            0.2, drain) for corner in BUDGET_CORNERS)
            self.stack = drain + needed + self.choice["unit_drain_margin"]
            # Four times the unit's width keeps the second cascode in weak inversion, where it saturates at the least drop
            top = circuit.add("top_cascode", "nmos", 4 * cascode["w"], length)
            vgs_top = circuit.vgs("nmos", NOMINAL_CORNER, current, top["w"], top["l"], self.vcm - self.stack, self.stack)
            self.vcasc_top = self.stack + vgs_top
            # Its bias replica stands on a triode device with the same gate, as the first cascode's does, so that
            # the stack's node follows the corners; a diode there fell 0.25 V at ff_hot on SG13G2
            self.size_replica(self.vcasc_top, self.stack, top,
                              ("top_cascode_diode", "top_cascode_foot", "top_cascode_source"))
            for bit, stages in enumerate(GROUPS):
                circuit.add(f"top_cascode_{bit}", "nmos", stages * top["w"], length)

        # Give the buffer device the cascode's current density, so that the input units see the output units' drain
        # voltage; below the kit's narrowest width, as at high unit currents, it keeps the cascode's W/L at a longer channel
        width = cascode["w"] * self.bias.buffer / current
        narrowest = circuit.width_range[0]
        if width < narrowest:
            circuit.add("buffer", "nmos", narrowest, cascode["l"] * narrowest / width)
        else:
            circuit.add("buffer", "nmos", width, cascode["l"])
        side = self.choice["compensation_side"]
        return {"w": side, "l": side}

    def pole(self, gm, cgg):
        """The pole of the input units' diode at the mirror node, in Hz, for a unit of GM and gate capacitance CGG:
        the input units drive the gates of every unit of the mirror."""
        return self.input_units * gm / (2 * math.pi * (31 + self.input_units) * cgg)

    def node_load(self, unit):
        """The mirror node's gate load and the pole of the input units' diode there, from the unit's figures."""
        mirror = self.circuit.devices["unit_mirror"]
        load = (31 + self.input_units) * unit["cgg_ff"] * 1e-15
        gm_input = self.input_units * self.circuit.value("nmos", "gm", NOMINAL_CORNER, mirror["w"], mirror["l"],
                                                         unit["vgs"], self.drain, 0.0)
        return load * 1e12, gm_input / (2 * math.pi * load) / 1e6


def check_node_pole(pole_mhz, input_units, current):
    """Refuse a mirror node whose estimated pole, POLE_MHZ, falls short of NODE_POLE_MIN."""
    if pole_mhz < NODE_POLE_MIN / 1e6:
        raise BudgetError(f"term 'mirror pole': the input units' diode at the mirror node has its pole at "
                          f"{pole_mhz:.1f} MHz against {NODE_POLE_MIN / 1e6:g} MHz, with {input_units} input units of "
                          f"{current:.3g} A; the unit's gate area, which its matching needs, loads the node more than "
                          f"its current drives it", "mirror pole")
