# Sigma of the floating bias Vb on each die, from the mismatch data at the drawn sizes

import math

# The mismatch data are taken at the typical point, so sigma(Vb) is read there and held at every corner
CORNER = "tt"

# Offsets in units of sigma: the low point keeps five sigma above zero, and the tuning ratio holds with
# a common offset of 3.7 sigma in either sign, the same odds as the 15 to 16 step of the unit
FLOOR_SIGMAS = 5.0
RATIO_SIGMAS = 3.7

# Parts of sigma(Vb). Those of one side (M1, M3, their shifters and sinks) are drawn apart from those of
# the other (M2, M4), and gm follows the mean of the two sides' Vb, so each side's parts count over
# sqrt(2). The steering copies feed both sides and count whole.
SIDE_PARTS = ("quad pairs", "level shifters", "shifter sinks", "steered sinks")
COMMON_PARTS = ("steering copies",)

# Step of VCTRL for the slope of the steered current, in V
SLOPE_STEP = 0.005


def _sigma_vgs(sizer, role, gm_id):
    """Sigma of Vgs in V of the device of ROLE at GM_ID, over its whole drawn area."""
    device = sizer.devices[role]
    return 1e-3 * sizer.mismatch.sigma_by_area(device["type"], "sigma_vgs_mv", device["w"], device["l"], gm_id)


def _point(sizer, role, current, vds, vsb=0.0):
    """gm/ID and gm of the device of ROLE at CURRENT."""
    device = sizer.devices[role]
    vgs = sizer.vgs(device["type"], CORNER, current, device["w"], device["l"], vds, vsb)
    gm = sizer.value(device["type"], "gm", CORNER, device["w"], device["l"], vgs, vds, vsb)
    return gm / current, gm


def _current_sigma(sizer, role, current, vds):
    """Sigma of the current of a mirror copy of ROLE, in A: gm/ID times the sigma of its Vgs, times the current."""
    level, _ = _point(sizer, role, current, vds)
    return level * _sigma_vgs(sizer, role, level) * current


def vb_sigma(sizer, vctrl):
    """Sigma of Vb in V at VCTRL, with each part's share, for the sizer's drawn devices.

    Every part is an offset referred to the quad's gates. A threshold offset between M1 and M3
    adds to Vb directly, as does one between the followers F1 and F3. A sink's current error moves
    its follower's Vgs by the error over the follower's gm. The steering copies err on the extra
    current of F1 and F2 together: the PMOS diode and its copy, the NMOS diode, the pair's own
    offset through the slope of the steered current, and the pair's tail.
    """
    shift = sizer.shifters(CORNER, vctrl)
    quad = sizer.devices["quad"]
    point = sizer.quad_point(CORNER, quad["w"], quad["l"], shift, sizer.drain, quad["parts"])
    half = 0.5 * sizer.vdd

    # Quad: M1 and M3 at their own gm/ID
    parts = {}
    quad_sigmas = []
    for vsg in (point["vsg1"], point["vsg3"]):
        current = sizer.value("pmos", "id", CORNER, quad["w"], quad["l"], vsg, point["vds"], 0.0, parts=quad["parts"])
        gm = sizer.value("pmos", "gm", CORNER, quad["w"], quad["l"], vsg, point["vds"], 0.0, parts=quad["parts"])
        quad_sigmas.append(_sigma_vgs(sizer, "quad", gm / current))
    parts["quad pairs"] = math.hypot(*quad_sigmas)

    # Followers F1 (with the steered current) and F3
    gm1, gm3 = shift["follower_gm1"], shift["follower_gm3"]
    levels = (gm1 / shift["follower_current1"], gm3 / shift["follower_current3"])
    parts["level shifters"] = math.hypot(*(_sigma_vgs(sizer, "follower", level) for level in levels))

    # Sinks: the follower sinks of g1 and g3 at the fixed current, and the steered sink of g1
    fixed = sizer.follower
    sink = _current_sigma(sizer, "follower_sink", fixed, shift["g1"])
    floor = _current_sigma(sizer, "shifter_floor", sizer.floor, shift["g1"]) if sizer.floor > 0 else 0.0
    parts["shifter sinks"] = math.hypot(math.hypot(sink, floor) / gm1,
                                        _current_sigma(sizer, "follower_sink", fixed, shift["g3"]) / gm3)
    extra = shift["extra"]
    parts["steered sinks"] = _current_sigma(sizer, "steer_sink", extra, shift["g1"]) / gm1

    # Steering copies, common to both sides
    copies = [_current_sigma(sizer, "steer_diode_p", extra, half) for _ in range(2)]
    copies.append(_current_sigma(sizer, "steer_diode_n", extra, half))
    tail, share = shift["steer_tail"], shift["share"]
    pair_sigmas = [_sigma_vgs(sizer, "steer_pair", _point(sizer, "steer_pair", current, half, 0.0)[0])
                   for current in (share * tail, (1 - share) * tail)]
    slope = (sizer.steered(CORNER, vctrl + SLOPE_STEP)[0] - sizer.steered(CORNER, vctrl - SLOPE_STEP)[0]) / (2 * SLOPE_STEP)
    copies.append(slope * math.hypot(*pair_sigmas))
    copies.append(share * _current_sigma(sizer, "steer_tail", tail, half))
    parts["steering copies"] = math.sqrt(sum(value * value for value in copies)) / gm1

    shares = {name: parts[name] / math.sqrt(2) for name in SIDE_PARTS}
    shares.update({name: parts[name] for name in COMMON_PARTS})
    total = math.sqrt(sum(value * value for value in shares.values()))
    return {"sigma": total, "parts": shares, "vb": shift["vb"]}


def offset_ratio(gm_high, vb_high, sigma_high, gm_low, vb_low, sigma_low, sigmas=RATIO_SIGMAS):
    """The lesser tuning ratio with a common offset of SIGMAS sigma in either sign.

    The offset adds to Vb at both points, so gm at each point moves by the offset over its Vb.
    An offset that lowers Vb past zero at the low point flips the sign of gm there, which no ratio
    holds, so that sign gives zero.
    """
    ratios = []
    for sign in (1, -1):
        low = vb_low + sign * sigmas * sigma_low
        high = vb_high + sign * sigmas * sigma_high
        if low <= 0 or high <= 0:
            ratios.append(0.0)
        else:
            ratios.append(gm_high * high / vb_high / (gm_low * low / vb_low))
    return min(ratios)
