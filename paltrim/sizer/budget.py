# Headroom budget at both ends of the Vctrl range

from .common import BUDGET_CORNERS, BudgetError
from .mirror import BUFFER_SHARE

# Each input swings 75 mV either way at the 150 mV of the linearity row
SWING = 0.075


def rows(circuit, bias, quad, mirror, vctrl, strong_inversion, swing):
    """Every term of the budget at ss_cold and ff_hot and both Vctrl ends, with its margin."""
    result = []
    devices, vdd, vcm, drain, current = circuit.devices, circuit.vdd, quad.vcm, mirror.drain, mirror.current
    drawn = devices["quad"]
    for corner in BUDGET_CORNERS:
        for name in ("low", "high"):
            # The quad at rest and with each input 75 mV up at the followers
            shift = quad.shifters(corner, vctrl[name])
            point = quad.point(corner, drawn["w"], drawn["l"], shift, drain, drawn["parts"])
            raised = quad.shifters(corner, vctrl[name], vcm + SWING)
            lowered = quad.shifters(corner, vctrl[name], vcm - SWING)
            rise = raised["g1"] - shift["g1"]
            tail = devices["tail"]
            tail_vgs = circuit.vgs("pmos", corner, bias.tail, tail["w"], tail["l"], vdd - point["source"], 0.0)
            tail_sat = circuit.saturation("pmos", corner, tail["w"], tail["l"], tail_vgs, 0.3, 0.0)
            terms = [
                ("tail", vdd - (point["source"] + rise), tail_sat),
                ("quad strong inversion", point["vsg3"] - point["vth"] - rise, strong_inversion),
                ("quad drain", shift["g1"] - rise + point["vth"] - drain, 0.0),
            ]

            # Level shifter sinks at the lowest gate
            sink_sat = 0.0
            for role, sunk in (("follower_sink", bias.follower), ("steer_sink", shift["extra"])):
                sink = devices[role]
                sink_vgs = circuit.vgs("nmos", corner, sunk, sink["w"], sink["l"], 0.3, 0.0)
                sink_sat = max(sink_sat, circuit.saturation("nmos", corner, sink["w"], sink["l"], sink_vgs, 0.3, 0.0))
            terms.append(("level shifters", lowered["g1"], sink_sat))

            # Mirror input at the unit's drain voltage, and the buffer device above it
            unit = devices["unit_mirror"]
            mirror_vgs = circuit.vgs("nmos", corner, current, unit["w"], unit["l"], drain, 0.0)
            mirror_sat = circuit.saturation("nmos", corner, unit["w"], unit["l"], mirror_vgs, drain, 0.0)
            terms.append(("mirror input", drain, mirror_sat))
            cascode = devices["unit_cascode"]
            cascode_vgs = circuit.vgs("nmos", corner, current, cascode["w"], cascode["l"], 0.3, drain)
            cascode_sat = circuit.saturation("nmos", corner, cascode["w"], cascode["l"], cascode_vgs, 0.3, drain)
            terms.append(("buffer", mirror_vgs - drain, BUFFER_SHARE * cascode_sat))

            # Cascoded output with its swing, at the code-16 current
            stack = mirror.stack
            if stack is None:
                terms.append(("output cascode", vcm - swing - drain, cascode_sat))
            else:
                top = devices["top_cascode"]
                top_vgs = circuit.vgs("nmos", corner, current, top["w"], top["l"], 0.3, stack)
                top_sat = circuit.saturation("nmos", corner, top["w"], top["l"], top_vgs, 0.3, stack)
                terms.append(("output cascode", stack - drain, cascode_sat))
                terms.append(("top cascode", vcm - swing - stack, top_sat))
            source, top = devices["source_unit"], devices["source_cascode_0"]
            source_vsg = circuit.vgs("pmos", corner, current, source["w"], source["l"], 0.3, 0.0)
            source_sat = circuit.saturation("pmos", corner, source["w"], source["l"], source_vsg, 0.3, 0.0)
            top_vsg = circuit.vgs("pmos", corner, current, top["w"], top["l"], 0.3, 0.0)
            top_sat = circuit.saturation("pmos", corner, top["w"], top["l"], top_vsg, 0.3, 0.0)
            terms.append(("output sources", vdd - vcm - swing, source_sat + top_sat))
            for term, available, needed in terms:
                result.append({"corner": corner, "vctrl": name, "term": term, "available": round(available, 4),
                               "needed": round(needed, 4), "margin": round(available - needed, 4)})
    return result


def check(budget):
    failing = [row for row in budget if row["margin"] < 0]
    if failing:
        worst = min(failing, key=lambda row: row["margin"])
        raise BudgetError(f"headroom budget does not close: term '{worst['term']}' at {worst['corner']}, "
                          f"{worst['vctrl']} Vctrl point, has {1000 * worst['available']:.0f} mV against "
                          f"{1000 * worst['needed']:.0f} mV needed (margin {1000 * worst['margin']:.0f} mV)", worst["term"])
