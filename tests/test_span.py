# Targets, spans and the sizer's rules that set them

import copy
import json
import math
import re

import pytest

from paltrim.design import load_design
from paltrim.errors import DesignError
from paltrim.netlist import gate_area
from paltrim.sizer import BudgetError, size_and_confirm
from paltrim.sizer.mirror import NODE_POLE_MIN, check_node_pole
from paltrim.sizer.quad import INPUT_UNITS_MAX, PART_SHARE_MAX, PART_SHARE_MIN, QUAD_PARTS_MAX, layout
from paltrim.sizer.target import fingerprint, read_record
from paltrim.span import parse_rows, summary

from conftest import BUILD, CASES, KITS, ROOT

# Every span is at least this many times, as the README says
SPAN_LEAST = 10.0


# The design file's two forms of the target
def design_text(kit, old, new):
    text = (ROOT / "designs" / f"ota_{kit}.toml").read_text()
    assert old in text
    return text.replace(old, new)


GM_C16 = '[target.gm_c16]\nvalue = 3.2e-6\n'
# The design file's whole entry, with its reason
GM_ENTRY = re.search(r'\[target\.gm_c16\]\nvalue = 3\.2e-6\nreason = "[^"]*"\n',
                     (ROOT / "designs" / "ota_sky130.toml").read_text()).group(0)


@pytest.mark.parametrize("new, says", [
    ("", "exactly one of gm_c16 or gm_range, not neither"),
    (GM_C16 + 'reason = "r"\n[target.gm_range]\nvalue = [1e-7, 1e-5]\n', "not gm_c16 and gm_range"),
    ('[target.gm_range]\nvalue = [1e-5, 1e-7]\n', "must rise from a positive least gm"),
    ('[target.gm_range]\nvalue = [0.0, 1e-7]\n', "must rise from a positive least gm"),
    ('[target.gm_range]\nvalue = [1e-7]\n', "must be [least, greatest] in S"),
    ('[target.gm_range]\nvalue = ["1e-7", 1e-5]\n', "must be [least, greatest] in S"),
    ('[target.gm_c16]\nvalue = "3.2u"\n', "gm_c16"),
])
def test_target_forms_refused(tmp_path, new, says):
    text = design_text("sky130", GM_ENTRY, new)
    text = re.sub(r"(\[target\.gm_(range|c16)\]\nvalue = [^\n]*\n)(?!reason)", r'\1reason = "r"\n', text)
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=re.escape(says)):
        load_design(path)


def test_range_form_is_read():
    design = load_design(CASES / "designs" / "range_sg13g2.toml")
    assert design["target"]["gm_range"] == [0.12e-6, 14e-6]
    assert "gm_c16" not in design["target"]


# Input units and quad parts
def test_quad_of_the_chosen_width_keeps_the_units():
    assert layout(1.0, 3) == (3, 1, 1.0)


def test_part_just_below_the_least_share_takes_more_units():
    units, parts, count = layout(PART_SHARE_MIN - 0.001, 3)
    print(f"{PART_SHARE_MIN - 0.001:.3f} chosen widths at 3 units: {units} units, {parts} parts, {count:.3f}")
    assert units > 3
    assert count == pytest.approx((PART_SHARE_MIN - 0.001) * units / 3, rel=1e-12)
    assert PART_SHARE_MIN <= count / parts <= PART_SHARE_MAX
    assert layout(PART_SHARE_MIN + 0.001, 3)[:2] == (3, 1)


def test_part_just_past_the_greatest_share_splits():
    assert layout(PART_SHARE_MAX - 0.001, 3)[:2] == (3, 1)
    units, parts, _ = layout(PART_SHARE_MAX + 0.001, 3)
    assert parts >= 2 or units > 3
    assert layout(2 * PART_SHARE_MAX - 0.001, 3)[:2] == (3, 2)


def test_quad_of_too_many_parts_is_refused():
    assert layout(QUAD_PARTS_MAX * PART_SHARE_MAX - 0.01, 3)[1] == QUAD_PARTS_MAX
    with pytest.raises(BudgetError, match="term 'quad'") as error:
        layout(QUAD_PARTS_MAX * PART_SHARE_MAX + 0.01, 3)
    assert error.value.term == "quad"


