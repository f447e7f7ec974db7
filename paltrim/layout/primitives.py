# Layout primitives

import math

from ..errors import RuleError
from .geometry import Box, Painter, cut_positions, fits_or_refuse

METALS = ("li1", "met1", "met2", "met3")

# cut between each metal and the next, with the rule names of its size, spacing and enclosures
CUTS = {
    ("li1", "met1"): ("mcon", "mcon_size", "mcon_space",
                      (None, None), ("met1_mcon_enclosure", "met1_mcon_enclosure_end")),
    ("met1", "met2"): ("via", "via_size", "via_space",
                       ("met1_via_enclosure", "met1_via_enclosure_end"),
                       ("met2_via_enclosure", "met2_via_enclosure_end")),
    ("met2", "met3"): ("via2", "via2_size", "via2_space",
                       ("met2_via2_enclosure", "met2_via2_enclosure_end"),
                       ("met3_via2_enclosure", "met3_via2_enclosure")),
}

METAL_AREA = {"li1": "li_area", "met1": "met1_area", "met2": "met2_area"}
METAL_WIDTH = {"li1": "li_width", "met1": "met1_width", "met2": "met2_width", "met3": "met3_width"}


def _name(prefix, **values):
    parts = [prefix] + [f"{key}{value:g}".replace(".", "p") for key, value in values.items()]
    return "_".join(parts)


def _on_grid(kit, value, what):
    if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
        raise RuleError(f"{what} = {value:g} um is not on the {kit.grid:g} um grid")


def with_area(kit, box, rule):
    """Stretch BOX in y, about its centre, until it meets the minimum area RULE."""
    minimum = kit.rule(rule)
    if box.width * box.height >= minimum + 1e-9:
        return box
    height = math.ceil(minimum / box.width / (2 * kit.grid)) * 2 * kit.grid
    grow = (height - box.height) / 2
    return Box(box.x0, box.y0 - grow, box.x1, box.y1 + grow)


def _implant_and_well(painter, kit, kind, box):
    """Implant over a diffusion or tap box, and the n-well where the device needs one."""
    enclosure = kit.rule("implant_enclosure")
    implant = {"nmos": "nsdm", "pmos": "psdm", "ptap": "psdm", "ntap": "nsdm"}[kind]
    painter.rect(implant, box.grown(enclosure))
    if kind in ("pmos", "ntap"):
        rule = "nwell_pdiff_enclosure" if kind == "pmos" else "nwell_ntap_enclosure"
        grow_x = max(kit.rule(rule), (kit.rule("nwell_width") - box.width) / 2)
        grow_y = max(kit.rule(rule), (kit.rule("nwell_width") - box.height) / 2)
        painter.rect("nwell", box.grown(kit.snap(grow_x + kit.grid / 2), kit.snap(grow_y + kit.grid / 2)))


def _contacts(painter, kit, box, layer, size, space, enclosure_x, enclosure_y):
    xs = cut_positions(box.x0, box.x1, size, space, enclosure_x, kit.grid)
    ys = cut_positions(box.y0, box.y1, size, space, enclosure_y, kit.grid)
    for x in xs:
        for y in ys:
            painter.rect(layer, Box(x, y, x + size, y + size))
    return xs, ys


