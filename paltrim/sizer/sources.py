# PMOS output sources and the CMFB

import math

from ..design import optional_choice
from ..lookup import RangeError
from .common import GROUPS, NOMINAL_CORNER, BudgetError, solve


class Sources:
    """The PMOS output sources in groups with their trims and cascodes, the CMFB pairs and loads, and the
    PMOS cascode bias."""

    def __init__(self, circuit, bias, choice, vcm, unit_current, input_units):
        self.circuit, self.bias, self.choice, self.vcm = circuit, bias, choice, vcm
        self.current = unit_current
        self.input_units = input_units
        self.vcascp = None

    def size(self):
        circuit, choice, current = self.circuit, self.choice, self.current

        # Each group copies the unit current from the replica diode, and a share of each group's width
        # takes its gate from the CMFB, so that the loop's range and its loop gain follow the code
        length = choice["source_length"]
        width = choice["source_reference_width"] * current / 1e-6 * length / choice["bias_length"]
        circuit.add("source_unit", "pmos", width, length)
        replicas = 2 * optional_choice(choice, "replica_units")

        # The replicas carry the buffers' share of the unit current besides the quad's. A copy of that share from the
        # PMOS reference feeds the diode's node, so that the diode and the sources follow the quad's share alone and
        # turn off when a high input common mode starves the quad's tail, while the units keep the buffers' share.
        # The copy sits near the diode's drop, which the reference's own gate stands for.
        offset = replicas * self.bias.buffer / self.input_units
        reference = self.bias.reference_gates(NOMINAL_CORNER)[0]
        estimate = choice["pmos_reference_width"] * offset / self.bias.reference
        self.add_in_parts("replica_offset", offset, choice["bias_length"], reference, reference, estimate)
        carried = replicas * current - offset
        diode = circuit.add("source_diode", "pmos", width * carried / current, length)
        vsg = circuit.diode_gate(diode, NOMINAL_CORNER, carried)
        drop, share = choice["source_drain_voltage"], choice["trim_share"]

        # The trim devices keep the sources' W/L at a quarter of their length, so that the CMFB node carries little gate area
        trim = max(circuit.length_range[0], length / 4)
        for bit, stages in enumerate(GROUPS):
            self.size_group(bit, stages, width, length, trim, vsg)
        circuit.add("pull_up", "pmos", circuit.width_range[0], circuit.length_range[0])

        self.size_cmfb(trim, vsg, width)

        # The cascodes' n-well sits on VDD, so their threshold carries the source drop as body bias
        top = circuit.devices["source_cascode_0"]
        vsg = circuit.vgs("pmos", NOMINAL_CORNER, current, top["w"], top["l"], circuit.vdd - drop - self.vcm, drop)
        self.vcascp = circuit.vdd - drop - vsg
        width, length, share = self.diode("pmos", NOMINAL_CORNER, choice["bias_length"], circuit.vdd - self.vcascp)
        circuit.add("pcascode_diode", "pmos", width, length)
        circuit.add("pcascode_sink", "nmos", choice["nmos_reference_width"] * share, choice["bias_length"])

    def size_cmfb(self, trim, vsg, width):
        """The CMFB pairs and their diode loads, each load at the replica diode's gate voltage for its current with
        both outputs at VCM, so that the pairs put the trim gates there at rest.

        Where the design gives cmfb_sense_share, the output side of each pair is wider and takes that share of its
        tail at rest, and a sink on the trim gates makes up the VCM side's load to the current of equal pairs, so
        that the load and the pole of the trim gates are those of equal pairs. The pairs' transconductance at their
        operating point, and so the loop gain, is about 4 share (1 - share) of that of equal pairs in weak inversion.
        A die whose outputs sit apart at the rails steers each pair wholly to one side, so the VCM side's load then
        carries 2 share times its current at rest, and the loop lifts both outputs. With equal pairs that load
        carries its current at rest, and the loop reads no error while one output holds the inputs of its level
        shifters below their range."""
        circuit, choice = self.circuit, self.choice
        share = optional_choice(choice, "cmfb_sense_share")
        load = circuit.width_for("cmfb_load", "pmos", self.bias.cmfb, NOMINAL_CORNER, trim, vsg, vsg,
                                 circuit.width_range[0], 64 * width)
        circuit.add("cmfb_load", "pmos", load, trim)
        pair_width, pair_length = choice["steering_width"], choice["bias_length"] / 2
        circuit.add("cmfb_pair", "nmos", pair_width, pair_length)
        if share == 0.5:
            return

        # Solve the output side at the VCM side's gate voltage, from the drains at the loads' gate voltage
        sense_load = circuit.width_for("cmfb_sense_load", "pmos", 2 * share * self.bias.cmfb, NOMINAL_CORNER, trim,
                                       vsg, vsg, circuit.width_range[0], 64 * width)
        circuit.add("cmfb_sense_load", "pmos", sense_load, trim)
        vgs = circuit.vgs("nmos", NOMINAL_CORNER, (1 - share) * self.bias.cmfb, pair_width, pair_length, 1.0, 0.0)
        vds = circuit.vdd - vsg - (self.vcm - vgs)
        vgs = circuit.vgs("nmos", NOMINAL_CORNER, (1 - share) * self.bias.cmfb, pair_width, pair_length, vds, 0.0)
        sense = circuit.width_for("cmfb_sense_pair", "nmos", share * self.bias.cmfb, NOMINAL_CORNER, pair_length,
                                  vgs, vds, circuit.width_range[0], 64 * pair_width)
        circuit.add("cmfb_sense_pair", "nmos", sense, pair_length)
        sink = (2 * share - 1) * self.bias.cmfb / self.bias.reference
        circuit.add("cmfb_sink", "nmos", choice["nmos_reference_width"] * sink, choice["bias_length"])

    def add_in_parts(self, role, current, length, vsg, vsd, estimate, most=None):
        """A PMOS of ROLE that carries CURRENT, solved on the tables for one part at a fixed part count, from the
        count that ESTIMATE (um) needs up to MOST, or four times that count.

        Across a count's step the current jumps, and a solve over the whole width stopped on the step and left the
        4-stage group short enough to hold the output common mode 47 mV below VCM at code 4 on SKY130."""
        circuit = self.circuit
        parts = first = max(1, math.ceil(estimate / circuit.width_range[1]))
        while True:
            try:
                part = circuit.width_for(role, "pmos", current / parts, NOMINAL_CORNER, length, vsg, vsd,
                                         *circuit.width_range)
                break
            except BudgetError:
                if parts > (most or 4 * first):
                    raise
                parts += 1
        circuit.add(role, "pmos", parts * part, length, parts=parts)

    def group_share(self, stages):
        """The share of a group of STAGES units that its trim carries: trim_share, and at least trim_least_units of
        one unit's current, so that the CMFB keeps that much of a unit's current in hand at the lowest codes."""
        return max(self.choice["trim_share"], optional_choice(self.choice, "trim_least_units") / stages)

    def trim_parts(self, stages):
        """How many equal parts the trim of a group of STAGES units is drawn as: one where it carries trim_share of
        its group, and else the fewest that carry its current at no more than trim_part_units of a unit's current
        each (trim_share where the design leaves that out)."""
        share = self.group_share(stages)
        if share <= self.choice["trim_share"]:
            return 1
        part_units = optional_choice(self.choice, "trim_part_units") or self.choice["trim_share"]
        return math.ceil(share * stages / part_units - 1e-9)

    def size_group(self, bit, stages, width, length, trim, vsg):
        """The main device, trim and cascode of the source group of bit BIT, solved on the tables at the
        diode's gate, because current per width moves with the width."""
        circuit, current = self.circuit, self.current
        drop, share = self.choice["source_drain_voltage"], self.group_share(stages)

        # The trim is solved on the tables, and one narrower than the kit allows takes a longer channel instead.
        # At the longest channel a trim of the narrowest width may still carry more than its share, as at
        # low unit currents, and the main device then carries the rest of the group's current. A trim that
        # carries more than trim_share of its group, as trim_least_units gives the small groups, is drawn as
        # parts that each carry trim_part_units of one unit's current (trim_share where the design leaves it
        # out), so that its current spreads as its parts' do and not as one short device's.
        role = f"source_trim_{bit}"
        wanted, main = share * stages * current, (1 - share) * stages * current
        parts = self.trim_parts(stages)
        drawn = parts if parts > 1 else None
        narrowest, longest = circuit.width_range[0], circuit.length_range[1]

        def trim_current(device_width, channel):
            return circuit.value("pmos", "id", NOMINAL_CORNER, device_width, channel, vsg, drop, 0.0)

        def trim_error(log_size, narrow=False):
            size = math.exp(log_size)
            return math.log(trim_current(*((narrowest, size) if narrow else (size, trim)))) - math.log(wanted / parts)

        if trim_error(math.log(narrowest)) <= 0:
            part = math.exp(solve(trim_error, math.log(narrowest), math.log(4 * stages * width), role, quantity="width"))
            circuit.add(role, "pmos", parts * part, trim, parts=drawn)
        elif trim_error(math.log(longest), narrow=True) <= 0:
            channel = math.exp(solve(lambda size: trim_error(size, narrow=True), math.log(trim), math.log(longest),
                                     role, quantity="length"))
            circuit.add(role, "pmos", parts * narrowest, channel, parts=drawn)
        else:
            circuit.add(role, "pmos", parts * narrowest, longest, parts=drawn)
            carried = parts * trim_current(narrowest, longest)
            if carried >= 0.5 * stages * current:
                drawn_as = f"{parts} parts of {narrowest:g}/{longest:g} um" if parts > 1 else f"{narrowest:g}/{longest:g} um"
                raise BudgetError(f"term '{role}': the narrowest trim at the longest channel, {drawn_as}, "
                                  f"carries {carried:.3g} A, half or more of the group's {stages * current:.3g} A", role)
            main = stages * current - carried

        estimate = (1 - share) * stages * width
        first = max(1, math.ceil(estimate / circuit.width_range[1]))
        self.add_in_parts(f"source_main_{bit}", main, length, vsg, drop, estimate, 4 * max(stages, first))
        circuit.add(f"source_cascode_{bit}", "pmos", stages * width, self.choice["cascode_length"])

    def diode(self, device, corner, length, vgs):
        """Width, length and current share of a diode that sits at VGS on a share of the reference.

        The share is a power of 2 down to a quarter, and the length grows to the table's longest,
        until the width lies inside the table.
        """
        circuit = self.circuit
        for share in (1.0, 0.5, 0.25):
            current = share * self.bias.reference
            size = length
            while size <= circuit.length_range[1]:
                try:
                    width = circuit.width_for("pcascode_diode", device, current, corner, size, vgs, vgs,
                                              *circuit.width_range)
                    return width, size, share
                except (BudgetError, RangeError):
                    size *= 2
        raise BudgetError(f"term 'pcascode_diode': no {device} diode in the table grid carries a quarter of the "
                          f"reference or more at {vgs:.3f} V", "pcascode_diode")