def test_more_input_units_than_output_units_are_refused():
    assert layout(1.0, INPUT_UNITS_MAX)[0] == INPUT_UNITS_MAX
    with pytest.raises(BudgetError, match="term 'input units'"):
        layout(1.0, INPUT_UNITS_MAX + 1)


def test_quad_too_small_for_every_unit_count_is_refused():
    # Under half a part at 31 input units
    small = 0.5 * 3 / INPUT_UNITS_MAX
    assert layout(small * 1.01, 3)[0] == INPUT_UNITS_MAX
    with pytest.raises(BudgetError, match="term 'input units'"):
        layout(small * 0.99, 3)


# The mirror node's pole
def test_node_pole_just_past_the_limit():
    check_node_pole(NODE_POLE_MIN / 1e6 + 0.01, 6, 1e-6)
    with pytest.raises(BudgetError, match="term 'mirror pole'.* against 16 MHz"):
        check_node_pole(NODE_POLE_MIN / 1e6 - 0.01, 6, 1e-6)


@pytest.mark.parametrize("kit", KITS)
def test_node_pole_against_hand_formula(built_sizing, built_tables, kit):
    # N gm over 2 pi (31 + N) Cgg of one unit, from the tables at the unit's recorded bias
    sizing = built_sizing[kit]
    unit, units = sizing["unit"], sizing["input_units"]
    gm = built_tables[kit].value("nmos", "gm", "tt", unit["l"], unit["w"], unit["vgs"], sizing["unit_drain"], 0.0)
    hand = units * gm / (2 * math.pi * (31 + units) * unit["cgg_ff"] * 1e-15) / 1e6
    print(f"{kit}: {hand:.2f} MHz by hand, {unit['a1_diode_pole_mhz']:.2f} MHz in sizing.json")
    assert unit["a1_diode_pole_mhz"] == pytest.approx(hand, rel=1e-4)
    assert unit["a1_diode_pole_mhz"] >= NODE_POLE_MIN / 1e6