def check_mosfet(kit, kind, w, l, fingers):
    """Refuse a transistor that the kit's rules or grid do not allow; return its finger width."""
    if kind not in ("nmos", "pmos"):
        raise RuleError(f"mosfet kind must be nmos or pmos, not {kind!r}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise RuleError(f"fingers must be a whole number of 1 or more, not {fingers!r}")
    what = f"{kind} W={w:g} L={l:g} fingers={fingers}"
    finger_w = w / fingers
    _on_grid(kit, finger_w, f"{what}: finger width")
    _on_grid(kit, l, f"{what}: gate length")
    fits_or_refuse(kit, "finger width", finger_w, "gate_width", what)
    fits_or_refuse(kit, "gate length", l, "poly_width", what)
    return kit.snap(finger_w)


def mosfet(kit, kind, w, l, fingers=1, gate_side="top", gate_end="left", name=None):
    """A MOS transistor of total width W and length L in FINGERS, gates vertical.

    Source and drain columns alternate from the left (S, D, S, ...), each with licon,
    li1, mcon and met1. The gates are joined by a poly bar on GATE_SIDE, which ends in
    a contact head beyond the diffusion at GATE_END. Terminals: S, D and G on met1.
    """
    if gate_side not in ("top", "bottom") or gate_end not in ("left", "right"):
        raise RuleError("gate_side must be top or bottom and gate_end left or right")
    finger_w = check_mosfet(kit, kind, w, l, fingers)

    painter = Painter(kit, name or _name(kind, w=w, l=l, f=fingers))
    contact = kit.rule("licon_size")
    gap = kit.snap(kit.rule("licon_gate_space") + 0.02)
    column = 2 * gap + contact
    endcap = kit.rule("poly_endcap")
    bar_height = contact + 2 * kit.rule("poly_licon_enclosure")
    head_gap = kit.snap(max(kit.rule("poly_licon_diff_space"), kit.rule("poly_licon_pdiff_space")) + 0.065)
    length = (fingers + 1) * column + fingers * l

    # Diffusion, implant and well
    diffusion = painter.rect("diff", Box(0, 0, length, finger_w))
    _implant_and_well(painter, kit, kind, diffusion)

    # Gates and the bar that joins them
    if gate_side == "top":
        bar = Box(0, finger_w + endcap, 0, finger_w + endcap + bar_height)
        poly_y = (-endcap, bar.y1)
    else:
        bar = Box(0, -endcap - bar_height, 0, -endcap)
        poly_y = (bar.y0, finger_w + endcap)
    gate_x = [column + index * (column + l) for index in range(fingers)]
    for x in gate_x:
        painter.rect("poly", Box(x, poly_y[0], x + l, poly_y[1]))

    # Gate contact head beyond the diffusion
    if gate_end == "left":
        licon = Box(-head_gap - contact, 0, -head_gap, 0)
    else:
        licon = Box(length + head_gap, 0, length + head_gap + contact, 0)
    licon = Box(licon.x0, bar.y0 + kit.rule("poly_licon_enclosure"), licon.x1,
                bar.y0 + kit.rule("poly_licon_enclosure") + contact)
    head = licon.grown(kit.rule("poly_licon_enclosure_end"), kit.rule("poly_licon_enclosure"))
    painter.rect("poly", Box(min(head.x0, gate_x[0]), bar.y0, max(head.x1, gate_x[-1] + l), bar.y1))
    painter.rect("poly", head)
    painter.rect("licon", licon)
    painter.rect("npc", licon.grown(kit.rule("npc_licon_enclosure")))
    painter.rect("li1", licon.grown(kit.rule("li_licon_enclosure_end"), kit.rule("poly_licon_enclosure")))
    painter.rect("mcon", licon)
    pad = painter.rect("met1", licon.grown(kit.rule("li_licon_enclosure_end"),
                                            kit.rule("met1_mcon_enclosure_end")))
    painter.terminal("G", "met1", pad)

    # Source and drain columns
    for index in range(fingers + 1):
        x = index * (column + l) + gap
        ys = cut_positions(0, finger_w, contact, kit.rule("licon_space"),
                           kit.rule("diff_licon_enclosure_end"), kit.grid)
        for y in ys:
            painter.rect("licon", Box(x, y, x + contact, y + contact))
        extend = kit.rule("li_licon_enclosure_end")
        local = with_area(kit, Box(x, ys[0] - extend, x + contact, ys[-1] + contact + extend), "li_area")
        painter.rect("li1", local)
        mcon = kit.rule("mcon_size")
        cuts = cut_positions(local.y0, local.y1, mcon, kit.rule("mcon_space"), 0, kit.grid)
        for y in cuts:
            painter.rect("mcon", Box(x, y, x + mcon, y + mcon))
        metal = Box(x - kit.rule("met1_mcon_enclosure"), cuts[0] - kit.rule("met1_mcon_enclosure_end"),
                    x + mcon + kit.rule("met1_mcon_enclosure"),
                    cuts[-1] + mcon + kit.rule("met1_mcon_enclosure_end"))
        metal = painter.rect("met1", with_area(kit, metal, "met1_area"))
        painter.terminal("S" if index % 2 == 0 else "D", "met1", metal)
    return painter.cell


def tap(kit, kind, width, height, name=None):
    """A substrate tie (ptap) or n-well tie (ntap) with contacts up to met1. Terminal: B."""
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"tap kind must be ptap or ntap, not {kind!r}")
    what = f"{kind} {width:g} x {height:g}"
    painter = Painter(kit, name or _name(kind, w=width, h=height))
    box = Box(0, 0, width, height)
    _check_tap(kit, box, what)
    _tap_strip(painter, kit, box, box)
    _implant_and_well(painter, kit, kind, box)
    return painter.cell


