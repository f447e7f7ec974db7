# Layout primitives

import gdstk
import pytest

from paltrim.errors import RuleError
from paltrim.layout.geometry import terminals
from paltrim.layout.primitives import guard_ring, mosfet, tap, via_stack


def gates(kit, cell):
    """Channel regions of a drawn transistor: poly over diffusion, flattened."""
    flat = cell.copy(f"{cell.name}_flat").flatten()
    layer = {name: [p for p in flat.polygons if (p.layer, p.datatype) == kit.layer(name)]
             for name in ("poly", "diff")}
    return gdstk.boolean(layer["poly"], layer["diff"], "and")


@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nmos", 0.42, 0.15, 1),
    ("nmos", 4.0, 2.0, 2),
    ("nmos", 3.0, 0.5, 3),
    ("pmos", 1.0, 0.35, 1),
    ("pmos", 6.0, 1.0, 4),
])
def test_drawn_gate_equals_request(sky130, kind, w, l, fingers):
    cell = mosfet(sky130, kind, w, l, fingers)
    channels = gates(sky130, cell)
    widths, lengths = [], []
    for channel in channels:
        (x0, y0), (x1, y1) = channel.bounding_box()
        lengths.append(x1 - x0)
        widths.append(y1 - y0)
    print(f"{kind} W={w} L={l} fingers={fingers}: drawn widths {widths}, lengths {lengths}")
    assert len(channels) == fingers
    assert sum(widths) == pytest.approx(w, abs=1e-6)
    assert all(length == pytest.approx(l, abs=1e-6) for length in lengths)


def test_terminals_of_a_transistor(sky130):
    names = [name for name, _, _ in terminals(mosfet(sky130, "nmos", 2.0, 0.5, 2))]
    assert sorted(names) == ["D", "G", "S", "S"]


@pytest.mark.parametrize("kind, w, l, fingers, rule", [
    ("nmos", 0.415, 0.15, 1, "difftap.2"),
    ("pmos", 0.83, 0.5, 2, "difftap.2"),
    ("nmos", 1.0, 0.145, 1, "poly.1a"),
])
def test_just_below_a_minimum_is_refused(sky130, kind, w, l, fingers, rule):
    with pytest.raises(RuleError, match=rule) as error:
        mosfet(sky130, kind, w, l, fingers)
    print(error.value)


def test_exact_minimum_is_drawn(sky130):
    assert mosfet(sky130, "nmos", 0.42, 0.15, 1).name == "nmos_w0p42_l0p15_f1"


@pytest.mark.parametrize("w, l, fingers, message", [
    (1.0, 0.5, 0, "fingers"),
    (1.0, 0.5, 1.5, "fingers"),
    (1.0, 0.5, 3, "grid"),
    (1.0, 0.1234, 1, "grid"),
])
def test_malformed_request_is_refused(sky130, w, l, fingers, message):
    with pytest.raises(RuleError, match=message):
        mosfet(sky130, "nmos", w, l, fingers)


def test_unknown_device_kind(sky130):
    with pytest.raises(RuleError, match="nmos or pmos"):
        mosfet(sky130, "npn", 1.0, 0.5)


def test_tap_just_too_narrow(sky130):
    tap(sky130, "ptap", 2.0, 0.25)
    with pytest.raises(RuleError, match="holds no contact"):
        tap(sky130, "ptap", 2.0, 0.245)
    with pytest.raises(RuleError, match="difftap.1"):
        tap(sky130, "ntap", 2.0, 0.145)


def test_well_tie_sits_in_nwell(sky130):
    cell = tap(sky130, "ntap", 1.0, 0.34)
    wells = [p for p in cell.polygons if (p.layer, p.datatype) == sky130.layer("nwell")]
    (x0, y0), (x1, y1) = wells[0].bounding_box()
    assert min(x1 - x0, y1 - y0) >= sky130.rule("nwell_width") - 1e-9


def test_guard_ring_is_closed(sky130):
    cell = guard_ring(sky130, "ptap", 3.0, 2.0, 0.34)
    taps = [p for p in cell.polygons if (p.layer, p.datatype) == sky130.layer("tap")]
    merged = gdstk.boolean(taps, [], "or")
    print(f"guard ring: {len(merged)} merged tap polygon(s)")
    assert len(merged) == 1
    opening = gdstk.rectangle((0, 0), (3.0, 2.0))
    assert not gdstk.boolean(merged, [opening], "and")
    assert gdstk.inside([(1.5, 1.0)], merged) == (False,)


def test_via_stack(sky130):
    cell = via_stack(sky130, "li1", "met2", 0.5, 0.5)
    cuts = {name: [p for p in cell.polygons if (p.layer, p.datatype) == sky130.layer(name)]
            for name in ("mcon", "via")}
    assert cuts["mcon"] and cuts["via"]
    with pytest.raises(RuleError, match="too small"):
        via_stack(sky130, "met1", "met2", 0.3, 0.3)
    with pytest.raises(RuleError, match="must rise"):
        via_stack(sky130, "met2", "met1", 1.0, 1.0)
