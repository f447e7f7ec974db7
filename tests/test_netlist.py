# Structure of the OTA netlist

import dataclasses
import json
import re

import pytest

from paltrim.errors import PaltrimError
from paltrim.kit import REPEAT, load_kit
from paltrim.netlist import bench_params, ota_netlist
from paltrim.sizer import START_NETS, confirm, load_sizing

from conftest import BUILD, KITS

# The module fixtures run once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_netlist")

GROUPS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


@pytest.fixture(scope="module", params=KITS)
def ota(request):
    text = (BUILD / request.param / "ota.spice").read_text()
    body = text[text.index(".subckt ota "):text.index(".ends ota")]
    instances = {}
    for line in body.splitlines():
        if line.startswith("X"):
            name, *nodes = line.split()
            instances[name] = nodes
    print(f"{request.param}: {len(instances)} instances in ota")
    return request.param, text, instances


def pins(instances, name):
    """Drain, gate, source and bulk of device NAME, or of its first part."""
    return instances.get(name) or instances[f"{name}_p0"]


# A subcircuit of the project never carries a multiplier, and a kit device carries the kit's own.
# Written out again part by part, the netlist must be the one with every part repeated, so that
# each multiplier equals the part count of its device.
def test_multipliers_only_as_the_kit_gives_them(ota):
    kit_name, text, _ = ota
    kit = load_kit(kit_name)
    kit_devices = {kit.devices["nmos"], kit.devices["pmos"]}
    expanded, folded = [], 0
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next((word for word in words if word in kit_devices), None)
        if model is None:
            assert not re.search(r"\bm\s*=", line, re.I), line
            expanded.append(line)
            continue
        head, extra = words[:words.index(model) + 3], " ".join(words[words.index(model) + 3:])
        parts = re.fullmatch(r"m=(\d+)(?: .*)?", extra)
        if extra:
            assert parts and int(parts.group(1)) > 1, line
            assert kit.parallel_parts(head[0], int(parts.group(1))) == [(head[0], " " + extra)], line
            folded += 1
            expanded += [" ".join([f"{head[0]}_p{part}", *head[1:]]) for part in range(int(parts.group(1)))]
        else:
            expanded.append(line)

    # The same sizing with every part an instance of its own
    sizing_path = BUILD / kit_name / "sizing.json"
    repeated = ota_netlist(dataclasses.replace(kit, parallel=REPEAT), load_sizing(sizing_path, kit), sizing_path)
    print(f"{kit_name}: {folded} multiplied devices, {len(expanded)} instances written out")
    assert expanded == [line for line in repeated.splitlines() if line.startswith("X")]
    assert (folded == 0) == (kit.parallel == REPEAT)


def test_no_ideal_element_in_ota(ota):
    _, text, _ = ota
    body = text[text.index(".subckt ota "):text.index(".ends ota")]
    elements = {line.split()[0][0].upper() for line in body.splitlines() if line.strip() and line[0] not in "*."}
    assert elements == {"X"}


def test_quad_is_cross_coupled(ota):
    _, _, instances = ota

    # I_in1 = I(M1) + I(M4) on d1, I_in2 = I(M2) + I(M3) on d2
    assert pins(instances, "XM1")[:4] == ["d1", "g1", "tail", "tail"]
    assert pins(instances, "XM4")[:4] == ["d1", "g4", "tail", "tail"]
    assert pins(instances, "XM2")[:4] == ["d2", "g2", "tail", "tail"]
    assert pins(instances, "XM3")[:4] == ["d2", "g3", "tail", "tail"]

    # M1 and M3 follow INP, M2 and M4 follow INN
    for shifter, gate, node in (("XMF1", "INP", "g1"), ("XMF3", "INP", "g3"), ("XMF2", "INN", "g2"), ("XMF4", "INN", "g4")):
        assert pins(instances, shifter)[1:3] == [gate, node]

    # The steered current loads the shifters of M1 and M2 only
    steered = {pins(instances, name)[0] for name in instances if name.startswith("XMFV")}
    assert steered == {"g1", "g2"}


def test_groups_follow_their_bits(ota):
    _, _, instances = ota
    for side, output in (("1", "OUTP"), ("2", "OUTN")):
        for bit, stages in GROUPS.items():
            line = f"cg{side}_{bit}"
            units = [nodes for name, nodes in instances.items()
                     if name.startswith(f"X{side}_{bit}_") and nodes[-1] == "unit_stage"]
            assert len(units) == stages

            # The units of a group share their second cascode, which its own line switches with the group
            drain = f"og{side}_{bit}"
            top = f"tg{side}_{bit}"
            assert all(nodes[:4] == [f"a{side}", line, drain, "VSS"] for nodes in units)
            assert pins(instances, f"XMUC{side}_{bit}")[:3] == [output, top, drain]
            assert pins(instances, f"XMTS{side}_{bit}")[:3] == [top, f"B{bit}_n", "vcasc_top"]
            assert pins(instances, f"XMTD{side}_{bit}")[:3] == [top, f"B{bit}_n", "VSS"]

            # A PMOS pulls the off group's second-cascode source up to VDD when B is low
            assert pins(instances, f"XMOU{side}_{bit}")[:4] == [drain, f"B{bit}", "VDD", "VDD"]

            # The group switch passes vcasc when B is high, and the discharge switch grounds the line otherwise
            assert pins(instances, f"XMS{side}_{bit}")[:3] == [line, f"B{bit}", "vcasc"]
            assert pins(instances, f"XMD{side}_{bit}")[:3] == [line, f"B{bit}_n", "VSS"]
        assert sum(1 for name in instances if name.startswith(f"X{side}_")) == 31


