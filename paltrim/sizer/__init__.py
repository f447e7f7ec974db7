# Sizer of the programmable OTA

import math

from ..design import optional_choice
from ..lookup import RangeError
from .bias import Bias
from .budget import SWING
from .budget import check as check_budget
from .budget import rows as budget_rows
from .common import (BUDGET_CORNERS, CODES, FORMAT, GROUPS, NOMINAL_CORNER, POINTS, BudgetError, Circuit)
from .confirm import START_NETS, _bench, confirm, confirm_unit
from .mirror import DNL_LIMIT, NODE_POLE_MIN, STEP_SIGMAS, Mirror, check_node_pole
from .prediction import predict
from .quad import SHIFTER_POLE_MIN, Quad, check_shifter_poles, k_factor, layouts, mu_cox
from .sizing_file import SIZING_KEYS, load_sizing, save_sizing
from .sources import Sources
from .target import refusal
from .vctrl import TUNE_LIMIT, choose, offset_record

__all__ = ["BUDGET_CORNERS", "CODES", "DNL_LIMIT", "FORMAT", "GROUPS", "NOMINAL_CORNER", "POINTS", "SHIFTER_POLE_MIN",
           "SIZING_KEYS", "START_NETS", "STEP_SIGMAS", "SWING", "TUNE_LIMIT", "BudgetError", "Sizer", "_bench",
           "confirm", "confirm_unit", "k_factor", "load_sizing", "mu_cox", "save_sizing", "size", "size_and_confirm"]

# A gm range is sized at the gm at code 16 that leaves it equal room at both ends, found in a few sizings
RANGE_SIZINGS = 4

# Refusals other than the mirror node's pole after which no more unit counts are tried for one target
LAYOUT_ATTEMPTS = 4

# A unit that the mismatch run refuses is dropped and the next one sized, a few times at most
UNIT_ATTEMPTS = 8


class Sizer:
    """The parts of the OTA, sized in turn for one gm at code 16 and the nominal Vctrl point."""

    def __init__(self, kit, design, tables, mismatch, target_gm=None, scale=1.0, input_units=None):
        self.kit, self.design, self.tables, self.mismatch = kit, design, tables, mismatch
        self.choice, self.target = design["choice"], design["target"]
        self.target_gm = self.target["gm_c16"] if target_gm is None else target_gm
        self.vcm = self.choice["vcm"]
        self.circuit = Circuit(kit, tables)
        self.vdd = self.circuit.vdd
        self.input_units = units = self.choice["input_units"] if input_units is None else input_units
        tail = self.choice["tail_per_quad_gm"] * self.target_gm * units / 16
        self.bias = Bias(self.circuit, self.choice, self.vcm, tail, scale)
        self.quad = Quad(self.circuit, self.bias, self.choice, self.vcm, units)
        self.mirror = Mirror(self.circuit, self.bias, mismatch, self.choice, self.vcm, units, self.target["output_swing"])
        self.sources = Sources(self.circuit, self.bias, self.choice, self.vcm, self.mirror.current, units)
        self.vctrl = None

    # The records that the offset of Vb and the tests read
    @property
    def devices(self):
        return self.circuit.devices

    @devices.setter
    def devices(self, devices):
        self.circuit.devices = devices
        self.bias.forget()

    @property
    def drain(self):
        return self.quad.drain

    @drain.setter
    def drain(self, drain):
        self.quad.drain = self.mirror.drain = drain

    @property
    def follower(self):
        return self.bias.follower

    @property
    def floor(self):
        return self.bias.floor

    def vgs(self, *arguments, parts=None):
        return self.circuit.vgs(*arguments, parts=parts)

    def value(self, *arguments, parts=None):
        return self.circuit.value(*arguments, parts=parts)

    def steered(self, corner, vctrl):
        return self.bias.steered(corner, vctrl)

    def shifters(self, corner, vctrl, gate=None):
        return self.quad.shifters(corner, vctrl, gate)

    def quad_point(self, corner, width, length, shift, drain, parts=1):
        return self.quad.point(corner, width, length, shift, drain, parts)

    def currents(self):
        self.bias.draw()
        self.quad.draw_shifters()

    check_budget = staticmethod(check_budget)
    check_shifter_poles = staticmethod(check_shifter_poles)

    def reach(self):
        """The least gm (code 1, low Vctrl point) and the greatest (code 31, high point) at tt and the budget corners."""
        return {corner: {"least": self.quad.gm_at(corner, self.vctrl["low"], 1)[0],
                         "greatest": self.quad.gm_at(corner, self.vctrl["high"], 31)[0]}
                for corner in (NOMINAL_CORNER, *BUDGET_CORNERS)}


