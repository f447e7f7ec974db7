# Predicted gm, noise, supply current and DC gain at the typical corner

import math

from ..design import optional_choice
from .common import CODES, NOMINAL_CORNER, POINTS

BOLTZMANN = 1.380649e-23


def predict(circuit, bias, quad, mirror, vctrl, choice):
    gm, vb, units = {}, {}, {}
    input_units = quad.input_units
    for name in POINTS:
        value, shift, point = quad.gm_at(NOMINAL_CORNER, vctrl[name], 1)
        gm[name] = {str(code): value * code for code in CODES}
        vb[name] = shift["vb"]
        units[name] = (point["tail"] / 2 + bias.buffer) / input_units
    shift = quad.shifters(NOMINAL_CORNER, vctrl["nominal"])
    drawn = circuit.devices["quad"]
    point = quad.point(NOMINAL_CORNER, drawn["w"], drawn["l"], shift, mirror.drain, drawn["parts"])

    # Equation 7 of the paper, referred through the followers. The quad's bulk sits on its
    # source, so the body term chi is zero.
    temperature = 300.15
    transconductance = point["gm1"] - point["gm3"]
    density = 16 / 3 * BOLTZMANN * temperature / transconductance * (2 * point["gm3"] / transconductance)
    noise = math.sqrt(density) / point["gain"] * 1e9

    # Supply current at code 31 and the high Vctrl point
    extra = bias.steered(NOMINAL_CORNER, vctrl["high"])[0]
    high = units["high"]
    tail = input_units * 2 * high - 2 * bias.buffer
    supply = (4 * bias.reference + tail + bias.steering + extra + 4 * bias.follower + 2 * extra
              + 2 * bias.buffer + 2 * 31 * high + 2 * optional_choice(choice, "replica_units") * high
              + 2 * bias.cmfb + (2 * optional_choice(choice, "cmfb_sense_share") - 1) * bias.cmfb
              + optional_choice(choice, "clamp_share") * bias.reference)
    # Each output carries gm times Vid, so the differential output is twice gm over one output's conductance
    gain = {name: 20 * math.log10(2 * gm[name]["1"] / output_conductance(circuit, mirror, choice, units[name]))
            for name in POINTS}
    return {"gm": gm, "vb": vb, "noise_500k_nv": noise, "idd_c31": supply, "quad": point, "dc_gain_db": gain,
            "unit_current": units}


def output_conductance(circuit, mirror, choice, current):
    """Conductance of one output for each active unit: the cascoded unit and its share of the PMOS sources.

    Both sides carry the code's current, so the conductance for each unit, and with it the
    DC gain, hardly moves with the code.
    """
    devices, drain, vcm = circuit.devices, mirror.drain, mirror.vcm
    unit, cascode = devices["unit_mirror"], devices["unit_cascode"]
    vgs = circuit.vgs("nmos", NOMINAL_CORNER, current, unit["w"], unit["l"], drain, 0.0)
    gds_unit = circuit.value("nmos", "gds", NOMINAL_CORNER, unit["w"], unit["l"], vgs, drain, 0.0)
    top = vcm - drain
    vgs = circuit.vgs("nmos", NOMINAL_CORNER, current, cascode["w"], cascode["l"], top, drain)
    gm = sum(circuit.value("nmos", quantity, NOMINAL_CORNER, cascode["w"], cascode["l"], vgs, top, drain)
             for quantity in ("gm", "gmb"))
    units = gds_unit * circuit.value("nmos", "gds", NOMINAL_CORNER, cascode["w"], cascode["l"], vgs, top, drain) / gm
    if mirror.stack is not None:
        upper, top = devices["top_cascode"], vcm - mirror.stack
        vgs = circuit.vgs("nmos", NOMINAL_CORNER, current, upper["w"], upper["l"], top, mirror.stack)
        gm = sum(circuit.value("nmos", quantity, NOMINAL_CORNER, upper["w"], upper["l"], vgs, top, mirror.stack)
                 for quantity in ("gm", "gmb"))
        units *= circuit.value("nmos", "gds", NOMINAL_CORNER, upper["w"], upper["l"], vgs, top, mirror.stack) / gm

    # Each unit's share of the PMOS output sources, from the 16-stage group with its trim device
    drop, share = choice["source_drain_voltage"], choice["trim_share"]
    main, trim, upper = (devices[f"{role}_4"] for role in ("source_main", "source_trim", "source_cascode"))
    gds_source = 0.0
    for device, part in ((main, 1 - share), (trim, share)):
        vsg = circuit.vgs("pmos", NOMINAL_CORNER, 16 * part * current, device["w"], device["l"], drop, 0.0)
        gds_source += circuit.value("pmos", "gds", NOMINAL_CORNER, device["w"], device["l"], vsg, drop, 0.0)
    top = circuit.vdd - drop - vcm
    vsg = circuit.vgs("pmos", NOMINAL_CORNER, 16 * current, upper["w"], upper["l"], top, drop)
    gm = sum(circuit.value("pmos", quantity, NOMINAL_CORNER, upper["w"], upper["l"], vsg, top, drop)
             for quantity in ("gm", "gmb"))
    sources = gds_source * circuit.value("pmos", "gds", NOMINAL_CORNER, upper["w"], upper["l"], vsg, top, drop) / gm / 16
    return units + sources
