# Confirmation runs of a sizing

import numpy as np

from .. import mismatch as mismatch_runs
from .. import spice
from ..errors import PaltrimError
from .common import NOMINAL_CORNER

# Nets of the OTA that barely move with the code, recorded at the confirmation point as the
# start of every bench's operating points
START_NETS = ("vbn", "vbv", "vcasc", "cascode_foot", "vcasc_buffer", "buffer_foot", "vcasc_top", "top_foot", "vcascp", "pbias", "tail", "steer",
              "steer_a", "g1", "g2", "g3", "g4", "d1", "d2", "a1", "a2", "cmfb", "sense", "ct1", "ct2")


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