def shifter_scale(count):
    """The level shifters' scale for a quad of COUNT chosen widths, in quarter steps from 1 up. A device
    of exactly a whole number of table widths is drawn in that many parts, and one a little wider in one
    part more of a narrower width, which carries a different current for each um; a scale a hair over 1
    moved Vb 0.9 % on SKY130."""
    return max(1.0, round(4 * count) / 4)


def _size_at(kit, design, tables, mismatch, target_gm, excluded):
    """Size every device for TARGET_GM at code 16 and the nominal Vctrl point.

    The quad is first counted in chosen widths at the chosen input units; a target that needs less
    than one part takes more input units, and the count is then split into whole parts. Each unit
    count whose parts come near the chosen width is tried in turn, the fewest first, because more input
    units drive the mirror node harder and move the unit's current: every count where the mirror node's
    pole refuses, and up to LAYOUT_ATTEMPTS refusals of other terms. The first refusal is the one
    reported."""
    chosen, units = design["choice"]["quad_width"], design["choice"]["input_units"]
    sizer = Sizer(kit, design, tables, mismatch, target_gm, 1.0, units)
    sizer.currents()
    sizer.mirror.size_unit(excluded, keep_pole=False)
    count = sizer.quad.size(target_gm, sizer.mirror.drain) / chosen
    first, attempts = None, 0
    for choice in layouts(count, units):
        try:
            return _size_layout(kit, design, tables, mismatch, target_gm, excluded, *choice)
        except BudgetError as error:
            first = first or error
            # More input units always raise the mirror node's pole, and that refusal comes early, so every
            # unit count is tried for it
            if error.term != "mirror pole":
                attempts += 1
                if attempts == LAYOUT_ATTEMPTS:
                    break
    raise first


