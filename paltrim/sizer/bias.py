# Bias currents, mirror copies and the Vctrl steering pair

from ..design import optional_choice
from .common import NOMINAL_CORNER, solve


class Bias:
    """The reference diodes, their copies and the steering pair, from the reference current and the tail.

    The level shifters' currents, with the devices that make and steer them, are SCALE times the chosen
    ones, so that a quad of more gate area than the chosen one keeps its gate nodes' pole. Vb rests on
    ratios of those currents and on their densities, so it does not move with the scale."""

    def __init__(self, circuit, choice, vcm, tail, scale=1.0):
        self.circuit, self.choice, self.vcm = circuit, choice, vcm
        self.reference = choice["ibias"]
        self.tail = tail
        self.scale = scale
        self.follower = choice["follower_ratio"] * self.reference * scale
        self.steering = choice["steering_ratio"] * self.reference * scale
        self.buffer = choice["buffer_ratio"] * self.reference
        self.cmfb = choice["cmfb_ratio"] * self.reference
        self.floor = choice["floor_ratio"] * self.follower
        self._gates = {}
        self._steered = {}

    def draw(self):
        """The mirror copies, each a multiple of the reference width at the bias length, and the switches."""
        circuit, choice = self.circuit, self.choice
        length = choice["bias_length"]
        pmos_width, nmos_width = choice["pmos_reference_width"], choice["nmos_reference_width"]
        scale = self.scale
        circuit.add("bias_p", "pmos", pmos_width, length)
        circuit.add("bias_copy_p", "pmos", pmos_width, length)
        circuit.add("bias_n", "nmos", nmos_width, length)
        circuit.add("tail", "pmos", pmos_width * self.tail / self.reference, length)
        circuit.add("follower_sink", "nmos", nmos_width * choice["follower_ratio"] * scale, length)
        circuit.add("steer_tail", "nmos", nmos_width * choice["steering_ratio"] * scale, length)
        circuit.add("steer_diode_p", "pmos", pmos_width * choice["steering_ratio"] * scale, length)
        # The steered sinks and their diode are a chosen number of reference widths wide: wide enough to
        # saturate at the far end of the linear range with the whole steered current, narrow enough
        # that their leakage at the low Vctrl point stays small against the floor at ff_hot
        circuit.add("steer_diode_n", "nmos", nmos_width * choice["steered_sink_scale"] * scale, length)
        circuit.add("steer_sink", "nmos", nmos_width * choice["steered_sink_scale"] * scale, length)
        if self.floor > 0:
            self.draw_floor(nmos_width * choice["follower_ratio"] * choice["floor_ratio"] * scale, length)
        circuit.add("buffer_source", "pmos", pmos_width * choice["buffer_ratio"], length)
        circuit.add("cascode_source", "pmos", pmos_width, length)
        circuit.add("pcascode_sink", "nmos", nmos_width, length)
        circuit.add("cmfb_tail", "nmos", nmos_width * choice["cmfb_ratio"], length)
        circuit.add("steer_pair", "nmos", choice["steering_width"] * scale, length / 2)
        share = optional_choice(choice, "clamp_share")
        if share > 0:
            self.draw_clamp(share, pmos_width, nmos_width, length)

        # Switches and inverters at the kit's smallest device
        width, short = circuit.width_range[0], circuit.length_range[0]
        for role in ("switch", "discharge", "inverter_n"):
            circuit.add(role, "nmos", width, short)
        circuit.add("inverter_p", "pmos", 2 * width, short)
        circuit.add("top_switch", "pmos", width, short)

    def draw_clamp(self, share, pmos_width, nmos_width, length):
        """The tail clamp. A copy of the tail device at the reference current feeds a PMOS diode into a sink of
        SHARE of the reference, so that the diode's source sits where the tail device keeps SHARE of its
        current, and the bypass pair, the diode copied for the tail's kept share, joins the tail node to d1 and
        d2. The diode and the bypass run at four times the reference copies' current density at half the bias
        length, because the bypass's capacitance on the tail node lets a fast rise of the inputs starve the quad
        for as long as the tail current takes to charge it: at the bias length, with a share of 0.9, the code
        step at the low Vctrl point still oscillated at ff_cold.

        The bypass is drawn in parts of the diode's width, one for each reference current of its half of the
        tail, because a narrower PMOS carries more current for its width: with parts twice the diode's width the
        tail device kept only 0.6 of its current where 0.7 was chosen, at ss_cold."""
        circuit = self.circuit
        short = length / 2
        circuit.add("clamp_source", "pmos", pmos_width, length)
        circuit.add("clamp_sink", "nmos", nmos_width * share, length)
        circuit.add("clamp_diode", "pmos", pmos_width / 8 * share, short)
        parts = max(1, round(self.tail / self.reference / 2))
        circuit.add("clamp_bypass", "pmos", pmos_width / 8 * share * self.tail / self.reference / 2, short, parts=parts)

    def draw_floor(self, width, length):
        """The floor sink of g1 and g2, solved on the tables at the NMOS reference's gate for its share of the
        follower current at the typical corner. A narrow copy carries less than its width ratio says
        in weak inversion, so the width is solved rather than scaled."""
        self.circuit.add("shifter_floor", "nmos", width, length)
        vgs = self.reference_gates(NOMINAL_CORNER)[1]
        solved = self.circuit.width_for("shifter_floor", "nmos", self.floor, NOMINAL_CORNER, length, vgs, 0.3,
                                        self.circuit.width_range[0], 4 * width)
        self.circuit.add("shifter_floor", "nmos", solved, length)

    # Reference diodes and mirror copies
    def reference_gates(self, corner):
        """Gate voltages of the PMOS and NMOS reference diodes; the NMOS one is fed by a PMOS copy."""
        if corner not in self._gates:
            circuit = self.circuit
            vsg = circuit.diode_gate(circuit.devices["bias_p"], corner, self.reference)
            copy = circuit.devices["bias_copy_p"]
            vgs = 0.5 * circuit.vdd
            for _ in range(4):
                current = circuit.value("pmos", "id", corner, copy["w"], copy["l"], vsg, circuit.vdd - vgs, 0.0)
                vgs = circuit.diode_gate(circuit.devices["bias_n"], corner, current)
            self._gates[corner] = (vsg, vgs)
        return self._gates[corner]

    def copy(self, corner, role, vds, quantity="id"):
        """Current (or another QUANTITY) of the mirror copy ROLE of a reference diode at drain-source voltage VDS."""
        device = self.circuit.devices[role]
        vsg, vgs = self.reference_gates(corner)
        gate = vsg if device["type"] == "pmos" else vgs
        return self.circuit.value(device["type"], quantity, corner, device["w"], device["l"], gate, vds, 0.0)

    # Vctrl steering
    def steered(self, corner, vctrl):
        """The VCTRL side's current of the steering pair, the gate voltage of the sinks that copy it, the
        pair's tail and the VCTRL side's share of it. Every sizing step asks for the same few points,
        so each is worked out once."""
        key = (corner, round(vctrl, 9))
        if key not in self._steered:
            self._steered[key] = self._steer(corner, vctrl)
        return self._steered[key]

    def _steer(self, corner, vctrl):
        circuit = self.circuit
        vdd = circuit.vdd
        pair = circuit.devices["steer_pair"]
        node, drain, share = self.vcm - 0.5 * vdd, 0.6 * vdd, 0.5
        for _ in range(4):
            tail = self.copy(corner, "steer_tail", node)

            def error(share, tail=tail, node=node, drain=drain):
                vgs_vcm = circuit.vgs("nmos", corner, tail * (1 - share), pair["w"], pair["l"], vdd - node, node)
                vgs_ctrl = circuit.vgs("nmos", corner, tail * share, pair["w"], pair["l"], drain - node, node)
                return (vgs_ctrl - vgs_vcm) - (vctrl - self.vcm)

            # Beyond 1 % either way the pair counts as fully steered
            low, high = 0.01, 0.99
            if error(low) > 0:
                share = low
            elif error(high) < 0:
                share = high
            else:
                share = solve(error, low, high, "steer_pair", quantity=f"share at VCTRL = {vctrl:.3f} V ({corner})")
            pair_vgs = circuit.vgs("nmos", corner, tail * (1 - share), pair["w"], pair["l"], vdd - node, node)
            node = self.vcm - pair_vgs
            drain = vdd - circuit.diode_gate(circuit.devices["steer_diode_p"], corner, tail * share)
        current = tail * share

        # Copy the VCTRL side through the PMOS diode and the NMOS diode of the sinks
        diode_p = circuit.devices["steer_diode_p"]
        vsg = circuit.diode_gate(diode_p, corner, current)
        vgs = 0.4 * vdd
        for _ in range(4):
            copied = circuit.value("pmos", "id", corner, diode_p["w"], diode_p["l"], vsg, vdd - vgs, 0.0)
            vgs = circuit.diode_gate(circuit.devices["steer_diode_n"], corner, copied)
        return current, vgs, tail, share

    def forget(self):
        """Drop the worked-out points, after the devices that they rest on have changed."""
        self._gates.clear()
        self._steered.clear()

