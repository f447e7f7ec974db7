# Vctrl points and the offset of Vb

from .. import offset
from ..lookup import RangeError
from .common import BUDGET_CORNERS, NOMINAL_CORNER, POINTS, BudgetError

# The least tuning ratio at code 16 of the specification's Vctrl range row
TUNE_LIMIT = 4.0

# The low point is searched on a 20 mV grid below VCM, then on a 5 mV grid above the first point that holds
COARSE_STEP, FINE_STEP = 0.02, 0.005
SEARCH_DEPTH = 0.5


def choose(sizer):
    """Low point: the highest VCTRL at which the code-16 tuning ratio holds at ss_cold and ff_hot, both
    without an offset (at its target, which leaves room for the prediction's error) and with a
    common offset of 3.7 sigma(Vb) in either sign (at the row's 4). Lower points only lower Vb
    there, so where Vb at this point is short of five sigma at any corner, no point holds."""
    quad = sizer.quad
    nominal = sizer.vcm
    high = sizer.vcm + sizer.choice["vctrl_high_offset"]
    target = sizer.choice["tune_target"]
    corners = (NOMINAL_CORNER, *BUDGET_CORNERS)
    tops = {corner: quad.gm_at(corner, high, 16) for corner in BUDGET_CORNERS}
    sigma_high = offset.vb_sigma(sizer, high)["sigma"]

    def holds(vctrl):
        """The lows at VCTRL where both ratios hold, else None."""
        try:
            lows = {corner: quad.gm_at(corner, vctrl, 16) for corner in corners}
            sigma = offset.vb_sigma(sizer, vctrl)["sigma"]
        except (BudgetError, RangeError):
            return None
        ratios = [tops[corner][0] / lows[corner][0] for corner in BUDGET_CORNERS]
        held = [offset.offset_ratio(tops[corner][0], tops[corner][1]["vb"], sigma_high, lows[corner][0],
                                    lows[corner][1]["vb"], sigma) for corner in BUDGET_CORNERS]
        if min(ratios) < target or min(held) < TUNE_LIMIT:
            return None
        return lows, sigma

    # The ratios rise as the low point falls, so the first coarse point that holds bounds the fine search
    steps = round(SEARCH_DEPTH / COARSE_STEP)
    found = None
    for step in range(1, steps + 1):
        vctrl = round(nominal - step * COARSE_STEP, 3)
        result = holds(vctrl)
        if result is not None:
            found = (vctrl, result)
            for fine in range(round(COARSE_STEP / FINE_STEP) - 1, 0, -1):
                above = round(vctrl + fine * FINE_STEP, 3)
                result = holds(above)
                if result is not None:
                    found = (above, result)
                    break
            break
    if found is None:
        raise BudgetError(f"term 'Vctrl range': no low point within {SEARCH_DEPTH:g} V below VCM reaches a tuning "
                          f"ratio of {target:g}, and {TUNE_LIMIT:g} with a {offset.RATIO_SIGMAS:g}-sigma offset of Vb, "
                          f"at {' and '.join(BUDGET_CORNERS)}", "Vctrl range")
    vctrl, (lows, sigma) = found
    floors = {corner: lows[corner][1]["vb"] / sigma for corner in corners}
    corner = min(floors, key=floors.get)
    if floors[corner] < offset.FLOOR_SIGMAS:
        raise BudgetError(
            f"term 'Vb offset': at VCTRL = {vctrl:.3f} V, the highest low point that holds the tuning ratio with a "
            f"{offset.RATIO_SIGMAS:g}-sigma offset, Vb is {1000 * lows[corner][1]['vb']:.1f} mV at {corner}, "
            f"{floors[corner]:.2f} times its sigma of {1000 * sigma:.2f} mV against {offset.FLOOR_SIGMAS:g}; "
            f"lower sigma(Vb) with larger quad and level-shifter devices, or raise Vb at the high point", "Vb offset")
    return {"low": vctrl, "nominal": nominal, "high": high}


def offset_record(sizer):
    """Sigma(Vb) with its parts at each Vctrl point, and the two rules at tt and the budget corners."""
    record = {"source": f"mismatch data at {offset.CORNER}, each device at its drawn area by the area law",
              "floor_sigmas": offset.FLOOR_SIGMAS, "ratio_sigmas": offset.RATIO_SIGMAS,
              "sigma_mv": {}, "parts_mv": {}, "corners": {}}
    sigmas = {}
    for name in POINTS:
        result = offset.vb_sigma(sizer, sizer.vctrl[name])
        sigmas[name] = result["sigma"]
        record["sigma_mv"][name] = round(1000 * result["sigma"], 4)
        record["parts_mv"][name] = {part: round(1000 * value, 4) for part, value in result["parts"].items()}
    for corner in (NOMINAL_CORNER, *BUDGET_CORNERS):
        low, low_shift, _ = sizer.quad.gm_at(corner, sizer.vctrl["low"], 16)
        high, high_shift, _ = sizer.quad.gm_at(corner, sizer.vctrl["high"], 16)
        record["corners"][corner] = {
            "vb_low_mv": round(1000 * low_shift["vb"], 3), "vb_high_mv": round(1000 * high_shift["vb"], 3),
            "floor": round(low_shift["vb"] / sigmas["low"], 3), "ratio": round(high / low, 4),
            "offset_ratio": round(offset.offset_ratio(high, high_shift["vb"], sigmas["high"], low, low_shift["vb"],
                                                      sigmas["low"]), 4)}
    return record
