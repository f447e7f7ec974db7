# Unit stage bench against a second measurement

import re
import subprocess

import pytest

from paltrim.design import load_design
from paltrim.netlist import unit_stage_netlist

from conftest import ROOT

BENCH = ROOT / "benches" / "sky130" / "unit_stage.sp"

# Second measurement in the same run, after the bench's own lines
CROSS_CHECK = """
.control
let edge_low = dc1.vout_min_v - 0.02
let edge_high = dc1.vout_min_v + 0.02
let edge_target = dc1.target
set low = $&edge_low
set high = $&edge_high
set level = $&edge_target
dc Vout 0.85 0.95 0.1
let iout_pair = -i(Vout)
let rout_dc_mohm = 0.1 / (iout_pair[1] - iout_pair[0]) / 1e6
print rout_dc_mohm
dc Vout $low $high 0.04
let iout_edge = -i(Vout)
let i_below = iout_edge[0]
let i_above = iout_edge[1]
let target = $level
print i_below i_above target
.endc
"""


def bench_deck(kit, design, iunit):
    lines = BENCH.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]

    # Set the unit current on the bench's own line, and fail if that line has moved
    default = ".param iunit=1u "
    assert sum(line.startswith(default) for line in body) == 1, f"no line starts with {default!r}"
    body = [line.replace(default, f".param iunit={iunit} ") for line in body]
    return "\n".join([
        "* unit stage bench with a second measurement",
        f".lib {kit.model_library} tt",
        ".options reltol=1e-6 abstol=1e-15",
        f".param vdd={kit.supply}",
        ".control",
        "set num_threads=1",
        ".endc",
        unit_stage_netlist(kit, design),
        *body,
        CROSS_CHECK,
        ".end",
    ])


def values(text, names):
    found = {}
    for name in names:
        match = {float(value) for value in re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
        assert len(match) == 1, f"ngspice printed {len(match)} distinct values of {name}"
        found[name] = match.pop()
    return found


@pytest.mark.parametrize("iunit", ["0.25u", "1u"])
def test_bench_against_second_measurement(sky130, tmp_path, iunit):
    design = load_design(ROOT / "designs" / "ota_sky130.toml")
    deck = tmp_path / "unit_bench.sp"
    deck.write_text(bench_deck(sky130, design, iunit))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"singular matrix|gmin stepping failed|source stepping failed", log, re.IGNORECASE)
    found = values(result.stdout, ["rout_mohm", "rout_dc_mohm", "vout_min_v", "i_below", "i_above",
                                   "target", "ratio_err_pct"])
    print(f"iunit {iunit}: {found}")
    assert found["target"] == pytest.approx(0.99 * float(iunit.replace("u", "e-6")), rel=0.01)

    # The small-signal output resistance agrees with a DC difference over 100 mV
    assert found["rout_dc_mohm"] > 0
    assert found["rout_mohm"] == pytest.approx(found["rout_dc_mohm"], rel=0.1)

    # The compliance edge is where the current rises through 99 % of its mid value
    assert found["i_below"] < found["target"] < found["i_above"]
    assert abs(found["ratio_err_pct"]) < 1