# The bench parameters start every operating point at the sizer's confirmation point
def test_bench_start_point(ota):
    kit, text, instances = ota
    params = (BUILD / kit / "bench.params").read_text()
    starts = [line for line in params.splitlines() if line.startswith(".nodeset")]
    assert len(starts) == 1
    nets = re.findall(r"v\(xdut\.(\w+)\)=([-+\d.eE]+)", starts[0])
    present = {node for nodes in instances.values() for node in nodes}
    print(f"{kit}: start on {', '.join(net for net, _ in nets)}")
    assert [net for net, _ in nets] == list(START_NETS)
    assert set(START_NETS) <= present
    assert all(0 < float(value) < (1.8 if kit == "sky130" else 1.2) for _, value in nets)


# The kit whose start-up names HSPICE compatibility takes .ac points and transients, the other sweeps
@pytest.mark.parametrize("kit_name, restarts", [("sky130", 1), ("ihp-sg13g2", 0)])
def test_dc_restarts_follow_the_start_up(kit_name, restarts):
    params = (BUILD / kit_name / "bench.params").read_text()
    assert re.findall(r"(?m)^\.param dc_restarts=(\d)$", params) == [str(restarts)]


@pytest.mark.parametrize("init, restarts", [(("set ngbehavior=hsa",), 1), (("set ngbehavior=hs",), 1),
                                            (("set ngbehavior=psa",), 0), ((), 0)])
def test_dc_restarts_from_the_start_up_lines(sky130, init, restarts):
    sizing = json.loads((BUILD / "sky130" / "sizing.json").read_text())
    text = bench_params(dataclasses.replace(sky130, spice_init=init), sizing, "sizing.json")
    assert f".param dc_restarts={restarts}" in text


def test_sizing_without_a_start_is_refused(sky130):
    sizing = json.loads((BUILD / "sky130" / "sizing.json").read_text())
    del sizing["confirmation"]["operating_point"]["start"]
    with pytest.raises(PaltrimError, match="holds no start point for the benches; rerun python -m paltrim size"):
        bench_params(sky130, sizing, "sizing.json")


# A netlist that lacks a start net is refused before the sizer's confirmation point runs
def test_netlist_without_a_start_net_is_refused(sky130, tmp_path):
    sizing = json.loads((BUILD / "sky130" / "sizing.json").read_text())
    netlist = re.sub(r"\bsteer_a\b", "steer_b", (BUILD / "sky130" / "ota.spice").read_text())
    with pytest.raises(PaltrimError, match="the OTA netlist has no net steer_a for the benches' start point"):
        confirm(sky130, sizing, netlist, None, tmp_path)
    assert not any(tmp_path.iterdir())


def _subcircuit(text, name):
    """The instance lines of subcircuit NAME, as lists of words."""
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    return [line.split() for line in body.splitlines()[1:] if line.startswith("X")]


def test_ota_with_array_is_the_ota():
    # The filter benches run ota_with_array, whose mirror units, switches and inverters are an instance of the
    # array cell. With that instance written out from the array's own subcircuit, it must be the ota, line for line
    # apart from the order.
    text = (BUILD / "sky130" / "ota.spice").read_text()
    hierarchical = (BUILD / "sky130" / "ota_with_array.spice").read_text()
    array = hierarchical[hierarchical.index(".subckt mirror_array "):]
    ports = array.splitlines()[0].split()[2:]
    flat = []
    for words in _subcircuit(hierarchical, "ota_with_array"):
        if words[-1] != "mirror_array":
            flat.append(words)
            continue
        assert len(words) - 2 == len(ports), words
        joined = dict(zip(ports, words[1:-1]))
        for inner in _subcircuit(array, "mirror_array"):
            nodes = [joined.get(word, word) for word in inner[1:]]
            flat.append([inner[0], *nodes])
    expected = _subcircuit(text, "ota")
    print(f"{len(flat)} instances in ota_with_array with its array written out, {len(expected)} in ota")
    assert sorted(flat) == sorted(expected)
    assert sum(words[-1] == "mirror_array" for words in _subcircuit(hierarchical, "ota_with_array")) == 1