# Gate area against the netlist's own devices
def netlist_area(text):
    """Gate area of the ota subcircuit summed from the netlist text: W L times m of each transistor, and
    each instance of a subcircuit counted with that subcircuit's area; capacitors are left out."""
    areas, current, order = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            areas[current] = 0.0
            order.append(current)
        elif words[0] == ".ends":
            current = None
        elif current and words[0].upper().startswith("X"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            if model in areas:
                areas[current] += areas[model]
            elif "fet" in model or "mos" in model:
                areas[current] += micron(values["w"]) * micron(values["l"]) * float(values.get("m", 1))
    return areas["ota"]


def micron(text):
    """A size in um: SKY130's netlists give plain numbers under a scale of 1e-6, SG13G2's carry the suffix u."""
    return float(text[:-1]) if text.endswith("u") else float(text)


@pytest.mark.parametrize("kit", KITS)
def test_gate_area_against_the_netlist(built_sizing, kit, sky130, sg13g2):
    kits = {"sky130": sky130, "ihp-sg13g2": sg13g2}
    by_hand = netlist_area((BUILD / kit / "ota.spice").read_text())
    counted = gate_area(kits[kit], built_sizing[kit])
    print(f"{kit}: {by_hand:.1f} um2 from the netlist's devices, {counted:.1f} um2 from the sizer's count")
    assert counted == pytest.approx(by_hand, rel=1e-3)


def test_gate_area_counts_a_wider_quad(built_sizing, sky130):
    # Twice the quad's width adds its four devices' area once more
    sizing = copy.deepcopy(built_sizing["sky130"])
    quad = sizing["devices"]["quad"]
    before = gate_area(sky130, sizing)
    quad.update(w=2 * quad["w"], part_w=2 * quad["part_w"])
    assert gate_area(sky130, sizing) - before == pytest.approx(4 * quad["w"] / 2 * quad["l"], rel=1e-9)


# The span records
@pytest.mark.parametrize("kit", KITS)
def test_span_record_is_of_the_design_file(kit):
    record = read_record(kit)
    assert record is not None, f"designs/span_{kit}.json is missing; python -m paltrim span --kit {kit} writes it"
    design = load_design(ROOT / "designs" / f"ota_{kit}.toml")
    assert record["fingerprint"] == fingerprint(kit, design["choice"]), \
        f"the span of kit {kit} was measured with other choices; run python -m paltrim span --kit {kit} again"
    span = record["span"]
    print(f"{kit}: {1e6 * span['least']:.4g} to {1e6 * span['greatest']:.4g} uS, "
          f"{span['greatest'] / span['least']:.1f} times ({span['low_term']}, {span['high_term']})")
    assert span["least"] <= design["target"]["gm_c16"] <= span["greatest"]


@pytest.mark.parametrize("kit", KITS)
def test_readme_states_the_span(kit):
    span = read_record(kit)["span"]
    stated = f"{1e6 * span['least']:.3g} to {1e6 * span['greatest']:.3g} uS"
    assert stated in (ROOT / "README.md").read_text(), stated


# Targets just outside each end of the span, sized and confirmed as the span step does: a unit that
# the tables hold may spread more in its mismatch run, and the next one is then sized
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("end", ["below", "above"])
def test_target_just_outside_the_span(kit, end, built_tables, built_mismatch, sky130, sg13g2, tmp_path):
    kits = {"sky130": sky130, "ihp-sg13g2": sg13g2}
    record = read_record(kit)
    span = record["span"]
    target = span[f"refused_{end}"]
    if target is None:
        pytest.fail(f"the span of {kit} has no refused target {end} it within the grid")
    design = load_design(ROOT / "designs" / f"ota_{kit}.toml")
    design["target"]["gm_c16"] = target
    with pytest.raises(BudgetError) as error:
        size_and_confirm(kits[kit], design, built_tables[kit], built_mismatch[kit], tmp_path / "sizing.json", tmp_path)
    message = str(error.value)
    print(message)
    term = span["low_term" if end == "below" else "high_term"]
    assert error.value.term == term
    assert message.startswith(f"target gm_c16 = {1e6 * target:.4g} uS on {kit}: term '{term}'")
    assert f"is gm_c16 = {1e6 * span['least']:.4g} uS to {1e6 * span['greatest']:.4g} uS" in message


# A second target of each kit, sized and confirmed in full
@pytest.mark.parametrize("kit, case", [("sky130", "second_target_sky130"), ("ihp-sg13g2", "range_sg13g2")])
def test_second_target_is_sized(kit, case, built_tables, built_mismatch, sky130, sg13g2, tmp_path):
    kits = {"sky130": sky130, "ihp-sg13g2": sg13g2}
    design = load_design(CASES / "designs" / f"{case}.toml")
    own = load_design(ROOT / "designs" / f"ota_{kit}.toml")
    assert design["choice"] == own["choice"]
    sizing = size_and_confirm(kits[kit], design, built_tables[kit], built_mismatch[kit], tmp_path / "sizing.json",
                              tmp_path)
    point = sizing["confirmation"]["operating_point"]
    row = summary(sizing)
    print(f"{case}: gm_c16 {1e6 * sizing['sized_gm_c16']:.4g} uS, {row['input_units']} input units, quad {row['quad']}, "
          f"ngspice {1e6 * point['simulated']['gm_c16']:.4g} uS against {1e6 * point['predicted']['gm_c16']:.4g} uS "
          f"({point['error_pct']['gm_c16']:+.2f} %)")
    assert abs(point["error_pct"]["gm_c16"]) <= 15
    assert sizing["sized_gm_c16"] != pytest.approx(own["target"]["gm_c16"], rel=0.2)
    if "gm_range" in design["target"]:
        least, greatest = design["target"]["gm_range"]
        for corner, reach in sizing["reach"].items():
            assert reach["least"] <= least and reach["greatest"] >= greatest, corner


# signoff sim's rows as the span report reads them
def test_rows_read_from_signoff_sim():
    text = ("row pred_c1, met on the schematic: 5.941676 % (at most 15) at tt\n"
            "row pred_c16, not met on the schematic: 16.5 % (at most 15) at tt\n"
            "row pred_c31, met on the schematic: 5.912136 % (at most 15) at tt\nrow gm_dnl, met: 0.1 LSB\n")
    assert parse_rows(text) == {"pred_c1": (5.941676, "met on the schematic"),
                                "pred_c16": (16.5, "not met on the schematic"),
                                "pred_c31": (5.912136, "met on the schematic")}
    assert parse_rows("pred_c1 = 5\n") == {}