def _check_tap(kit, box, what):
    short = min(box.width, box.height)
    fits_or_refuse(kit, "tap width", short, "diff_width", what)
    least = kit.rule("licon_size") + 2 * kit.rule("diff_licon_enclosure")
    if short < least - 1e-9:
        raise RuleError(f"{what}: a tap narrower than {least:g} um holds no contact")


def _tap_strip(painter, kit, box, contacts):
    """Tap, li1 and met1 over BOX, with licon and mcon rows along the long side of CONTACTS."""
    long_x = contacts.width >= contacts.height
    painter.rect("tap", box)
    painter.rect("li1", box)
    painter.rect("met1", box)
    painter.terminal("B", "met1", box)
    cuts = (("licon", "licon_size", "licon_space", "tap_licon_enclosure_end", "diff_licon_enclosure"),
            ("mcon", "mcon_size", "mcon_space", "met1_mcon_enclosure_end", "met1_mcon_enclosure"))
    for layer, size, space, end, side in cuts:
        end, side = kit.rule(end), kit.rule(side)
        _contacts(painter, kit, contacts, layer, kit.rule(size), kit.rule(space),
                  end if long_x else side, side if long_x else end)


def guard_ring(kit, kind, inner_width, inner_height, ring_width, name=None):
    """A closed tap ring of RING_WIDTH around an opening at the origin. Terminal: B.

    An ntap ring also fills its opening with n-well, for the p-type devices inside.
    """
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"guard ring kind must be ptap or ntap, not {kind!r}")
    what = f"{kind} guard ring {inner_width:g} x {inner_height:g}"
    if inner_width <= 0 or inner_height <= 0:
        raise RuleError(f"{what}: the opening must have a positive size")
    painter = Painter(kit, name or _name(f"ring_{kind}", w=inner_width, h=inner_height, r=ring_width))
    w, h, r = inner_width, inner_height, ring_width
    _check_tap(kit, Box(0, 0, r, r), what)

    # Bottom and top strips run over the corners, the sides between them
    clear = kit.rule("mcon_space")
    across = [Box(-r, -r, w + r, 0), Box(-r, h, w + r, h + r)]
    sides = [Box(-r, 0, 0, h), Box(w, 0, w + r, h)]
    for strip in across:
        _tap_strip(painter, kit, strip, strip)
    for strip in sides:
        _tap_strip(painter, kit, strip, Box(strip.x0, strip.y0 + clear, strip.x1, strip.y1 - clear))

    # Implant over the ring only, and n-well over the whole of an ntap ring
    implant = "psdm" if kind == "ptap" else "nsdm"
    for strip in across + sides:
        painter.rect(implant, strip.grown(kit.rule("implant_enclosure")))
    if kind == "ntap":
        painter.rect("nwell", Box(-r, -r, w + r, h + r).grown(kit.rule("nwell_ntap_enclosure")))
    return painter.cell


def via_stack(kit, bottom, top, width, height, name=None):
    """Metal from BOTTOM to TOP over a WIDTH x HEIGHT box, with as many cuts as fit. Terminals: one per metal."""
    if bottom not in METALS or top not in METALS or METALS.index(bottom) >= METALS.index(top):
        raise RuleError(f"via stack must rise through {', '.join(METALS)}, not {bottom} to {top}")
    what = f"via stack {bottom} to {top} {width:g} x {height:g}"
    painter = Painter(kit, name or _name(f"via_{bottom}_{top}", w=width, h=height))
    box = Box(0, 0, width, height)
    layers = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in layers:
        fits_or_refuse(kit, f"{metal} width", min(width, height), METAL_WIDTH[metal], what)
        if metal in METAL_AREA and width * height < kit.rule(METAL_AREA[metal]) - 1e-9:
            raise RuleError(f"{what}: {metal} area {width * height:g} um2 is below the minimum of "
                            f"{kit.rule(METAL_AREA[metal]):g} um2 ({kit.rules[METAL_AREA[metal]].source})")
        painter.rect(metal, box)
        painter.terminal(metal, metal, box)
    for lower, upper in zip(layers, layers[1:]):
        layer, size, space, below, above = CUTS[(lower, upper)]
        side = max(kit.rule(rule) if rule else 0.0 for rule in (below[0], above[0]))
        end = max(kit.rule(rule) if rule else 0.0 for rule in (below[1], above[1]))
        xs, ys = _contacts(painter, kit, box, layer, kit.rule(size), kit.rule(space), end, side)
        if not xs or not ys:
            raise RuleError(f"{what}: too small for one {layer} with its enclosures")
    return painter.cell