def _size_layout(kit, design, tables, mismatch, target_gm, excluded, units, parts, count):
    """Size every device with UNITS input units and a quad of PARTS parts, COUNT chosen widths in all."""
    # Unit first, because its drain voltage sets the quad's drains. A quad of more gate area than the
    # chosen one scales the level shifters with it, which moves its operating point a little, so it is
    # sized again.
    chosen = design["choice"]["quad_width"]
    scale = shifter_scale(count)
    for _ in range(3):
        sizer = Sizer(kit, design, tables, mismatch, target_gm, scale, units)
        sizer.currents()
        unit = sizer.mirror.size_unit(excluded)
        needed = shifter_scale(sizer.quad.size(target_gm, sizer.mirror.drain, parts) / chosen)
        if needed == scale:
            break
        scale = needed
    choice, circuit, bias, quad, mirror = sizer.choice, sizer.circuit, sizer.bias, sizer.quad, sizer.mirror
    compensation = mirror.size_cascodes()
    sizer.sources.size()

    # Vctrl points and the headroom budget at both ends
    sizer.vctrl = choose(sizer)
    rows = budget_rows(circuit, bias, quad, mirror, sizer.vctrl, choice["strong_inversion"],
                       design["target"]["output_swing"])
    check_budget(rows)

    # Predictions, the offset of Vb and the mirror node's load
    prediction = predict(circuit, bias, quad, mirror, sizer.vctrl, choice)
    vb_offset = offset_record(sizer)
    vb_offset["shifter_poles"] = quad.shifter_poles(sizer.vctrl["low"])
    check_shifter_poles(vb_offset["shifter_poles"])
    unit["a1_load_pf"], unit["a1_diode_pole_mhz"] = mirror.node_load(unit)
    check_node_pole(unit["a1_diode_pole_mhz"], sizer.input_units, mirror.current)
    devices = circuit.devices
    return {
        "format": FORMAT, "kit": kit.name, "design": str(design["path"]), "written_by": "python -m paltrim size",
        "choice": dict(choice), "target": dict(design["target"]), "sized_gm_c16": target_gm, "shifter_scale": round(scale, 4),
        "reach": sizer.reach(),
        "supply": kit.supply, "vcm": sizer.vcm, "ibias": bias.reference,
        "vctrl": sizer.vctrl, "vcasc": mirror.vcasc, "vcascp": sizer.sources.vcascp, "unit_drain": mirror.drain,
        "stack": mirror.stack, "vcasc_top": mirror.vcasc_top,
        "currents": {"tail": bias.tail, "follower": bias.follower, "steering": bias.steering,
                     "buffer": bias.buffer, "cmfb": bias.cmfb, "unit": mirror.current},
        "input_units": sizer.input_units, "replica_units": optional_choice(choice, "replica_units"),
        "groups": [{"bit": bit, "stages": stages} for bit, stages in enumerate(GROUPS)],
        "devices": devices,
        "well_ties": {"quad": "tail", "pmos": "VDD", "nmos": "VSS"},
        "compensation": compensation,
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


def _size_range(kit, design, tables, mismatch, excluded):
    """The sizing whose reach covers the target's gm range at tt and the budget corners, with equal room at both ends."""
    least, greatest = design["target"]["gm_range"]
    # A first guess that puts code 1 at the low point a sixteenth of code 16 and a third of the nominal point
    target_gm = math.sqrt(least * greatest * 256 * 3 / 31)
    for _ in range(RANGE_SIZINGS):
        sized = target_gm
        sizing = _size_at(kit, design, tables, mismatch, target_gm, excluded)
        reach = sizing["reach"]
        lowest = max(reach.values(), key=lambda row: row["least"])
        highest = min(reach.values(), key=lambda row: row["greatest"])
        low_end, high_end = lowest["least"], highest["greatest"]
        if low_end <= least and high_end >= greatest:
            return sizing
        if high_end / low_end < greatest / least:
            corners = {value["least"]: corner for corner, value in reach.items()}
            raise BudgetError(f"term 'gm range': the range asks for {greatest / least:.1f} times between code 1 at the low "
                              f"Vctrl point and code 31 at the high point, and the sized design reaches "
                              f"{high_end / low_end:.1f} times over tt, ss_cold and ff_hot (least gm at "
                              f"{corners[low_end]})", "gm range")
        target_gm *= math.sqrt(least * greatest / (low_end * high_end))
    raise BudgetError(f"term 'gm range': {RANGE_SIZINGS} sizings did not cover the range, the last at gm_c16 = "
                      f"{1e6 * sized:.4g} uS", "gm range")


def size(kit, design, tables, mismatch, excluded=()):
    """Size every device; return the contents of sizing.json without the confirmation runs."""
    try:
        if "gm_range" in design["target"]:
            return _size_range(kit, design, tables, mismatch, excluded)
        return _size_at(kit, design, tables, mismatch, design["target"]["gm_c16"], excluded)
    except BudgetError as error:
        raise BudgetError(refusal(kit, design, error), error.term, str(error)) from None
    except RangeError as error:
        # A lookup past the tables' grid that no part caught, named by the size that it asked for
        inner = BudgetError(f"term 'tables': {error}", "tables")
        raise BudgetError(refusal(kit, design, inner), inner.term, str(inner)) from None


def size_and_confirm(kit, design, tables, mismatch, source, build="build"):
    """Size, confirm the unit with a mismatch run and the whole OTA with one operating point."""
    from ..netlist import gate_area, ota_netlist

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
        error = BudgetError(f"term 'unit_mirror': {UNIT_ATTEMPTS} sizes in turn spread more than the "
                            f"{last['allowed_sigma_pct']:.2f} % that the 15 to 16 step allows in 100 instances (last "
                            f"{last['w']:g}/{last['l']:g} um, {last['sigma_id_pct']['value']:.2f} %)", "unit_mirror")
        raise BudgetError(refusal(kit, design, error), error.term, str(error))
    # The point's deviations are recorded, not enforced, so that a netlist unlike the sizing (a
    # planted group fault, say) is still built and then fails the benches by measurement
    netlist = ota_netlist(kit, sizing, source)
    operating = confirm(kit, sizing, netlist, tables, build)
    sizing["gate_area_um2"] = round(gate_area(kit, sizing), 1)
    sizing["confirmation"] = {"unit_mismatch": run, "rejected_units": rejected, "operating_point": operating}
    return sizing
