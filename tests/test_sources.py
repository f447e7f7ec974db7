# The PMOS source groups' trims: the sizer's share rule, and the shares in an operating point of the built netlist

import re

import numpy as np
import pytest

from paltrim import spice
from paltrim.sizer.sources import Sources

from conftest import BUILD


@pytest.mark.parametrize("least, expected", [
    (0.0, (0.15, 0.15, 0.15, 0.15, 0.15)),
    (0.6, (0.6, 0.3, 0.15, 0.15, 0.15)),
    (0.61, (0.61, 0.305, 0.1525, 0.15, 0.15)),
    (0.59, (0.59, 0.295, 0.15, 0.15, 0.15)),
])
def test_group_share(least, expected):
    # trim_share or least over the group's units, whichever is the greater, either way round, and at four units on
    # either side of the point where both are equal
    sources = Sources(None, None, {"trim_share": 0.15, "trim_least_units": least}, 0.9, 1e-6, 6)
    shares = tuple(sources.group_share(stages) for stages in (1, 2, 4, 8, 16))
    print(f"least {least}: {shares}")
    assert shares == pytest.approx(expected)


def test_trims_carry_their_share(sky130, built_sizing, tmp_path):
    # With both outputs held at VCM at code 31 and tt, each group's trim carries its share of the group's current, the
    # greater of trim_share and trim_least_units over its units, as the sizer solved it at the replica diode's gate,
    # which is where the CMFB puts the trim gates at rest
    choice = built_sizing["sky130"]["choice"]
    text = (BUILD / "sky130" / "ota.spice").read_text()
    for mirror in (1, 2):
        for bit in range(5):
            for device, short in (("XMPT", "t"), ("XMPM", "m")):
                name = f"{device}{mirror}_{bit}"
                line = re.compile(rf"(?m)^({name} )ps{mirror}_{bit}( .*)$")
                assert len(line.findall(text)) == 1, f"the built netlist has no one device {name} on ps{mirror}_{bit}"
                text = line.sub(rf"\1{short}{mirror}_{bit}\2\nV{short}{mirror}_{bit} {short}{mirror}_{bit} ps{mirror}_{bit} 0",
                                text)
    metered = tmp_path / "metered.spice"
    metered.write_text(text)
    circuit = [f".include {metered}", f".include {BUILD / 'sky130' / 'bench.params'}",
               f"Vdd vdd 0 {sky130.supply}", "Vcm vcm 0 {vcm}", "Vctrl vctrl 0 {vctrl_nom}", "Ibias ib 0 {ibias}",
               *(f"Vb{bit} b{bit} 0 {sky130.supply}" for bit in range(5)),
               "Xdut vdd 0 vcm vcm vcm vcm vcm vctrl ib b0 b1 b2 b3 b4 ota"]
    vectors = [f"i(v.xdut.v{short}{mirror}_{bit})" for mirror in (1, 2) for bit in range(5) for short in ("t", "m")]
    result = spice.run(sky130, "trim_shares", "\n".join(circuit), ["op"], [vectors], process="tt", temp=27.0,
                       build=tmp_path)
    plot = result.plots[0]
    for mirror in (1, 2):
        for bit, stages in enumerate((1, 2, 4, 8, 16)):
            trim, main = (abs(float(np.real(plot[f"i(v.xdut.v{short}{mirror}_{bit})"][0]))) for short in ("t", "m"))
            expected = max(choice["trim_share"], choice.get("trim_least_units", 0.0) / stages)
            print(f"mirror {mirror} group {bit}: trim {trim * 1e9:.1f} nA, main {main * 1e9:.1f} nA, "
                  f"share {trim / (trim + main):.4f} against {expected:.4f}")
            assert trim / (trim + main) == pytest.approx(expected, rel=0.1)


# A trim's parts at 0.3 of a unit each, the default of trim_share's 0.15 where the design leaves the part out, and
# least shares just either side of a whole count of parts; at 0.61 the four-unit group takes 0.1525, just over trim_share
@pytest.mark.parametrize("least, part, expected", [
    (0.6, 0.3, (2, 2, 1, 1, 1)),
    (0.6, None, (4, 4, 1, 1, 1)),
    (0.61, 0.3, (3, 3, 3, 1, 1)),
    (0.59, 0.3, (2, 2, 1, 1, 1)),
    (0.0, 0.3, (1, 1, 1, 1, 1)),
])
def test_trim_parts(least, part, expected):
    choice = {"trim_share": 0.15, "trim_least_units": least} | ({"trim_part_units": part} if part else {})
    sources = Sources(None, None, choice, 0.9, 1e-6, 6)
    parts = tuple(sources.trim_parts(stages) for stages in (1, 2, 4, 8, 16))
    print(f"least {least}, part {part}: {parts}")
    assert parts == expected


def test_small_groups_draw_their_trims_in_parts(built_sizing):
    # The one- and two-unit groups' trims carry 0.6 of a unit each, as two parts alike of 0.3 of a unit, the current
    # of the two-unit group's trim at trim_share; the larger groups' trims carry trim_share in one device
    sizing = built_sizing["sky130"]
    devices = sizing["devices"]
    choice = sizing["choice"]
    assert (choice["trim_share"], choice["trim_least_units"], choice["trim_part_units"]) == (0.15, 0.6, 0.3)
    for bit in range(5):
        trim = devices[f"source_trim_{bit}"]
        print(f"group {bit}: {trim['parts']} parts of {trim['part_w']}/{trim['l']} um")
    small = [devices[f"source_trim_{bit}"] for bit in (0, 1)]
    assert [trim["parts"] for trim in small] == [2, 2]
    assert small[0]["part_w"] == small[1]["part_w"] and small[0]["l"] == small[1]["l"]
    assert [devices[f"source_trim_{bit}"]["parts"] for bit in (2, 3, 4)] == [1, 1, 1]
